`timescale 1ns/1ps
// Self-checking bench of the Sirdop loop controller (Icarus, iverilog -g2012).
//
// Six controllers run on one 32 MHz clock, each with a behavioural channel and a reference model:
//   u0  default parameters (N_ENS = 64), through the d_cosim wrapper (so the vector bit order is
//       checked too): the directed cases (a) to (j), the restart by acquire, then the tracking cases;
//   u1  N_TR = 6400, GATE_DELAY = 100: case (g), wake to first tx_trig, gate position, PD mid-gate;
//   u2  N_TR = GATE_DELAY + 104 (tail ends on the cycle start), GUARD = 2, N_WAIT = 1, N_WAKE = 20;
//   u3  N_TR = 300, GATE_DELAY = 40, GUARD = 4, N_WAIT = 2, N_WAKE = 7 (tail inside the cycle);
//   u2 and u3: reset, lock time and codes, PD mid-gate of trial 3, restart, relock;
//   u4  N_ENS = 4, N_WAIT = 1, N_WAKE = 20: the tracking cases;
//   u5  N_ENS = 6, N_WAIT = 0, N_TR = GATE_DELAY + 100 (tail across the cycle start), GUARD = 2: the
//       tracking cases.
// Tracking cases (u0, u4, u5): the first ensemble after lock; over six ensembles a drift of one LSB
// per ensemble, a static target, a step and its reversal, an alternating call that must not toggle,
// a two-LSB move and back, saturation at 1023 and 0 (t); PD in mid-ensemble (p) and in the gate of
// an ensemble's last cycle (q); pd_req seen at each clock of the last tail and one clock before (d);
// the majority: N_ENS/4 votes hold, N_ENS/4 + 1 step (v); the +t/-t order over all pairs.
// The reference model predicts every output on every clock from the contract (doc/interfaces.md),
// the channel answers from the DAC lines seen during each window, and the directed cases check end
// results (codes, lock time, wake time) from the outputs alone. Every output of every controller is
// checked for X/Z on every clock of the run, reset included. The threshold lines thr_s and thr_t are
// predicted on every clock too, and checked from the outputs alone to be steady from the clock before
// az to the clock after it and over the four clocks ending with comp_clk. Fixed seeds.
//
// Prints "checks = N", "failures = M", "reset_unknowns = K", "P passed, M failed"; $fatal if M or K.

// ------------------------------------------------------------------------------------------------
// Bit fields of the 53-bit output vector (doc/interfaces.md, "Co-simulation vectors").
`define F_LNA     21
`define F_BUF     22
`define F_SMP     23
`define F_INTA    24
`define F_INTB    25
`define F_XFERA   26
`define F_XFERB   27
`define F_AZ      28
`define F_RSTSH   29
`define F_RSTA    30
`define F_RSTB    31
`define F_CCLK    32
`define F_PD      33
`define F_TX      34
`define F_CODE_LO 35
`define F_IDX_LO  45
`define F_CV      48
`define F_LOCK    49
`define F_THRS    50
`define F_THRT    51
`define F_ENS     52

