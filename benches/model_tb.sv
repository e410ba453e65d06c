// model_tb: a read sequence through umars_model, each read's access printed.
//
// +umars_params=FILE (the model's), +cycles=FILE with one cycle a line, "op addr data duty"
// (op W, R or N; addr and data in hex; duty the share of the period with CLK high), and
// +vdd=VOLTS. Edges are steps at the transistor bench's 50% points: CLK rises at
// T_FIRST + k PERIOD, the inputs change at 70% of the period before.
`timescale 1ps / 1fs

module model_tb;
  localparam real PERIOD = 10000.0;  // ps, 100 MHz
  localparam real T_FIRST = 10000.0;
  localparam real INPUT_AT = 0.7;

  logic CLK = 1'b0, CS = 1'b0, WE = 1'b0;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  wire [3:0] Q;
  real vdd;

  umars_model dut (.CLK(CLK), .CS(CS), .WE(WE), .TM(1'b0), .TS(3'b000), .A(A), .D(D), .Q(Q), .VDD(vdd));

  string ops[$];
  int addrs[$], datas[$];
  real duties[$];

  task automatic load_cycles(input string path);
    int fd, n, a, d;
    string line, op;
    real duty;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open the cycle file '%s'", path);
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      n = $sscanf(line, "%s %h %h %f", op, a, d, duty);
      if (n != 4 || !(op == "W" || op == "R" || op == "N") || duty <= 0.0 || duty >= 1.0)
        $fatal(1, "model_tb: unparsed cycle line in %s: %s", path, line);
      ops.push_back(op);
      addrs.push_back(a);
      datas.push_back(d);
      duties.push_back(duty);
    end
    $fclose(fd);
    if (ops.size() == 0) $fatal(1, "model_tb: %s holds no cycle", path);
  endtask

  // inputs of cycle k, set at 70% of the period before its CLK edge
  task automatic set_inputs(input int k);
    int a, d;
    a  = addrs[k];
    d  = datas[k];
    CS = (ops[k] != "N");
    WE = (ops[k] != "R");
    A  = a[5:0];
    D  = (ops[k] == "R") ? 4'h0 : d[3:0];
  endtask

  initial begin
    string path;
    real start, edge_q;
    if (!$value$plusargs("cycles=%s", path)) $fatal(1, "model_tb: no cycle file (+cycles=FILE)");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: no supply (+vdd=VOLTS)");
    load_cycles(path);
    #(T_FIRST - (1.0 - INPUT_AT) * PERIOD);
    set_inputs(0);
    for (int k = 0; k < ops.size(); k++) begin
      start = T_FIRST + k * PERIOD;
      #(start - $realtime);
      CLK = 1'b1;
      edge_q = -1.0;
      fork
        begin
          #(duties[k] * PERIOD);
          CLK = 1'b0;
        end
        begin
          #(INPUT_AT * PERIOD);
          if (k + 1 < ops.size()) set_inputs(k + 1);
        end
        begin
          if (ops[k] == "R") begin
            @(Q);
            edge_q = $realtime;
          end
        end
        begin
          #(0.95 * PERIOD);
        end
      join_any
      #(start + 0.95 * PERIOD - $realtime);
      disable fork;
      if (ops[k] == "R") begin
        if (edge_q < 0.0) $display("read %0d no_change q=%b", k, Q);
        else
          $display("read %0d access_ps %.3f q=%b t_rep_ps %.3f dv_bl_mv %.4f dv_dl_mv %.4f margin_mv %.4f",
                   k, edge_q - start, Q, dut.t_rep_ps, dut.dv_bl_mv, dut.dv_dl_mv, dut.margin_mv);
      end
    end
    $display("done %0d cycles", ops.size());
    $finish;
  end
endmodule
