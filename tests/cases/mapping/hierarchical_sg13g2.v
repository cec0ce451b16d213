// Library cells under a module of the netlist's own, for the link check
module inverter_pair (a, y);
  input a;
  output y;
  wire a_bar;

  sg13g2_inv_1 u_first (.A(a), .Y(a_bar));
  sg13g2_inv_1 u_second (.A(a_bar), .Y(y));
endmodule

module hierarchical_sg13g2 (a, b, c, y);
  input a, b, c;
  output y;
  wire a_nand_b, c_again, term;

  sg13g2_nand2_1 u_nand2 (.A(a), .B(b), .Y(a_nand_b));
  inverter_pair u_pair (.a(c), .y(c_again));
  sg13g2_a21oi_1 u_a21oi (.A1(a_nand_b), .A2(c_again), .B1(a), .Y(term));
  sg13g2_buf_8 u_buf (.A(term), .X(y));
endmodule
