module nand_top (a, b, y);
  input a, b;
  output y;
  hand_nand2 u1 (.A(a), .B(b), .Y(y));
endmodule
