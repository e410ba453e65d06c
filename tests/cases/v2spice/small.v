/* A small synthesised netlist: a registered, inverted 2-bit bus and a tie cell. */
module small(CLK, D, Q, QN, ONE);
  input CLK;
  wire CLK;
  input [1:0] D;
  wire [1:0] D;
  output [1:0] Q;
  wire [1:0] Q;
  output [1:0] QN;
  wire [1:0] QN;
  output ONE;
  wire ONE;
  wire _0_;
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(CLK),
    .D(D[0]),
    .Q(Q[0])
  );
  sky130_fd_sc_hd__dfxtp_1 \q_reg[1]  (
    .CLK(CLK),
    .D(D[1]),
    .Q(Q[1])
  );
  sky130_fd_sc_hd__inv_1 _2_ (.A(Q[0]), .Y(QN[0]));
  sky130_fd_sc_hd__inv_1 _3_ (.A(Q[1]), .Y(QN[1]));
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(ONE),
    .LO(_0_)
  );
endmodule