// ------------------------------------------------------------------------------------------------
// Behavioural channel and comparator. Each cell (A, B) remembers the DAC code applied over its
// window and the window's sample index, taken from its time after tx_trig (the clutter a window sees
// is fixed by its time, not by what the controller thinks it is). A window whose code changes, or
// that lies outside a sample's window clocks, is spoilt. The transfer (xfer with the cell's reset)
// moves the cell's content to the output amplifier; rst_sh clears it. At comp_clk the comparator
// answers 1 when the residue (clutter of that window's sample - transferred code, in LSB) is above
// the threshold shift the lines thr_s and thr_t made between the last az and comp_clk:
// 0.5 x (D - A) on thr_s and 0.7 x (D - A) on thr_t. The clutter sits xoff[k] above the target code
// (default 0.5: an ideal search then ends exactly on the target, 0 and 1023 included, with or without
// the -0.5 LSB shift; an offset of 0.7 rounds up only with it). The clutter is taken as the window
// starts, so a target changed at tx_trig leaves the window 7 still being transferred alone.
// With nothing valid to compare q is noise (fixed-seed random); between firings it is the complement
// of the last answer. So a late or early sample of cmp_q, a swapped index or a late code spoils the
// search.
module tb_chan #(
  parameter int G = 0,
  parameter int GUARD = 3,
  parameter int SEED = 1
) (
  input  logic        clk,
  input  logic [52:0] dout,
  input  logic [79:0] target,       // sample k at [10k +: 10]
  input  logic        rnd,          // 1: random comparator
  input  logic        live,         // 0: unit finished, channel idle
  output logic        cmp_q
);
  integer seed = SEED;
  integer pos = 1 << 24;            // clocks since the last tx_trig
  bit     has_a, ok_a, win_a, has_b, ok_b, win_b;
  integer code_a, k_a, code_b, k_b;
  real    x_a, x_b, r_x;                // clutter of the window, LSB, as the window starts
  bit     r_valid, r_ok;
  integer r_code, r_k;
  integer n_fired = 0, n_valid = 0; // comparator firings, of which on a valid transfer
  integer cnow, kk;
  logic [14:0] t;
  real    xoff [8];                 // clutter above the target code, LSB
  integer force_up [8], force_dn [8];   // answers still to force: above +t, below -t (per sample)
  real    shift;
  logic [1:0] thr_az = 2'b00;       // {thr_t, thr_s} while az was last high
  bit     fired = 0;

  initial begin
    cmp_q = 1'b0;
    has_a = 0; ok_a = 0; win_a = 0; has_b = 0; ok_b = 0; win_b = 0; r_valid = 0;
    for (int k = 0; k < 8; k++) begin xoff[k] = 0.5; force_up[k] = 0; force_dn[k] = 0; end
  end

  // Acts 2 ns after each rising edge, once the controller's outputs have settled.
  always @(posedge clk) begin
    #2;
    if (live) begin
      // DAC code on the lines; -1 if unknown or not a thermometer
      t = dout[14:0];
      if ((^dout[20:0]) === 1'bx || (t & (t + 15'd1)) != 15'd0) cnow = -1;
      else cnow = 64 * $countones(t) + dout[20:15];
      pos = dout[`F_TX] ? 0 : pos + 1;
      // sample index of a window clock at this time after tx_trig, -1 outside the windows
      kk = pos - (G + 32);
      kk = (kk < 0 || kk > 63 || (kk % 8) < GUARD) ? -1 : kk / 8;
      if (dout[`F_RSTSH]) r_valid = 0;
      // cell A
      if (dout[`F_INTA] && !dout[`F_RSTA] && !dout[`F_XFERA]) begin
        if (!win_a) begin
          has_a = 1; win_a = 1; code_a = cnow; k_a = kk; ok_a = (cnow >= 0) && (kk >= 0);
          x_a = (kk >= 0) ? real'(target[10 * kk +: 10]) + xoff[kk] : 0.0;
        end else if (cnow != code_a || kk != k_a) ok_a = 0;
      end else win_a = 0;
      if (dout[`F_XFERA] && dout[`F_RSTA] && !dout[`F_INTA] && has_a) begin   // CDS step onto Csh
        r_valid = 1; r_ok = ok_a; r_code = code_a; r_k = k_a; r_x = x_a; has_a = 0;
      end else if (dout[`F_RSTA] && !dout[`F_XFERA]) has_a = 0;               // dumped
      // cell B
      if (dout[`F_INTB] && !dout[`F_RSTB] && !dout[`F_XFERB]) begin
        if (!win_b) begin
          has_b = 1; win_b = 1; code_b = cnow; k_b = kk; ok_b = (cnow >= 0) && (kk >= 0);
          x_b = (kk >= 0) ? real'(target[10 * kk +: 10]) + xoff[kk] : 0.0;
        end else if (cnow != code_b || kk != k_b) ok_b = 0;
      end else win_b = 0;
      if (dout[`F_XFERB] && dout[`F_RSTB] && !dout[`F_INTB] && has_b) begin
        r_valid = 1; r_ok = ok_b; r_code = code_b; r_k = k_b; r_x = x_b; has_b = 0;
      end else if (dout[`F_RSTB] && !dout[`F_XFERB]) has_b = 0;
      if (dout[`F_AZ]) thr_az = {dout[`F_THRT], dout[`F_THRS]};
      // comparator: q is the answer while comp_clk is high and its complement otherwise
      if (dout[`F_CCLK]) begin
        n_fired++;
        if (!rnd && r_valid && r_ok) begin
          n_valid++;
          shift = 0.5 * (real'(dout[`F_THRS]) - real'(thr_az[0]))
                + 0.7 * (real'(dout[`F_THRT]) - real'(thr_az[1]));
          cmp_q = (r_x - real'(r_code) > shift);
          if (shift > 0.6 && force_up[r_k] > 0) begin cmp_q = 1; force_up[r_k]--; end
          if (shift < -0.6 && force_dn[r_k] > 0) begin cmp_q = 0; force_dn[r_k]--; end
        end else begin
          cmp_q = $random(seed);
        end
        fired = 1;
      end else if (fired) begin
        cmp_q = !cmp_q;
        fired = 0;
      end
    end
  end
endmodule

// ------------------------------------------------------------------------------------------------
// Reference model: the contract written out as a per-clock procedure (not as RTL), checked against
// every output on every clock. It takes cmp_q where the contract says the decision is sampled, so
// its codes follow whatever the channel answered. It also observes, from the outputs alone, the
// tx_trig spacing (N_WAKE after a PD release, N_TR otherwise) and the gate position.
module tb_model #(
  parameter int N_TR = 96,
  parameter int G = 0,
  parameter int GUARD = 3,
  parameter int N_WAIT = 4,
  parameter int N_WAKE = 160,
  parameter int N_ENS = 64,
  parameter NAME = "u"
) (
  input logic        clk,
  input logic        rst_n,
  input logic        pd_req,
  input logic        acquire,
  input logic        cmp_q,
  input logic        live,
  input logic [52:0] dout
);
  localparam int GF = G + 32, GL = G + 95;
  localparam int PD_ = 0, WAKE_ = 1, RUN_ = 2;
  // Table lines over j = 0..7 (bit j).
  localparam logic [7:0] P_LNA = 8'b0000_0001, P_RSTSH = 8'b0000_0011, P_AZ = 8'b0000_0100;
  localparam logic [7:0] P_CCLK = 8'b1000_0000, P_RSTY = 8'b1111_1000;
  localparam logic [7:0] P_RSTX = (8'd1 << GUARD) - 8'd1;

  integer checks = 0, failures = 0;
  integer n = 0;                                   // current clock period
  integer last_tx = -1, tx_count = 0, pd_fall = -1, lock_rise = -1, lock_fall = -1;
  bit     tx_after_wake = 0, have_prev = 0;
  logic [52:0] prev;

  // model state of the current period
  integer mode, wk, c, tl, blank_left, bitpos;
  bit     cyc_blank, tail_ok, searching, locked, req;
  logic [9:0] code [8];
  bit     dec [8];
  bit     r1, r2, p1, p2, a1, a2, a3;            // reset, pd_req, acquire synchronisers
  // threshold of the running gate's cycle and of the running tail's: 0 none, 1 search (-0.5 LSB),
  // 2 tracking +t, 3 tracking -t; the last expected threshold line levels
  integer thr_g, thr_tail;
  bit     prev_s, prev_t;
  // observation of the threshold lines around az and comp_clk
  logic [1:0] thr_now, thr_az;
  logic [1:0] thr_h [3];
  bit     az_next = 0;
  integer n_hist = 0;
  // tracking: ensemble index of the next tracking cycle, the running cycle's kind, votes, last step
  localparam int MAJ = N_ENS / 4 + 1;
  integer ens_cnt, up [8], dn [8];
  bit     cyc_trk, cyc_up, cyc_last, tl_last, pd_pend, ens_first_now, learn;
  bit     dir_has [8], dir_up [8], rev [8];
  // observed: pairs by threshold order, steps taken, ensembles completed, PD deferrals
  integer pairs = 0, pairs_up_first = 0, n_steps = 0, n_ens_done = 0, n_defer = 0;

  always @(posedge clk) n = n + 1;

  task model_reset();
    r1 = 0; r2 = 0; p1 = 1; p2 = 1; a1 = 0; a2 = 0; a3 = 0;
    mode = PD_; wk = 0; c = 0; tl = -1; blank_left = 0; cyc_blank = 0; tail_ok = 0;
    searching = 1; bitpos = 9; locked = 0; req = 1;
    for (int i = 0; i < 8; i++) begin code[i] = 10'd512; dec[i] = 0; end
    thr_g = 0; thr_tail = 0; prev_s = 0; prev_t = 0;
    ens_cnt = 0; cyc_trk = 0; cyc_up = 0; cyc_last = 0; tl_last = 0; pd_pend = 0;
    ens_first_now = 0; learn = 0;
    for (int i = 0; i < 8; i++) begin up[i] = 0; dn[i] = 0; dir_has[i] = 0; dir_up[i] = 0; rev[i] = 0; end
  endtask

  task clear_ensemble();
    ens_cnt = 0;
    for (int i = 0; i < 8; i++) begin up[i] = 0; dn[i] = 0; rev[i] = 0; end
  endtask

  // The steps at the commit of an ensemble's last cycle, per sample: a majority of the +t votes
  // calls up, of the -t votes down; both or neither hold; a call against the last step holds the
  // first time and steps the second ensemble in a row; 0 and 1023 hold.
  task ensemble_steps();
    bit cu, cd;
    n_ens_done++;
    for (int i = 0; i < 8; i++) begin
      cu = (up[i] >= MAJ);
      cd = (dn[i] >= MAJ);
      if (cu == cd) rev[i] = 0;
      else if (dir_has[i] && dir_up[i] != cu && !rev[i]) rev[i] = 1;
      else begin
        rev[i] = 0;
        if (cu && code[i] != 1023) begin code[i]++; dir_has[i] = 1; dir_up[i] = 1; n_steps++; end
        if (cd && code[i] != 0)    begin code[i]--; dir_has[i] = 1; dir_up[i] = 0; n_steps++; end
      end
      up[i] = 0; dn[i] = 0;
    end
  endtask

  // Threshold lines of the contract: rest level A at j = 1..3, decision level D at j = 4..7 and at
  // j = 0 of the next sample; search A = 1, D = 0 on thr_s; +t A = 0, D = 1 and -t A = 1, D = 0
  // on thr_t; none: 0. Sample 0's j = 0 and the clocks outside gate and tail keep the last level;
  // PD and wake: 0.
  function automatic logic [1:0] thr_lines(input integer kind, input integer j);
    bit rest;
    rest = (j >= 1 && j <= 3);
    case (kind)
      1: return {1'b0, rest};
      2: return {!rest, 1'b0};
      3: return {rest, 1'b0};
      default: return 2'b00;
    endcase
  endfunction

  // Lines of a running cycle at clock cc (tt = tail clock or -1), from the table of the contract;
  // the DAC lines, code and locked are filled in per clock by expected().
  function logic [52:0] lines_at(input integer cc, input integer tt);
    logic [52:0] e;
    integer k, j;
    e = '0;
    e[`F_LNA] = 1; e[`F_BUF] = 1; e[`F_INTA] = 1; e[`F_RSTA] = 1; e[`F_RSTB] = 1; e[`F_RSTSH] = 1;
    e[`F_TX]  = (cc == 0);
    e[`F_SMP] = (cc >= G + 4) && (cc <= G + 27);
    if (cc >= GF && cc <= GL) begin
      k = (cc - GF) / 8;
      j = (cc - GF) % 8;
      e[`F_LNA] = P_LNA[j]; e[`F_BUF] = P_LNA[j];
      e[`F_RSTSH] = P_RSTSH[j]; e[`F_AZ] = P_AZ[j]; e[`F_CCLK] = P_CCLK[j];
      if (k % 2 == 0) begin                        // A integrates, B transfers window k-1
        e[`F_INTA] = 1; e[`F_RSTA] = P_RSTX[j]; e[`F_XFERA] = 0;
        e[`F_INTB] = 0; e[`F_XFERB] = (k > 0); e[`F_RSTB] = (k > 0) ? P_RSTY[j] : 1'b1;
      end else begin                               // B integrates, A transfers window k-1
        e[`F_INTB] = 1; e[`F_RSTB] = P_RSTX[j]; e[`F_XFERB] = 0;
        e[`F_INTA] = 0; e[`F_XFERA] = 1; e[`F_RSTA] = P_RSTY[j];
      end
      e[`F_CV] = (j == 0);
    end else if (tt >= 0) begin                    // tail: B transfers window 7, A reset
      e[`F_RSTSH] = P_RSTSH[tt]; e[`F_AZ] = P_AZ[tt]; e[`F_CCLK] = P_CCLK[tt];
      e[`F_XFERB] = 1; e[`F_RSTB] = P_RSTY[tt];
    end
    return e;
  endfunction

  // Tables over the cycle, built once: lines without tail, lines over the tail, gate sample index
  // (-1 outside), and the window whose decision the edge ending clock cc samples (-1 none).
  localparam logic [52:0] M_BOX = (53'h1ff << `F_INTA);   // int, xfer, az, rst_sh, rst, comp_clk
  logic [52:0] run_tab [N_TR];
  logic [52:0] tail_tab [8];
  logic [52:0] idle_lines;                         // powered, outside gate and tail
  integer      k_tab [N_TR], dec_tab [N_TR];
  initial begin
    idle_lines = lines_at(-1, -1);
    for (int cc = 0; cc < N_TR; cc++) begin
      run_tab[cc] = lines_at(cc, -1);
      k_tab[cc]   = (cc >= GF && cc <= GL) ? (cc - GF) / 8 : -1;
      dec_tab[cc] = (cc >= GF && cc <= GL && (cc - GF) % 8 == 7 && cc - GF >= 8) ? (cc - GF) / 8 - 1 : -1;
    end
    for (int tt = 0; tt < 8; tt++) tail_tab[tt] = lines_at(G + 96, tt) & M_BOX;
  end

  logic [52:0] e;
  integer dc, kx, jx;
  function logic [52:0] expected();
    if (mode == PD_) begin
      e = '0;
      e[`F_LNA] = 1; e[`F_BUF] = 1; e[`F_INTA] = 1; e[`F_RSTA] = 1; e[`F_RSTB] = 1; e[`F_RSTSH] = 1;
      e[`F_PD] = 1;
      return e;
    end
    dc = code[0];
    if (mode == WAKE_) begin
      e = idle_lines;
      e[`F_SMP] = 1;
    end else begin
      e = run_tab[c];
      if (tl >= 0) e = (e & ~M_BOX) | tail_tab[tl];
      kx = k_tab[c];
      if (kx >= 0) begin
        dc = code[kx];
        if (e[`F_CV]) begin
          e[`F_CODE_LO +: 10] = dc;
          e[`F_IDX_LO +: 3] = kx;
        end
      end
    end
    e[`F_LOCK] = locked;
    e[`F_ENS] = (mode == RUN_) && ens_first_now;
    if (mode == RUN_) begin
      {e[`F_THRT], e[`F_THRS]} = {prev_t, prev_s};
      if (k_tab[c] >= 0) begin
        jx = (c - GF) % 8;
        if (c != GF) {e[`F_THRT], e[`F_THRS]} = thr_lines(thr_g, jx);
      end else if (tl >= 0) begin
        {e[`F_THRT], e[`F_THRS]} = thr_lines(thr_tail, tl);
      end
    end
    e[14:0] = 15'h7fff >> (15 - dc / 64);
    e[20:15] = dc % 64;
    return e;
  endfunction

  task cycle_start(input bit rise);
    cyc_blank = (blank_left > 0);
    if (blank_left > 0) blank_left--;
    if (req || rise) begin
      for (int i = 0; i < 8; i++) begin code[i] = 10'd512; dir_has[i] = 0; end
      bitpos = 9; searching = 1; locked = 0; req = 0; tail_ok = 0;
      clear_ensemble();
    end
    // a tracking cycle: locked, not blanked; the order of +t and -t inside each pair is the
    // controller's (learnt from thr_t at the first clock it shows it), the second of a pair is the
    // opposite of the first
    cyc_trk = locked && !searching && !cyc_blank;
    if (cyc_trk) begin
      ens_first_now = (ens_cnt == 0);
      cyc_last = (ens_cnt == N_ENS - 1);
      learn = (ens_cnt % 2 == 0);
      if (!learn) cyc_up = !cyc_up;
      ens_cnt = cyc_last ? 0 : ens_cnt + 1;
    end
  endtask

  // State after the next rising edge, from the inputs that edge samples.
  bit pd_s, rise, start, defer;
  task advance(input bit i_pd, input bit i_acq, input bit i_q);
    if (!r2) begin r2 = r1; r1 = 1; return; end   // internal reset still held at this edge
    ens_first_now = 0;
    // a PD met in the tail of an ensemble's last cycle waits for that tail's commit
    defer = (mode == RUN_) && tl >= 0 && tl < 7 && tail_ok && tl_last && thr_tail >= 2;
    pd_s = p2;
    rise = a2 && !a3;
    p2 = p1; p1 = i_pd; a3 = a2; a2 = a1; a1 = i_acq;
    start = 0;
    if (mode == PD_) begin
      if (!pd_s) begin mode = WAKE_; wk = N_WAKE - 1; blank_left = N_WAIT; end
    end else if (mode == WAKE_) begin
      if (wk == 0) begin mode = RUN_; c = 0; start = 1; end
      else wk--;
    end else begin
      if (dec_tab[c] >= 0) dec[dec_tab[c]] = i_q;
      if (tl == 7) begin                           // a tail whose j = 7 ran commits, PD or not
        if (tail_ok && searching) begin
          dec[7] = i_q;
          for (int i = 0; i < 8; i++) begin
            code[i][bitpos] = dec[i];
            if (bitpos > 0) code[i][bitpos - 1] = 1'b1;
          end
          if (bitpos == 0) begin searching = 0; locked = 1; end
          else bitpos--;
        end else if (tail_ok && thr_tail >= 2) begin
          dec[7] = i_q;
          for (int i = 0; i < 8; i++)
            if (thr_tail == 2) up[i] += dec[i];
            else dn[i] += !dec[i];
          if (tl_last) ensemble_steps();
        end
        tl = -1;
      end else if (tl >= 0) tl++;
      if (c == GL) begin tl = 0; tail_ok = !cyc_blank; thr_tail = thr_g; tl_last = cyc_trk && cyc_last; end
      c = (c == N_TR - 1) ? 0 : c + 1;
      start = (c == 0);
    end
    if ((pd_s || pd_pend) && defer) begin
      if (!pd_pend) n_defer++;
      pd_pend = 1;
    end else if (pd_s || pd_pend) begin            // PD drops the cycle; a search restarts later
      if (searching) req = 1;
      mode = PD_; tl = -1; tail_ok = 0; start = 0; pd_pend = 0; cyc_trk = 0;
      clear_ensemble();
    end
    if (start) cycle_start(rise);
    else if (rise) req = 1;
    // the cycle's threshold, fixed as its gate starts: a search trial unless blanked
    if (mode == RUN_ && c == GF) thr_g = (searching && !cyc_blank) ? 1 : cyc_trk ? (cyc_up ? 2 : 3) : 0;
  endtask

  // The first tracking cycle of a pair shows its threshold at gate clock 1 (rest level: 0 at +t,
  // 1 at -t); the model takes it from there on.
  task learn_sign();
    if (mode == RUN_ && c == GF + 1 && cyc_trk && learn) begin
      checks++;
      if (dout[`F_THRT] !== 1'b0 && dout[`F_THRT] !== 1'b1) begin
        failures++;
        $display("FAIL %s n=%0d thr_t unknown at the first rest level of a tracking cycle", NAME, n);
      end else begin
        cyc_up = !dout[`F_THRT];
        thr_g = cyc_up ? 2 : 3;
        pairs++;
        if (cyc_up) pairs_up_first++;
      end
      learn = 0;
    end
  endtask

  // One check per group of lines per clock; a mismatch prints both vectors.
  localparam logic [52:0] M_DAC = 53'h1f_ffff, M_LINES = {18'h0, 14'h3fff, 21'h0};
  localparam logic [52:0] M_CODE = {4'b0, 14'h3fff, 35'h0}, M_LOCK = {3'b0, 1'b1, 49'h0};
  localparam logic [52:0] M_THR = {1'b0, 2'b11, 50'h0}, M_ENS = {1'b1, 52'h0};
  logic [52:0] ex, diff;
  task report(input logic [52:0] mask);
    string what;
    failures++;
    if (mask == M_DAC) what = "DAC lines t,b";
    else if (mask == M_LINES) what = "timing lines";
    else if (mask == M_CODE) what = "code,code_idx,code_valid";
    else if (mask == M_THR) what = "threshold lines thr_s,thr_t";
    else if (mask == M_ENS) what = "ens_first";
    else what = "locked";
    if (failures <= 30)
      $display("FAIL %s n=%0d %s: expected %h seen %h (mode %0d c %0d tail %0d)", NAME, n, what,
               ex & mask, dout & mask, mode, c, tl);
  endtask

  always @(negedge clk) if (live) begin
    if (rst_n !== 1'b1) model_reset();             // asynchronous reset: outputs forced now
    learn_sign();
    ex = expected();
    diff = ex ^ dout;
    prev_s = ex[`F_THRS];
    prev_t = ex[`F_THRT];
    checks += 6;
    if ((diff & M_DAC) !== 53'h0)   report(M_DAC);
    if ((diff & M_LINES) !== 53'h0) report(M_LINES);
    if ((diff & M_CODE) !== 53'h0)  report(M_CODE);
    if ((diff & M_LOCK) !== 53'h0)  report(M_LOCK);
    if ((diff & M_THR) !== 53'h0)   report(M_THR);
    if ((diff & M_ENS) !== 53'h0)   report(M_ENS);

    // From the outputs alone: a threshold line is steady from the clock before az to the clock
    // after it (j = 1..3) and over the four clocks that end with comp_clk (j = 4..7).
    thr_now = dout[`F_THRT:`F_THRS];
    if (az_next && dout[`F_PD] !== 1'b1) begin   // PD may cut in at any clock: lines 0
      checks++;
      if (thr_now !== thr_az) begin
        failures++;
        $display("FAIL %s n=%0d threshold lines changed on the clock after az: %b -> %b", NAME, n, thr_az, thr_now);
      end
    end
    az_next = 0;
    if (n_hist >= 3 && dout[`F_AZ] === 1'b1) begin
      checks++;
      if (thr_h[0] !== thr_now) begin
        failures++;
        $display("FAIL %s n=%0d threshold lines changed as az rose: %b -> %b", NAME, n, thr_h[0], thr_now);
      end
      az_next = 1; thr_az = thr_now;
    end
    if (n_hist >= 3 && dout[`F_CCLK] === 1'b1) begin
      checks++;
      if (thr_h[0] !== thr_now || thr_h[1] !== thr_now || thr_h[2] !== thr_now) begin
        failures++;
        $display("FAIL %s n=%0d threshold lines not steady over the 4 clocks to comp_clk: %b %b %b %b",
                 NAME, n, thr_h[2], thr_h[1], thr_h[0], thr_now);
      end
    end
    thr_h[2] = thr_h[1]; thr_h[1] = thr_h[0]; thr_h[0] = thr_now;
    n_hist++;

    // observations from the outputs alone
    if (have_prev) begin
      if (prev[`F_PD] && !dout[`F_PD]) begin pd_fall = n; tx_after_wake = 1; end
      if (!prev[`F_LOCK] && dout[`F_LOCK]) lock_rise = n;
      if (prev[`F_LOCK] && !dout[`F_LOCK]) lock_fall = n;
    end
    if (dout[`F_PD]) tx_after_wake = 0;
    if (dout[`F_TX] === 1'b1) begin
      checks++;
      if (tx_after_wake ? (n - pd_fall != N_WAKE) : (last_tx >= 0 && n - last_tx != N_TR)) begin
        failures++;
        $display("FAIL %s n=%0d tx_trig: expected %0d clocks after the %s, seen %0d", NAME, n,
                 tx_after_wake ? N_WAKE : N_TR, tx_after_wake ? "PD release" : "last tx_trig",
                 n - (tx_after_wake ? pd_fall : last_tx));
      end
      tx_after_wake = 0; last_tx = n; tx_count++;
    end
    if (dout[`F_CV] === 1'b1 && dout[`F_IDX_LO +: 3] == 3'd0) begin
      checks++;
      if (n - last_tx != GF) begin
        failures++;
        $display("FAIL %s n=%0d gate: sample 0 expected %0d clocks after tx_trig, seen %0d", NAME, n,
                 GF, n - last_tx);
      end
    end
    prev = dout; have_prev = 1;

    if (rst_n === 1'b1) advance(pd_req, acquire, cmp_q);
  end
endmodule

// ------------------------------------------------------------------------------------------------
// One controller with its channel, model, X/Z watch, stimulus registers and the tasks the cases
// use. All stimulus changes 1 ns after a rising edge.
module tb_unit #(
  parameter int N_TR = 96,
  parameter int G = 0,
  parameter int GUARD = 3,
  parameter int N_WAIT = 4,
  parameter int N_WAKE = 160,
  parameter int N_ENS = 64,
  parameter bit COSIM = 0,
  parameter int SEED = 1,
  parameter NAME = "u"
) (
  input logic clk
);
  logic        rst_n, pd_req, acquire, rnd;
  logic        live = 1'b1;                        // 0 once the unit's cases are done
  logic [79:0] tgt;
  wire         cmp_q;
  wire  [52:0] dout;
  wire  [79:0] peek;                               // the controller's code registers
  integer checks = 0, failures = 0, unknowns = 0;

  if (COSIM) begin : g_dut
    sirdop_ctrl_cosim #(.N_ENS(N_ENS)) dut (.din({cmp_q, pd_req, acquire, rst_n, clk}), .dlo(dout[24:0]), .dhi(dout[52:25]));
    assign peek = dut.u_ctrl.code_q;
  end else begin : g_dut
    wire [14:0] t;
    wire [5:0]  b;
    wire [9:0]  code;
    wire [2:0]  code_idx;
    wire lna_rst, buf_rst, ref_smp, int_a, int_b, xfer_a, xfer_b, az, rst_sh, rst_a, rst_b;
    wire comp_clk, pd, tx_trig, code_valid, locked, thr_s, thr_t, ens_first;
    sirdop_ctrl #(.N_TR(N_TR), .GATE_DELAY(G), .GUARD(GUARD), .N_WAIT(N_WAIT), .N_WAKE(N_WAKE),
                  .N_ENS(N_ENS)) dut (
      .clk(clk), .rst_n(rst_n), .acquire(acquire), .pd_req(pd_req), .cmp_q(cmp_q),
      .tx_trig(tx_trig), .t(t), .b(b), .lna_rst(lna_rst), .buf_rst(buf_rst), .ref_smp(ref_smp),
      .int_a(int_a), .int_b(int_b), .xfer_a(xfer_a), .xfer_b(xfer_b), .az(az), .rst_sh(rst_sh),
      .rst_a(rst_a), .rst_b(rst_b), .comp_clk(comp_clk), .pd(pd), .code(code),
      .code_idx(code_idx), .code_valid(code_valid), .locked(locked), .thr_s(thr_s), .thr_t(thr_t),
      .ens_first(ens_first));
    assign dout = {ens_first, thr_t, thr_s, locked, code_valid, code_idx, code, tx_trig, pd, comp_clk, rst_b, rst_a, rst_sh,
                   az, xfer_b, xfer_a, int_b, int_a, ref_smp, buf_rst, lna_rst, b, t};
    assign peek = dut.code_q;
  end

  tb_chan #(.G(G), .GUARD(GUARD), .SEED(SEED)) ch (
    .clk(clk), .dout(dout), .target(tgt), .rnd(rnd), .live(live), .cmp_q(cmp_q));
  tb_model #(.N_TR(N_TR), .G(G), .GUARD(GUARD), .N_WAIT(N_WAIT), .N_WAKE(N_WAKE), .N_ENS(N_ENS),
             .NAME(NAME)) m (
    .clk(clk), .rst_n(rst_n), .pd_req(pd_req), .acquire(acquire), .cmp_q(cmp_q), .live(live), .dout(dout));

  // Reset test: any X or Z on any output, on any clock, reset included.
  always @(negedge clk)
    if (live && (^dout) === 1'bx) begin
      unknowns++;
      if (unknowns <= 5) $display("UNKNOWN %s n=%0d outputs %b", NAME, m.n, dout);
    end

  // ---- tasks ----
  task automatic check(input bit cond, input string msg);
    checks++;
    if (!cond) begin
      failures++;
      $display("FAIL %s n=%0d: %s", NAME, m.n, msg);
    end
  endtask

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  task automatic ticks(input integer k);
    repeat (k) tick();
  endtask

  // Until the current period is p (bounded by p - now).
  task automatic wait_n(input integer p);
    integer g;
    g = p - m.n;
    while (g > 0) begin tick(); g--; end
    check(m.n == p, $sformatf("reached period %0d (wanted %0d)", m.n, p));
  endtask

  // Until output bit f equals v; at = that period, -1 after limit clocks.
  task automatic wait_out(input integer f, input logic v, input integer limit, output integer at);
    at = -1;
    for (int g = 0; g <= limit; g++) begin
      if (dout[f] === v) begin at = m.n; return; end
      tick();
    end
    check(0, $sformatf("output bit %0d did not reach %b within %0d clocks", f, v, limit));
  endtask

  // Codes shown by the next gate (code_valid), sample 0 first.
  task automatic read_gate(output logic [79:0] got);
    integer at;
    got = '1;
    for (int g = 0; g <= N_TR + N_WAKE + 8; g++) begin
      if (dout[`F_CV] === 1'b1 && dout[`F_IDX_LO +: 3] == 3'd0) break;
      tick();
    end
    for (int k = 0; k < 8; k++) begin
      check(dout[`F_CV] === 1'b1 && dout[`F_IDX_LO +: 3] == k, $sformatf("code_valid for sample %0d", k));
      got[10 * k +: 10] = dout[`F_CODE_LO +: 10];
      if (k < 7) ticks(8);
    end
  endtask

  task automatic expect_codes(input logic [79:0] got, input logic [79:0] want, input string what);
    for (int k = 0; k < 8; k++)
      check(got[10 * k +: 10] === want[10 * k +: 10],
            $sformatf("%s: sample %0d code expected %0d seen %0d", what, k, want[10 * k +: 10],
                      got[10 * k +: 10]));
  endtask

  // Trial codes after `done` committed cycles of an ideal search for targets tg.
  function automatic logic [79:0] trial(input logic [79:0] tg, input integer done);
    logic [79:0] r;
    logic [9:0]  v;
    for (int k = 0; k < 8; k++) begin
      v = tg[10 * k +: 10];
      if (done < 10) v = (v & ~((10'd1 << (10 - done)) - 10'd1)) | (10'd1 << (9 - done));
      r[10 * k +: 10] = v;
    end
    return r;
  endfunction

  function automatic logic [79:0] mid_codes();
    return {8{10'd512}};
  endfunction

  // Hold PD for `hold` clocks with pd raised exactly at period `cut`; checks that pd follows, that
  // the code registers do not move, and returns the period pd falls.
  task automatic pd_pulse(input integer cut, input integer hold, output logic [79:0] snap,
                          output integer fall);
    integer moved, rel;
    wait_n(cut - 3);
    pd_req = 1;
    tick(); tick();
    check(dout[`F_PD] === 1'b0, "pd still low one clock before the cut");
    tick();
    check(dout[`F_PD] === 1'b1, $sformatf("pd high 3 clocks after pd_req (period %0d)", cut));
    snap = peek;
    moved = 0;
    for (int g = 0; g < hold; g++) begin
      if (peek !== snap) moved++;
      if (dout[`F_PD] !== 1'b1) moved++;
      tick();
    end
    pd_req = 0;
    rel = m.n;
    for (int g = 0; g < 3; g++) begin
      if (peek !== snap) moved++;
      tick();
    end
    check(moved == 0, $sformatf("codes unchanged and pd = 1 through PD (%0d clocks moved)", moved));
    check(dout[`F_PD] === 1'b0 && m.n == rel + 3, "pd falls 3 clocks after pd_req");
    fall = m.n;
  endtask

  // ---- tracking (doc/interfaces.md, "Tracking") ----
  // Codes a gate shows, as offsets from base.
  function automatic logic [79:0] plus(input logic [79:0] base, input integer o0, o1, o2, o3, o4, o5,
                                       o6, o7);
    integer o [8];
    logic [79:0] r;
    o = '{o0, o1, o2, o3, o4, o5, o6, o7};
    for (int k = 0; k < 8; k++) r[10 * k +: 10] = 10'(int'(base[10 * k +: 10]) + o[k]);
    return r;
  endfunction

  // Lock on base with the clutter exactly on each target (xoff 0: the search ends on it, and a
  // code one LSB off gives a residue of +-1 LSB, beyond +-t = 0.7), from an acquire now.
  task automatic lock_on(input logic [79:0] base, input string what);
    integer t0, l, f;
    logic [79:0] got;
    tgt = base;
    for (int k = 0; k < 8; k++) ch.xoff[k] = 0.0;
    wait_out(`F_TX, 1, N_TR, t0);
    ticks(G + 40);
    acquire = 1; ticks(4); acquire = 0;
    wait_out(`F_LOCK, 0, 2 * N_TR, l);              // the search starts at the next cycle start
    wait_out(`F_LOCK, 1, 12 * N_TR, l);
    check(l == t0 + 10 * N_TR + G + 104, $sformatf("%s: locked 10 cycles after the search starts", what));
    // the first ensemble: the first cycle that starts after the last commit
    wait_out(`F_ENS, 1, N_TR, f);
    check(f >= l && f < l + N_TR && (f - t0) % N_TR == 0,
          $sformatf("%s: first ensemble at the first cycle start after the last commit (%0d after lock)",
                    what, f - l));
    read_gate(got);
    expect_codes(got, base, $sformatf("%s: codes after lock", what));
  endtask

  // Reads every gate of the ensemble that starts at period f (its first gate is still to come) and
  // checks them all against want; returns the next ensemble's start, checked N_ENS cycles on.
  task automatic through_ensemble(input integer f, input logic [79:0] want, input string what,
                                  output integer f_next);
    logic [79:0] got;
    for (int cyc = 0; cyc < N_ENS; cyc++) begin
      read_gate(got);
      expect_codes(got, want, $sformatf("%s: cycle %0d of the ensemble, codes frozen", what, cyc));
    end
    wait_out(`F_ENS, 1, N_TR, f_next);
    check(f_next == f + N_ENS * N_TR, $sformatf("%s: next ensemble %0d clocks later (seen %0d)", what,
                                                N_ENS * N_TR, f_next - f));
  endtask

  // The tracking rules on a locked unit. base: targets with sample 4 at 1023 and sample 5 at 0,
  // sample 0 <= 1008, sample 7 >= 2. Per ensemble E0..E5 the targets move (offsets below, set as
  // each ensemble starts, before its first gate) and the codes each next ensemble shows are:
  //   s0 drift +1 per ensemble: follows one LSB per ensemble;  s1 static: holds;
  //   s2 +1 then back: steps up, the reversal holds once, then steps down;  s3 -1: one step down;
  //   s4 at 1023 with the clutter 1 LSB above: holds (no wrap);  s5 at 0, 1 LSB below: holds;
  //   s6 +1, 0, +1, 0..: one step up, then every call for the reversal holds (no limit cycle);
  //   s7 -2, -2, 0..: two steps down, the reversal holds once, then two steps up.
  task automatic run_track(input logic [79:0] base, input string what);
    integer f, f1, pf, ft, fe, pr, cut, cur;
    logic [79:0] got, want, snap;
    integer offs [6][8], expc [6][8];
    offs = '{'{1, 0, 1, -1, 0, 0, 1, -2}, '{2, 0, 0, -1, 0, 0, 0, -2}, '{3, 0, 0, -1, 0, 0, 1, 0},
             '{4, 0, 0, -1, 0, 0, 0, 0},   '{5, 0, 0, -1, 0, 0, 1, 0},  '{6, 0, 0, -1, 0, 0, 0, 0}};
    expc = '{'{1, 0, 1, -1, 0, 0, 1, -1}, '{2, 0, 1, -1, 0, 0, 1, -2}, '{3, 0, 0, -1, 0, 0, 1, -2},
             '{4, 0, 0, -1, 0, 0, 1, -1}, '{5, 0, 0, -1, 0, 0, 1, 0},  '{6, 0, 0, -1, 0, 0, 1, 0}};
    $display("case t (%s, N_ENS %0d): drift, hold, reversal, saturation", NAME, N_ENS);
    lock_on(base, $sformatf("(t) %s", what));
    wait_out(`F_ENS, 1, N_ENS * N_TR, f);
    want = base;
    for (int e = 0; e < 6; e++) begin
      tgt = plus(base, offs[e][0], offs[e][1], offs[e][2], offs[e][3], offs[e][4], offs[e][5],
                 offs[e][6], offs[e][7]);
      ch.xoff[4] = 1.0;                            // residue +1 LSB at 1023, -1 LSB at 0
      ch.xoff[5] = -1.0;
      through_ensemble(f, want, $sformatf("(t) E%0d", e), f1);
      f = f1;
      want = plus(base, expc[e][0], expc[e][1], expc[e][2], expc[e][3], expc[e][4], expc[e][5],
                  expc[e][6], expc[e][7]);
    end
    read_gate(got);
    expect_codes(got, want, "(t) after six ensembles");
    tgt = want;                                    // static from here (s4, s5 still pushing at the ends)

    // (p) PD in mid-ensemble: the count and votes clear, a new ensemble starts at the first cycle
    // after blanking, and the step waits for its end. Sample 0 is one LSB below its target.
    $display("case p (%s): PD in mid-ensemble", NAME);
    tgt[0 +: 10] = want[0 +: 10] + 10'd1;
    pd_pulse(f + (N_ENS / 2) * N_TR + G + 50, 40, snap, pf);
    expect_codes(snap, want, "(p) no step at PD");
    wait_out(`F_TX, 1, N_WAKE + 2, ft);
    wait_out(`F_ENS, 1, (N_WAIT + 1) * N_TR, fe);
    check(fe == ft + N_WAIT * N_TR, $sformatf("(p) ensemble starts at the first cycle after %0d blanked", N_WAIT));
    through_ensemble(fe, want, "(p) first ensemble after wake", f);
    want[0 +: 10] = want[0 +: 10] + 10'd1;
    read_gate(got);
    expect_codes(got, want, "(p) step at the end of the first whole ensemble after wake");

    // (q) PD in the gate of an ensemble's last cycle drops its votes: with the target back on the
    // code after wake, no step follows (stale votes would step it)
    $display("case q (%s): PD in the last cycle's gate, then a static target", NAME);
    wait_out(`F_ENS, 1, N_ENS * N_TR, f);
    tgt[0 +: 10] = want[0 +: 10] + 10'd1;
    pd_pulse(f + (N_ENS - 1) * N_TR + G + 70, 30, snap, pf);
    expect_codes(snap, want, "(q) no step: the last cycle was cut");
    tgt[0 +: 10] = want[0 +: 10];
    wait_out(`F_ENS, 1, N_WAKE + (N_WAIT + 1) * N_TR, fe);
    through_ensemble(fe, want, "(q) first ensemble after wake", f);
    read_gate(got);
    expect_codes(got, want, "(q) votes of the cut ensemble were dropped");

    // (d) pd_req in each clock of the tail after the ensemble's last cycle: deferred to the
    // commit, so the step lands; one clock earlier (the gate's last clock) PD cuts the tail and the
    // step is lost
    for (int k = -1; k < 8; k++) begin
      $display("case d (%s): pd_req seen at tail clock %0d of the last cycle", NAME, k);
      wait_out(`F_ENS, 1, N_WAKE + (N_WAIT + N_ENS + 1) * N_TR, f);
      cur = want[0 +: 10];
      tgt[0 +: 10] = cur + 1;
      cut = f + (N_ENS - 1) * N_TR + G + 97 + k; // pd would show here if taken at once
      wait_n(cut - 3);
      pd_req = 1;
      wait_out(`F_PD, 1, 12, pr);
      check(pr == ((k >= 0) ? f + (N_ENS - 1) * N_TR + G + 104 : cut),
            $sformatf("(d) tail clock %0d: pd at %0d clocks after the last cycle start, expected %0d",
                      k, pr - f - (N_ENS - 1) * N_TR, (k >= 0) ? G + 104 : G + 96));
      ticks(25);
      if (k >= 0) want[0 +: 10] = cur + 1;
      expect_codes(peek, want, $sformatf("(d) tail clock %0d: step %s", k, (k >= 0) ? "landed" : "lost"));
      pd_req = 0;
      tgt[0 +: 10] = want[0 +: 10];
    end
    // (d) a pd_req pulse of two clocks seen at tail clock 2 is not lost: pd still rises at the commit
    $display("case d (%s): a two-clock pd_req pulse in the last tail", NAME);
    wait_out(`F_ENS, 1, N_WAKE + (N_WAIT + N_ENS + 1) * N_TR, f);
    cur = want[0 +: 10];
    tgt[0 +: 10] = cur + 1;
    wait_n(f + (N_ENS - 1) * N_TR + G + 98 - 3);
    pd_req = 1; ticks(2); pd_req = 0;
    wait_out(`F_PD, 1, 12, pr);
    check(pr == f + (N_ENS - 1) * N_TR + G + 104, "(d) pulse: pd rises at the commit");
    want[0 +: 10] = cur + 1;
    ticks(3);
    expect_codes(peek, want, "(d) pulse: step landed");
    tgt[0 +: 10] = want[0 +: 10];
    wait_out(`F_ENS, 1, N_WAKE + (N_WAIT + 1) * N_TR, f);
    read_gate(got);
    expect_codes(got, want, "(d) codes after the tail cases");

    // (v) the majority: N_ENS/4 votes above +t (sample 1) and below -t (sample 2) hold, N_ENS/4 + 1
    // step; the other decisions of those samples see the clutter on the code
    $display("case v (%s): %0d votes hold, %0d step", NAME, N_ENS / 4, N_ENS / 4 + 1);
    wait_out(`F_ENS, 1, N_ENS * N_TR, f);
    ticks(10);                                     // after the last ensemble's window 7 decision
    ch.force_up[1] = N_ENS / 4;
    ch.force_dn[2] = N_ENS / 4;
    through_ensemble(f, want, "(v) N_ENS/4 votes", f1);
    read_gate(got);
    expect_codes(got, want, "(v) N_ENS/4 votes: hold");
    check(ch.force_up[1] == 0 && ch.force_dn[2] == 0, "(v) every forced vote was used");
    wait_out(`F_ENS, 1, N_ENS * N_TR, f);
    ticks(10);
    ch.force_up[1] = N_ENS / 4 + 1;
    ch.force_dn[2] = N_ENS / 4 + 1;
    through_ensemble(f, want, "(v) N_ENS/4 + 1 votes", f1);
    if (want[10 +: 10] != 10'd1023) want[10 +: 10] = want[10 +: 10] + 10'd1;   // 1023 holds
    if (want[20 +: 10] != 10'd0)    want[20 +: 10] = want[20 +: 10] - 10'd1;
    read_gate(got);
    expect_codes(got, want, "(v) N_ENS/4 + 1 votes: one step each");
    tgt = want;
  endtask

  // Reset, then the search after reset to lock (targets tg, clutter on them).
  task automatic start_up(input logic [79:0] tg);
    integer l;
    rst_n = 0; pd_req = 0; acquire = 0; rnd = 0; tgt = tg;
    for (int k = 0; k < 8; k++) ch.xoff[k] = 0.0;
    ticks(4);
    rst_n = 1;
    wait_out(`F_LOCK, 1, N_WAKE + (N_WAIT + 12) * N_TR, l);
  endtask

  // The order of +t and -t inside the pairs of cycles seen by the model: both orders, neither
  // more than 3/4 of the pairs (a fixed alternation would put every pair in one order).
  task automatic check_pairs(input integer min_pairs);
    check(m.pairs >= min_pairs && 4 * m.pairs_up_first >= m.pairs && 4 * m.pairs_up_first <= 3 * m.pairs,
          $sformatf("threshold order: %0d of %0d pairs start at +t (want 1/4..3/4 of >= %0d)",
                    m.pairs_up_first, m.pairs, min_pairs));
    $display("%s: %0d pairs, %0d start at +t; %0d ensembles, %0d steps, %0d PD deferrals", NAME,
             m.pairs, m.pairs_up_first, m.n_ens_done, m.n_steps, m.n_defer);
  endtask

  // A generic run for the parameter variants: reset, lock, PD mid-gate of trial 3, relock.
  task automatic run_basic(input logic [79:0] tg1, input logic [79:0] tg2);
    integer rel, pf, f, l, t0, s0;
    logic [79:0] got, snap;
    rst_n = 0; pd_req = 0; acquire = 0; rnd = 0; tgt = tg1;
    ticks(4);
    rst_n = 1;
    rel = m.n;
    wait_out(`F_PD, 0, 20, pf);
    check(pf == rel + 5, $sformatf("pd falls 5 clocks after reset release (seen %0d)", pf - rel));
    wait_out(`F_TX, 1, N_WAKE + 2, f);
    check(f - pf == N_WAKE, $sformatf("first tx_trig %0d clocks after wake (seen %0d)", N_WAKE, f - pf));
    wait_out(`F_LOCK, 1, (N_WAIT + 11) * N_TR, l);
    check(l == f + (N_WAIT + 9) * N_TR + G + 104,
          $sformatf("locked at %0d clocks after the first tx_trig (seen %0d)",
                    (N_WAIT + 9) * N_TR + G + 104, l - f));
    read_gate(got);
    expect_codes(got, tg1, "after reset");
    // new acquisition, cut by PD in the gate of trial 3
    tgt = tg2;
    wait_out(`F_TX, 1, N_TR, t0);
    ticks(G + 40);
    acquire = 1; ticks(4); acquire = 0;
    s0 = t0 + N_TR;
    pd_pulse(s0 + 3 * N_TR + G + 60, 37, snap, pf);
    expect_codes(snap, trial(tg2, 3), "cut in trial 3: 3 committed");
    wait_out(`F_TX, 1, N_WAKE + 2, f);
    check(f - pf == N_WAKE, "first tx_trig N_WAKE after PD release");
    read_gate(got);
    expect_codes(got, mid_codes(), "restart from bit 9 after wake");
    wait_out(`F_LOCK, 1, (N_WAIT + 11) * N_TR, l);
    check(l == f + (N_WAIT + 9) * N_TR + G + 104, "locked N_WAIT + 10 cycles after wake");
    read_gate(got);
    expect_codes(got, tg2, "after the interrupted acquisition");
  endtask
endmodule

// ------------------------------------------------------------------------------------------------
module tb_sirdop_ctrl;
  localparam real TCK = 31.25;                     // 32 MHz
  localparam int N_TR = 96, G = 0, N_WAIT = 4, N_WAKE = 160;  // sirdop_ctrl defaults
  localparam int LOCK_AFTER_TX = (N_WAIT + 9) * N_TR + G + 104;

  logic clk = 1'b0;
  always #(TCK / 2) clk = ~clk;

  tb_unit #(.COSIM(1), .SEED(11), .NAME("u0")) u0 (.clk(clk));
  tb_unit #(.N_TR(6400), .G(100), .SEED(23), .NAME("u1")) u1 (.clk(clk));
  tb_unit #(.N_TR(112), .G(8), .GUARD(2), .N_WAIT(1), .N_WAKE(20), .SEED(37), .NAME("u2")) u2 (.clk(clk));
  tb_unit #(.N_TR(300), .G(40), .GUARD(4), .N_WAIT(2), .N_WAKE(7), .SEED(41), .NAME("u3")) u3 (.clk(clk));
  // tracking with short ensembles: N_ENS = 4 (the short library's); N_ENS = 6 with N_WAIT = 0 and a
  // tail that crosses the cycle start in its middle (N_TR = G + 100)
  tb_unit #(.N_ENS(4), .N_WAIT(1), .N_WAKE(20), .SEED(53), .NAME("u4")) u4 (.clk(clk));
  tb_unit #(.N_TR(104), .G(4), .GUARD(2), .N_WAIT(0), .N_WAKE(9), .N_ENS(6), .SEED(59), .NAME("u5")) u5 (.clk(clk));

  // Target sets: unequal, with the ends and the middle pair.
  function automatic logic [79:0] pack8(input integer a0, a1, a2, a3, a4, a5, a6, a7);
    return {10'(a7), 10'(a6), 10'(a5), 10'(a4), 10'(a3), 10'(a2), 10'(a1), 10'(a0)};
  endfunction
  function automatic logic [79:0] rot(input logic [79:0] v, input integer s);   // sample k gets k+s
    logic [79:0] r;
    for (int k = 0; k < 8; k++) r[10 * k +: 10] = v[10 * ((k + s) % 8) +: 10];
    return r;
  endfunction

  logic [79:0] TA, TB, TC, TD, TE, TK1, TK2, TK3;
  initial begin
    // tracking bases: sample 4 at 1023, sample 5 at 0 (saturation), sample 0 <= 1008, sample 7 >= 2
    TK1 = pack8(300, 512, 700, 100, 1023, 0, 40, 900);
    TK2 = pack8(1000, 3, 511, 512, 1023, 0, 999, 2);
    TK3 = pack8(0, 1023, 64, 960, 1023, 0, 1, 1021);
    TA = pack8(0, 1023, 511, 512, 1, 1022, 700, 300);
    TB = pack8(256, 257, 767, 64, 960, 3, 1020, 448);
    TC = pack8(100, 900, 512, 511, 2, 1021, 640, 383);
    TD = pack8(800, 15, 600, 33, 1000, 130, 511, 700);
    TE = pack8(1023, 0, 512, 511, 333, 666, 5, 1018);
  end

  // ---- u0: directed cases at default parameters ----
  task automatic cases_u0();
    integer rel, pf, f, l, t0, s0, cut, moved, lf;
    logic [79:0] got, snap, tg;
    integer off [10];
    off = '{5, 20, 34, 47, 61, 75, 95, 98, 88, 103};   // clock of trial i's cycle where pd rises

    // (a) acquire right after reset: N_WAIT blank + 10 search cycles, codes reach the targets
    $display("case a: acquire right after reset");
    u0.rst_n = 0; u0.pd_req = 0; u0.acquire = 0; u0.rnd = 0; u0.tgt = TA;
    u0.ticks(4);
    u0.rst_n = 1;
    rel = u0.m.n;
    u0.tick(); u0.acquire = 1; u0.ticks(3); u0.acquire = 0;
    u0.wait_out(`F_PD, 0, 20, pf);
    u0.check(pf == rel + 5, "(a) pd falls 5 clocks after reset release");
    u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
    u0.check(f - pf == N_WAKE, "(a) first tx_trig N_WAKE clocks after wake");
    u0.wait_out(`F_LOCK, 1, 20 * N_TR, l);
    u0.check(l == f + LOCK_AFTER_TX,
             $sformatf("(a) locked %0d clocks after the first tx_trig, seen %0d", LOCK_AFTER_TX, l - f));
    u0.read_gate(got);
    u0.expect_codes(got, TA, "(a) codes after lock");

    // (e) random comparator while blanked stores nothing
    $display("case e: random comparator while blanked");
    u0.rst_n = 0; u0.tgt = TB; u0.rnd = 1;
    u0.ticks(3);
    u0.rst_n = 1;
    u0.wait_out(`F_PD, 0, 20, pf);
    u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
    moved = 0;
    while (u0.m.n < f + N_WAIT * N_TR + 8) begin   // to the end of the last blanked cycle's tail
      if (u0.peek !== u0.mid_codes()) moved++;
      u0.tick();
    end
    u0.check(moved == 0, $sformatf("(e) codes stay 512 through %0d blanked cycles", N_WAIT));
    u0.rnd = 0;
    u0.read_gate(got);
    u0.expect_codes(got, u0.mid_codes(), "(e) first search cycle tries bit 9");
    u0.wait_out(`F_LOCK, 1, 20 * N_TR, l);
    u0.check(l == f + LOCK_AFTER_TX, "(e) locked N_WAIT + 10 cycles after wake");
    u0.read_gate(got);
    u0.expect_codes(got, TB, "(e) codes after lock");
    // frozen codes ignore the comparator
    u0.rnd = 1; snap = u0.peek; moved = 0;
    for (int g = 0; g < 4 * N_TR; g++) begin
      if (u0.peek !== snap || u0.dout[`F_LOCK] !== 1'b1) moved++;
      u0.tick();
    end
    u0.rnd = 0;
    u0.check(moved == 0, "(e) locked codes frozen under a random comparator");

    // (b) pd_req in each of the 10 trials in turn, each in the search restarted after the previous
    // wake (targets changed in every PD); (f) the cut cycle stores no decision
    tg = rot(TA, 1);
    u0.tgt = tg;
    u0.wait_out(`F_TX, 1, N_TR, t0);
    u0.ticks(40);
    u0.acquire = 1; u0.ticks(4); u0.acquire = 0;
    s0 = t0 + N_TR;                                // trial 0 of this search: the next cycle
    for (int i = 0; i < 10; i++) begin
      $display("case b: PD in trial %0d at clock %0d of its cycle", i, off[i]);
      cut = s0 + i * N_TR + off[i];
      u0.pd_pulse(cut, 23 + 17 * i, snap, pf);
      u0.expect_codes(snap, u0.trial(tg, i), $sformatf("(b,f) cut in trial %0d: %0d committed", i, i));
      u0.check(u0.dout[`F_LOCK] === 1'b0, "(b) not locked after a cut search");
      tg = rot(TA, i + 2);                         // set during PD: the restart must use them
      u0.tgt = tg;
      u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
      u0.check(f - pf == N_WAKE, "(b) first tx_trig N_WAKE after release");
      u0.read_gate(got);
      u0.expect_codes(got, u0.mid_codes(), "(b) restart from bit 9 after wake");
      s0 = f + N_WAIT * N_TR;                      // trial 0 of the restarted search
    end
    u0.wait_out(`F_LOCK, 1, 20 * N_TR, l);
    u0.check(l == f + LOCK_AFTER_TX, "(b) locked N_WAIT + 10 cycles after the last wake");
    u0.read_gate(got);
    u0.expect_codes(got, tg, "(b) codes after the ten interrupted searches");

    // (f) boundary: pd one clock after the commit of trial 4 keeps that trial
    $display("case f: PD right after a commit, then mid-gate in the last trial");
    tg = TD; u0.tgt = tg;
    u0.wait_out(`F_TX, 1, N_TR, t0);
    u0.ticks(40);
    u0.acquire = 1; u0.ticks(4); u0.acquire = 0;
    s0 = t0 + N_TR;
    u0.pd_pulse(s0 + 4 * N_TR + G + 104, 30, snap, pf);
    u0.expect_codes(snap, u0.trial(tg, 5), "(f) cut after trial 4's tail: 5 committed");
    u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
    // (f) PD mid-gate in the last trial of the restarted search: no lock, nothing stored
    s0 = f + N_WAIT * N_TR;
    u0.pd_pulse(s0 + 9 * N_TR + G + 52, 40, snap, pf);
    u0.expect_codes(snap, u0.trial(tg, 9), "(f) cut mid-gate in trial 9: 9 committed");
    u0.check(u0.m.lock_rise < s0, "(f) locked did not rise in the cut search");
    u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
    u0.wait_out(`F_LOCK, 1, 20 * N_TR, l);
    u0.check(l == f + LOCK_AFTER_TX, "(f) relocked N_WAIT + 10 cycles after wake");
    u0.read_gate(got);
    u0.expect_codes(got, tg, "(f) codes after relock");

    // (c) acquire raised during PD is served after wake
    $display("case c: acquire during PD");
    u0.tgt = TC;
    u0.wait_out(`F_TX, 1, N_TR, t0);
    u0.ticks(50);
    u0.pd_req = 1;
    u0.ticks(10);
    u0.check(u0.dout[`F_PD] === 1'b1 && u0.dout[`F_LOCK] === 1'b0, "(c) pd = 1, locked = 0 in PD");
    u0.acquire = 1; u0.ticks(5); u0.acquire = 0;
    u0.ticks(20);
    u0.pd_req = 0;
    u0.wait_out(`F_PD, 0, 5, pf);
    u0.tick();
    u0.check(u0.dout[`F_LOCK] === 1'b1, "(c) locked shown again during wake (codes kept)");
    u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
    u0.check(u0.dout[`F_LOCK] === 1'b0, "(c) latched acquire starts at the first cycle after wake");
    u0.read_gate(got);
    u0.expect_codes(got, u0.mid_codes(), "(c) search from bit 9");
    u0.wait_out(`F_LOCK, 1, 20 * N_TR, l);
    u0.check(l == f + LOCK_AFTER_TX, "(c) locked N_WAIT + 10 cycles after wake");
    u0.read_gate(got);
    u0.expect_codes(got, TC, "(c) codes after the latched acquisition");

    // (h) codes kept through PD after lock: no re-acquisition, comparator ignored
    $display("case h: codes kept through PD after lock");
    u0.tgt = TA;                                   // a re-acquisition would move the codes
    u0.wait_out(`F_TX, 1, N_TR, t0);
    u0.ticks(70);
    u0.pd_req = 1;
    u0.ticks(300);
    u0.pd_req = 0;
    u0.rnd = 1;
    lf = u0.m.lock_fall;
    u0.wait_out(`F_PD, 0, 5, pf);
    u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
    u0.read_gate(got);
    u0.expect_codes(got, TC, "(h) first gate after wake");
    u0.ticks((N_WAIT + 11) * N_TR);
    u0.read_gate(got);
    u0.expect_codes(got, TC, "(h) gate after N_WAIT + 11 cycles");
    u0.check(u0.m.lock_fall == lf && u0.dout[`F_LOCK] === 1'b1, "(h) locked stays 1 after wake");
    u0.rnd = 0;

    // acquire during an acquisition restarts from bit 9 at the next cycle start
    $display("case r: acquire during an acquisition");
    u0.tgt = TD;
    u0.wait_out(`F_TX, 1, N_TR, t0);
    u0.ticks(40);
    u0.acquire = 1; u0.ticks(4); u0.acquire = 0;
    s0 = t0 + N_TR;
    u0.wait_n(s0 + 4 * N_TR + 50);
    u0.tgt = TE;
    u0.acquire = 1; u0.ticks(3); u0.acquire = 0;
    u0.wait_out(`F_TX, 1, N_TR, f);
    u0.check(f == s0 + 5 * N_TR && u0.dout[`F_LOCK] === 1'b0, "(r) restart at the next cycle start");
    u0.read_gate(got);
    u0.expect_codes(got, u0.mid_codes(), "(r) restart tries bit 9");
    u0.wait_out(`F_LOCK, 1, 12 * N_TR, l);
    u0.check(l == f + 9 * N_TR + G + 104, "(r) locked 10 cycles after the restart");
    u0.read_gate(got);
    u0.expect_codes(got, TE, "(r) codes of the restarted search");

    // (i) acquire held high: one acquisition per rising edge, not one per cycle while it is high
    $display("case i: acquire held high through and after a whole acquisition");
    u0.tgt = TB;
    u0.wait_out(`F_TX, 1, N_TR, t0);
    u0.ticks(40);
    u0.acquire = 1;                                // and left high
    s0 = t0 + N_TR;
    u0.wait_out(`F_TX, 1, N_TR, f);
    u0.check(f == s0 && u0.dout[`F_LOCK] === 1'b0, "(i) search starts at the next cycle start");
    u0.wait_out(`F_LOCK, 1, 12 * N_TR, l);
    u0.check(l == f + 9 * N_TR + G + 104, "(i) locked 10 cycles after the start, acquire still high");
    u0.read_gate(got);
    u0.expect_codes(got, TB, "(i) codes with acquire held");
    u0.tgt = TD;                                   // a second search would move the codes
    lf = u0.m.lock_fall;
    u0.ticks(4 * N_TR);
    u0.read_gate(got);
    u0.expect_codes(got, TB, "(i) codes kept four cycles later, acquire still high");
    u0.check(u0.m.lock_fall == lf && u0.dout[`F_LOCK] === 1'b1, "(i) locked stays 1 while acquire is held");
    u0.acquire = 0;

    // (j) PD taken on the very edge that commits trial 9: the search completes and locks, the codes
    // survive PD, and no acquisition follows the wake
    $display("case j: PD on the edge that commits trial 9");
    tg = TE; u0.tgt = tg;
    u0.wait_out(`F_TX, 1, N_TR, t0);
    u0.ticks(40);
    u0.acquire = 1; u0.ticks(4); u0.acquire = 0;
    s0 = t0 + N_TR;
    u0.pd_pulse(s0 + 9 * N_TR + G + 104, 50, snap, pf);
    u0.expect_codes(snap, tg, "(j) PD on the commit edge keeps trial 9: all 10 bits committed");
    u0.tgt = TA;                                   // a re-acquisition after wake would move them
    u0.rnd = 1;
    u0.wait_out(`F_TX, 1, N_WAKE + 2, f);
    u0.check(f - pf == N_WAKE, "(j) first tx_trig N_WAKE after release");
    u0.check(u0.dout[`F_LOCK] === 1'b1, "(j) locked after wake: the search had completed");
    u0.read_gate(got);
    u0.expect_codes(got, tg, "(j) first gate after wake");
    u0.ticks((N_WAIT + 11) * N_TR);
    u0.read_gate(got);
    u0.expect_codes(got, tg, "(j) codes kept N_WAIT + 11 cycles after wake");
    u0.rnd = 0;
  endtask

  // ---- u1: (g) N_TR = 6400, GATE_DELAY = 100 ----
  task automatic cases_u1();
    integer pf, f, t1;
    logic [79:0] snap, got;
    u1.rst_n = 0; u1.pd_req = 0; u1.acquire = 0; u1.rnd = 0; u1.tgt = TB;
    u1.ticks(4);
    u1.rst_n = 1;
    u1.wait_out(`F_PD, 0, 20, pf);
    u1.wait_out(`F_TX, 1, N_WAKE + 2, f);
    u1.check(f - pf == N_WAKE, "(g) N_TR 6400: first tx_trig N_WAKE after reset release");
    u1.read_gate(got);
    u1.check(u1.m.n == f + 100 + 32 + 56, "(g) N_TR 6400: gate at GATE_DELAY + 32");
    u1.wait_out(`F_TX, 1, 6400, t1);
    u1.check(t1 - f == 6400, "(g) N_TR 6400: tx_trig period");
    u1.pd_pulse(t1 + 100 + 32 + 29, 40, snap, pf);   // PD mid-gate
    u1.wait_out(`F_TX, 1, N_WAKE + 2, f);
    u1.check(f - pf == N_WAKE, "(g) N_TR 6400: first tx_trig N_WAKE after PD release");
    u1.read_gate(got);
    u1.expect_codes(got, u1.mid_codes(), "(g) blanked cycle keeps 512");
    u1.ticks(120);                                 // past the tail
    u1.rst_n = 0; u1.tick(); u1.live = 0;
  endtask

  integer checks, failures, unknowns;
  initial begin
    u0.rst_n = 0; u1.rst_n = 0; u2.rst_n = 0; u3.rst_n = 0;   // X -> 0 at time 0: reset now
    u4.rst_n = 0; u5.rst_n = 0;
    u0.pd_req = 0; u1.pd_req = 0; u2.pd_req = 0; u3.pd_req = 0; u4.pd_req = 0; u5.pd_req = 0;
    u0.acquire = 0; u1.acquire = 0; u2.acquire = 0; u3.acquire = 0; u4.acquire = 0; u5.acquire = 0;
    u0.rnd = 0; u1.rnd = 0; u2.rnd = 0; u3.rnd = 0; u4.rnd = 0; u5.rnd = 0;
    u0.tgt = '0; u1.tgt = '0; u2.tgt = '0; u3.tgt = '0; u4.tgt = '0; u5.tgt = '0;
    u0.tick();
    fork
      begin
        cases_u0();
        u0.run_track(TK1, "u0, N_ENS 64");
        u0.check_pairs(200);
      end
      begin u4.start_up(TK2); u4.run_track(TK2, "u4"); u4.check_pairs(40); u4.rst_n = 0; u4.tick(); u4.live = 0; end
      begin u5.start_up(TK3); u5.run_track(TK3, "u5"); u5.check_pairs(40); u5.rst_n = 0; u5.tick(); u5.live = 0; end
      cases_u1();
      begin u2.run_basic(TC, rot(TE, 3)); u2.rst_n = 0; u2.tick(); u2.live = 0; end
      begin u3.run_basic(TE, rot(TB, 5)); u3.rst_n = 0; u3.tick(); u3.live = 0; end
    join
    u0.ticks(4);
    checks   = u0.checks + u0.m.checks + u1.checks + u1.m.checks + u2.checks + u2.m.checks
             + u3.checks + u3.m.checks + u4.checks + u4.m.checks + u5.checks + u5.m.checks;
    failures = u0.failures + u0.m.failures + u1.failures + u1.m.failures + u2.failures
             + u2.m.failures + u3.failures + u3.m.failures + u4.failures + u4.m.failures
             + u5.failures + u5.m.failures;
    unknowns = u0.unknowns + u1.unknowns + u2.unknowns + u3.unknowns + u4.unknowns + u5.unknowns;
    $display("comparator firings on a valid transfer: u0 %0d of %0d", u0.ch.n_valid, u0.ch.n_fired);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0 || unknowns != 0) $fatal(1, "sirdop_ctrl bench failed");
    $finish;
  end
endmodule
