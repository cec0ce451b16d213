library (sky130hd_median_cases) {
  time_unit : "1ns" ;
  cell ("sky130_fd_sc_hd__inv_2") {
  }
  cell ("sky130_fd_sc_hd__buf_8") {
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
  }
}
