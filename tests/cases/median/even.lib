library (sg13g2_median_cases) {
  time_unit : "1ns" ;
  cell ("sg13g2_inv_1") {
  }
  cell ("sg13g2_buf_8") {
  }
}
