`timescale 1ns/1ps
// tb_rnm: the loop controller (rtl/sirdop_ctrl.sv) closing the loop around the channel's real-number
// model (model/sirdop_rnm.sv). Run by sirdop/model.py and sirdop/agreement.py; plusargs:
//   +rnm_params=FILE  channel parameters (read by the model)     +cycles=N  T/R cycles to run
//   +ctrl_log=FILE    one line per T/R cycle: cycle, time, locked, ens_first, the 8 codes
//   +rnm_log=FILE     one line per window (the model)            +lines=FILE  the lines at every clock
//   +script=FILE      a scripted comparator: lines "codes c0 .. c7"; the controller acquires each
//                     set in turn (acquire pulsed after HOLD locked cycles) and the model's
//                     decisions are replaced by the target codes' bits
//   +clutter_vpk= +clutter_deg= +clutter_hz= +restart=0/1 +drift_deg= +drift_vpk= +echo=0/1
//   +echo_db= +echo_step_deg= +noise=0/1 +seed=N +hold=N +env_depth=
module tb_rnm;
  parameter int N_WAIT = 4;
  parameter int N_ENS  = 64;

  logic clk = 1'b0, rst_n = 1'b0, acquire = 1'b0, pd_req = 1'b0, cmp_q;
  logic tx_trig, lna_rst, buf_rst, ref_smp, int_a, int_b, xfer_a, xfer_b, az, rst_sh, rst_a, rst_b;
  logic comp_clk, pd, code_valid, locked, thr_s, thr_t, ens_first, q_model;
  logic [14:0] t; logic [5:0] b; logic [9:0] code; logic [2:0] code_idx;

  always #15.625 clk = ~clk;

  sirdop_ctrl #(.N_WAIT(N_WAIT), .N_ENS(N_ENS)) u_ctrl (
    .clk, .rst_n, .acquire, .pd_req, .cmp_q, .tx_trig, .t, .b, .lna_rst, .buf_rst, .ref_smp,
    .int_a, .int_b, .xfer_a, .xfer_b, .az, .rst_sh, .rst_a, .rst_b, .comp_clk, .pd, .code,
    .code_idx, .code_valid, .locked, .thr_s, .thr_t, .ens_first);

  sirdop_rnm u_rnm (
    .t, .b, .lna_rst, .buf_rst, .ref_smp, .int_a, .int_b, .xfer_a, .xfer_b, .az, .rst_sh, .rst_a,
    .rst_b, .comp_clk, .pd, .tx_trig, .thr_s, .thr_t, .cmp_q(q_model));

  // ---- scripted comparator ----
  int  nsets = 0, set_i = 0, hold = 2;
  logic [9:0] target [0:63][0:7];
  bit scripted = 1'b0;
  always_comb cmp_q = scripted ? target[set_i][u_rnm.last_k][u_ctrl.bitpos] : q_model;

  initial begin
    string fn, line; int fd, n; int c[8]; real v; int iv;
    if ($value$plusargs("script=%s", fn)) begin
      fd = $fopen(fn, "r");
      if (fd == 0) $fatal(1, "tb_rnm: cannot open %s", fn);
      while (!$feof(fd)) begin
        line = "";
        if ($fgets(line, fd) == 0) break;
        if (line.len() < 2 || line[0] == "#") continue;
        n = $sscanf(line, "codes %d %d %d %d %d %d %d %d", c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7]);
        if (n != 8) $fatal(1, "tb_rnm: unreadable script line: %s", line);
        for (int k = 0; k < 8; k++) target[nsets][k] = 10'(c[k]);
        nsets++;
      end
      $fclose(fd);
      if (nsets == 0) $fatal(1, "tb_rnm: empty script %s", fn);
      scripted = 1'b1;
    end
    if ($value$plusargs("hold=%d", iv)) hold = iv;
    if ($value$plusargs("clutter_vpk=%f", v)) u_rnm.clutter_vpk = v;
    if ($value$plusargs("clutter_deg=%f", v)) u_rnm.clutter_deg = v;
    if ($value$plusargs("clutter_hz=%f", v)) u_rnm.clutter_hz = v;
    if ($value$plusargs("restart=%d", iv)) u_rnm.restart_at_tx = iv[0];
    if ($value$plusargs("drift_deg=%f", v)) u_rnm.drift_deg_per_cycle = v;
    if ($value$plusargs("drift_vpk=%f", v)) u_rnm.drift_vpk_per_cycle = v;
    if ($value$plusargs("echo=%d", iv)) u_rnm.echo_on = iv[0];
    if ($value$plusargs("echo_db=%f", v)) u_rnm.echo_db = v;
    if ($value$plusargs("echo_step_deg=%f", v)) u_rnm.echo_step_deg = v;
    if ($value$plusargs("noise=%d", iv)) u_rnm.noise_on = iv[0];
    if ($value$plusargs("env_depth=%f", v)) u_rnm.env_depth = v;
    if ($value$plusargs("seed=%d", iv)) u_rnm.seed = iv;
  end

  // after each lock: HOLD locked cycles, then the next set (scripted), or the end
  int cycles = 100, ncyc = 0, locked_cycles = 0;
  int ctrl_fd = 0, lines_fd = 0;
  initial begin
    string fn;
    void'($value$plusargs("cycles=%d", cycles));
    if ($value$plusargs("ctrl_log=%s", fn)) begin
      ctrl_fd = $fopen(fn, "w");
      if (ctrl_fd == 0) $fatal(1, "tb_rnm: cannot write %s", fn);
      $fdisplay(ctrl_fd, "# cycle tx_trig_ns locked ens_first code0 .. code7 (the codes of its gate)");
    end
    if ($value$plusargs("lines=%s", fn)) begin
      lines_fd = $fopen(fn, "w");
      if (lines_fd == 0) $fatal(1, "tb_rnm: cannot write %s", fn);
      $fdisplay(lines_fd, "# time_ns lines (bit 52 first: ens_first thr_t thr_s locked ... t0)");
    end
    #250 rst_n = 1'b1;
  end

  always @(posedge clk) begin
    if (lines_fd != 0)
      #0.001 $fdisplay(lines_fd, "%.3f %b", $realtime - 0.001, u_ctrl.lines_q);
  end

  // one line per cycle, at its gate's first clock: the codes its gate uses; the time is its tx_trig's
  real t_tx = 0.0;
  bit  ensf = 1'b0;
  int  ncyc_gate = 0;
  always @(posedge tx_trig) begin t_tx = $realtime; ensf = ens_first; end
  always @(posedge code_valid) if (code_idx == 3'd0 && ctrl_fd != 0) begin
    $fwrite(ctrl_fd, "%0d %.3f %0d %0d", ncyc - 1, t_tx, locked, ensf);
    for (int k = 0; k < 8; k++) $fwrite(ctrl_fd, " %0d", u_ctrl.code_q[k]);
    $fwrite(ctrl_fd, "\n");
  end

  always @(posedge tx_trig) begin
    ncyc++;
    if (locked) locked_cycles++; else locked_cycles = 0;
    if (scripted && locked_cycles >= hold && set_i + 1 < nsets) begin
      set_i++;
      locked_cycles = 0;
      acquire = 1'b1;
      repeat (4) @(posedge clk);
      acquire = 1'b0;
    end
    if (ncyc > cycles || (scripted && set_i + 1 == nsets && locked_cycles >= hold + 1)) begin
      if (ctrl_fd != 0) $fclose(ctrl_fd);
      if (lines_fd != 0) $fclose(lines_fd);
      if (u_rnm.logfd != 0) $fclose(u_rnm.logfd);
      $display("tb_rnm: %0d T/R cycles, %0d code sets", ncyc, nsets);
      $finish;
    end
  end
endmodule
