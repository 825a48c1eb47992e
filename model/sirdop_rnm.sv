`timescale 1ns/1ps
// sirdop_rnm: real-number model of the Sirdop channel, from the transducer's EMF to the comparator's
// decision, driven by the controller's lines (the RTL closes the loop; this is not a controller).
// Equations and the block runs behind each parameter: doc/design.md, "Real-number model".
//
// Per window of cell X (from rst_X falling while int_X is high, to int_X falling):
//   clutter charge   qc = kc x (VIN(t_end + tau) - VIN(t_start + tau))            [V at VIN, "V_eq"]
//                    VIN from the Butterworth-Van Dyke transducer driven by the EMF (RK4, 5 ns):
//                    L di/dt = emf - Rm i - vCm - vin,  Cm dvCm/dt = i,  Cvin dvin/dt = i
//   DAC charge       qd = D[code] x f_clip, D = the DAC level table (1024 codes, from the dac run);
//                    the buffer ramps from buf_rst's fall, e(t) = D x (Cin/Cfo) x (t - t_brst) / W,
//                    and a ramp past +-buf_clip carries only the unclipped part into the window
//   residue          r = off[k] + gain[k] x (qc - (qd - D[512])) + noise  (RES - ref_hold at the
//                    decision, V), limited to [r_lo, r_hi] (the chain clips but keeps the sign)
// Decision at comp_clk's rising edge, on the last completed window:
//   q = (r - dref - cmp_off) > 0,  dref = step_s x (thr_s now - thr_s at az's fall)
//                                       + step_t x (thr_t now - thr_t at az's fall)
// Noise: seeded Gaussian per window, noise_eq (V_eq rms) from the noise bench's sampled estimate.

module sirdop_rnm #(
  parameter string PARAMS = ""     // parameter file ("key value" lines); "" = the plan's nominal values
) (
  input  logic [14:0] t,
  input  logic [5:0]  b,
  input  logic        lna_rst, buf_rst, ref_smp, int_a, int_b, xfer_a, xfer_b, az, rst_sh,
  input  logic        rst_a, rst_b, comp_clk, pd, tx_trig, thr_s, thr_t,
  output logic        cmp_q
);
  localparam real PI = 3.14159265358979;

  // ---- stimulus (a bench may set these by hierarchical reference at any time) ----
  real clutter_vpk         = 0.2;    // clutter at VIN, V peak (at clutter_hz)
  real clutter_deg         = 0.0;    // 0: window 0's centre on a VIN zero crossing, as the system deck
  real clutter_hz          = 1.0e6;
  bit  restart_at_tx       = 1'b0;   // 1: each T/R cycle's clutter restarts at its tx_trig
  real drift_deg_per_cycle = 0.0;    // clutter phase added at every tx_trig
  real drift_vpk_per_cycle = 0.0;    // clutter amplitude added at every tx_trig
  bit  echo_on             = 1'b0;
  real echo_db             = -57.0;  // echo against the clutter
  real echo_step_deg       = 0.0;    // echo phase step per T/R cycle (the Doppler shift)
  bit  noise_on            = 1'b0;
  int  seed                = 1;
  real tref_ns             = -1.0;   // >= 0: the EMF's time reference (window 0's centre), EMF from 0
  real env_depth           = 0.0;    // slow envelope 1 - depth x (1 + cos(2 pi (t - tref) / 3 us)) / 2
  // clutter segments (a bench's schedule): each a trapezoid in time (t_on, t_off, ramp) with its own
  // phase; when any is set, the EMF is their sum in place of the single tone
  int  nseg = 0;
  real seg_on [0:15], seg_off [0:15], seg_ramp [0:15], seg_deg [0:15];

  // ---- channel parameters (nominal values of the plan; a parameter file replaces them) ----
  real D [0:1023];                   // DAC level per code, V_eq (charge per window / Cin)
  real gain [0:7];                   // RES volts per V_eq, per window
  real off  [0:7];                   // RES - ref_hold at code 512 without clutter, per window, V
  real step_s   = 0.0111;            // ref_hold step of thr_s, V (line rising between az and decision)
  real step_t   = 0.0163;            // ref_hold step of thr_t, V
  real cmp_off  = 0.0;               // comparator input offset, V (q = 1 above it)
  real noise_eq = 0.0;               // per-window noise, V_eq rms
  real r_lo = -0.45, r_hi = 0.45;    // residue clip, V
  real buf_clip = 0.45;              // buffer output excursion limit, V
  real cin_cfo  = 10.0 / 12.0;       // Cin / Cfo
  real w_ns     = 156.25;            // window length the DAC levels refer to, ns
  // kc, tau: the clutter's window charge against the DAC's, and the chain's delay of it (the LNA's
  // closed-loop lag and the boxcar's input, ~14 ns: a ramp such as the DAC's does not see it).
  // Defaults from the agreement bench's fit at tt (doc/notes.md, T5); that bench fits them anew.
  real kc       = 1.044;
  real tau_ns   = -13.65;
  real rm = 500.0, lm = 79.6e-6, cm = 318e-12, cvin = 210e-12;   // transducer and VIN's load

  // ---- parameter file ----
  task automatic read_params(input string fn);
    int fd, n, k; string key; real v; string line;
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "sirdop_rnm: cannot open the parameter file %s", fn);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s %d %f", key, k, v);
      if ((key == "D" || key == "gain" || key == "off") && n == 3) begin
        if (key == "D") begin
          if (k < 0 || k > 1023) $fatal(1, "sirdop_rnm: D index %0d", k);
          D[k] = v;
        end else begin
          if (k < 0 || k > 7) $fatal(1, "sirdop_rnm: %s index %0d", key, k);
          if (key == "gain") gain[k] = v; else off[k] = v;
        end
        continue;
      end
      n = $sscanf(line, "%s %f", key, v);
      if (n != 2) $fatal(1, "sirdop_rnm: unreadable line in %s: %s", fn, line);
      if      (key == "step_s")   step_s   = v;
      else if (key == "step_t")   step_t   = v;
      else if (key == "cmp_off")  cmp_off  = v;
      else if (key == "noise_eq") noise_eq = v;
      else if (key == "r_lo")     r_lo     = v;
      else if (key == "r_hi")     r_hi     = v;
      else if (key == "buf_clip") buf_clip = v;
      else if (key == "cin_cfo")  cin_cfo  = v;
      else if (key == "w_ns")     w_ns     = v;
      else if (key == "kc")       kc       = v;
      else if (key == "tau_ns")   tau_ns   = v;
      else if (key == "cvin")     cvin     = v;
      else $fatal(1, "sirdop_rnm: unknown key %s in %s", key, fn);
    end
    $fclose(fd);
  endtask

  int  logfd = 0;
  initial begin
    string fn;
    // nominal: an ideal 10-bit line of 0.555 mV_eq (the plan's range at tt), gain 43 V/V
    for (int c = 0; c < 1024; c++) D[c] = (c - 512) * 0.555e-3;
    for (int k = 0; k < 8; k++) begin gain[k] = 43.0; off[k] = 0.0; end
    if (PARAMS != "") read_params(PARAMS);
    if ($value$plusargs("rnm_params=%s", fn)) read_params(fn);
    if ($value$plusargs("rnm_log=%s", fn)) begin
      logfd = $fopen(fn, "w");
      if (logfd == 0) $fatal(1, "sirdop_rnm: cannot write %s", fn);
      $fdisplay(logfd, "# time_ns cycle k code qc_veq qd_veq r_v noise_v");
    end
  end

  // ---- transducer: EMF and the BVD state, RK4 in 5 ns steps (the fastest mode is ~1e7 rad/s: 0.05
  // rad a step, local error ~3e-9); vin_at() steps a copy of the state to any later time ----
  int  k_win = 0;                    // windows started in this cycle
  real t_ref = -1.0;                 // window 0 centre of the first cycle (or of this cycle), ns
  real t_first_tx = -1.0, t_last_tx = -1.0;
  real ph_drift = 0.0, amp_drift = 0.0, echo_ph = 0.0;
  int  cycle = -1;
  real emf_amp, emf_ph;              // EMF for clutter_vpk at VIN (transfer at clutter_hz)

  task automatic bvd_gain(input real f, output real mag, output real ph);
    // VIN/EMF = Zc / (Zs + Zc), Zs = Rm + jwLm + 1/(jwCm), Zc = 1/(jwCvin)
    real w, xs, xc, den_re, den_im;
    w = 2.0 * PI * f;
    xs = w * lm - 1.0 / (w * cm);
    xc = -1.0 / (w * cvin);
    // Zc/(Zs+Zc) = j xc / (rm + j (xs + xc))
    den_re = rm; den_im = xs + xc;
    mag = (xc < 0 ? -xc : xc) / $sqrt(den_re * den_re + den_im * den_im);
    ph  = -PI / 2.0 - $atan2(den_im, den_re);
  endtask

  function automatic real trapezoid(input real tn, input real on, input real off, input real ramp);
    if (tn <= on || tn >= off) return 0.0;
    if (tn < on + ramp) return (tn - on) / ramp;
    if (tn > off - ramp) return (off - tn) / ramp;
    return 1.0;
  endfunction

  function automatic real emf_at(input real tn);
    real t0, tr, a, p, e, env;
    t0 = (tref_ns >= 0.0) ? tref_ns : t_ref;      // a bench's reference, else the first cycle's
    if (t0 < 0.0) return 0.0;
    tr = (restart_at_tx ? (t_last_tx + 37.5 * 31.25) : t0);
    if (restart_at_tx && tn < t_last_tx) return 0.0;
    a = (clutter_vpk + amp_drift) / emf_amp;
    env = 1.0 - env_depth * (1.0 + $cos(2.0 * PI * (tn - t0) / 3000.0)) / 2.0;
    p = 2.0 * PI * clutter_hz * (tn - tr) * 1e-9 - emf_ph + (clutter_deg + ph_drift) * PI / 180.0;
    if (nseg > 0) begin
      e = 0.0;
      for (int i = 0; i < nseg; i++)
        e += trapezoid(tn, seg_on[i], seg_off[i], seg_ramp[i]) * a * env
             * $sin(2.0 * PI * clutter_hz * (tn - tr) * 1e-9 - emf_ph + seg_deg[i] * PI / 180.0);
      return e;
    end
    e = a * env * $sin(p);
    if (echo_on)
      e += a * (10.0 ** (echo_db / 20.0)) * $sin(p + echo_ph * PI / 180.0);
    return e;
  endfunction

  real s_i = 0.0, s_vc = 0.0, s_v = 0.0, s_t = 0.0;   // state at time s_t (ns)

  task automatic deriv(input real tn, input real i, input real vc, input real v,
                                output real di, output real dvc, output real dv);
    di  = (emf_at(tn) - rm * i - vc - v) / lm * 1e-9;   // per ns
    dvc = i / cm * 1e-9;
    dv  = i / cvin * 1e-9;
  endtask

  task automatic rk4(inout real i, inout real vc, inout real v, input real t0, input real h);
    real k1i, k1c, k1v, k2i, k2c, k2v, k3i, k3c, k3v, k4i, k4c, k4v;
    deriv(t0, i, vc, v, k1i, k1c, k1v);
    deriv(t0 + h / 2, i + h / 2 * k1i, vc + h / 2 * k1c, v + h / 2 * k1v, k2i, k2c, k2v);
    deriv(t0 + h / 2, i + h / 2 * k2i, vc + h / 2 * k2c, v + h / 2 * k2v, k3i, k3c, k3v);
    deriv(t0 + h, i + h * k3i, vc + h * k3c, v + h * k3v, k4i, k4c, k4v);
    i  += h / 6 * (k1i + 2 * k2i + 2 * k3i + k4i);
    vc += h / 6 * (k1c + 2 * k2c + 2 * k3c + k4c);
    v  += h / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
  endtask

  // the last 64 states (320 ns), so that VIN can be had at a time before the present (tau < 0)
  localparam int NH = 64;
  real h_t [0:NH-1], h_i [0:NH-1], h_vc [0:NH-1], h_v [0:NH-1];
  int  h_n = 0;

  // VIN at time tn: steps a copy of the state from the last one at or before tn
  task automatic vin_at(input real tn, output real vout);
    real i, vc, v, tt, h;
    int j;
    i = s_i; vc = s_vc; v = s_v; tt = s_t;
    if (tn < s_t) begin
      j = h_n - 1;
      while (j >= 0 && j > h_n - NH && h_t[j % NH] > tn) j--;
      if (j < 0 || j <= h_n - NH)
        $fatal(1, "sirdop_rnm: VIN wanted %.3f ns back, beyond the kept history", s_t - tn);
      i = h_i[j % NH]; vc = h_vc[j % NH]; v = h_v[j % NH]; tt = h_t[j % NH];
    end
    while (tn - tt > 1e-9) begin
      h = (tn - tt > 5.0) ? 5.0 : (tn - tt);
      rk4(i, vc, v, tt, h);
      tt += h;
    end
    vout = v;
  endtask

  initial begin
    bvd_gain(1.0e6, emf_amp, emf_ph);
    forever begin
      h_t[h_n % NH] = s_t; h_i[h_n % NH] = s_i; h_vc[h_n % NH] = s_vc; h_v[h_n % NH] = s_v;
      h_n++;
      #5;
      rk4(s_i, s_vc, s_v, s_t, 5.0);
      s_t += 5.0;
    end
  end

  // ---- T/R cycles: phase reference, drift, echo phase ----
  always @(posedge tx_trig) begin
    cycle++;
    if (t_first_tx < 0.0) begin
      t_first_tx = $realtime;
      bvd_gain(clutter_hz, emf_amp, emf_ph);
      t_ref = t_first_tx + 37.5 * 31.25;
    end
    t_last_tx = $realtime;
    k_win     = 0;                   // windows are counted from each cycle's tx_trig
    ph_drift  += drift_deg_per_cycle;
    amp_drift += drift_vpk_per_cycle;
    echo_ph   += echo_step_deg;
  end

  // ---- windows ----
  function automatic int code_now();
    int n;
    n = 0;
    for (int i = 0; i < 15; i++) n += t[i];
    return 64 * n + b;
  endfunction

  function automatic real clip(input real x, input real lo, input real hi);
    return (x < lo) ? lo : ((x > hi) ? hi : x);
  endfunction

  real t_brst = 0.0;                 // buf_rst's last fall
  always @(negedge buf_rst) t_brst = $realtime;


  real last_r = 0.0;                 // residue of the last completed window, V (noise included)
  bit  have_r = 1'b0;
  int  last_k = 0;                   // its sample index

  // one cell: its window's start and end
  // ts, te: the window's line edges; v0: VIN at ts + tau (taken at the start)
  task automatic window_end(input real ts, input real te, input real v0, input int code, input int k);
    real qc, e0, e1, f, qd, r, n, v1;
    vin_at(te + tau_ns, v1);
    qc = kc * (v1 - v0);
    e0 = D[code] * cin_cfo * (ts - t_brst) / w_ns;
    e1 = D[code] * cin_cfo * (te - t_brst) / w_ns;
    f  = (e1 != e0) ? (clip(e1, -buf_clip, buf_clip) - clip(e0, -buf_clip, buf_clip)) / (e1 - e0) : 1.0;
    qd = D[code] * f * (te - ts) / w_ns;
    r  = off[k] + gain[k] * (qc - (qd - D[512]));
    n  = noise_on ? gain[k] * noise_eq * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    last_r = clip(r + n, r_lo, r_hi);
    have_r = 1'b1;
    last_k = k;
    if (logfd != 0)
      $fdisplay(logfd, "%.3f %0d %0d %0d %.9e %.9e %.9e %.9e", te, cycle, k, code, qc, qd, r, n);
  endtask

  real ts_a = -1.0, ts_b = -1.0, v0_a, v0_b;
  int  code_a, code_b, k_a, k_b;
  always @(negedge rst_a) if (int_a && !pd) begin
    ts_a = $realtime; vin_at(ts_a + tau_ns, v0_a); code_a = code_now(); k_a = k_win; k_win++;
  end
  always @(negedge rst_b) if (int_b && !pd) begin
    ts_b = $realtime; vin_at(ts_b + tau_ns, v0_b); code_b = code_now(); k_b = k_win; k_win++;
  end
  always @(negedge int_a) if (ts_a >= 0.0) begin window_end(ts_a, $realtime, v0_a, code_a, k_a & 7); ts_a = -1.0; end
  always @(negedge int_b) if (ts_b >= 0.0) begin window_end(ts_b, $realtime, v0_b, code_b, k_b & 7); ts_b = -1.0; end

  // ---- threshold lines at the reference's sampling, comparator ----
  logic thr_s_az = 1'b0, thr_t_az = 1'b0;
  always @(negedge az) begin thr_s_az = thr_s; thr_t_az = thr_t; end

  real dref = 0.0;                   // the threshold lines' step of ref_hold at this decision, V
  always @(posedge comp_clk) begin
    dref = step_s * ((thr_s ? 1.0 : 0.0) - (thr_s_az ? 1.0 : 0.0))
         + step_t * ((thr_t ? 1.0 : 0.0) - (thr_t_az ? 1.0 : 0.0));
    #2 cmp_q = have_r && (last_r - dref - cmp_off > 0.0);
  end

  always @(posedge pd) begin
    ts_a = -1.0; ts_b = -1.0; have_r = 1'b0; k_win = 0;
  end

  initial cmp_q = 1'b0;
endmodule
