// umars_io: the input logic of the UMARS macro.
//
// Every input is sampled at the CLK rising edge. CS, WE and A[5:0] go through 8 flops
// that are clocked every cycle: the control needs CS_Q and WE_Q, the row decoder AR and
// the column mux SEL/SEL_B. D[3:0], TM and the step that TS[2:0] decodes to go through 13
// flops whose clock is gated off on reads and idle cycles by the kit's integrated clock
// gate, so that a read clocks only the 8 flops it needs (clock energy of dfxtp_1 is about
// 40 fJ a cycle in the kit's tt Liberty). There is no reset: the macro has no reset pin,
// and the control keeps the array idle until the first access.
//
// AR      = A[5:2] as sampled (row address, to the predecoders)
// SEL[k]  = 1 when the sampled A[1:0] == k (one-hot column select); SEL_B = ~SEL
// DQ      = D as sampled at the last write (holds through reads and idle cycles)
// TM_Q    = TM as sampled at the last write: that write, and every one until TM_Q falls
//           again, is a weak write of the write drivers' ladder (reads ignore it)
// TW[s]   = TM & (TS == s) as sampled at the last write: the ladder's one-hot step, all
//           zero with TM_Q low

module umars_io (
    input  logic       CLK,
    input  logic       CS,
    input  logic       WE,
    input  logic       TM,
    input  logic [2:0] TS,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic       CS_Q,
    output logic       WE_Q,
    output logic [3:0] AR,
    output logic [3:0] SEL,
    output logic [3:0] SEL_B,
    output logic [3:0] DQ,
    output logic       TM_Q,
    output logic [7:0] TW
);

  logic [1:0] col_q;  // sampled column select A[1:0]
  logic       dclk;   // gated clock of the data flops: pulses only in write cycles

  // The 8 flops clocked every cycle.
  always_ff @(posedge CLK) begin
    CS_Q  <= CS;
    WE_Q  <= WE;
    AR    <= A[5:2];
    col_q <= A[1:0];
  end

  // One-hot column decode and its complement for the transmission-gate mux.
  always_comb begin
    for (int k = 0; k < 4; k++) SEL[k] = (col_q == 2'(k));
    SEL_B = ~SEL;
  end

  // Clock gate of the data flops: its latch is open while CLK is low, so CS & WE set up
  // before the rising edge decides whether GCLK pulses in this cycle. The _2 size drives
  // the 13 flops with no buffer between (flow/config.mk) and loads CLK as the _1 does
  // (4.1 fF and the same clock energy in the kit's tt Liberty).
  sky130_fd_sc_hd__dlclkp_2 u_dclk_gate (
      .CLK (CLK),
      .GATE(CS & WE),
      .GCLK(dclk)
  );

  // TM and TS are taken with D, so a change between writes, or a pin left unknown until
  // the first write, never reaches the write drivers in the middle of a write. The step
  // is decoded before its flops, where the inputs have the cycle's slack, so that TW
  // leaves a flop as DQ does and settles with it before the write driver is enabled.
  always_ff @(posedge dclk) begin
    DQ   <= D;
    TM_Q <= TM;
    for (int s = 0; s < 8; s++) TW[s] <= TM & (TS == 3'(s));
  end

endmodule
