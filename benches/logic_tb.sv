// logic_tb: self-checking bench of umars_io inside the timed model
`timescale 1ps / 1fs

module logic_tb;

  localparam int T = 10000;          // clock period, ps
  localparam int SEED = 20250117;    // fixed seed of the random part
  localparam int N_RANDOM = 3000;    // random cycles
  localparam int SHOW = 40;          // failures printed in full
  localparam int MAX_CYCLES = 5000;  // a bench that runs longer has hung

  logic CLK = 1'b0, CS = 1'b0, WE = 1'b0, TM = 1'b0;
  logic [2:0] TS = '0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  wire [3:0] Q;

  umars_model dut (.CLK(CLK), .CS(CS), .WE(WE), .TM(TM), .TS(TS), .A(A), .D(D), .Q(Q), .VDD(1.8));

  always #(T / 2) CLK = ~CLK;

  initial begin
    #(MAX_CYCLES * T);
    $fatal(1, "logic_tb: timed out after %0d cycles", MAX_CYCLES);
  end

  // the weakest step that writes a good cell at the parameter file's corner, read here
  // from the file itself, so that the model's own reading of it is checked too
  int weak_step = -1;
  initial begin
    string path, line, name;
    int fd;
    real value;
    if (!$value$plusargs("umars_params=%s", path)) $fatal(1, "logic_tb: no +umars_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", path);
    while ($fgets(line, fd))
      if ($sscanf(line, "%s %f", name, value) == 2 && name == "weak_write_step") weak_step = int'(value);
    $fclose(fd);
    if (weak_step < 0 || weak_step > 8) $fatal(1, "logic_tb: no weak_write_step from 0 to 8 in %s", path);
  end

  // reference: the array as [row][column], the last written data and test-mode bits, the
  // last read word
  logic ref_arr[16][16];
  logic bad[16][16];                 // cell already reported as different
  logic [3:0] ref_dq = 'x;
  logic ref_tm_q = 1'bx;
  logic [7:0] ref_tw = 'x;
  logic [3:0] ref_q = 'x;
  int failures = 0, checks = 0, cycle = 0, seed = SEED;
  bit wrote[64];
  bit read[64];
  bit sel_w[4], sel_r[4];
  bit step_seen[8];
  int weak_writes = 0, weak_held = 0, weak_written = 0, reads_tm = 0, returns = 0, changes = 0;
  logic last_write_tm = 1'b0;
  logic [2:0] last_write_ts = '0;
  logic q_frozen = 1'b0;             // this cycle is no read: Q must not move
  string now_doing = "start";

  initial
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++) begin
        ref_arr[r][c] = 1'bx;
        bad[r][c] = 1'b0;
      end

  function automatic string op_name(input logic cs, input logic we, input logic tm);
    return cs ? (we ? (tm ? "weak write" : "write") : "read") : "idle";
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOW) $display("FAIL cycle %0d: %s", cycle, what);
  endtask

  task automatic expect4(input string name, input logic [3:0] got, input logic [3:0] want);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
  endtask

  task automatic expect1(input string name, input logic got, input logic want);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
  endtask

  task automatic expect8(input string name, input logic [7:0] got, input logic [7:0] want);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
  endtask

  // Q moves only in a read cycle: a write, weak or not, leaves it
  always @(Q)
    if (q_frozen === 1'b1) fail($sformatf("Q moved to %b in the %s", Q, now_doing));

  function automatic logic [3:0] ref_word(input logic [5:0] a);
    logic [3:0] w;
    for (int i = 0; i < 4; i++) w[i] = ref_arr[a[5:2]][4*i+a[1:0]];
    return w;
  endfunction

  // every cell against the reference; a cell that turns different counts once
  task automatic check_array(input string during);
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++) begin
        checks++;
        if (dut.mem[r][c] !== ref_arr[r][c]) begin
          if (!bad[r][c])
            fail($sformatf("after %s: cell row %0d column %0d holds %b, expected %b",
                           during, r, c, dut.mem[r][c], ref_arr[r][c]));
          bad[r][c] = 1'b1;
        end else bad[r][c] = 1'b0;
      end
  endtask

  // One cycle: inputs set at CLK fall, sampled at its rise; Q checked 0.5 ns after the
  // rise (still the last read's word), umars_io's outputs and the array 3 ns after it,
  // and Q again just before CLK falls, where the next cycle's inputs are set. TM and TS
  // may change in any cycle; only a write takes them.
  task automatic tick(input logic cs, input logic we, input logic tm, input logic [2:0] ts,
                      input logic [5:0] a, input logic [3:0] d);
    string during;
    logic [3:0] q_before;
    during = $sformatf("%s A %0d D %b TM %b TS %0d", op_name(cs, we, tm), a, d, tm, ts);
    @(negedge CLK);
    CS = cs;
    WE = we;
    TM = tm;
    TS = ts;
    A = a;
    D = d;
    @(posedge CLK);
    cycle++;
    now_doing = $sformatf("cycle %0d, %s", cycle, during);
    q_frozen = !(cs && !we);
    checks++;  // the Q monitor's check of this cycle
    q_before = ref_q;
    if (cs && we) begin
      // a weak write takes D only at the corner's steps that write a good cell
      if (!tm || ts >= weak_step) begin
        for (int i = 0; i < 4; i++) ref_arr[a[5:2]][4*i+a[1:0]] = d[i];
        wrote[a] = 1;
        sel_w[a[1:0]] = 1;
      end
      if (tm) begin
        weak_writes++;
        step_seen[ts] = 1;
        if (ts >= weak_step) weak_written++;
        else weak_held++;
      end
      if (last_write_tm && !tm) returns++;
      if (tm !== last_write_tm || (tm && ts !== last_write_ts)) changes++;
      last_write_tm = tm;
      last_write_ts = ts;
      ref_dq = d;
      ref_tm_q = tm;
      ref_tw = tm ? 8'b1 << ts : 8'b0;
    end
    #500;
    expect4($sformatf("Q 0.5 ns into the %s", during), Q, q_before);
    #2500;
    expect1("CS_Q", dut.cs_q, cs);
    expect1("WE_Q", dut.we_q, we);
    expect4("AR", dut.ar, a[5:2]);
    expect4($sformatf("SEL for A[1:0] %0d", a[1:0]), dut.sel, 4'b0001 << a[1:0]);
    expect4("SEL_B", dut.sel_b, ~(4'b0001 << a[1:0]));
    expect4($sformatf("DQ after the %s", during), dut.dq, ref_dq);
    expect1($sformatf("TM_Q after the %s", during), dut.tm_q, ref_tm_q);
    expect8($sformatf("TW after the %s", during), dut.tw, ref_tw);
    check_array(during);
    if (cs && !we) begin
      ref_q = ref_word(a);
      read[a] = 1;
      sel_r[a[1:0]] = 1;
      if (tm) reads_tm++;
    end
    #(T / 2 - 3000 - 100);
    expect4($sformatf("Q at the end of the %s", during), Q, ref_q);
  endtask

  // a normal cycle, TM low
  task automatic access(input logic cs, input logic we, input logic [5:0] a,
                        input logic [3:0] d);
    tick(cs, we, 1'b0, 3'd0, a, d);
  endtask

  function automatic logic [3:0] checker_word(input logic [5:0] a, input bit inverse);
    // cell (row, column) holds (row + column) mod 2; the column of bit i is 4i + A[1:0]
    return {4{a[2] ^ a[0] ^ inverse}};
  endfunction

  int op, n, ns_w, ns_r, n_steps;
  logic [5:0] a;
  logic [3:0] d;
  logic tm;

  initial begin
    #1;
    $display("logic_tb: umars_io inside umars_model, seed %0d, weak_write_step %0d", SEED, weak_step);
    // directed: a distinct word at every address, read back up and down
    for (int k = 0; k < 64; k++) access(1, 1, 6'(k), 4'(k ^ (k >> 2) ^ 4'hA));
    for (int k = 0; k < 64; k++) access(1, 0, 6'(k), 4'hx);
    for (int k = 63; k >= 0; k--) access(1, 0, 6'(k), 4'(~k));
    // checkerboard and its inverse, written in descending order, read ascending
    for (int inv = 0; inv < 2; inv++) begin
      for (int k = 63; k >= 0; k--) access(1, 1, 6'(k), checker_word(6'(k), inv[0]));
      for (int k = 0; k < 64; k++) access(1, 0, 6'(k), 4'hx);
    end
    // the select changing between writes to one row, a read straight after a write,
    // idle cycles with the inputs moving
    for (int r = 0; r < 16; r++)
      for (int s = 0; s < 4; s++) begin
        access(1, 1, 6'(4 * r + s), 4'(5 * s + r));
        access(1, 0, 6'(4 * r + s), 4'h0);
        access(0, 1, 6'(4 * r + 3 - s), 4'hF);
      end
    // weak writes: TM and TS set in an idle cycle, the complement weak-written at each
    // step, read back with TM still high and TS moved (a read ignores both), an idle cycle
    // with TM down (TM_Q and TW hold until the next write), and a normal read
    for (int s = 0; s < 8; s++) begin
      a = 6'(9 * s + 2);
      tick(0, 0, 1, 3'(s), a, 4'hx);
      tick(1, 1, 1, 3'(s), a, ~ref_word(a));
      tick(1, 0, 1, 3'(7 - s), a, 4'hx);
      tick(0, 1, 0, 3'(s ^ 5), a, 4'h0);
      tick(1, 0, 0, 3'(s), a, 4'hx);
    end
    // TM and TS changed between back-to-back writes, then normal writes again with TS
    // left set, and every word read back with TM either way
    access(1, 1, 6'd20, 4'h3);
    tick(1, 1, 1, 3'd1, 6'd20, 4'hC);
    tick(1, 1, 1, 3'd7, 6'd21, 4'h9);
    tick(1, 1, 1, 3'd0, 6'd21, 4'h6);
    tick(1, 1, 1, 3'd6, 6'd20, 4'h5);
    tick(1, 1, 0, 3'd5, 6'd20, 4'hA);
    tick(1, 0, 1, 3'd2, 6'd20, 4'hx);
    tick(1, 1, 0, 3'd3, 6'd21, 4'h0);
    tick(1, 0, 0, 3'd2, 6'd21, 4'hx);
    for (int k = 0; k < 64; k++) tick(1, 0, k[0], 3'(k), 6'(k), 4'hx);
    // fixed-seed random reads, writes and idle cycles, TM high in a quarter of them at a
    // random step
    for (int k = 0; k < N_RANDOM; k++) begin
      op = $random(seed) & 15;
      a = 6'($random(seed));
      d = 4'($random(seed));
      tm = (($random(seed) & 3) == 0);
      if (op < 6) tick(1, 1, tm, 3'($random(seed)), a, d);
      else if (op < 13) tick(1, 0, tm, 3'($random(seed)), a, d);
      else tick(0, op[0], tm, 3'($random(seed)), a, d);
    end
    n = 0;
    for (int k = 0; k < 64; k++) n += wrote[k] && read[k];
    $display("cycles = %0d", cycle);
    $display("checks = %0d", checks);
    $display("addresses_covered = %0d", n);
    ns_w = 0;
    ns_r = 0;
    for (int s = 0; s < 4; s++) begin
      ns_w += sel_w[s];
      ns_r += sel_r[s];
    end
    $display("selects_covered = %0d", ns_w < ns_r ? ns_w : ns_r);
    n_steps = 0;
    for (int s = 0; s < 8; s++) n_steps += step_seen[s];
    $display("weak_writes = %0d", weak_writes);
    $display("weak_writes_held = %0d", weak_held);
    $display("weak_writes_written = %0d", weak_written);
    $display("weak_steps_covered = %0d", n_steps);
    $display("reads_with_tm = %0d", reads_tm);
    $display("returns_to_normal_writes = %0d", returns);
    $display("tm_ts_changes_between_writes = %0d", changes);
    // a bench that leaves an address, a select or a step unwritten or unread has not
    // checked it
    if (n != 64) fail($sformatf("%0d of 64 addresses written and read", n));
    if (ns_w != 4 || ns_r != 4) fail($sformatf("selects written %0d, read %0d, of 4", ns_w, ns_r));
    if (n_steps != 8) fail($sformatf("%0d of 8 steps weak-written", n_steps));
    if (reads_tm == 0 || returns == 0 || changes == 0)
      fail("no read with TM high, return to normal writes or change of TM or TS between writes");
    if (failures > SHOW) $display("(%0d more failures not shown)", failures - SHOW);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
