// umars_io: the input logic of the UMARS macro.
//
// CS, WE and A[5:0] go through 8 flops clocked every cycle. D[3:0] goes through 4 flops
// whose clock the kit's integrated clock gate passes only in write and stress cycles,
// so that a read clocks just the 8 flops it needs (dfxtp_1 takes about 40 fJ of clock a
// cycle in the kit's tt Liberty). There is no reset pin.
//
// TM is static (changed only in idle cycles) and touches no flop's clock-to-output path:
// it gates WE before its flop, the select decode's last gate and the mask's AND, so that
// a normal read pays for it neither in time nor in energy. In a stress cycle (TM and CS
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

  // one-hot column decode, all off in test mode
  always_comb begin
    for (int k = 0; k < 4; k++) SEL[k] = (col_q == 2'(k)) & ~TM;
    SEL_B = ~SEL;
  end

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
