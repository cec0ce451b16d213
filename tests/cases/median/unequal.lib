library (sg13g2_median_cases) {
  time_unit : "1ns" ;
  cell ("sg13g2_nand2_1") {
  }
  cell ("sg13g2_a21oi_1") {
  }
}
