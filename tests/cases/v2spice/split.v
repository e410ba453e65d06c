// Ports split into escaped scalars, as Yosys writes them after splitnets -ports.
module split(\A[0] , \A[1] , Y);
  input \A[0] ;
  input \A[1] ;
  output Y;
  sky130_fd_sc_hd__nand2_1 _0_ (.A(\A[0] ), .B(\A[1] ), .Y(Y));
endmodule
