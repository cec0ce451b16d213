// One instance of every cell of our sky130hd library, for the OpenSTA link. sky130_fd_sc_hd__mux2i_4
// has none while signoff/pending leaves it out of the library.
module every_cell_sky130hd (a, b, c, d, y);
  input a, b, c, d;
  output y;
  wire a_nand_b, c_bar, either;

  sky130_fd_sc_hd__nand2_1 u_nand2 (.A(a), .B(b), .Y(a_nand_b));
  sky130_fd_sc_hd__inv_2 u_inv (.A(c), .Y(c_bar));
  sky130_fd_sc_hd__o2bb2ai_2 u_o2bb2ai (.A1_N(a_nand_b), .A2_N(c_bar), .B1(d), .B2(a), .Y(either));
  sky130_fd_sc_hd__buf_8 u_buf (.A(either), .X(y));
endmodule
