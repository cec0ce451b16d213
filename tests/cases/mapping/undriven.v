// A design with a net that nothing drives, which Yosys warns of
module undriven (a, y, z);
  input a;
  output y, z;
  wire floating;

  assign y = ~a & floating;
  assign z = a;
endmodule
