// One instance of every cell of our sg13g2 library, for the OpenSTA link
module every_cell_sg13g2 (a, b, c, y);
  input a, b, c;
  output y;
  wire a_nand_b, c_bar, term;

  sg13g2_nand2_1 u_nand2 (.A(a), .B(b), .Y(a_nand_b));
  sg13g2_inv_1 u_inv (.A(c), .Y(c_bar));
  sg13g2_a21oi_1 u_a21oi (.A1(a_nand_b), .A2(c_bar), .B1(a), .Y(term));
  sg13g2_buf_8 u_buf (.A(term), .X(y));
endmodule
