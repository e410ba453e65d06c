// A netlist with explicit power pins, as a flow writes with power connections.
module powered(A, Y, VPWR, VGND);
  input A;
  output Y;
  inout VPWR;
  inout VGND;
  sky130_fd_sc_hd__inv_1 u0 (.A(A), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(Y));
  sky130_fd_sc_hd__tapvpwrvgnd_1 tap0 ();
endmodule
