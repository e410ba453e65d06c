// A cell that the kit does not have.
module unknown(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_99 _0_ (.A(A), .Y(Y));
endmodule
