// umars_io: the input logic of the UMARS macro.
//
// Every input is sampled at the CLK rising edge. CS, WE and A[5:0] go through 8 flops
// that are clocked every cycle: the control needs CS_Q and WE_Q, the row decoder AR and
// the column mux SEL/SEL_B. D[3:0] goes through 4 flops whose clock is gated off on
// reads and idle cycles by the kit's integrated clock gate, so that a read clocks only
// the 8 flops it needs (clock energy of dfxtp_1 is about 40 fJ a cycle in the kit's tt
// Liberty). There is no reset: the macro has no reset pin, and the control keeps the
// array idle until the first access.
//
// AR      = A[5:2] as sampled (row address, to the predecoders)
// SEL[k]  = 1 when the sampled A[1:0] == k (one-hot column select); SEL_B = ~SEL
// DQ      = D as sampled at the last write (holds through reads and idle cycles)

module umars_io (
    input  logic       CLK,
    input  logic       CS,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic       CS_Q,
    output logic       WE_Q,
    output logic [3:0] AR,
    output logic [3:0] SEL,
    output logic [3:0] SEL_B,
    output logic [3:0] DQ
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
  // before the rising edge decides whether GCLK pulses in this cycle.
  sky130_fd_sc_hd__dlclkp_1 u_dclk_gate (
      .CLK (CLK),
      .GATE(CS & WE),
      .GCLK(dclk)
  );

  always_ff @(posedge dclk) DQ <= D;

endmodule
