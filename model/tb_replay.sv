`timescale 1ns/1ps
// tb_replay: the channel's real-number model driven by a recorded line sequence (a d_source file
// written by sirdop/lines.py), open loop, for the agreement bench (sirdop/agreement.py). Plusargs:
//   +replay=FILE  the lines                 +rnm_params=FILE, +rnm_log=FILE  (read by the model)
//   +tref_ns=T    the EMF's time reference  +clutter_vpk= +env_depth=
//   +sched=FILE   clutter segments, lines "seg t_on_ns t_off_ns ramp_ns phase_deg"
module tb_replay;
  logic [14:0] t = '0; logic [5:0] b = '0;
  logic lna_rst = 1, buf_rst = 1, ref_smp = 0, int_a = 1, int_b = 0, xfer_a = 0, xfer_b = 0, az = 0;
  logic rst_sh = 1, rst_a = 1, rst_b = 1, comp_clk = 0, thr_s = 0, thr_t = 0, pd = 1, tx_trig = 0;
  logic cmp_q;

  sirdop_rnm u_rnm (.t, .b, .lna_rst, .buf_rst, .ref_smp, .int_a, .int_b, .xfer_a, .xfer_b, .az,
                    .rst_sh, .rst_a, .rst_b, .comp_clk, .pd, .tx_trig, .thr_s, .thr_t, .cmp_q);

  initial begin
    string fn, line, tok; int fd, n, pos; real v, tn; real a0, a1, a2, a3;
    logic [36:0] st;
    if ($value$plusargs("tref_ns=%f", v)) u_rnm.tref_ns = v;
    if ($value$plusargs("clutter_vpk=%f", v)) u_rnm.clutter_vpk = v;
    if ($value$plusargs("env_depth=%f", v)) u_rnm.env_depth = v;
    if ($value$plusargs("sched=%s", fn)) begin
      fd = $fopen(fn, "r");
      if (fd == 0) $fatal(1, "tb_replay: cannot open %s", fn);
      while (!$feof(fd)) begin
        line = "";
        if ($fgets(line, fd) == 0) break;
        if (line.len() < 2 || line[0] == "#") continue;
        if ($sscanf(line, "seg %f %f %f %f", a0, a1, a2, a3) != 4) $fatal(1, "tb_replay: bad line %s", line);
        u_rnm.seg_on[u_rnm.nseg] = a0; u_rnm.seg_off[u_rnm.nseg] = a1;
        u_rnm.seg_ramp[u_rnm.nseg] = a2; u_rnm.seg_deg[u_rnm.nseg] = a3;
        u_rnm.nseg++;
      end
      $fclose(fd);
    end
    if (!$value$plusargs("replay=%s", fn)) $fatal(1, "tb_replay: +replay=FILE needed");
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "tb_replay: cannot open %s", fn);
    n = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == "*") continue;
      // time (s), then 37 states "0s"/"1s" in sirdop/lines.py's REPLAYED order
      if ($sscanf(line, "%e", tn) != 1) $fatal(1, "tb_replay: bad row %s", line);
      pos = 0;
      while (pos < line.len() && line[pos] != " ") pos++;
      for (int i = 0; i < 37; i++) begin
        while (pos < line.len() && line[pos] == " ") pos++;
        if (pos + 1 >= line.len() || line[pos + 1] != "s" || (line[pos] != "0" && line[pos] != "1"))
          $fatal(1, "tb_replay: bad state %0d in row %s", i, line);
        st[i] = (line[pos] == "1");
        pos += 2;
      end
      if (tn * 1e9 > $realtime) #(tn * 1e9 - $realtime);
      t = st[14:0]; b = st[20:15];
      {rst_b, rst_a, rst_sh, az, xfer_b, xfer_a, int_b, int_a, ref_smp, buf_rst, lna_rst} = st[31:21];
      comp_clk = st[32]; thr_s = st[33]; thr_t = st[34]; pd = st[35]; tx_trig = st[36];
      n++;
    end
    $fclose(fd);
    #400;
    if (u_rnm.logfd != 0) $fclose(u_rnm.logfd);
    $display("tb_replay: %0d rows", n);
    $finish;
  end
endmodule
