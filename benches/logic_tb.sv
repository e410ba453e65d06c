// logic_tb: self-checking bench of umars_io inside the timed model
`timescale 1ps / 1fs

module logic_tb;

  localparam int T = 10000;          // clock period, ps
  localparam int SEED = 20250117;    // fixed seed of the random part
  localparam int N_RANDOM = 3000;    // random cycles
  localparam int SHOW = 40;          // failures printed in full
  localparam int MAX_CYCLES = 9000;  // a bench that runs longer has hung

  logic CLK = 1'b0, CS = 1'b0, WE = 1'b0, TM = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  wire [3:0] Q;

  umars_model dut (.CLK(CLK), .CS(CS), .WE(WE), .TM(TM), .A(A), .D(D), .Q(Q), .VDD(1.8));

  always #(T / 2) CLK = ~CLK;

  initial begin
    #(MAX_CYCLES * T);
    $fatal(1, "logic_tb: timed out after %0d cycles", MAX_CYCLES);
  end

  // reference: the array as [row][column], the last written data, the last read word
  logic ref_arr[16][16];
  logic bad[16][16];                 // cell already reported as different
  logic [3:0] ref_dq = 'x;
  logic [3:0] ref_q = 'x;
  int failures = 0, checks = 0, cycle = 0, seed = SEED;
  bit wrote[64];
  bit read[64];
  bit sel_w[4], sel_r[4];
  bit mask_seen[16], we_in_stress[2];
  int stresses = 0;
  logic sts_due = 1'b0;              // this cycle is a stress cycle: STS may rise
  logic q_frozen = 1'b0;             // this cycle is no read: Q must not move
  string now_doing = "start";

  initial
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++) begin
        ref_arr[r][c] = 1'bx;
        bad[r][c] = 1'b0;
      end

  function automatic string op_name(input logic cs, input logic we, input logic tm);
    return cs ? (tm ? (we ? "stress (WE 1)" : "stress (WE 0)") : (we ? "write" : "read"))
              : (tm ? "idle in test mode" : "idle");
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

  task automatic expect16(input string name, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
  endtask

  // the rows that the predecoders select from AR and the mask M: r matches AR on every
  // bit that M leaves unmasked
  function automatic logic [15:0] rows_selected(input logic [3:0] ar, input logic [3:0] m);
    logic [15:0] rows;
    for (int r = 0; r < 16; r++) rows[r] = (((4'(r) ^ ar) & ~m) == 4'b0000);
    return rows;
  endfunction

  // the rows that a stress at address a with mask d must reach, built the other way: the
  // unmasked bits of A[5:2] with every combination of the masked ones
  function automatic logic [15:0] rows_wanted(input logic [5:0] a, input logic [3:0] d);
    logic [15:0] rows = '0;
    for (int sub = 0; sub < 16; sub++)
      if ((4'(sub) & ~d) == 4'b0000) rows[(a[5:2] & ~d) | 4'(sub)] = 1'b1;
    return rows;
  endfunction

  function automatic int ones(input logic [15:0] v);
    int n = 0;
    for (int k = 0; k < 16; k++) n += (v[k] === 1'b1);
    return n;
  endfunction

  // STS rises only in a stress cycle, while CLK is high, and is low again once CLK falls
  always @(posedge dut.sts)
    if (!(sts_due === 1'b1 && CLK === 1'b1))
      fail($sformatf("STS rose to %b in the %s, CLK %b", dut.sts, now_doing, CLK));
  always @(negedge CLK) begin
    #200;
    expect1($sformatf("STS 0.2 ns after CLK fell in the %s", now_doing), dut.sts, 1'b0);
  end

  // Q moves only in a read cycle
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
  // and Q again just before CLK falls, where the next cycle's inputs are set. TM, static,
  // changes only with CS low.
  task automatic tick(input logic cs, input logic we, input logic tm, input logic [5:0] a,
                       input logic [3:0] d);
    string during;
    logic [3:0] q_before, sel_want;
    logic stress;
    int n_got, n_want;
    logic [15:0] rows;
    stress = cs & tm;
    during = $sformatf("%s A %0d D %b", op_name(cs, we, tm), a, d);
    @(negedge CLK);
    if (cs && tm !== TM) $fatal(1, "logic_tb: TM changed in a CS cycle (%s)", during);
    CS = cs;
    WE = we;
    TM = tm;
    A = a;
    D = d;
    sts_due = stress;
    @(posedge CLK);
    cycle++;
    now_doing = $sformatf("cycle %0d, %s", cycle, during);
    q_frozen = !(cs && !we && !tm);
    checks++;  // the Q monitor's check of this cycle
    q_before = ref_q;
    if (cs && we && !tm) begin
      for (int i = 0; i < 4; i++) ref_arr[a[5:2]][4*i+a[1:0]] = d[i];
      wrote[a] = 1;
      sel_w[a[1:0]] = 1;
    end
    if (cs && (we || tm)) ref_dq = d;
    if (stress) begin
      stresses++;
      mask_seen[d] = 1;
      we_in_stress[we] = 1;
    end
    sel_want = tm ? 4'b0000 : 4'b0001 << a[1:0];
    #500;
    expect4($sformatf("Q 0.5 ns into the %s", during), Q, q_before);
    expect1($sformatf("STS 0.5 ns into the %s", during), dut.sts, stress);
    #2500;
    expect1("CS_Q", dut.cs_q, cs);
    expect1($sformatf("WE_Q after the %s", during), dut.we_q, we | tm);
    expect4("AR", dut.ar, a[5:2]);
    expect4($sformatf("SEL for A[1:0] %0d", a[1:0]), dut.sel, sel_want);
    expect4("SEL_B", dut.sel_b, ~sel_want);
    expect4($sformatf("DQ after the %s", during), dut.dq, ref_dq);
    expect4($sformatf("M after the %s", during), dut.m, ref_dq & {4{tm}});
    expect1($sformatf("STS 3 ns into the %s", during), dut.sts, stress);
    if (stress) begin
      rows = rows_selected(dut.ar, dut.m);
      expect16($sformatf("rows selected in the %s", during), rows, rows_wanted(a, d));
      n_got = ones(rows);
      n_want = 1 << ones(16'(d));
      checks++;
      if (n_got != n_want) fail($sformatf("%0d rows selected in the %s, expected %0d", n_got, during, n_want));
    end
    check_array(during);
    if (cs && !we && !tm) begin
      ref_q = ref_word(a);
      read[a] = 1;
      sel_r[a[1:0]] = 1;
    end
    #(T / 2 - 3000 - 100);
    expect4($sformatf("Q at the end of the %s", during), Q, ref_q);
    expect1($sformatf("STS at the end of the %s", during), dut.sts, stress);
  endtask

  // a normal cycle, TM low
  task automatic access(input logic cs, input logic we, input logic [5:0] a,
                        input logic [3:0] d);
    tick(cs, we, 1'b0, a, d);
  endtask

  // a stress cycle, TM high
  task automatic stress(input logic we, input logic [5:0] a, input logic [3:0] mask);
    tick(1'b1, we, 1'b1, a, mask);
  endtask

  function automatic logic [3:0] checker_word(input logic [5:0] a, input bit inverse);
    // cell (row, column) holds (row + column) mod 2; the column of bit i is 4i + A[1:0]
    return {4{a[2] ^ a[0] ^ inverse}};
  endfunction

  int op, n, ns_w, ns_r, nm, n_rows, len;
  logic [5:0] a;
  logic [3:0] d;
  bit rows_n_seen[5];

  initial begin
    $display("logic_tb: umars_io inside umars_model, seed %0d", SEED);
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
    // test mode: TM up in an idle cycle, idle cycles with it high, every mask at four
    // addresses with WE either way, stress cycles back to back, TM down in an idle
    // cycle; then a write and its read, and every word read back
    access(1, 0, 6'd21, 4'h0);
    tick(0, 0, 1, 6'd42, 4'h5);
    tick(0, 1, 1, 6'd7, 4'hC);
    for (int m = 0; m < 16; m++)
      for (int j = 0; j < 4; j++) stress(m[0] ^ j[0], 6'(16 * j + 5 * m), 4'(m));
    tick(0, 1, 1, 6'd63, 4'hF);
    stress(1, 6'd0, 4'hF);
    tick(0, 1, 0, 6'd9, 4'h3);
    access(1, 1, 6'd13, 4'h6);
    access(1, 0, 6'd13, 4'h0);
    for (int k = 0; k < 64; k++) access(1, 0, 6'(k), 4'hx);
    // fixed-seed random reads, writes, idle cycles and test-mode runs: TM up, one to six
    // stress or idle cycles, TM down
    for (int k = 0; k < N_RANDOM; k++) begin
      op = $random(seed) & 31;
      a = 6'($random(seed));
      d = 4'($random(seed));
      if (op < 12) access(1, 1, a, d);
      else if (op < 26) access(1, 0, a, d);
      else if (op < 30) access(0, op[0], a, d);
      else begin
        tick(0, op[0], 1, a, d);
        len = 1 + ($unsigned($random(seed)) % 6);
        for (int j = 0; j < len; j++) begin
          op = $random(seed) & 7;
          a = 6'($random(seed));
          d = 4'($random(seed));
          tick(op != 0, op[1], 1, a, d);
        end
        tick(0, op[2], 0, 6'($random(seed)), 4'($random(seed)));
      end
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
    nm = 0;
    for (int m = 0; m < 16; m++) begin
      nm += mask_seen[m];
      if (mask_seen[m]) rows_n_seen[ones(16'(m))] = 1;
    end
    n_rows = 0;
    for (int k = 0; k < 5; k++) n_rows += rows_n_seen[k];
    $display("stress_cycles = %0d", stresses);
    $display("masks_covered = %0d", nm);
    // a bench that leaves an address or a select unwritten or unread has not checked it
    if (n != 64) fail($sformatf("%0d of 64 addresses written and read", n));
    if (ns_w != 4 || ns_r != 4) fail($sformatf("selects written %0d, read %0d, of 4", ns_w, ns_r));
    if (nm != 16 || n_rows != 5) fail($sformatf("%0d of 16 masks, %0d of 5 row counts stressed", nm, n_rows));
    if (!we_in_stress[0] || !we_in_stress[1]) fail("stress cycles not run with WE both low and high");
    if (failures > SHOW) $display("(%0d more failures not shown)", failures - SHOW);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
