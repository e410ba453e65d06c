// march_tb: March C- over all 64 words of 4 bits, on the timed model
`timescale 1ps / 1fs

// March C-: up-or-down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0);
// up-or-down (r0). A word-wide march is run once for each data background (0000, 0101,
// 0011), so that every pair of bits in a word is written unequal in some pass; "1" in an
// element is the background's inverse. Each read is checked just before CLK falls.
module march_tb;

  localparam int T = 10000;            // clock period, ps
  localparam int MAX_CYCLES = 4000;    // 3 x 10 x 64 accesses, with room

  logic CLK = 1'b0, CS = 1'b0, WE = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  wire [3:0] Q;

  umars_model dut (.CLK(CLK), .CS(CS), .WE(WE), .TM(1'b0), .TS(3'b000), .A(A), .D(D), .Q(Q), .VDD(1.8));

  always #(T / 2) CLK = ~CLK;

  initial begin
    #(MAX_CYCLES * T);
    $fatal(1, "march_tb: timed out after %0d cycles", MAX_CYCLES);
  end

  int reads = 0, writes = 0, errors = 0, element_errors;
  logic [3:0] background;

  task automatic access(input logic we, input logic [5:0] a, input logic [3:0] d);
    @(negedge CLK);
    CS = 1'b1;
    WE = we;
    A = a;
    D = d;
    @(posedge CLK);
    #(T / 2 - 100);
    if (we) writes++;
    else begin
      reads++;
      if (Q !== d) begin
        errors++;
        element_errors++;
        if (errors <= 20) $display("FAIL background %b: read A %0d gave %b, expected %b", background, a, Q, d);
      end
    end
  endtask

  // one march element: each address in order, its operations in turn; op 0 = read,
  // 1 = write; value 0 = the background, 1 = its inverse
  task automatic element(input string name, input bit down, input int n_ops,
                         input bit op0, input bit v0, input bit op1, input bit v1);
    int a;
    element_errors = 0;
    for (int k = 0; k < 64; k++) begin
      a = down ? 63 - k : k;
      access(op0, 6'(a), v0 ? ~background : background);
      if (n_ops == 2) access(op1, 6'(a), v1 ? ~background : background);
    end
    $display("background %b %-10s errors %0d", background, name, element_errors);
  endtask

  logic [3:0] backgrounds[3] = '{4'b0000, 4'b0101, 4'b0011};

  initial begin
    for (int b = 0; b < 3; b++) begin
      background = backgrounds[b];
      element("up(w0)", 0, 1, 1, 0, 0, 0);
      element("up(r0,w1)", 0, 2, 0, 0, 1, 1);
      element("up(r1,w0)", 0, 2, 0, 1, 1, 0);
      element("down(r0,w1)", 1, 2, 0, 0, 1, 1);
      element("down(r1,w0)", 1, 2, 0, 1, 1, 0);
      element("up(r0)", 0, 1, 0, 0, 0, 0);
    end
    @(negedge CLK) CS = 1'b0;
    $display("march_reads = %0d", reads);
    $display("march_writes = %0d", writes);
    $display("march_errors = %0d", errors);
    $finish;
  end

endmodule
