`timescale 1ns/1ps
// The logic bench: the loop controller (rtl/sirdop_ctrl.sv) closing the loop around the channel's
// real-number model (model/sirdop_rnm.sv, nominal parameters, noise off, the clutter restarting at
// each tx_trig as the transmit pulse makes it). Self-checking; run by benches/logic.sh, one unit per
// simulation (iverilog -P tb_sirdop_logic.UNIT=N), since every model instance integrates its
// transducer for the whole run:
//   UNIT 0, product (N_ENS = 64, default parameters): reset test; acquire raised after reset and held
//     high (one acquisition); the search's rounding (|residue| <= 0.6 LSB at lock); static clutter
//     held through a whole ensemble; clutter drifting 0.95 LSB per ensemble at the largest windows,
//     followed over three ensembles with no step against the drift (no limit cycle).
//   UNIT 1, rules (N_ENS = 4, N_WAIT = 1): PD in mid-ensemble; pd_req seen at each clock of the tail
//     after an ensemble's last cycle (deferred: the step lands) and one clock before it (the step
//     is lost).
//   UNIT 2, rules (N_ENS = 4, N_WAIT = 0, GATE_DELAY = 8, N_TR = 108: the tail crosses the cycle
//     start): lock without blanking, a step after an ensemble, PD and an ensemble from the first
//     cycle after wake.
// Watched on every clock of every unit: no X or Z on any output from time 0 (reset_unknowns);
// tx_trig every N_TR clocks, or N_WAKE after pd falls; ens_first only with tx_trig, N_ENS cycles
// apart unless PD cut the ensemble; codes (code_valid) frozen through each ensemble, at most one LSB
// from one ensemble to the next; the threshold lines at each az and decision as the cycle's kind
// asks (search: thr_s 1 then 0; +t: thr_t 0 then 1; -t: thr_t 1 then 0; else 0 and 0), steady over
// j = 1..3 and j = 4..7; one +t and one -t cycle in each pair of an ensemble.
// Prints "checks = N", "failures = N", "reset_unknowns = N" and ends with $finish; $fatal only when
// the run cannot be judged (a time-out by clock count).

module tb_sirdop_logic #(
  parameter int UNIT = 0
);
  localparam int N_TR   = (UNIT == 2) ? 108 : 96;
  localparam int G      = (UNIT == 2) ? 8 : 0;
  localparam int N_WAIT = (UNIT == 0) ? 4 : ((UNIT == 1) ? 1 : 0);
  localparam int N_ENS  = (UNIT == 0) ? 64 : 4;
  localparam int N_WAKE = 160;
  localparam int GUARD  = 3;
  localparam int GF = G + 32, GL = G + 95;
  localparam int MAX_CLOCKS = (UNIT == 0) ? 30000 : 12000;   // time-out: the run cannot be judged
  localparam real TCK = 31.25;

  logic clk = 1'b0;
  always #(TCK / 2) clk = ~clk;

  logic rst_n, acquire = 1'b0, pd_req = 1'b0;
  initial rst_n = 1'b0;                            // an event at time 0: the reset acts at once
  wire  cmp_q;
  wire  tx_trig, lna_rst, buf_rst, ref_smp, int_a, int_b, xfer_a, xfer_b, az, rst_sh, rst_a, rst_b;
  wire  comp_clk, pd, code_valid, locked, thr_s, thr_t, ens_first;
  wire  [14:0] t;
  wire  [5:0]  b;
  wire  [9:0]  code;
  wire  [2:0]  code_idx;

  sirdop_ctrl #(.N_TR(N_TR), .GATE_DELAY(G), .GUARD(GUARD), .N_WAIT(N_WAIT), .N_WAKE(N_WAKE),
                .N_ENS(N_ENS)) dut (
    .clk(clk), .rst_n(rst_n), .acquire(acquire), .pd_req(pd_req), .cmp_q(cmp_q),
    .tx_trig(tx_trig), .t(t), .b(b), .lna_rst(lna_rst), .buf_rst(buf_rst), .ref_smp(ref_smp),
    .int_a(int_a), .int_b(int_b), .xfer_a(xfer_a), .xfer_b(xfer_b), .az(az), .rst_sh(rst_sh),
    .rst_a(rst_a), .rst_b(rst_b), .comp_clk(comp_clk), .pd(pd), .code(code), .code_idx(code_idx),
    .code_valid(code_valid), .locked(locked), .thr_s(thr_s), .thr_t(thr_t), .ens_first(ens_first));

  sirdop_rnm chan (
    .t(t), .b(b), .lna_rst(lna_rst), .buf_rst(buf_rst), .ref_smp(ref_smp), .int_a(int_a),
    .int_b(int_b), .xfer_a(xfer_a), .xfer_b(xfer_b), .az(az), .rst_sh(rst_sh), .rst_a(rst_a),
    .rst_b(rst_b), .comp_clk(comp_clk), .pd(pd), .tx_trig(tx_trig), .thr_s(thr_s), .thr_t(thr_t),
    .cmp_q(cmp_q));

  wire [52:0] dout = {ens_first, thr_t, thr_s, locked, code_valid, code_idx, code, tx_trig, pd,
                      comp_clk, rst_b, rst_a, rst_sh, az, xfer_b, xfer_a, int_b, int_a, ref_smp,
                      buf_rst, lna_rst, b, t};

  integer checks = 0, failures = 0, unknowns = 0;
  integer n = 0;                                   // clock periods since time 0

  task automatic check(input bit cond, input string msg);
    checks++;
    if (!cond) begin
      failures++;
      if (failures <= 40) $display("FAIL unit %0d n=%0d: %s", UNIT, n, msg);
    end
  endtask

  // ---------------------------------------------------------------------------------------------
  // Watch, on the falling edge (outputs settled, inputs of the next rising edge set)
  // ---------------------------------------------------------------------------------------------
  integer last_tx = -1, pd_fall = -1, wake_tx = -1, n_lock_rise = 0, n_lock_fall = 0;
  integer cyc_c = -1;                              // clock in the running cycle (from tx_trig)
  integer cycles_since_wake = 0;
  bit     prev_pd = 1'b1, prev_lock = 1'b0, after_wake = 1'b1;
  // ensembles seen on the outputs
  bit     in_ens = 0;                              // a tracking ensemble is running
  integer ens_pos = -1, n_ens = 0;
  logic [79:0] ens_codes, prev_ens_codes, gate_codes;
  bit     have_prev_ens = 0, prev_ens_whole = 0;
  integer step_dir [8];                            // last step's sign per sample, 0 none
  integer reversals = 0, steps [8];
  // threshold kinds: 0 none, 1 search, 2 +t, 3 -t (4: tracking, sign still to read)
  integer kind_g = 0, kind_tl = 0, first_sign = 0;
  integer j_g, k_g, tl_c = -1;
  logic [1:0] lines_az = 2'b00, thr_hist [3] = '{2'b00, 2'b00, 2'b00};
  bit     az_prev = 0;
  // residue of each decision, LSB (the model's last window, at comp_clk)
  real    r_lsb, r_max [8];
  bit     r_watch = 0;

  bit     trace = 0;                               // +trace: codes per ensemble, each decision
  initial begin
    for (int k = 0; k < 8; k++) begin step_dir[k] = 0; steps[k] = 0; r_max[k] = 0.0; end
    trace = $test$plusargs("trace");
  end

  function automatic real lsb_v(input integer k);
    return chan.gain[k] * (chan.D[513] - chan.D[512]);
  endfunction

  always @(negedge clk) begin
    n++;
    if (n > MAX_CLOCKS) begin
      $display("logic: unit %0d time-out after %0d clocks: the run cannot be judged", UNIT, n);
      $fatal(1, "time-out");
    end
    // reset test: every output known on every clock, reset included
    if ((^dout) === 1'bx) begin
      unknowns++;
      if (unknowns <= 5) $display("UNKNOWN unit %0d n=%0d outputs %b", UNIT, n, dout);
    end
    if (prev_pd && !pd) begin pd_fall = n; after_wake = 1; cycles_since_wake = 0; end
    if (!prev_lock && locked) n_lock_rise++;
    if (prev_lock && !locked && !pd) n_lock_fall++;
    if (pd || !locked) in_ens = 0;                // PD and a new search end the ensemble
    if (pd) begin cyc_c = -1; tl_c = -1; kind_g = 0; kind_tl = 0; end

    // tx_trig spacing, ens_first only with tx_trig
    if (ens_first === 1'b1) check(tx_trig === 1'b1, "ens_first only with tx_trig");
    if (tx_trig === 1'b1) begin
      checks++;
      if (after_wake ? (n - pd_fall != N_WAKE) : (last_tx >= 0 && n - last_tx != N_TR)) begin
        failures++;
        $display("FAIL unit %0d n=%0d tx_trig %0d clocks after the %s", UNIT, n,
                 n - (after_wake ? pd_fall : last_tx), after_wake ? "PD release" : "last tx_trig");
      end
      if (after_wake) wake_tx = n; else cycles_since_wake++;
      after_wake = 0; last_tx = n; cyc_c = 0;
      // ensembles
      if (ens_first === 1'b1) begin
        if (in_ens) begin
          check(ens_pos == N_ENS - 1, $sformatf("ensemble of %0d cycles (seen %0d)", N_ENS, ens_pos + 1));
          prev_ens_whole = (ens_pos == N_ENS - 1);
        end else prev_ens_whole = 0;
        in_ens = 1; ens_pos = 0; n_ens++;
      end else if (in_ens) begin
        ens_pos++;
        check(ens_pos < N_ENS, "ens_first after N_ENS cycles");
      end
    end else if (cyc_c >= 0) cyc_c++;

    // gate position, the cycle's threshold kind (fixed as its gate starts), tail
    if (cyc_c == GF) begin
      if (!locked && cycles_since_wake >= N_WAIT) kind_g = 1;
      else if (locked && in_ens) kind_g = 4;
      else kind_g = 0;
    end
    if (cyc_c == GL + 1) begin tl_c = 0; kind_tl = kind_g; end
    else if (tl_c >= 0) tl_c = (tl_c == 7) ? -1 : tl_c + 1;

    // threshold lines: steady over j = 1..3 and 4..7; levels at az and at the decision
    if (az_prev && !pd) check(lines_az == {thr_t, thr_s}, "threshold lines steady on the clock after az");
    az_prev = (az === 1'b1);
    if (az === 1'b1) begin
      check(thr_hist[0] == {thr_t, thr_s}, "threshold lines steady from the clock before az");
      lines_az = {thr_t, thr_s};
      if (kind_g == 4 && cyc_c == GF + 2) begin    // a tracking cycle shows its sign at sample 0
        kind_g = thr_t ? 3 : 2;
        if (ens_pos % 2 == 0) first_sign = kind_g;
        else check(kind_g != first_sign, $sformatf("cycles %0d and %0d of an ensemble: one +t, one -t",
                                                   ens_pos - 1, ens_pos));
      end
    end
    if (comp_clk === 1'b1) begin
      integer kd;
      kd = (tl_c == 7) ? kind_tl : kind_g;
      check(thr_hist[0] == {thr_t, thr_s} && thr_hist[1] == {thr_t, thr_s} && thr_hist[2] == {thr_t, thr_s},
            "threshold lines steady over j = 4..7");
      case (kd)
        1: check(lines_az == 2'b01 && {thr_t, thr_s} == 2'b00, "search decision: thr_s 1 at az, 0 at the decision");
        2: check(lines_az == 2'b00 && {thr_t, thr_s} == 2'b10, "+t decision: thr_t 0 at az, 1 at the decision");
        3: check(lines_az == 2'b10 && {thr_t, thr_s} == 2'b00, "-t decision: thr_t 1 at az, 0 at the decision");
        0: check(lines_az == 2'b00 && {thr_t, thr_s} == 2'b00, "no threshold: both lines 0");
        default: check(0, "tracking decision of unknown sign");
      endcase
      if (trace && chan.have_r)
        $display("trace unit %0d n=%0d kind %0d sample %0d code %0d residue %.3f LSB q %b", UNIT, n, kd,
                 chan.last_k, chan.code_a, chan.last_r / lsb_v(chan.last_k), cmp_q);
      if (r_watch && (kd == 2 || kd == 3) && chan.have_r) begin
        r_lsb = chan.last_r / lsb_v(chan.last_k);
        if ((r_lsb < 0 ? -r_lsb : r_lsb) > r_max[chan.last_k]) r_max[chan.last_k] = (r_lsb < 0 ? -r_lsb : r_lsb);
      end
    end
    thr_hist[2] = thr_hist[1]; thr_hist[1] = thr_hist[0]; thr_hist[0] = {thr_t, thr_s};

    // codes of each gate: frozen through an ensemble, one LSB at most between ensembles
    if (code_valid === 1'b1) begin
      gate_codes[10 * code_idx +: 10] = code;
      if (code_idx == 3'd7 && in_ens && locked) begin
        if (ens_pos == 0) begin
          if (have_prev_ens && prev_ens_whole)
            for (int k = 0; k < 8; k++) begin
              integer d;
              d = int'(gate_codes[10 * k +: 10]) - int'(prev_ens_codes[10 * k +: 10]);
              check(d >= -1 && d <= 1, $sformatf("sample %0d: step of %0d between ensembles", k, d));
              if (d != 0) begin
                steps[k]++;
                if (step_dir[k] == -d) reversals++;
                step_dir[k] = d;
              end
            end
          ens_codes = gate_codes;
          prev_ens_codes = gate_codes;
          if (trace) $display("trace unit %0d n=%0d ensemble %0d codes %0d %0d %0d %0d %0d %0d %0d %0d", UNIT, n,
                              n_ens, gate_codes[9:0], gate_codes[19:10], gate_codes[29:20], gate_codes[39:30],
                              gate_codes[49:40], gate_codes[59:50], gate_codes[69:60], gate_codes[79:70]);
          have_prev_ens = 1;
        end else begin
          check(gate_codes == ens_codes, $sformatf("codes frozen in cycle %0d of an ensemble", ens_pos));
        end
      end
    end
    prev_pd = pd; prev_lock = locked;
  end

  // ---------------------------------------------------------------------------------------------
  // Stimulus tasks; all stimulus changes 1 ns after a rising edge
  // ---------------------------------------------------------------------------------------------
  task automatic tick();
    @(posedge clk);
    #1;
  endtask
  task automatic ticks(input integer k);
    repeat (k) tick();
  endtask
  // the period now (the watch counts at the falling edge)
  function automatic integer now();
    return n + 1;
  endfunction
  // until the next tx_trig (ens_first, locked, pd), at most limit clocks; at = its period, -1 on a
  // time-out (a failure)
  task automatic wait_tx(input integer limit, output integer at);
    at = -1;
    for (int g = 1; g <= limit; g++) begin          // the next one: from the next period on
      tick();
      if (tx_trig === 1'b1) begin at = now(); return; end
    end
    check(0, $sformatf("no tx_trig within %0d clocks", limit));
  endtask
  task automatic wait_ens(input integer limit, output integer at);
    at = -1;
    for (int g = 1; g <= limit; g++) begin          // the next one: from the next period on
      tick();
      if (ens_first === 1'b1) begin at = now(); return; end
    end
    check(0, $sformatf("no ens_first within %0d clocks", limit));
  endtask
  task automatic wait_lock(input integer limit, output integer at);
    at = -1;
    for (int g = 0; g <= limit; g++) begin
      if (locked === 1'b1) begin at = now(); return; end
      tick();
    end
    check(0, $sformatf("not locked within %0d clocks", limit));
  endtask
  task automatic wait_pd(input integer limit, output integer at);
    at = -1;
    for (int g = 0; g <= limit; g++) begin
      if (pd === 1'b1) begin at = now(); return; end
      tick();
    end
    check(0, $sformatf("pd did not rise within %0d clocks", limit));
  endtask
  task automatic wait_n(input integer p);
    while (now() < p) tick();
  endtask
  // codes of the next gate (code_valid), sample 0 first
  task automatic read_gate(output logic [79:0] got);
    got = '1;
    for (int g = 0; g <= N_TR + N_WAKE + 8; g++) begin
      if (code_valid === 1'b1 && code_idx == 3'd0) break;
      tick();
    end
    for (int k = 0; k < 8; k++) begin
      check(code_valid === 1'b1 && code_idx == k, $sformatf("code_valid for sample %0d", k));
      got[10 * k +: 10] = code;
      if (k < 7) ticks(8);
    end
  endtask
  // PD for hold clocks, pd_req raised so that it is seen at period p (pd would rise at p + 1)
  task automatic pd_seen_at(input integer p, input integer hold, output integer rise);
    wait_n(p - 2);
    pd_req = 1;
    wait_pd(12, rise);
    ticks(hold);
    pd_req = 0;
  endtask

  // offset of a code from mid-code; samples with a large clutter charge
  function automatic integer off512(input logic [79:0] c, input integer k);
    return int'(c[10 * k +: 10]) - 512;
  endfunction
  function automatic bit big(input logic [79:0] c, input integer k);
    return (off512(c, k) > 64) || (off512(c, k) < -64);
  endfunction
  function automatic integer maxoff(input logic [79:0] c);
    integer m;
    m = 0;
    for (int k = 0; k < 8; k++) if ((off512(c, k) < 0 ? -off512(c, k) : off512(c, k)) > m)
      m = (off512(c, k) < 0 ? -off512(c, k) : off512(c, k));
    return m;
  endfunction
  // codes expected after one step of each large sample away from mid-code (the clutter grew)
  function automatic logic [79:0] grown(input logic [79:0] c);
    logic [79:0] r;
    r = c;
    for (int k = 0; k < 8; k++)
      if (big(c, k)) r[10 * k +: 10] = c[10 * k +: 10] + ((off512(c, k) > 0) ? 10'd1 : -10'd1);
    return r;
  endfunction
  task automatic expect_codes(input logic [79:0] got, input logic [79:0] want, input string what);
    for (int k = 0; k < 8; k++)
      check(got[10 * k +: 10] === want[10 * k +: 10],
            $sformatf("%s: sample %0d code expected %0d seen %0d", what, k, want[10 * k +: 10],
                      got[10 * k +: 10]));
  endtask
  // The clutter set x LSB (at the largest windows) above its amplitude at lock, whose codes are c
  // (the charge scales with the amplitude); vpk0 is that amplitude.
  real vpk0 = 0.0;
  task automatic set_clutter(input logic [79:0] c, input real x);
    if (vpk0 == 0.0) vpk0 = chan.clutter_vpk;
    chan.clutter_vpk = vpk0 * (1.0 + x / real'(maxoff(c)));
  endtask
  // codes expected after one step of each large sample towards mid-code (the clutter shrank)
  function automatic logic [79:0] shrunk(input logic [79:0] c);
    logic [79:0] r;
    r = c;
    for (int k = 0; k < 8; k++)
      if (big(c, k)) r[10 * k +: 10] = c[10 * k +: 10] + ((off512(c, k) > 0) ? -10'd1 : 10'd1);
    return r;
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------------------------
  // Reset (rst_n low from time 0) and release; f = the first tx_trig after wake.
  task automatic start_up(input bit acq, output integer f);
    chan.restart_at_tx = 1'b1;
    // the channel without the chain's delay of the clutter (tau 0) and at unit charge scale: the
    // windows centred on VIN's extremes then carry no charge, so the rules' cases can tell the
    // large samples (which follow an amplitude change) from the small ones (which must not step)
    chan.tau_ns = 0.0;
    chan.kc = 1.0;
    ticks(4);
    rst_n = 1;
    if (acq) begin tick(); acquire = 1; end       // raised after reset and held
    wait_tx(N_WAKE + 20, f);
  endtask

  // UNIT 0: the product (N_ENS = 64)
  task automatic unit_product();
    integer f, l, fe, f1, ens;
    logic [79:0] c0, c1, got;
    real worst;
    $display("case reset + acquire held high (N_ENS 64)");
    start_up(1, f);
    wait_lock((N_WAIT + 12) * N_TR, l);
    check(l == f + (N_WAIT + 9) * N_TR + G + 104,
          $sformatf("locked %0d clocks after the first tx_trig (seen %0d)", (N_WAIT + 9) * N_TR + G + 104, l - f));
    wait_ens(2 * N_TR, fe);
    check(fe == f + (N_WAIT + 11) * N_TR, "first ensemble: the first cycle that starts after the last commit");
    // static clutter: the first ensemble holds, and the search left every residue within 0.6 LSB
    $display("case static clutter held through an ensemble; rounding of the search");
    r_watch = 1;
    read_gate(c0);
    wait_ens(N_ENS * N_TR, f1);
    r_watch = 0;
    $display("logic unit 0: |residue| at lock, LSB: %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f", r_max[0],
             r_max[1], r_max[2], r_max[3], r_max[4], r_max[5], r_max[6], r_max[7]);
    for (int k = 0; k < 8; k++)
      check(r_max[k] <= 0.6, $sformatf("sample %0d: |residue| %.3f LSB after the search (max 0.6)", k, r_max[k]));
    read_gate(c1);
    expect_codes(c1, c0, "static clutter: codes held at the ensemble's end");
    // drift: 0.95 LSB per ensemble at the largest windows, three ensembles
    $display("case clutter drifting 0.95 LSB per ensemble (N_ENS 64), three ensembles");
    chan.drift_vpk_per_cycle = 0.95 * chan.clutter_vpk / real'(maxoff(c0)) / real'(N_ENS);
    for (int k = 0; k < 8; k++) begin steps[k] = 0; r_max[k] = 0.0; end
    reversals = 0;
    for (ens = 0; ens < 3; ens++) begin
      wait_ens(N_ENS * N_TR + 8, f1);
      r_watch = (ens == 1);                        // the third drift ensemble: the lag is bounded
      tick();
    end
    r_watch = 0;
    read_gate(got);
    tick();                                        // the watch has compared this gate too
    $display("logic unit 0: |residue| in the third drift ensemble, LSB: %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f",
             r_max[0], r_max[1], r_max[2], r_max[3], r_max[4], r_max[5], r_max[6], r_max[7]);
    for (int k = 0; k < 8; k++) begin
      if (big(c0, k)) begin
        check(steps[k] >= 2 && steps[k] <= 3, $sformatf("sample %0d followed the drift: %0d steps in 3 ensembles", k, steps[k]));
        check((off512(c0, k) > 0) ? (got[10 * k +: 10] > c0[10 * k +: 10]) : (got[10 * k +: 10] < c0[10 * k +: 10]),
              $sformatf("sample %0d moved with the clutter (from %0d to %0d)", k, c0[10 * k +: 10], got[10 * k +: 10]));
        check(r_max[k] <= 1.7, $sformatf("sample %0d: |residue| %.3f LSB while drifting (max t + 1 LSB)", k, r_max[k]));
      end else begin
        check(steps[k] <= 1, $sformatf("sample %0d (small charge): %0d steps", k, steps[k]));
      end
    end
    check(reversals == 0, $sformatf("no step against the drift (no limit cycle): %0d", reversals));
    check(n_lock_rise == 1 && n_lock_fall == 0, "acquire held high: one acquisition, locked stays 1");
    acquire = 0;
  endtask

  // UNIT 1: the rules with N_ENS = 4
  task automatic unit_rules();
    integer f, l, fe, f1, pf, pr, ft, cut;
    logic [79:0] c0, c1, got, want;
    $display("case reset and lock (N_ENS 4, N_WAIT 1)");
    start_up(0, f);
    wait_lock((N_WAIT + 12) * N_TR, l);
    check(l == f + (N_WAIT + 9) * N_TR + G + 104, "locked N_WAIT + 10 cycles after the first tx_trig");
    wait_ens(2 * N_TR, fe);
    read_gate(c0);
    // PD in mid-ensemble: nothing steps at PD, a new ensemble starts after blanking, the step at
    // its end
    $display("case PD in mid-ensemble (N_ENS 4)");
    wait_ens(N_ENS * N_TR, f);
    set_clutter(c0, 1.2);                          // residue +1.2 LSB from the lock's (within 0.5)
    pd_seen_at(f + 2 * N_TR + G + 50, 40, pr);
    check(pr == f + 2 * N_TR + G + 51, "PD mid-gate acts at once");
    wait_tx(N_WAKE + 50, ft);
    read_gate(got);
    expect_codes(got, c0, "PD in mid-ensemble: no step");
    wait_ens((N_WAIT + 1) * N_TR, fe);
    check(fe == ft + N_WAIT * N_TR, "ensemble from the first cycle after blanking");
    for (int cyc = 0; cyc < N_ENS; cyc++) begin
      read_gate(got);
      expect_codes(got, c0, $sformatf("cycle %0d of the first ensemble after wake: no step yet", cyc));
    end
    wait_ens(N_TR, f1);
    read_gate(got);
    want = grown(c0);
    expect_codes(got, want, "step at the end of the first whole ensemble after wake");
    // pd_req seen at each clock of the last cycle's tail, and one clock before it
    for (int k = -1; k < 8; k++) begin
      $display("case pd_req seen at tail clock %0d of an ensemble's last cycle (N_ENS 4)", k);
      c1 = want;
      wait_ens(N_WAKE + (N_WAIT + N_ENS + 1) * N_TR, f);
      set_clutter(c0, real'(maxoff(c1) - maxoff(c0)) + 1.2);   // 1.2 LSB above the present codes
      cut = f + (N_ENS - 1) * N_TR + G + 96 + k;   // the period in which pd_req is seen
      pd_seen_at(cut, 20, pr);
      check(pr == ((k >= 0) ? f + (N_ENS - 1) * N_TR + G + 104 : cut + 1),
            $sformatf("tail clock %0d: pd rises %0d clocks after the last cycle's tx_trig (expected %0d)", k,
                      pr - f - (N_ENS - 1) * N_TR, (k >= 0) ? G + 104 : G + 96));
      wait_tx(N_WAKE + 50, ft);
      read_gate(got);
      if (k >= 0) want = grown(c1);
      expect_codes(got, want, $sformatf("tail clock %0d: step %s", k, (k >= 0) ? "landed" : "lost"));
    end
    // a reversal: the clutter shrinks back 1.4 LSB below the present codes; the first ensemble that
    // calls for the step against the last one holds, the second takes it
    $display("case the clutter moves back: a reversal needs two ensembles (N_ENS 4)");
    c1 = want;
    wait_ens(N_WAKE + (N_WAIT + N_ENS + 1) * N_TR, f);
    set_clutter(c0, real'(maxoff(c1) - maxoff(c0)) - 1.4);
    wait_ens(N_ENS * N_TR + 8, f1);
    read_gate(got);
    expect_codes(got, c1, "reversal: the first ensemble that calls for it holds");
    wait_ens(N_ENS * N_TR + 8, f1);
    read_gate(got);
    want = shrunk(c1);
    expect_codes(got, want, "reversal: the second ensemble in a row steps back");
  endtask

  // UNIT 2: N_WAIT = 0, gate delay 8, the tail across the cycle start (N_ENS = 4)
  task automatic unit_nowait();
    integer f, l, fe, f1, pr, ft;
    logic [79:0] c0, got, want;
    $display("case N_WAIT 0, GATE_DELAY 8, tail across the cycle start (N_ENS 4)");
    start_up(0, f);
    wait_lock(12 * N_TR, l);
    check(l == f + 9 * N_TR + G + 104, "N_WAIT 0: locked 10 cycles after the first tx_trig");
    wait_ens(N_TR, fe);
    check(fe >= l && fe < l + N_TR, "first ensemble: the first cycle that starts after the last commit");
    read_gate(c0);
    wait_ens(N_ENS * N_TR, f);
    set_clutter(c0, 1.2);
    wait_ens(N_ENS * N_TR + 8, f1);
    read_gate(got);
    want = grown(c0);
    expect_codes(got, want, "N_WAIT 0: step after an ensemble");
    $display("case N_WAIT 0: PD mid-ensemble, an ensemble from the first cycle after wake");
    pd_seen_at(f1 + N_TR + G + 40, 30, pr);
    wait_tx(N_WAKE + 50, ft);
    check(ens_first === 1'b1, "N_WAIT 0: ens_first with the first tx_trig after wake");
    for (int cyc = 0; cyc < N_ENS; cyc++) begin
      read_gate(got);
      expect_codes(got, want, $sformatf("cycle %0d after wake: codes kept", cyc));
    end
    wait_ens(N_TR, f);
    check(f == ft + N_ENS * N_TR, "N_WAIT 0: next ensemble N_ENS cycles after wake");
  endtask

  initial begin
    if (UNIT == 0) unit_product();
    else if (UNIT == 1) unit_rules();
    else unit_nowait();
    ticks(4);
    $display("logic unit %0d: %0d ensembles seen, steps per sample %0d %0d %0d %0d %0d %0d %0d %0d",
             UNIT, n_ens, steps[0], steps[1], steps[2], steps[3], steps[4], steps[5], steps[6], steps[7]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
