module and_or (a, b, c, y);
  input a, b, c;
  output y;
  assign y = ~((a & b) | c);
endmodule
