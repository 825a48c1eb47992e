Design review of the Sirdop plan
================================

Two reviews of the plan, both by reading and hand calculation before the circuits existed: the first
(DR-1 to DR-9) on the architecture plan, the second (R2-1 to R2-5) on the plan and the
specification; a third (R3-1 to R3-13) of the first channel as landed, by reading it and rerunning
its benches; and a fourth (R4-1 to R4-5) of the plan's amendments (centred residue, tracking). Each row gives the failing case, its severity, what the design does about it, and the
test or run of this project that covers it now; "not built yet" names the part that will cover it
and stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR-1
     - DAC range too small at the slow corners: ss_hot, window 0 centred on a VIN zero crossing, range
       178 mV against a 188.6 mV window charge; codes stick at 0/1023, suppression ~25 dB.
     - breaks suppression, wake_up
     - Range +-284 mV-equivalent at tt: R_th 18 kOhm, Cfo/Cfi 12/33 pF (cells/sirdop_dac.spice,
       cells/sirdop_dacbuf.spice); codes saturate at 0 and 1023.
     - ``system.suppression_db`` at ss_hot and ss_cold (row ``suppression``, window 0 on the zero
       crossing); ``dac.range_mv`` at every corner; the model's phase sweep 0-350 deg at every
       corner (``make records-sweep``, doc/records.md: worst 50.8 dB, ff_hot).
   * - DR-2
     - Buffer swing budgeted for the converged state only: two neighbouring samples push the same way
       in a trial, the buffer clips and a bit is dropped (suppression 6.7 dB at 72-75 deg, tt).
     - breaks suppression
     - Cfo 12 pF / Cfi 33 pF, and (from R2-1) the LNA and buffer integrators are reset at the start of
       every sample, so a sample's excursion is set by its own 7 clocks only.
     - ``system.buf_peak_v`` and ``system.lna_peak_v`` (peak excursion during the search) at every
       corner; the model's phase sweep at every corner with the buffer's clip level
       (``make records-sweep``, doc/records.md: no phase under 50.8 dB).
   * - DR-3
     - Sampled noise far above the in-band figure: a window's charge is a difference of two instants,
       so the LNA's noise up to its closed-loop bandwidth folds in (~65 dB sampled against ~77 dB).
     - Doppler stretch and any sampled claim
     - The noise bench prints ``dr_sampled_db`` beside ``dr_db`` (sirdop/noise.py: .noise to 200 MHz
       weighted by abs(2 sin(pi f W))^2 plus reset kT/C, in-band half after folding).
     - ``noise.dr_db`` and ``noise.dr_sampled_db`` at every corner; tests/test_noise.py. Model's
       per-window noise (from ``dr_sampled``) and ``model.doppler_snr_db`` (22 dB at tt, model
       bench; the stretch row's 30 dB is not met, as the review foresaw).
   * - DR-4
     - No valid operating point in the small-signal benches: the buffer's VG carries the DAC's DC
       current and a GOhm path drives it to a rail.
     - breaks dynamic_range, lna_phase_margin, dacbuf_phase_margin
     - Every integrating node has a real DC path (2 MOhm res_high_po across the LNA's Cri and at the
       AC-coupled gates; the buffer's own path); the noise bench nulls the buffer's DC input current
       with a DC-only servo and holds the references, prints the nulled current and every
       integrator's offset, and prints no figure past 50 mV.
     - Operating-point lines of ``benches/noise.sp``, ``benches/lna_loop.sp`` and
       ``benches/dacbuf_loop.sp`` at every corner.
   * - DR-5
     - The agreement compares a figure set by fractions of a LSB: one gate gives two independent
       window charges, so the model/transistor error exceeds 3 dB by chance.
     - breaks model_agreement
     - Pool 32 window charges per corner (four clutter phases with a slow envelope that makes the
       eight windows differ), model noise off; the transistors run at the codes the model acquired
       (sirdop/agreement.py); the clutter path's scale and delay are fitted first on a separate
       transistor run.
     - ``agreement.error_db`` at every corner (row ``model_agreement``, pending at the slow
       corners: doc/notes.md, T7 and T8); the bench also prints the review's sensitivity run
       (``agreement.scale_sensitivity_db``: the model alone acquiring with kc moved +-0.3 %: 0.7 to
       1.7 dB over the corners, ``signoff sim`` of the agreement bench, 2026-12-20; above the 1 dB
       the review expected from pooling at tt, ss_hot and ff_hot).
   * - DR-6
     - Decisions taken before the chain is alive: after reset or a PD release bits 9-7 are decided
       while bias and references start.
     - breaks suppression after power-up
     - Controller blanks N_WAIT = 4 cycles after reset and every PD release; an interrupted search
       restarts from bit 9; acquire during PD is latched; a cycle cut short stores nothing; PD drives
       every bias and reference node to a rail; the system deck starts cold.
     - rtl/tb_sirdop_ctrl.sv cases (a) acquire after reset, (b) pd_req in each of the 10 trials,
       (c) acquire during PD, (e) random comparator while blanked, (f) PD mid-gate; the system deck
       from a cold start.
   * - DR-7
     - T/R timing undefined: an external trigger jitters one clock (~74 LSB); an early trigger cuts a
       trial short.
     - breaks suppression in use
     - The controller is the T/R timing master (tx_trig every N_TR clocks); no trigger input.
     - rtl/tb_sirdop_ctrl.sv case (d): tx_trig period and every line of the gate checked on every
       clock of every cycle.
   * - DR-8
     - Guard spill at ss_hot: if the loop tau grows to ~25 ns the spill is ~1.7 LSB at the MSB.
     - degrades margin
     - GUARD is an RTL parameter (2-4 clocks); the reset of both integrators at j = 0 of every sample
       also clears what a sample leaves behind.
     - ``system.suppression_db`` at ss_hot. The model has no spill term: the agreement bench
       (transistors at the model's codes, residues compared window by window, rms difference
       printed) is where a spill would show, and coupling between windows does at the slow
       corners: the transistors' residues follow the next window's clutter charge (+0.17 to
       +0.23 %) and the two before (about -0.15 % and +0.18 %), fits over the agreement runs at
       ss_cold and ss_hot (doc/notes.md, T8), part of the 0.64-0.81 LSB rms that keeps
       ``model_agreement`` pending there.
   * - DR-9
     - Small inconsistencies: wake target 9 us impossible (up to 14 us); CI aim 40 min; controller
       power not in the transistor figure.
     - wording
     - Wake within 20 us with a 5 us bias wait; CI aims at 30 min; ``system.power_mw`` is the
       transistors' figure (the controller draws nothing in d_cosim).
     - ``system.wake_us``; CI wall time printed by .ci/run (2586 s in CI run 3 of README.md: the
       30-minute aim is not met, the CPU on 8 cores being the limit); ``flow.power_mw`` (the
       controller's vectorless power from the flow, printed).
   * - R2-1
     - Search trials add up over the gate: with windows 1, 3, 5, 7 holding no net charge, trial 2
       puts four like codes in a row; a running sum reaches 0.76 V (1.05 V at ff_hot) and clips.
     - breaks suppression
     - Held for the plan. The LNA and buffer integrators are reset at j = 0 of every sample (the
       boxcar cell that integrates next absorbs the step), so no trial sums over samples.
     - ``system.buf_peak_v``/``lna_peak_v`` at every corner; zero-charge and no-clutter
       acquisitions on transistors (``make records``, doc/records.md).
   * - R2-2
     - Wake-up takes a whole T/R cycle in real use (N_TR = 6400): the first reset part samples the
       references before the bias is up; the next comes 200 us later.
     - breaks wake_up in use
     - Held for the plan. After a PD release the controller waits N_WAKE = 160 clocks (5 us), then
       starts a T/R cycle at once, whatever N_TR is; references are sampled throughout the wait.
     - rtl/tb_sirdop_ctrl.sv case (g): first tx_trig exactly N_WAKE clocks after pd falls, also with
       N_TR = 6400 and GATE_DELAY = 100; ``system.wake_us``.
   * - R2-3
     - A dead or saturated chain reads as perfect suppression: with the bias off RES stays at its
       reset level, the residue reads ~0 and wake-up passes at the first cycle.
     - false pass of wake_up and suppression
     - Held for the plan. The system deck adds a pilot echo (0.5 % of the clutter, sign flipped each
       cycle) after lock; sirdop/system.py requires its gain (from two cycles' difference, against
       the linear run's) within PILOT_BAND in the measured cycles and in every wake cycle, and ends
       wake-up at the first cycle after which none fails.
     - tests/test_system.py (dead chain, doubled gain, swapped sign, fail-pass orders); the system
       deck at every corner.
   * - R2-4
     - The range gate can't be placed at depth, and sample 7 waits a whole cycle (197 us with
       N_TR = 6400) on the 0.5 pF Cbox for its decision.
     - breaks use at depth
     - Held for the plan. GATE_DELAY (clocks from tx_trig, which is clock 0) places the gate; the
       reset part runs just before the gate, and window 7 is transferred and decided in the 8 clocks
       after it.
     - rtl/tb_sirdop_ctrl.sv case (g) with N_TR = 6400, GATE_DELAY = 100, and the parameter sets
       whose tail ends on or inside the cycle.
   * - R2-5
     - After power-down a code can step in the middle of the user's Doppler ensemble, since the
       ensemble count and votes survive PD and no output marks an ensemble's start.
     - breaks Doppler records
     - rtl/sirdop_ctrl.sv: the ensemble count and votes clear at PD and at acquire; a new ensemble
       starts on the first cycle after blanking (also with N_WAIT = 0) and after an acquisition's last
       commit; ens_first marks its first cycle; a step lands only at the commit after the ensemble's
       last cycle, and a pd_req in that tail waits for it.
     - ``make rtl-test`` (PD in mid-ensemble, at each tail clock, N_WAIT = 0, N_ENS 64, 4 and 6) and
       the logic bench (``logic.failures``, rtl/tb_sirdop_logic.sv around the model); the planted
       fault ``tracking_reversal_dropped`` fails ``logic_bench``.
   * - R3-1
     - Clean clone under an 8-way load: the system deck reached 66.9 of 71.8 us in 20 minutes at every
       corner; 497 co-simulation "time is behind" messages in one run.
     - breaks every landing on a slower machine
     - Where the steps go was measured (doc/notes.md, S1): clocks with line changes, at reltol 1e-4;
       KLU, device bypass and trtol 14; the controller's code outputs left digital. The drawn LNA's
       fingers are merged after extraction so that the drawn block costs what the schematic did.
     - Scratch runs side by side at tt: 694 s against 1338 s of CPU for the same 82.8 us (1.93 times
       per simulated microsecond); step check S2 (53.3 against 52.1 dB); the CI run's times.
   * - R3-2
     - Dynamic range 66.95 dB at ff_hot: bias noise reaches VIN through the PMOS-gate 2 MOhm
       resistors, the boxcar's source-gate line and the floating 4 pF vref_lna hold.
     - breaks dynamic_range
     - The noise bench holds the window state; Rga/Rgb removed (gates refreshed by their switches,
       pulled to VDD in PD); vref_lna hold 20 pF; NMOS pair 400/1, 4.4 kOhm loads, 300 uA; 20 pF on
       the boxcar's cascode line (doc/notes.md, notes 36-40).
     - ``noise.dr_db`` at every corner on the extracted LNA (row ``dynamic_range``).
   * - R3-3
     - lna_loop ran with the buffer and boxcar in reset; the LNA's common-mode loop had no margin
       shown.
     - margin unproven
     - The loop benches measure the window and the reset state and print the worst; lna_loop prints
       a common-mode step (overshoot, settling); the tail was split so that the common-mode loop no
       longer rings.
     - ``lna_loop.pm_deg`` (worst of both states) and ``cm_overshoot_pct`` at every corner, extracted.
   * - R3-4
     - 0 V probes inside cells fail LVS of a drawn block.
     - blocks the layout
     - Every loop break is a port pair of its cell, joined in sirdop_afe and open in sirdop_afe_open.
     - ``signoff run signoff/lna.toml``: LVS of the drawn LNA.
   * - R3-5
     - Ideal 10 uA sources, ideal VDD/2 and Iref sources and a 5 kOhm load stood in for neighbours in
       boxcar_loop, dac and dacbuf_loop.
     - benches not of the real circuit
     - The loop benches run the whole AFE on its own bias with DC-only servos; the dac bench takes
       its currents and references from sirdop_bias.
     - The benches themselves (doc/design.md, "Benches").
   * - R3-6
     - The three loop benches took the margin three ways; none checked the low-end gain or phase.
     - a wrong loop can print a passing margin
     - One method (sirdop/loop.py): every 0 dB crossing, the worst margin, no figure unless the low
       end has gain and a sane phase and the high end ends below 0 dB.
     - tests/test_loop.py (crossings in every order, sign error, no crossing, factor 2).
   * - R3-7
     - The bias bench printed a start-up time with the start-up device disabled.
     - a dead bias can pass
     - startup_us only with no current before the release, the settled currents and vcm at their
       values and steady.
     - The planted fault ``bias_startup_gate`` (the start-up pull-up's gate on VDD) fails
       ``bias_startup`` at every corner.
   * - R3-8
     - Suppression ignored the chain gain that the pilot measures; its band let 6 dB through.
     - overstated figure
     - Suppression is 20 log10(g rms C / rms r), g the pilot's gain at the acquired codes; the band
       is narrowed to what the chain shows (PILOT_BAND in sirdop/system.py).
     - tests/test_system.py (a chain at 0.8 of the gain reads the unscaled suppression).
   * - R3-9
     - A 3.6 us PD is shorter than the LNA's gate-node time constant; only two wake cycles judged.
     - wake_up unproven for real PDs
     - The gate resistors are gone (R3-2) and every held node is pulled to its rail in PD; the deck
       holds PD 8.6 us, checks the held nodes at its end (pd_hold_mv, no wake figure over 50 mV) and
       judges five cycles, to 20.3 us after the release.
     - ``system.pd_hold_mv`` and ``system.wake_us`` at every corner; tests/test_system.py.
   * - R3-10
     - LNA reset at ss_cold ~17 kOhm x 10 pF = 170 ns against a 31 ns reset.
     - memory across samples
     - Measured (56 % and 95 % of a previous step kept); reset switch W 120: 2.0 % and 3.5 %.
     - doc/notes.md, note on the LNA reset (scratch transient at ss_cold).
   * - R3-11
     - Boxcar XMpdm (L 0.15) leaked into node m at ff_hot; linear swing small at ss_cold.
     - drift, compression
     - XMpdm at L 1; the cell's swing (see doc/notes.md for what was done and measured).
     - ``system.pilot_gain`` at ss_cold.
   * - R3-12
     - The controller bench never held acquire high nor put PD on trial 9's commit edge; the dropped
       Icarus route was still built.
     - weak bench
     - Cases (i) and (j) added; the Icarus co-simulation target removed.
     - ``make rtl-test``; a level-sensitive acquire and a PD that drops the commit each fail it
       (scratch copies of the controller).
   * - R3-13
     - The acquired residue is one-sided: the search kept the largest code whose residue was still
       positive (tt mean +0.53 LSB, rms 0.6 LSB, all eight windows positive); ~6 dB of suppression
       lost, and a sign-only tracking rule would limit-cycle.
     - margin; tracking
     - Threshold shift: two control lines step ref_hold through MIM capacitors (cells/sirdop_boxcar.spice,
       XCts and XCtt); the search decides against -s (thr_s, ~0.48 LSB at tt), so the code rounds.
     - ``system.residue_mean_lsb`` at every corner (row ``residue_centre``, within +-0.25 LSB);
       ``chain.step_search_lsb``; ``model.residue_mean_lsb`` under the 10 mismatch samples.
   * - R4-1
     - The threshold in LSB is R_th x Cin / chain gain x step: 0.40 LSB at ff_hot for a nominal 0.5; a
       static +0.5 LSB residue then limit-cycles every ensemble in a noiseless transient.
     - tracking limit-cycles
     - Tracking threshold t from its own line and capacitor (thr_t, 0.77 LSB at tt and 0.59 LSB at
       ff_hot in CI run 3, sized for t >= 0.55 LSB at ff_hot); two majorities of N_ENS/4 + 1; a
       reversal needs two ensembles.
     - ``model.step_track_lsb`` (the chain block run) at every corner (row ``threshold_track``, min
       0.55 LSB); the
       tracking record (benches/tracking.sp, doc/records.md): a static clutter keeps every code
       through three ensembles; the logic bench's static-clutter case.
   * - R4-2
     - A fixed alternation of -t and +t folds slow-time content at PRF/2 (the echo, 0.5-0.7 LSB)
       into the votes.
     - tracking toggles or lags
     - The controller's LFSR orders +t and -t inside each pair of cycles: balanced N_ENS/2 each.
     - ``make rtl-test`` (balance and order checked every ensemble); the logic bench.
   * - R4-3
     - Comparator offset (2.55 mV sigma) plus the boxcar's own put the centre up to 0.65 LSB off.
     - centring lost under mismatch
     - The comparator's offset is 0.1 LSB sigma at tt (30 samples, -0.23 to +0.19 LSB); the boxcar's
       correlated double sampling offset is inside the residue the comparator reads, so the loop
       centres it.
     - ``comp_offset.offset_lsb`` (30 samples); ``model.residue_mean_lsb`` (10 samples in CI, model
       fed by each sample's block runs). Outside CI, ``make records-samples`` (30 samples,
       doc/records.md): 29 within +-0.25 LSB, sample 21 at -0.299 LSB with a comparator offset of
       -5.2 mV (-0.22 LSB). Not mended: a lower-offset or auto-zeroed comparator, or a trim in the
       blanked cycles, would be the fix (the 12 um input pair that halves the offset moved the
       chain's offset by 1.2 mV at ff_hot through its kickback, doc/design.md, "Comparator").
   * - R4-4
     - A threshold line switching on az's falling edge is partly sampled; 1 fF of wiring to
       ref_hold moves t by 7.6 %.
     - unequal steps
     - The lines change at j = 4 and return at j = 1 (rtl/sirdop_ctrl.sv); their wires are
       estimated apart from ref_hold (10 fF to ground, none to ref_hold).
     - ``chain.step_search_mv``, ``chain.step_track_mv`` (up and down printed apart) at every
       corner; ``make rtl-test`` (line edges only at j = 1 and j = 4).
   * - R4-5
     - A host that powers down with pd_req in the 8-clock tail after an ensemble's last cycle drops
       every step.
     - tracking never acts
     - pd_req in that tail is deferred until the commit (at most 8 clocks).
     - ``make rtl-test`` (pd_req at each tail clock) and the logic bench.
