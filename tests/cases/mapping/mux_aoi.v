module mux_aoi (a, b, sel, c, d, e, y, z);
  input [3:0] a, b;
  input sel, c, d, e;
  output [3:0] y;
  output z;

  assign y = sel ? b : a;
  assign z = ~((c & d) | e);
endmodule
