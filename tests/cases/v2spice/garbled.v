// A netlist cut off in the middle of an instance.
module garbled(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 _0_ (.A(A), .Y(Y)
  sky130_fd_sc_hd__inv_1 _1_ (.A(A), .Y(Y));
endmodule
