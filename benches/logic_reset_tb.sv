// logic_reset_tb: unknown outputs after the macro's start sequence, in Icarus
`timescale 1ps / 1fs

// The start sequence, as the README and the datasheet state it:
//   1. Supply up with CLK low and CS low; WE, A, D, TM and TS may be unknown.
//   2. A CLK rise with CS, WE and A known (an idle cycle will do): CS_Q, WE_Q, AR, SEL
//      and SEL_B are known from that edge. CS, WE and A stay known at every rise.
//   3. A write, with D and TM known (and TS, if TM is high): DQ, TM_Q and TW are known
//      from its edge, since the data flops are clocked by writes alone. So they stay at
//      every write; reads and idle cycles take none of them.
//   4. A read of a word written since power-up: Q is known from its access time.
// The bench starts with every input but CLK and CS unknown, runs the sequence, and then
// idle cycles, reads, writes and weak writes, with D, TM and TS unknown outside writes;
// from the step that makes an output known, every bit of it is checked in the middle and
// at the end of every cycle.

module logic_reset_tb;

  localparam int T = 10000;  // clock period, ps

  logic CLK = 1'b0, CS = 1'b0, WE = 1'bx, TM = 1'bx;
  logic [2:0] TS = 'x;
  logic [5:0] A = 'x;
  logic [3:0] D = 'x;
  wire [3:0] Q;

  umars_model dut (.CLK(CLK), .CS(CS), .WE(WE), .TM(TM), .TS(TS), .A(A), .D(D), .Q(Q), .VDD(1.8));

  always #(T / 2) CLK = ~CLK;

  initial begin
    #(200 * T);
    $fatal(1, "logic_reset_tb: timed out after 200 cycles");
  end

  // outputs: CS_Q WE_Q AR[3:0] SEL[3:0] SEL_B[3:0] DQ[3:0] TM_Q TW[7:0] Q[3:0], 31 bits
  localparam int N_OUT = 31;
  logic [N_OUT-1:0] out_now, unknown_seen;
  logic [N_OUT-1:0] due = '0;  // bits that the sequence has made known so far
  int cycle = 0, checks = 0;

  assign out_now = {Q, dut.tw, dut.tm_q, dut.dq, dut.sel_b, dut.sel, dut.ar, dut.we_q, dut.cs_q};

  function automatic string bit_name(input int k);
    if (k == 0) return "CS_Q";
    if (k == 1) return "WE_Q";
    if (k < 6) return $sformatf("AR[%0d]", k - 2);
    if (k < 10) return $sformatf("SEL[%0d]", k - 6);
    if (k < 14) return $sformatf("SEL_B[%0d]", k - 10);
    if (k < 18) return $sformatf("DQ[%0d]", k - 14);
    if (k == 18) return "TM_Q";
    if (k < 27) return $sformatf("TW[%0d]", k - 19);
    return $sformatf("Q[%0d]", k - 27);
  endfunction

  task automatic check(input string when);
    for (int k = 0; k < N_OUT; k++)
      if (due[k]) begin
        checks++;
        if (out_now[k] === 1'bx || out_now[k] === 1'bz) begin
          if (!unknown_seen[k]) $display("UNKNOWN %s %s, cycle %0d", bit_name(k), when, cycle);
          unknown_seen[k] = 1'b1;
        end
      end
  endtask

  // one cycle: inputs set at CLK fall; checks 3 ns after the rise and just before CLK
  // falls again; the masks add the outputs that this cycle's edge makes known
  task automatic step(input logic cs, input logic we, input logic tm, input logic [2:0] ts,
                      input logic [5:0] a, input logic [3:0] d,
                      input logic [N_OUT-1:0] known_now, input logic [N_OUT-1:0] known_at_end);
    @(negedge CLK);
    CS = cs;
    WE = we;
    TM = tm;
    TS = ts;
    A = a;
    D = d;
    @(posedge CLK);
    cycle++;
    due |= known_now;
    #3000 check("3 ns after the rise");
    due |= known_at_end;
    #(T / 2 - 3000 - 100) check("before CLK falls");
  endtask

  localparam logic [N_OUT-1:0] IO = 31'h00003FFF;  // CS_Q WE_Q AR SEL SEL_B
  localparam logic [N_OUT-1:0] DQ = 31'h07FFC000;  // DQ TM_Q TW
  localparam logic [N_OUT-1:0] QB = 31'h78000000;
  int n_start;

  initial begin
    unknown_seen = '0;
    // step 1: supply up, CLK and CS low, the rest unknown; nothing is due yet
    #(T / 4);
    n_start = 0;
    for (int k = 0; k < N_OUT; k++) n_start += (out_now[k] === 1'bx);
    $display("unknown_before_sequence = %0d", n_start);
    // step 2: an idle cycle with CS, WE and A known
    step(0, 0, 1'bx, 3'bx, 6'd0, 4'hx, IO, '0);
    // step 3: a write
    step(1, 1, 1'b0, 3'd0, 6'd37, 4'b1001, DQ, '0);
    // step 4: a read of that word
    step(1, 0, 1'bx, 3'bx, 6'd37, 4'hx, '0, QB);
    // after the sequence: idle cycles, writes and reads
    step(0, 1, 1'bx, 3'bx, 6'd12, 4'hx, '0, '0);
    step(1, 1, 1'b0, 3'd5, 6'd12, 4'b0110, '0, '0);
    step(1, 0, 1'bx, 3'bx, 6'd12, 4'hx, '0, '0);
    step(0, 0, 1'bx, 3'bx, 6'd63, 4'hx, '0, '0);
    step(1, 0, 1'bx, 3'bx, 6'd37, 4'hx, '0, '0);
    // a word written, weak-written at each step (held or written), and read back
    for (int k = 0; k < 8; k++) begin
      step(1, 1, 1'b0, 3'(k), 6'(8 * k + 3), 4'(k), '0, '0);
      step(1, 1, 1'b1, 3'(k), 6'(8 * k + 3), 4'(~k), '0, '0);
      step(1, 0, 1'bx, 3'bx, 6'(8 * k + 3), 4'hx, '0, '0);
    end
    // a normal write with TS unknown
    step(1, 1, 1'b0, 3'bx, 6'd37, 4'b0011, '0, '0);
    step(1, 0, 1'bx, 3'bx, 6'd37, 4'hx, '0, '0);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
