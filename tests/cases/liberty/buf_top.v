module buf_top (a, x);
  input a;
  output x;
  hand_buf u1 (.A(a), .X(x));
endmodule
