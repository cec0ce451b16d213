/* A header whose attribute lines have lost their colons and a brace, for the failure test */
library (hand_garbled) {
  delay_model table_lookup;
  time_unit "1ns";
  operating_conditions (hand) {
    voltage : 1.5;
  default_operating_conditions : hand;
  cell (hand_cell) {
    area : 1;
  }
}
