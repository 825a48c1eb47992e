`timescale 1ns/1ps
// Sirdop loop controller: T/R timing master, per-sample DAC codes and the slow-time binary search.
// Line timing: doc/interfaces.md, "Controller timing"; design: doc/design.md, "Loop controller".

module sirdop_ctrl #(
  parameter int N_TR       = 96,   // clocks per T/R cycle; 96 = 1 us reset part + 2 us gate (benches)
  parameter int GATE_DELAY = 0,    // clocks from tx_trig to the reset part (depth of the gate)
  parameter int GUARD      = 3,    // guard clocks per sample (2..4): DAC step and loop settle before the window
  parameter int N_WAIT     = 4,    // blanked T/R cycles after reset and every PD release
  parameter int N_WAKE     = 160,  // clocks from PD release to the first tx_trig: 5 us for bias, VCM
  parameter int N_ENS      = 64    // T/R cycles per Doppler ensemble (even, >= 4): codes frozen through one
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        acquire,     // level; a rising edge starts an acquisition (latched in PD)
  input  logic        pd_req,      // level; high = power down
  input  logic        cmp_q,       // comparator: 1 = residue positive = trial bit stays
  output logic        tx_trig,     // outputs: bits of the output register lines_q
  output logic [14:0] t,
  output logic [5:0]  b,
  output logic        lna_rst,
  output logic        buf_rst,
  output logic        ref_smp,
  output logic        int_a,
  output logic        int_b,
  output logic        xfer_a,
  output logic        xfer_b,
  output logic        az,
  output logic        rst_sh,
  output logic        rst_a,
  output logic        rst_b,
  output logic        comp_clk,
  output logic        pd,
  output logic [9:0]  code,
  output logic [2:0]  code_idx,
  output logic        code_valid,
  output logic        locked,
  output logic        thr_s,       // search threshold line into ref_hold (step ~0.5 LSB)
  output logic        thr_t,       // tracking threshold line into ref_hold (step ~0.7 LSB)
  output logic        ens_first    // high with tx_trig of an ensemble's first cycle
);

  // ---- cycle geometry (clock numbers inside a T/R cycle, c = 0 issues tx_trig) ----
  // Reset part: clocks G..G+31. References sampled G+4..G+27: after the integrator resets have
  // taken hold, and released 4 clocks before the gate so that the held levels settle before it.
  localparam int SMP_ON     = GATE_DELAY + 4;
  localparam int SMP_OFF    = GATE_DELAY + 27;
  localparam int GATE_FIRST = GATE_DELAY + 32;   // gate: 8 samples of 8 clocks
  localparam int GATE_LAST  = GATE_DELAY + 95;   // the tail (transfer of window 7) follows: 8 clocks
  localparam int XFER_RST_J = 3;                 // transfer: cell reset from j = 3 (CDS step), table
  localparam logic [9:0] MID_CODE = 10'd512;     // bit 9 trial, and the code after reset

  localparam int CW = (N_TR   > 2) ? $clog2(N_TR)     : 1;   // c: 0..N_TR-1
  localparam int WW = (N_WAKE > 2) ? $clog2(N_WAKE)   : 1;   // wake count: N_WAKE-1..0
  localparam int BW = (N_WAIT > 0) ? $clog2(N_WAIT+1) : 1;   // blanked cycles left: N_WAIT..0
  localparam int EW = $clog2(N_ENS);                         // cycle of an ensemble: 0..N_ENS-1
  localparam int VW = $clog2(N_ENS / 2 + 1);                 // votes: 0..N_ENS/2
  localparam int MAJ = N_ENS / 4 + 1;                        // majority of N_ENS/2 votes: 17 of 32
  localparam logic [15:0] LFSR_SEED = 16'hace1;              // any non-zero state

  // Parameter ranges the contract allows; a bad set stops elaboration.
  if (N_TR < GATE_DELAY + 96) begin : g_bad_ntr
    $error("sirdop_ctrl: N_TR must be at least GATE_DELAY + 96");
  end
  if (GUARD < 2 || GUARD > 4) begin : g_bad_guard
    $error("sirdop_ctrl: GUARD must be 2..4");
  end
  if (N_WAKE < 1 || N_WAIT < 0 || GATE_DELAY < 0) begin : g_bad_wait
    $error("sirdop_ctrl: N_WAKE >= 1, N_WAIT >= 0, GATE_DELAY >= 0");
  end
  if (N_ENS < 4 || (N_ENS % 2) != 0) begin : g_bad_ens
    $error("sirdop_ctrl: N_ENS must be even and at least 4");
  end

  typedef enum logic [1:0] {M_PD = 2'd0, M_WAKE = 2'd1, M_RUN = 2'd2} mode_t;
  // Threshold of a cycle's eight decisions: none (0), search -0.5 LSB, tracking +t or -t.
  localparam logic [1:0] TH_NONE = 2'd0, TH_SEARCH = 2'd1, TH_UP = 2'd2, TH_DN = 2'd3;

  // ---- reset and input synchronisers ----
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  logic rst_i;
  assign rst_i = rst_sync[1];                    // asynchronous assert, synchronous release

  // {acquire: two flops to synchronise and one for the edge, pd_req: two flops}
  logic [4:0] in_sync;
  always_ff @(posedge clk or negedge rst_i)
    if (!rst_i) in_sync <= 5'b000_11;            // PD requested until pd_req has been seen
    else        in_sync <= {in_sync[3:2], acquire, in_sync[0], pd_req};
  logic pd_s, acq_rise;
  assign pd_s     = in_sync[1];
  assign acq_rise = in_sync[3] & ~in_sync[4];

  // ---- state ----
  mode_t           mode,      mode_n;
  logic [WW-1:0]   wake_cnt,  wake_cnt_n;        // clocks of wake left
  logic [CW-1:0]   c,         c_n;               // clock in the T/R cycle
  logic            in_tail,   in_tail_n;         // transfer of window 7 running
  logic [2:0]      tail_j,    tail_j_n;
  logic [BW-1:0]   blank_cnt, blank_cnt_n;       // blanked cycles still to start
  logic            cyc_blank, cyc_blank_n;       // the running cycle is blanked
  logic            tail_ok,   tail_ok_n;         // the cycle in its tail may commit
  logic            searching, searching_n;
  logic [3:0]      bitpos,    bitpos_n;          // bit under trial, 9 first
  logic            lock_q,    lock_n;
  logic            acq_req,   acq_req_n;         // acquisition waiting for a cycle start
  logic [6:0]      dec,       dec_n;             // decisions of windows 0..6 (7's at the tail end)
  logic [7:0][9:0] code_q,    code_n;            // per-sample code (the trial code while searching)
  logic [1:0]      thr_g,     thr_g_n;           // threshold of the cycle whose gate runs (set at its start)
  logic [1:0]      thr_tl,    thr_tl_n;          // threshold of the cycle whose tail runs
  // tracking (after lock): ensembles of N_ENS cycles, +-t votes, one-LSB steps between ensembles
  logic [EW-1:0]   ens_cnt,   ens_cnt_n;         // ensemble index of the next tracking cycle
  logic            cyc_trk,   cyc_trk_n;         // the running cycle is a tracking cycle
  logic            cyc_up,    cyc_up_n;          // ... whose threshold is +t (else -t)
  logic            cyc_last,  cyc_last_n;        // ... and the last of its ensemble
  logic            tl_last,   tl_last_n;         // the tail running is an ensemble's last cycle's
  logic [15:0]     lfsr,      lfsr_n;            // x^16 + x^14 + x^13 + x^11 + 1: order in each pair
  logic [7:0][VW-1:0] up_v,   up_n;              // per sample: +t cycles that decided 1 (above +t)
  logic [7:0][VW-1:0] dn_v,   dn_n;              // per sample: -t cycles that decided 0 (below -t)
  logic [7:0]      dir_has,   dir_has_n;         // per sample: a step has been taken since acquire
  logic [7:0]      dir_up,    dir_up_n;          // ... and the last one was up
  logic [7:0]      rev_pend,  rev_pend_n;        // the last ensemble called for a reversal, held
  logic            pd_pend,   pd_pend_n;         // pd_req deferred to the commit of the tail running

  // LFSR step, outside the next-state process (which reads whole vectors only)
  logic [15:0] lfsr_step;
  logic        lfsr_bit;
  assign lfsr_step = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  assign lfsr_bit  = lfsr[0];

  // ---- next state ----
  logic       in_gate, cyc_start, d;
  logic [5:0] gpos;
  logic [2:0] k_cur, j_cur;
  logic [9:0] keep, next;
  logic       pd_defer, ens_first_n, up_call, dn_call;
  always_comb begin
    // position of the running clock inside the gate
    in_gate = (mode == M_RUN) && (int'(c) >= GATE_FIRST) && (int'(c) <= GATE_LAST);
    gpos    = 6'(int'(c) - GATE_FIRST);
    k_cur   = 3'(gpos >> 3);
    j_cur   = 3'(gpos);
    keep    = 10'd1 << bitpos;                   // bit under trial
    next    = (bitpos != 4'd0) ? (keep >> 1) : 10'd0;   // trial of the next bit
    d       = 1'b0;

    mode_n      = mode;
    wake_cnt_n  = wake_cnt;
    c_n         = c;
    in_tail_n   = in_tail;
    tail_j_n    = tail_j;
    blank_cnt_n = blank_cnt;
    cyc_blank_n = cyc_blank;
    tail_ok_n   = tail_ok;
    searching_n = searching;
    bitpos_n    = bitpos;
    lock_n      = lock_q;
    acq_req_n   = acq_req | acq_rise;            // acquire is latched in every mode, PD included
    dec_n       = dec;
    code_n      = code_q;
    thr_g_n     = thr_g;
    thr_tl_n    = thr_tl;
    ens_cnt_n   = ens_cnt;
    cyc_trk_n   = cyc_trk;
    cyc_up_n    = cyc_up;
    cyc_last_n  = cyc_last;
    tl_last_n   = tl_last;
    lfsr_n      = lfsr;
    up_n        = up_v;
    dn_n        = dn_v;
    dir_has_n   = dir_has;
    dir_up_n    = dir_up;
    rev_pend_n  = rev_pend;
    pd_pend_n   = pd_pend;
    ens_first_n = 1'b0;
    up_call     = 1'b0;
    dn_call     = 1'b0;
    cyc_start   = 1'b0;

    case (mode)
      M_PD: begin                                // release: bias and VCM start, reset-part lines
        mode_n      = M_WAKE;
        wake_cnt_n  = WW'(N_WAKE - 1);
        blank_cnt_n = BW'(N_WAIT);
      end
      M_WAKE: begin
        if (wake_cnt == '0) begin                // first cycle at once, whatever N_TR is
          mode_n    = M_RUN;
          c_n       = '0;
          cyc_start = 1'b1;
        end else begin
          wake_cnt_n = wake_cnt - 1'b1;
        end
      end
      default: begin                             // M_RUN
        // Decision of window k-1: cmp_q at the edge that ends j = 7 of sample k.
        if (in_gate && j_cur == 3'd7 && k_cur != 3'd0)
          dec_n[k_cur - 3'd1] = cmp_q;
        // End of the tail: window 7's decision arrives, the cycle's 8 decisions commit together.
        if (in_tail) begin
          tail_j_n = tail_j + 3'd1;
          if (tail_j == 3'd7) begin
            in_tail_n = 1'b0;
            if (tail_ok && searching) begin
              for (int i = 0; i < 8; i++) begin
                d         = (i == 7) ? cmp_q : dec[i];
                code_n[i] = (code_q[i] & ~keep) | (d ? keep : 10'd0) | next;
              end
              if (bitpos == 4'd0) begin
                searching_n = 1'b0;              // 10 committed cycles: freeze
                lock_n      = 1'b1;
              end else begin
                bitpos_n = bitpos - 4'd1;
              end
            end else if (tail_ok && (thr_tl == TH_UP || thr_tl == TH_DN)) begin
              // A tracking cycle's votes: above +t in a +t cycle, below -t in a -t cycle.
              for (int i = 0; i < 8; i++) begin
                d = (i == 7) ? cmp_q : dec[i];
                if (thr_tl == TH_UP) up_n[i] = up_v[i] + VW'(d);
                else                 dn_n[i] = dn_v[i] + VW'(!d);
              end
              // The ensemble's last cycle: each code steps one LSB where a majority of its votes
              // (N_ENS/4 + 1 of N_ENS/2) calls for it, else holds; a step against the sample's last
              // one needs two ensembles in a row that call for it (the first one holds); codes
              // saturate at 0 and 1023. Then the votes clear for the next ensemble.
              if (tl_last) begin
                for (int i = 0; i < 8; i++) begin
                  up_call = (int'(up_n[i]) >= MAJ);
                  dn_call = (int'(dn_n[i]) >= MAJ);
                  if (up_call == dn_call) begin
                    rev_pend_n[i] = 1'b0;                          // no call, or both: hold
                  end else if (dir_has[i] && (dir_up[i] != up_call) && !rev_pend[i]) begin
                    rev_pend_n[i] = 1'b1;                          // first call for a reversal: hold
                  end else begin
                    rev_pend_n[i] = 1'b0;
                    if (up_call && code_q[i] != 10'd1023) begin
                      code_n[i]    = code_q[i] + 10'd1;
                      dir_has_n[i] = 1'b1;
                      dir_up_n[i]  = 1'b1;
                    end
                    if (dn_call && code_q[i] != 10'd0) begin
                      code_n[i]    = code_q[i] - 10'd1;
                      dir_has_n[i] = 1'b1;
                      dir_up_n[i]  = 1'b0;
                    end
                  end
                end
                up_n = '0;
                dn_n = '0;
              end
            end
          end
        end
        // The tail starts after the gate; with N_TR = G + 96 it overlaps the next reset part.
        if (int'(c) == GATE_LAST) begin
          in_tail_n = 1'b1;
          tail_j_n  = 3'd0;
          tail_ok_n = ~cyc_blank;
          thr_tl_n  = thr_g;                     // window 7 is decided against its own cycle's threshold
          tl_last_n = cyc_trk && cyc_last;
        end
        if (int'(c) == N_TR - 1) begin
          c_n       = '0;
          cyc_start = 1'b1;
        end else begin
          c_n = c + 1'b1;
        end
      end
    endcase

    // A pd_req met in the tail of an ensemble's last cycle waits for that tail's commit (at most 8
    // clocks), so that a host powering down after each one-ensemble scan still gets its steps.
    pd_defer = (mode == M_RUN) && in_tail && tail_ok && tl_last && (tail_j != 3'd7)
             && (thr_tl == TH_UP || thr_tl == TH_DN);
    if ((pd_s || pd_pend) && pd_defer) begin
      pd_pend_n = 1'b1;
    end else if (pd_s || pd_pend) begin
      // PD: the running cycle is dropped with its decisions (a tail whose j = 7 ran in full has
      // just committed above); codes and lock are kept. An acquisition still in progress restarts
      // from bit 9 after wake: its partial codes were found on a chain that is now cold. The
      // ensemble is abandoned: its count and votes clear, and a new one starts after blanking.
      mode_n     = M_PD;
      in_tail_n  = 1'b0;
      tail_ok_n  = 1'b0;
      cyc_start  = 1'b0;
      pd_pend_n  = 1'b0;
      cyc_trk_n  = 1'b0;
      ens_cnt_n  = '0;
      up_n       = '0;
      dn_n       = '0;
      rev_pend_n = '0;
      if (searching_n) acq_req_n = 1'b1;
    end

    if (cyc_start) begin
      cyc_blank_n = (blank_cnt != '0);
      if (blank_cnt != '0) blank_cnt_n = blank_cnt - 1'b1;
      // A pending acquisition starts here: all 8 samples try bit 9. A tail still running belongs
      // to the old search and must not commit into the new one.
      if (acq_req_n) begin
        code_n      = {8{MID_CODE}};
        bitpos_n    = 4'd9;
        searching_n = 1'b1;
        lock_n      = 1'b0;
        acq_req_n   = 1'b0;
        tail_ok_n   = 1'b0;
        ens_cnt_n   = '0;                        // a new search: no ensemble, votes or last step
        up_n        = '0;
        dn_n        = '0;
        dir_has_n   = '0;
        rev_pend_n  = '0;
      end
      // Tracking cycles: locked, not blanked. An ensemble's first cycle is the first such cycle
      // after blanking or after the search's last commit (while that tail runs, the cycle started
      // before it is not one). The threshold order inside each pair of cycles comes from the LFSR:
      // N_ENS/2 cycles at +t and N_ENS/2 at -t, with no fixed alternation at PRF/2.
      cyc_trk_n = lock_n && !searching_n && !cyc_blank_n;
      if (cyc_trk_n) begin
        ens_first_n = (ens_cnt_n == '0);
        cyc_last_n  = (int'(ens_cnt_n) == N_ENS - 1);
        if (!ens_cnt_n[0]) begin
          cyc_up_n = lfsr_bit;
          lfsr_n   = lfsr_step;
        end else begin
          cyc_up_n = ~cyc_up;
        end
        ens_cnt_n = cyc_last_n ? '0 : ens_cnt_n + 1'b1;
      end
    end

    // A cycle's threshold is fixed as its gate starts: by then any earlier tail has committed (the
    // tail ends G + 104 clocks after tx_trig, the next gate starts at N_TR + G + 32 at the earliest).
    // Blanked cycles store nothing and get no shift.
    if (mode_n == M_RUN && int'(c_n) == GATE_FIRST)
      thr_g_n = (searching_n && !cyc_blank_n) ? TH_SEARCH
              : cyc_trk_n ? (cyc_up_n ? TH_UP : TH_DN) : TH_NONE;
  end

  // ---- output decode of the next state ----
  // Bit positions of the output register = co-simulation vector of doc/interfaces.md.
  localparam int L_T = 0, L_B = 15, L_LNA_RST = 21, L_BUF_RST = 22, L_REF_SMP = 23, L_INT_A = 24;
  localparam int L_INT_B = 25, L_XFER_A = 26, L_XFER_B = 27, L_AZ = 28, L_RST_SH = 29, L_RST_A = 30;
  localparam int L_RST_B = 31, L_COMP_CLK = 32, L_PD = 33, L_TX_TRIG = 34, L_CODE = 35;
  localparam int L_CODE_IDX = 45, L_CODE_VALID = 48, L_LOCKED = 49, L_THR_S = 50, L_THR_T = 51;
  localparam int L_ENS_FIRST = 52, NL = 53;
  // PD and reset: DAC lines 0, integrators reset, cell A connected and reset, B and Csh reset.
  localparam logic [NL-1:0] LINES_PD = (NL'(1) << L_LNA_RST) | (NL'(1) << L_BUF_RST)
                                     | (NL'(1) << L_INT_A)   | (NL'(1) << L_RST_A)
                                     | (NL'(1) << L_RST_B)   | (NL'(1) << L_RST_SH) | (NL'(1) << L_PD);

  logic [NL-1:0] lines_q, lines_n;
  logic        in_gate_n, rst_x, xfer_y, rst_y, thr_rest;
  logic [1:0]  thr_kind;
  logic        thr_s_last, thr_t_last;        // levels the lines hold now
  assign thr_s_last = lines_q[L_THR_S];
  assign thr_t_last = lines_q[L_THR_T];
  logic [2:0]  thr_pos;
  logic [5:0]  gpos_n;
  logic [2:0]  k_n, j_n;
  logic [9:0]  dac_code;
  always_comb begin
    in_gate_n = (mode_n == M_RUN) && (int'(c_n) >= GATE_FIRST) && (int'(c_n) <= GATE_LAST);
    gpos_n    = 6'(int'(c_n) - GATE_FIRST);
    k_n       = 3'(gpos_n >> 3);
    j_n       = 3'(gpos_n);
    rst_x     = (int'(j_n) < GUARD);             // guard: integrating cell held at its trip point
    xfer_y    = (k_n != 3'd0);                   // sample 0 has no window before it: Y idles
    rst_y     = xfer_y ? (int'(j_n) >= XFER_RST_J) : 1'b1;

    // Outside gate and tail: as in PD but powered, and the DAC on sample 0's code, so that its
    // first guard starts from a settled level.
    lines_n             = LINES_PD;
    lines_n[L_PD]       = 1'b0;
    lines_n[L_LOCKED]   = lock_n;
    dac_code            = code_n[in_gate_n ? k_n : 3'd0];
    thr_kind            = TH_NONE;
    thr_pos             = 3'd0;
    thr_rest            = 1'b0;

    case (mode_n)
      M_PD: begin                                // DAC lines 0; locked reads 0 while powered down
        lines_n  = LINES_PD;
        dac_code = 10'd0;
      end
      M_WAKE: begin
        lines_n[L_REF_SMP] = 1'b1;               // references track VCM while bias starts
      end
      default: begin                             // M_RUN
        lines_n[L_TX_TRIG] = (c_n == '0);
        lines_n[L_ENS_FIRST] = ens_first_n;      // set only at a cycle start (c_n = 0)
        lines_n[L_REF_SMP] = (int'(c_n) >= SMP_ON) && (int'(c_n) <= SMP_OFF);
        if (in_gate_n) begin                     // DAC steps at j = 0: the guard absorbs it
          lines_n[L_LNA_RST]  = (j_n == 3'd0);   // integrators reset every sample: bounded swing
          lines_n[L_BUF_RST]  = (j_n == 3'd0);
          lines_n[L_RST_SH]   = (j_n < 3'd2);    // output amp auto-zero while Y's output is held
          lines_n[L_AZ]       = (j_n == 3'd2);   // ref_hold takes RES before Y is reset (CDS)
          lines_n[L_COMP_CLK] = (j_n == 3'd7);   // RES settled 5 clocks after the CDS step
          if (j_n == 3'd0) begin                 // code, index: valid with code_valid only
            lines_n[L_CODE_VALID]      = 1'b1;
            lines_n[L_CODE +: 10]      = dac_code;
            lines_n[L_CODE_IDX +: 3]   = k_n;
          end
          if ((k_n & 3'd1) == 3'd0) begin        // even sample: A integrates, B transfers k-1
            lines_n[L_INT_A]  = 1'b1;
            lines_n[L_RST_A]  = rst_x;
            lines_n[L_XFER_A] = 1'b0;
            lines_n[L_INT_B]  = 1'b0;
            lines_n[L_RST_B]  = rst_y;
            lines_n[L_XFER_B] = xfer_y;
          end else begin                         // odd sample: B integrates, A transfers k-1
            lines_n[L_INT_B]  = 1'b1;
            lines_n[L_RST_B]  = rst_x;
            lines_n[L_XFER_B] = 1'b0;
            lines_n[L_INT_A]  = 1'b0;
            lines_n[L_RST_A]  = rst_y;
            lines_n[L_XFER_A] = xfer_y;
          end
        end else if (in_tail_n) begin            // tail: B transfers window 7, A connected, reset
          lines_n[L_RST_SH]   = (tail_j_n < 3'd2);
          lines_n[L_AZ]       = (tail_j_n == 3'd2);
          lines_n[L_COMP_CLK] = (tail_j_n == 3'd7);
          lines_n[L_XFER_B]   = 1'b1;
          lines_n[L_RST_B]    = (int'(tail_j_n) >= XFER_RST_J);
        end
        // Threshold lines: rest level A at j = 1..3 (ref_hold sampled at az, j = 2), decision level
        // D from j = 4 to j = 0 of the next sample (the decision at j = 7); ref_hold moves by
        // step x (D - A). They change only at j = 1 and j = 4 (tail likewise): settled a clock
        // before az falls and before comp_clk. Sample 0's j = 0 and the clocks outside gate and
        // tail keep the last level (no az is open there).
        lines_n[L_THR_S] = thr_s_last;
        lines_n[L_THR_T] = thr_t_last;
        thr_kind = in_gate_n ? thr_g_n : thr_tl_n;
        thr_pos  = in_gate_n ? j_n : tail_j_n;
        thr_rest = (thr_pos >= 3'd1) && (thr_pos <= 3'd3);
        if ((in_gate_n && !(k_n == 3'd0 && j_n == 3'd0)) || in_tail_n) begin
          lines_n[L_THR_S] = (thr_kind == TH_SEARCH) && thr_rest;            // A = 1, D = 0: -0.5 LSB
          lines_n[L_THR_T] = ((thr_kind == TH_UP) && !thr_rest)              // A = 0, D = 1: +t
                          || ((thr_kind == TH_DN) && thr_rest);              // A = 1, D = 0: -t
        end
      end
    endcase
    lines_n[L_T +: 15] = ~(15'h7fff << 4'(dac_code >> 6));  // t[i] = 1 for i < code[9:6]
    lines_n[L_B +: 6]  = 6'(dac_code);                     // b = code[5:0]
  end

  // ---- registers ----
  always_ff @(posedge clk or negedge rst_i)
    if (!rst_i) begin
      mode      <= M_PD;
      wake_cnt  <= '0;
      c         <= '0;
      in_tail   <= 1'b0;
      tail_j    <= 3'd0;
      blank_cnt <= '0;
      cyc_blank <= 1'b0;
      tail_ok   <= 1'b0;
      searching <= 1'b1;                         // after reset: codes 512, search pending
      bitpos    <= 4'd9;
      lock_q    <= 1'b0;
      acq_req   <= 1'b1;
      dec       <= '0;
      code_q    <= {8{MID_CODE}};
      thr_g     <= TH_NONE;
      thr_tl    <= TH_NONE;
      ens_cnt   <= '0;
      cyc_trk   <= 1'b0;
      cyc_up    <= 1'b0;
      cyc_last  <= 1'b0;
      tl_last   <= 1'b0;
      lfsr      <= LFSR_SEED;
      up_v      <= '0;
      dn_v      <= '0;
      dir_has   <= '0;
      dir_up    <= '0;
      rev_pend  <= '0;
      pd_pend   <= 1'b0;
      lines_q   <= LINES_PD;
    end else begin
      mode      <= mode_n;
      wake_cnt  <= wake_cnt_n;
      c         <= c_n;
      in_tail   <= in_tail_n;
      tail_j    <= tail_j_n;
      blank_cnt <= blank_cnt_n;
      cyc_blank <= cyc_blank_n;
      tail_ok   <= tail_ok_n;
      searching <= searching_n;
      bitpos    <= bitpos_n;
      lock_q    <= lock_n;
      acq_req   <= acq_req_n;
      dec       <= dec_n;
      code_q    <= code_n;
      thr_g     <= thr_g_n;
      thr_tl    <= thr_tl_n;
      ens_cnt   <= ens_cnt_n;
      cyc_trk   <= cyc_trk_n;
      cyc_up    <= cyc_up_n;
      cyc_last  <= cyc_last_n;
      tl_last   <= tl_last_n;
      lfsr      <= lfsr_n;
      up_v      <= up_n;
      dn_v      <= dn_n;
      dir_has   <= dir_has_n;
      dir_up    <= dir_up_n;
      rev_pend  <= rev_pend_n;
      pd_pend   <= pd_pend_n;
      lines_q   <= lines_n;
    end

  assign t          = lines_q[L_T +: 15];
  assign b          = lines_q[L_B +: 6];
  assign lna_rst    = lines_q[L_LNA_RST];
  assign buf_rst    = lines_q[L_BUF_RST];
  assign ref_smp    = lines_q[L_REF_SMP];
  assign int_a      = lines_q[L_INT_A];
  assign int_b      = lines_q[L_INT_B];
  assign xfer_a     = lines_q[L_XFER_A];
  assign xfer_b     = lines_q[L_XFER_B];
  assign az         = lines_q[L_AZ];
  assign rst_sh     = lines_q[L_RST_SH];
  assign rst_a      = lines_q[L_RST_A];
  assign rst_b      = lines_q[L_RST_B];
  assign comp_clk   = lines_q[L_COMP_CLK];
  assign pd         = lines_q[L_PD];
  assign tx_trig    = lines_q[L_TX_TRIG];
  assign code       = lines_q[L_CODE +: 10];
  assign code_idx   = lines_q[L_CODE_IDX +: 3];
  assign code_valid = lines_q[L_CODE_VALID];
  assign locked     = lines_q[L_LOCKED];
  assign thr_s      = lines_q[L_THR_S];
  assign thr_t      = lines_q[L_THR_T];
  assign ens_first  = lines_q[L_ENS_FIRST];

endmodule
