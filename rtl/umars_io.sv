// umars_io: the input logic of the UMARS macro.
//
// CS, WE and A[5:0] go through 8 flops clocked every cycle. D[3:0] goes through 4 flops
// whose clock the kit's integrated clock gate passes only in write and stress cycles,
// so that a read clocks just the 8 flops it needs (dfxtp_1 takes about 40 fJ of clock a
// cycle in the kit's tt Liberty). There is no reset pin.
//
// TM is static (changed only in idle cycles) and touches no flop's clock-to-output path:
// it gates WE before its flop, the select decode's high-bit literals and the mask's AND, and it
// never moves in normal use. In a stress cycle (TM and CS
// at the CLK rise) WE_Q is forced high, so the control runs the write's sequence with no
// write driver, every select is off (T8), the data flops take the row mask, and STS
// starts the control's stress timer.

module umars_io (
    input  logic       CLK,
    input  logic       CS,
    input  logic       WE,
    input  logic       TM,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic       CS_Q,
    output logic       WE_Q,
    output logic [3:0] AR,
    output logic [3:0] M,
    output logic       STS,
    output logic [3:0] SEL,
    output logic [3:0] SEL_B,
    output logic [3:0] DQ
);

  logic [1:0] col_q;  // sampled column select A[1:0]
  logic       dclk;   // gated clock of the data flops: pulses in write and stress cycles

  // the 8 flops clocked every cycle
  always_ff @(posedge CLK) begin
    CS_Q  <= CS;
    WE_Q  <= WE | TM;
    AR    <= A[5:2];
    col_q <= A[1:0];
  end

  // one-hot column decode, all off in test mode. TM joins the high bit's two literals, so
  // that every select is still a 2-input gate of the flops' outputs; gates at the least
  // size that meets the flow's output budget into the select lines' 20 fF, so that a
  // column change costs no more than the plain decode did
  logic [1:0] y;   // high bit's literals, both low in test mode
  logic       x0;  // low bit's complement
  sky130_fd_sc_hd__inv_1    u_x0   (.A(col_q[0]), .Y(x0));
  sky130_fd_sc_hd__nor2_1   u_y0   (.A(col_q[1]), .B(TM), .Y(y[0]));
  sky130_fd_sc_hd__and2b_1  u_y1   (.A_N(TM), .B(col_q[1]), .X(y[1]));
  sky130_fd_sc_hd__and2_2   u_sel0 (.A(x0),       .B(y[0]), .X(SEL[0]));
  sky130_fd_sc_hd__and2_2   u_sel1 (.A(col_q[0]), .B(y[0]), .X(SEL[1]));
  sky130_fd_sc_hd__and2_2   u_sel2 (.A(x0),       .B(y[1]), .X(SEL[2]));
  sky130_fd_sc_hd__and2_2   u_sel3 (.A(col_q[0]), .B(y[1]), .X(SEL[3]));
  sky130_fd_sc_hd__nand2_1  u_slb0 (.A(x0),       .B(y[0]), .Y(SEL_B[0]));
  sky130_fd_sc_hd__nand2_1  u_slb1 (.A(col_q[0]), .B(y[0]), .Y(SEL_B[1]));
  sky130_fd_sc_hd__nand2_1  u_slb2 (.A(x0),       .B(y[1]), .Y(SEL_B[2]));
  sky130_fd_sc_hd__nand2_1  u_slb3 (.A(col_q[0]), .B(y[1]), .Y(SEL_B[3]));

  // data clock gate: its latch is open while CLK is low
  sky130_fd_sc_hd__dlclkp_1 u_dclk_gate (
      .CLK (CLK),
      .GATE(CS & (WE | TM)),
      .GCLK(dclk)
  );

  always_ff @(posedge dclk) DQ <= D;

  // row mask: bit i set lets AR[i] take either value; zero outside test mode
  assign M = DQ & {4{TM}};

  // stress start: the data clock's pulse in a stress cycle, high until CLK falls
  assign STS = dclk & TM;

endmodule
