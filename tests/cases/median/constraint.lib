library (sg13g2_median_cases) {
  time_unit : "1ns" ;
  cell (sg13g2_dfrbp_1) {
  }
}
