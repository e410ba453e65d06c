// umars_model: timed real-number model of the UMARS macro, for the chip's simulations.
//
// The input logic is umars_io itself; the array, the replica-timed read and the output
// are equations. The parameters are a corner's fit from block runs of the transistors
// (benches/model_fit.py writes the file), read at time zero from +umars_params=FILE.
// Units as in the parameter names: uA, fF, V, mV, ps.
//
// A weak write (a write with TM at its CLK rise, step TS) has no weak cell to find here:
// the model's cells are all good, so the word takes D only at the corner's steps that
// write a good cell (weak_write_step and stronger; 8 where none does) and is left as it
// was at the weaker steps. Q moves on reads alone, as ever.
`timescale 1ps / 1fs

module umars_model (
    input  logic       CLK,
    input  logic       CS,
    input  logic       WE,
    input  logic       TM,   // weak-write test mode, taken with D on writes
    input  logic [2:0] TS,   // weak-write step: 0 the weakest, 7 the strongest
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  real        VDD   // supply, V
);

  // fitted parameters
  real i_read_ua;    // bitcell read current into a bitline at VDD
  real i_rep_ua;     // one replica cell's current into RBL
  real c_bl_ff;      // bitline with its cells, precharge, mux and wire
  real c_rbl_ff;     // replica bitline
  real v_trip_v;     // RBL level at which the detector trips
  real n_rep;        // replica cells on RBL
  real t_clk2wl_ps;  // CLK rise to the far wordline at 50%
  real t_det_ps;     // RBL at V_trip to SAE at 50%
  real k_dl;         // dV_DL / dV_BL at SAE, the mux's lag
  real t_sa_ps;      // SAE to the latch's output
  real t_out_ps;     // latch output to Q at 50% into 20 fF
  real sigma_os_mv;  // sense-amplifier input offset, sigma
  real mean_os_mv;   // and its mean
  int  weak_write_step;  // weakest TS step that writes a good cell; 8: none does

  // the read path's equations, evaluated at each read
  real t_rep_ps, dv_bl_mv, dv_dl_mv, margin_mv, t_access_ps;

  logic cs_q, we_q;
  logic [3:0] ar, sel, sel_b, dq;
  logic tm_q;
  logic [7:0] tw;
  logic mem[16][16];  // [row][column]; bit i of a word is column 4i + A[1:0]

  umars_io u_io (
      .CLK  (CLK),
      .CS   (CS),
      .WE   (WE),
      .TM   (TM),
      .TS   (TS),
      .A    (A),
      .D    (D),
      .CS_Q (cs_q),
      .WE_Q (we_q),
      .AR   (ar),
      .SEL  (sel),
      .SEL_B(sel_b),
      .DQ   (dq),
      .TM_Q (tm_q),
      .TW   (tw)
  );

  string need[14] = '{"i_read_ua", "i_rep_ua", "c_bl_ff", "c_rbl_ff", "v_trip_v", "n_rep",
                      "t_clk2wl_ps", "t_det_ps", "k_dl", "t_sa_ps", "t_out_ps",
                      "sigma_os_mv", "mean_os_mv", "weak_write_step"};

  // parameter file: one "name value" a line, '#' starts a comment
  task automatic load_params(input string path);
    int fd, n;
    string line, name;
    real value;
    bit seen[14];
    real v[14];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "umars_model: cannot open the parameter file '%s'", path);
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      n = $sscanf(line, "%s %f", name, value);
      if (n != 2) $fatal(1, "umars_model: unparsed line in %s: %s", path, line);
      for (int k = 0; k < 14; k++)
        if (name == need[k]) begin
          v[k] = value;
          seen[k] = 1;
        end
    end
    $fclose(fd);
    for (int k = 0; k < 14; k++)
      if (!seen[k])
        $fatal(1, "umars_model: %s has no value for %s", path, need[k]);
    i_read_ua = v[0];
    i_rep_ua = v[1];
    c_bl_ff = v[2];
    c_rbl_ff = v[3];
    v_trip_v = v[4];
    n_rep = v[5];
    t_clk2wl_ps = v[6];
    t_det_ps = v[7];
    k_dl = v[8];
    t_sa_ps = v[9];
    t_out_ps = v[10];
    sigma_os_mv = v[11];
    mean_os_mv = v[12];
    if (v[13] != $floor(v[13]) || v[13] < 0.0 || v[13] > 8.0)
      $fatal(1, "umars_model: weak_write_step in %s is %g, not a step from 0 to 8", path, v[13]);
    weak_write_step = int'(v[13]);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("umars_params=%s", path))
      $fatal(1, "umars_model: no parameter file (+umars_params=FILE)");
    load_params(path);
    Q = 'x;  // undefined until the first read
  end

  // replica timing and the sensed signal
  function automatic void read_path(input real vdd);
    t_rep_ps    = c_rbl_ff * (vdd - v_trip_v) / (n_rep * i_rep_ua) * 1.0e3;
    dv_bl_mv    = i_read_ua * (t_rep_ps + t_det_ps) / c_bl_ff;
    dv_dl_mv    = k_dl * dv_bl_mv;
    margin_mv   = dv_dl_mv - 6.0 * 1.23 * sigma_os_mv - (mean_os_mv < 0 ? -mean_os_mv : mean_os_mv);
    t_access_ps = t_clk2wl_ps + t_rep_ps + t_det_ps + t_sa_ps + t_out_ps;
  endfunction

  // bits of the selected word: slice i, column 4i + k for the one-hot SEL[k]
  function automatic logic [3:0] word_at(input logic [3:0] row, input logic [3:0] s);
    logic [3:0] w;
    for (int i = 0; i < 4; i++) begin
      w[i] = 1'bx;
      if ($isunknown(row) || $isunknown(s) || $countones(s) != 1) continue;
      for (int k = 0; k < 4; k++) if (s[k]) w[i] = mem[row][4*i+k];
    end
    return w;
  endfunction

  // whether a weak write of the one-hot step t writes a good cell: 1 or 0, x for no
  // single step
  function automatic logic weak_writes(input logic [7:0] t);
    if ($isunknown(t) || $countones(t) != 1) return 1'bx;
    for (int s = 0; s < 8; s++) if (t[s]) return s >= weak_write_step;
  endfunction

  // An access starts at CLK rise with CS; the flops' outputs are read once the
  // wordline is up, t_clk2wl later.
  always @(posedge CLK) begin
    logic takes;
    #(t_clk2wl_ps);
    if (cs_q === 1'b1 && we_q === 1'b1) begin
      // write: every selected column of the row takes its slice's data bit; a weak write
      // only at a step that writes a good cell, and none at the weaker steps
      takes = (tm_q === 1'b0) ? 1'b1 : (tm_q === 1'b1) ? weak_writes(tw) : 1'bx;
      if (takes !== 1'b0)
        for (int i = 0; i < 4; i++)
          for (int k = 0; k < 4; k++)
            if ($isunknown(ar)) ;
            else if (sel[k] === 1'b1 && takes === 1'b1) mem[ar][4*i+k] = dq[i];
            else if (sel[k] !== 1'b0) mem[ar][4*i+k] = 1'bx;
    end else if (cs_q === 1'b1 && we_q === 1'b0) begin
      logic [3:0] w;
      read_path(VDD);
      w = word_at(ar, sel);
      if (margin_mv < 0.0) w = 'x;
      Q <= #(t_access_ps - t_clk2wl_ps) w;
    end else if (cs_q !== 1'b0) begin
      Q <= 'x;  // an unknown CS or WE at CLK rise
    end
  end

endmodule
