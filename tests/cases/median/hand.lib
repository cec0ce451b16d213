library (sky130hd_median_cases) {
  time_unit : "1ns" ;
  /*
  cell (sky130_fd_sc_hd__inv_2) {
  }
  */
  cell ("sky130_fd_sc_hd__mux2i_4") {
  }
  cell (sky130_fd_sc_hd__o2bb2ai_2) {
  }
}
