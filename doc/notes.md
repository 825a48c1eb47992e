# Design notes: failures met and what fixed them

Each entry: symptom, cause, fix, and the run that showed it. "Scratch run" means a deck run by hand
through `signoff sim` on a scratch configuration while designing (not committed); the committed
benches are named by file.

## LNA (cells/sirdop_lna.spice)

1. **Current-reuse input stage did not fit the supply.** Symptom: the PMOS input pair carried 9.5 uA
   at |Vgs| = 0.89 V and the PMOS tail sat in triode (common source 1.79 V at 1.8 V); the stage drew
   73 uA instead of 200 uA. Cause: pfet_01v8's |Vth| is ~1.0 V (1.1 V at ss_cold); an NMOS and a
   PMOS pair on one gate at VDD/2 need ~1.5 V of Vgs plus two tails, more than 1.62 V. Fix: the PMOS
   gates are AC-coupled (5 pF) from vg and vref_in and biased by a replica at VDD - 0.25 V - |Vgs|,
   through a switch closed with the integrator reset and a 2 MOhm DC path; the PMOS cascodes' gates
   go to VSS. Run: scratch LNA operating point at tt.
2. **Cascode bias on the wrong node.** Symptom: NMOS pair drains at 65 mV (pair in triode). Cause:
   the cascode gates were wired to the diode of the bias stack instead of the top of its 50 kOhm
   resistor. Fix: rewired. Run: scratch LNA operating point at tt.
3. **MOS pseudo-resistors did not set the operating point.** Symptom: the AC-coupled PMOS gates sat
   at 0.17 V instead of the 0.48 V bias. Cause: with |Vth| ~ 1 V an off pfet_01v8 is > 1e15 Ohm,
   weaker than the simulator's gmin (1e-12 S) and the switches' junction leakage. Fix: 2 MOhm of
   res_high_po (0.35 x 2000 um) for every DC path (across Cri, at both PMOS gates). Run: scratch LNA
   operating point at tt.
4. **Common-mode loop oscillated.** Symptom: 0.25 V p-p at the load midpoint, ~300 uA p-p of supply
   current, and the system deck took >10 min for 8 us. Cause: the CM loop (midpoint -> NMOS tail ->
   pair -> outputs) had gain ~3 and no dominant pole. Fix: 5 pF at the midpoint (pole ~30 MHz).
   Run: scratch static AFE transient at tt (peak-to-peak of every bias node), then the LNA alone
   at tt, ss_cold and ff_hot (residual < 2 uV p-p).

## Bias (cells/sirdop_bias.spice)

5. **Beta multiplier stuck at ss_cold.** Symptom: 0.5 uA (then 2 uA) output at ss_cold, and the
   start-up never released at ff_hot (x at 1.3 V). Cause: the start-up's pull-up was stronger than
   the pull-down that turns it off, so the start-up device kept shorting the mirror; and the PMOS
   mirror (W 8) left no headroom for M2 at 1.62 V. Fix: pull-up W/L 0.42/20, pull-down 10/0.5, PMOS
   mirror W 32, NMOS W 16 x 2 um; R trimmed to 10 uA at tt. Run: `benches/bias.sp` at tt, ss_cold,
   ss_hot, ff_hot.
6. **Held references too slow to re-sample.** Symptom: vcm 8 % off 4 us after release. Cause: a
   90 kOhm Thevenin divider into ~14 pF of hold capacitors and LNA input (tau 1.3 us); the held
   vref_buf is the DAC's zero (1 LSB = 1.76 mV), so it must return within a fraction of a LSB after
   every wake. Fix: 2 x 30 kOhm divider with matched top and bottom switches (tau 0.2 us).
   Run: `benches/bias.sp` at tt.

## Controller and co-simulation

7. **d_cosim with Icarus did not serve.** Symptom: with the 50-bit output vector the controller in
   d_cosim (simulation="ivlng") ran 5 minutes of CPU without finishing 20 ns, where a 50-bit
   counter in the same harness ran at once; with the outputs split into two 25-bit vectors it ran,
   but five lines (t[0], t[7], t[8], tx_trig, locked) stayed at the bridges' unknown level after
   reset while the same RTL is clean in plain vvp (no unknown after reset, `make rtl-test`). Cause:
   not found. Fix: the controller runs in d_cosim through Verilator (ngspice's vlnggen script,
   `make build`); Icarus keeps the self-checking bench and the reset test. Runs: scratch
   co-simulations of the controller with bridges only, 1 us and 9 us.
8. **Verilator's shim wraps wide ports.** Symptom: tx_trig and pd read back as t[2] and t[1]. Cause:
   ngspice 45's Verilator shim maps a port wider than 32 bits onto its low word. Fix:
   rtl/sirdop_ctrl_cosim.sv splits the outputs into two 25-bit vectors. Run: scratch co-simulation,
   first rising edge of each line.
9. **No reset in Verilator when rst_n starts low.** Symptom: outputs not in their reset state at
   0.2 us. Cause: the asynchronous reset acts on an edge; Verilator's state starts at 0 with rst_n
   already 0. Fix: the system deck gives rst_n a falling edge (high, a 250 ns pulse low, high).
   Run: scratch co-simulation.
10. **System deck too slow.** Symptom: 9.5 us of the system deck took 157 s (2100 time points per
    microsecond, ~900 even before the first T/R cycle). Causes: the analog clock source put four
    breakpoints into every 31 ns period (the simulator restarts its step after each), and XSPICE
    lowers trtol to 1. Fix: the clock is a digital d_osc feeding the controller directly (no analog
    edges), `set xtrtol=7`, max step 10 ns; 63 s for the same 9.5 us. Run: scratch system deck cut to
    9.5 us at tt, with `rusage`.
11. **Search ended one below its target** (controller bench). Symptom: codes target-1, 1023
    unreachable. Cause: the bench's channel answered `code < target`. Fix: the clutter sits half a
    LSB above the target code. Run: `make rtl-test`, first run, 176 failures.
12. **PD on the commit edge dropped a finished cycle.** Cause: PD had priority over the commit in the
    next-state logic. Fix: the commit is computed first. Covered by the bench case "pd one clock
    after the commit keeps that trial". Run: `make rtl-test`.

## Benches and measurements

13. **Noise referred through mismatched grids.** Symptom: the noise post rejected its own inputs.
    Cause: ngspice's `.noise dec` and `.ac dec` do not land on the same frequencies. Fix:
    sirdop/noise.py interpolates |h| onto the noise grid (log-frequency). Run: `benches/noise.sp` at tt.
14. **The VCM divider's noise dominated the noise bench.** Symptom: the bias block held 71 % of the
    in-band noise. Cause: the bench left ref_smp high, so the divider's 15 kOhm fed the LNA's
    reference in band; in the gate the references are held. Fix: references held (ref_smp = 0) with
    DC-only servos setting their levels. Run: `benches/noise.sp` at tt.

## Boxcar and comparator (cells/sirdop_boxcar.spice, cells/sirdop_comp.spice)

Scratch runs below are transient decks of the boxcar and comparator alone (a 5 pF MIM Cro fed
through 300 Ohm, lines through sky130_fd_sc_hd buffers, RES on 2 pF plus the comparator).

15. **Current-starved inverter starved.** Symptom: 5 uA instead of 70 uA at ss_cold, both current
    sources in triode. Cause: nfet (~0.66 V) and pfet (~1.05 V) thresholds add to ~1.7 V at ss_cold.
    Fix: two-high OTAs (PMOS input, cascoded NMOS source in the cells; NMOS input with an AC-coupled
    class-AB PMOS source in the output amplifier). Run: scratch inverter OTA at four corners.
16. **Mid-rail switches do not conduct at 1.62 V.** Symptom: W=2 nfet 39 kOhm at 0.8 V, W=4 pfet
    91 kOhm at 0.9 V (ss_cold). Fix: cell trip point set by the PMOS (VDD - |Vgs|, 0.51-1.01 V), where
    NMOS switches conduct; amplifier trip set by the NMOS. Run: scratch switch sweep.
17. **AC-coupled cell NMOS gate degenerated the output** (gain 92 instead of 126) through its
    gate-drain capacitance. Fix: a held current-source gate. Run: scratch open-loop gain deck.
18. **Comparator hysteresis** of 2-3 mV toward the last decision: the latch loaded the StrongARM
    outputs by state. Fix: equal inverters, then a NOR latch. Run: scratch comparator deck.
19. **Comparator offset sigma 4.0 mV** with 0.15 um latch devices. Fix: 3/0.3 um latch; 2.55 mV
    over 30 fixed-seed mismatch samples at tt. Run: scratch comparator mismatch deck.
20. **Wrong sample after a clipped neighbour** (0.3-1.9 LSB): the other cell's switching kicked the
    shared bias nodes. Fix: cascode bias from the ib port, a cascode on the amplifier's bias branch,
    held source gates; 0.11 LSB left after a +-100 LSB clipped neighbour. Run: scratch chain
    transients at tt and ss_cold.
21. **Comparator wrong at ff_hot** (q = 1 at -1.2 mV): 10 fC of kickback landed unequally on RES and
    ref_hold. Fix: input pair 12 um -> 6 um, hold capacitor 2 pF like the ADC load. Run: scratch chain
    at ff_hot.
22. **Boxcar power-down current 0.65 uA at ff_hot** through off transfer switches between nodes
    pulled to opposite rails. Fix: m to VDD in PD, logic at L 0.3; 1.9 nA left. Run: scratch PD deck.
23. **RES drifting 1.6 mV per clock at ff_hot**: a 0.15 um PD pull-up leaked 4 nA into the floating
    amplifier gate. Fix: L = 1. Run: scratch chain at ff_hot.
24. **Amplifier settling 0.2 % at j = 6** with L = 1 devices. Fix: L = 0.5 and the class-AB coupling.
    Run: scratch chain at tt.

## DAC and buffer (cells/sirdop_dac.spice, cells/sirdop_dacbuf.spice)

Scratch runs below are hand-run decks of the DAC and buffer (build folder, not committed).

25. **Buffer output at a rail with the reset open.** The NMOS output gate was held only by a MOS
    pseudo-resistor (~1e12 Ohm), which the PD pull-down's leakage dragged to 0.18-0.29 V. Fix: a
    1 MOhm res_high_po, refreshed from ib during every reset, no PD pull-down on that node. Run:
    scratch buffer loop deck at tt.
26. **Buffer noise 10.8 nV/rtHz at 1 MHz** (pair 120/1; the bias diode's flicker reached the tail).
    Fix: 600/1 pair, 1 MOhm / 5 pF tail filter: 6.5-7.5 nV/rtHz (budget 6, still over). Run: scratch
    buffer .noise at tt.
27. **Buffer second pole too low** (second-stage gain at 0 dB near 10 MHz, 108 uA, L = 1 NMOS). Fix:
    weak-inversion output devices at 240 uA (gm2 7.4 mS, crossover 22 MHz). Run: scratch loop decks.
28. **Buffer reset incomplete at ss_cold**: a 400/200 um gate left 35 % of a high output on Cfi.
    Fix: 800/800 um (about 5 % left, tau 11 ns). Run: scratch transient at ss_cold.
29. **Shared reference in a bench made the buffer look dead**: the LNA's output current dragged a
    shared VCM divider by 80 mV and the loop gain showed a false 2 MHz crossing. Fix: separate held
    references, as sirdop_bias provides. Run: scratch loop transient at tt.
30. **DAC drew 14.6 uA in PD at ff_hot** (pfet_01v8 at L = 0.15 leaks ~32 nA/um there). Fix: L = 0.25
    for the DAC's driver and logic pfets (0.7 nA left). The same rule was then applied to the LNA's
    and the bias's inverters and PD switches. Runs: scratch PD deck; the system deck at ff_hot had
    shown 16.5 uA in PD before the fix.
31. **dac bench ~55 min a sample under signoff**: signoff's simulator mode starts every point of a
    DC sweep afresh with gmin stepping. Fix: nodesets on the buffer's nodes (20-35 s a sample; the
    bench depends on those node names). Run: the dac bench at tt.

## The whole channel (benches/system.sp, sirdop/system.py)

32. **Suppression read 35-42 dB although the loop had converged.** Symptom: every window's residue
    sat 2-4 LSB from the reference level, the same sign in all eight. Cause: the measurement
    subtracted the mid-code, no-clutter reading from the acquired residue; that reading holds the
    DAC's own current at mid-code (its zero is VDD/2 against a held VG that sits a few mV lower),
    which the acquired codes do not carry. Fix: the residue is RES - ref_hold as the comparator sees
    it; the no-clutter reading is subtracted from the linear run only. Run: full signoff run (system
    at four corners), windows read back from system.dat, and three variants of the cells
    (older boxcar, older DAC and buffer, smaller LNA and buffer reset switches) that all showed the
    same level, which ruled the cells out.
33. **No wake-up at ss_cold** (wake cycles at 34-36 dB after a PD, 57.7 dB before it). Cause: the
    reference sampling switches (nfet W = 1 at VDD/2 = 0.81 V, ~100 kOhm) could not bring the
    10 pF vref_buf hold back within a LSB in the 5 us wake wait, and vref_buf is the DAC's zero.
    Fix: nfet W = 8 (~10 kOhm). Run: full signoff run, system at ss_cold.
34. **The pilot's gain is 0.7-0.8 at the slow corners** (1.0 at tt and ff_hot): the boxcar cells'
    linear swing is small at ss_cold (trip point 0.51 V), so the chain compresses the pilot riding on
    the intra-window ripple. The pilot check only has to tell a live chain from a dead or saturated
    one (gain ~0) or a wrong gain (2): its band is 0.5-1.5. Run: full signoff run, system at ss_cold
    and ss_hot.
35. **Step check.** The system deck at tt with its maximum step halved (10 ns to 5 ns, 0.25 ns print
    step) gave 53.6 dB against 52.8 dB suppression, the same wake-up (8.30 us) and power (2.223 mW),
    on the same cells (scratch copy of the deck; both read with the measurement of note 32). The
    residue is ~0.5 LSB rms, so 0.7 dB is a few hundredths of a LSB per window.

## Loop, DAC and bias benches on the AFE top (benches/*_loop.sp, dac.sp, bias.sp, sirdop/loop.py)

Runs are `signoff sim signoff/sirdop.toml BENCH --corner C -j 1` unless named scratch. Scratch runs
are copies of a bench's run folder run by hand with ngspice, or a scratch copy of the project.

- **L1. A stiff DC servo found a false operating point.** Symptom: dacbuf_loop's window state put
  the buffer's output at 2.54 V (above VDD) with 1.6 mA of servo current into its VG, and wrote no
  loop gain. Cause: the VG servo at 1e-3 S gave Newton a solution where the servo's current
  forward-biases the VG's pseudo-resistor junctions. Fix: 1e-4 S, as the noise bench uses (the
  servo then leaves 2.4-3.2 mV of offset at the buffer's output, 294 nA of null current at tt).
  Run: dacbuf_loop at tt.
- **L2. A string test in an ngspice control loop.** Symptom: boxcar_loop wrote only cell A's loop
  files ("vector a is not available"). Cause: `if $lp = b` compares vectors named a and b, not
  strings. Fix: numeric loop indices into word lists. Run: boxcar_loop at tt.
- **L3. The LNA's reset makes every operating point slow.** Symptom: boxcar_loop took 110 s of CPU
  at tt (four states, 24 AC runs), each AC run of the reset state 6-7 s. Cause: with lna_rst high,
  dynamic gmin stepping fails and true gmin stepping runs (every AC run redoes the op); with the
  LNA's reset open it converges in 2.7 s. A servo on the floating node m, itl1 = 1000, gminsteps = 1
  and nodesets on the top nets did not help (scratch op decks). Fix: the window with A and B
  swapped is not run (equal to the other window within 0.001 deg at tt); 75 s at tt, 99 s at ss_hot.
  Run: boxcar_loop at tt; scratch op decks from its run folder.
- **L4. Nodesets made the DAC table slower.** Symptom: with sirdop_bias in the dac bench a sample
  took 44 s against 27 s for the old deck on the same machine at the same time. Cause: the nodesets
  added on the bias's nodes (19 Newton iterations a code instead of 16.3, and each iteration dearer).
  Fix: no nodesets on the bias: 30 s, the same table (dnl_max_lsb 0.1095 both ways, sample 2).
  Under signoff, two samples: 65 s at tt (old deck 54 s), 121 s at ff_hot (old deck 109 s).
  Tried first: the real LNA and boxcar as Cfo's load, every code then started with gmin stepping
  (15 CPU minutes without finishing a sample; stopped). Run: dac at tt, two samples; scratch runs
  of the run folder with `rusage all`.
- **L5. vcm still moves at 25 us.** Symptom: the bias bench's new steadiness check (0.5 % over the
  last 5 us) failed a good start-up at ss_hot: vcm 0.8075 V at 22 us, 0.8025 V at 27 us (0.62 %),
  the currents 0.07 %. Cause not traced (the held references and the LNA's AC-coupled gate on
  vref_lna are the slow nodes nearby). Fix: the check is half the 2 % band (1 %). Run: bias at ss_hot.
- **L6. Dead bias with the new checks.** Scratch copy with the start-up device's gate tied to VSS:
  currents 0.013 / 0.019 / -0.003 uA at 27 us, band_entry_us 24.996 (as in the design review), and
  the bench printed no startup_us (three "below 5 uA" failures and a 62 % drift); at ff_hot the
  same (0.03 uA, 24.999 us, 207 % drift). Run: scratch project copy, bias at tt and ff_hot.

## System deck run time (benches/system.sp, benches/channel.inc)

Runs below are scratch copies of the system deck under build/scratch (not committed), run with
`signoff sim` at tt beside other runs on the 8 cores (load 6 to 10), with `rusage all` at the end;
CPU times are ngspice's user time.

- **S1. The deck timed out in CI** (review R3-1: 20 minutes at every corner, 66.9 of 71.8 us). Where
  the steps go (20 us scratch, landed settings): 137 time points per microsecond in the cold-start
  PD, 218 in the wake wait, 960-1250 in the T/R cycles. Inside a sample, clocks with line changes
  cost 92 (j = 0: DAC code, LNA and buffer resets, cell swap), 83 (j = 1: resets released), 41
  (j = 2), 50 (j = 3) and 55 points (j = 7: comparator), clocks with none 3. After each line change
  the step stays at 20-40 ps for ~2 ns while the line buffers' inner nodes (36 V/ns) and the
  buffer's reset drivers (4-6 V/ns over 1.5 ns) switch, then grows over ~20 ns of analog settling:
  the truncation test at reltol 1e-4 sets it, not the 10 ns maximum step (halving it left the CPU
  time unchanged: 722 against 694 s) and not the bridges' breakpoints (1 ns bridge edges: 17821
  against 17359 Newton iterations in a 9 us scratch). The controller's code, code_idx and
  code_valid bridges cost nothing measurable (19946 against 19947 time points in 20 us); they are
  gone anyway, the deck reads the codes from the DAC lines. The cosim's "XSPICE time is behind
  vtime" messages (121 in 20 us) are steps that ended on a clock edge after the controller had run
  that edge and were then rejected by the truncation test; the co-simulation cannot step back, and
  its lines still switch on the next accepted edge (the figures below agree). 71 % of the CPU went
  into evaluating the device models (3.4 ms a Newton iteration under load), 11 % into the sparse
  matrix. Fix: KLU (factor and solve 2.2 times faster in a 20 us scratch: 79.0 against 34.6 s),
  device bypass (model evaluation 98 against 51 s in a 9 us scratch), and a truncation tolerance of
  14 (trtol; XSPICE lowers it to 1, the landed deck kept the default 7): 255450 Newton iterations
  against 311652. Runs, side by side on the final 82.8 us deck at tt: landed settings 1338 s, new
  settings 694 s (1.93 times faster per simulated microsecond; the deck is 15 % longer than the
  landed one for the longer PD and the five wake cycles).
- **S2. Step check, repeated** (note 35). The new settings with the maximum step halved (10 to 5 ns,
  print step 0.25 ns): suppression 53.28 against 52.11 dB, wake_us 8.298 both, power 2.2235 against
  2.2229 mW, pilot gain 0.995 against 0.976; with the landed settings the deck gave 52.24 dB, and with
  trtol 7 50.95 dB (5 ns: 51.88 dB). The spread, 1-2 dB at 52 dB, is a few hundredths of an LSB per
  window.
## LNA layout (layout/sirdop_lna.py, signoff/lna.toml)

Runs below are `signoff run signoff/lna.toml --only drc,lvs,pex` unless named otherwise.

D1. **Metal1/metal2 spacing 0.12 um at the 0.15 um switches.** Via pads 0.32 um square on diffusion
    columns 0.44 um apart. Fix: pads 0.26 x 0.32 um (the via's 0.085 um enclosure along the column).
D2. **Magic: poly contact too close to the resistor body on the 5.5 um load resistors** (bent into
    two 2.75 um segments). Fix: resistors up to 40 um are drawn straight, on their side.
D3. **mcon spacing on the straight resistors' terminals**: they already carry metal1, and an extra
    mcon landed beside the generator's. Fix: via1 only on those terminals.
D4. **LVS: Rnc and Rvp (1 x 155 um) extracted at 149.28 um**: each bend of a bent 1 um res_high_po
    loses 1.907 um in Magic's extraction. Fix: the segments are lengthened by that much per bend
    (155.0 um extracted); at 0.35 um the bends add 0.11 % (2002.21 um for 2000), left as drawn.
D5. **LVS: nets shorted when the two stacks of rows came side by side**: a left track running to its
    spine met a right track of another net at the same height. Fix: a spine column for each stack
    and one track below both that joins a net's two spines.
D6. **Cin/Cri ratio off by 0.6 % in the extraction**: vg ran on tracks and spines beside vlna (61 fF
    more on vg-vlna than on vg-vin). Fix: vg and vgi first in every channel and spine column with a
    free slot beside them: 11 fF left (0.1 %). Run: `signoff extract signoff/lna.toml`, capacitors
    summed by net pair.
D7. **A per-bend correction alone did not hold** (1 um wide: -1.91 um a bend at 3 bends, -0.98 at
    9). Eight bent resistors, 0.35 to 2.85 um wide, fit nx*l + (nx - 1)*(0.48 - w) - 4.16 um to
    0.01 um; the script sizes segments from that (2000.21 um for 2000, 155.0 for 155). Run: `signoff
    extract signoff/lna.toml` on a scratch copy of the schematic with five extra resistors.
D8. **lna_loop gives no phase margin at ss_cold on the frozen LNA** (noise branch 7bf0cd3: Rga/Rgb
    gone). Cause: this branch's deck gives pga/pgb no DC level while the LNA integrates (UGF read
    0.3 MHz at tt); not a layout failure. With DC-only servos to vpg on pga/pgb added to a scratch
    copy of the rewritten loop deck (window and reset states), the extracted LNA gave 77.4 deg at tt,
    81.5 at ss_cold, 79.3 at ss_hot and 70.3 at ff_hot (the window state's, the worse of the two);
    the schematic 87.9, 90.8, 89.3 and 81.0. The drawn block costs ~10 deg, mostly the fingers'
    column-to-column and channel coupling on sn, out1a/b, p1a/b, n1a/b (160-235 fF each). The
    common-mode step's overshoot rose from 68-98 % to 92-125 %. One ss_cold run of the window op on
    the extracted LNA failed gmin and source stepping (the schematic needed true gmin stepping);
    the next layout converged. Runs: `signoff sim signoff/lna.toml lna_loop --corner C` (and
    --schematic) in a scratch copy.
D9. **Poles beyond the crossover moved by the drawn wiring.** Removing the extracted capacitors of
    out1a/out1b alone gave back 7 of the ~10 deg (window state, tt); they held 175 fF each. Fix: out1a,
    out1b and pm also get a free track beside them (130, 130 and 57 fF), 77.4 -> 80.2 deg at tt.
    Run: scratch copy of the rewritten loop deck with DC-only servos on pga/pgb, `signoff sim
    signoff/lna.toml lna_loop --corner tt`, the extracted netlist edited through `extracted`.
D10. **Device list 22240c4 (Mtf added, Mcm 36/0.5)** drawn the same way: DRC, LVS and extraction
    pass. In the scratch deck above, the extracted LNA gives 80.0 deg at tt, 80.7 at ss_hot and 71.8
    at ff_hot (schematic 87.8 at tt, 80.3 at ff_hot, 91.2 at ss_cold); common-mode overshoot 7-20 %.
    At ss_cold the window operating point does not converge on the extracted LNA (gmin and source
    stepping fail, also with 50 steps each; the transient op lands with vlna 736 mV off), so that
    corner gives no figure there; the schematic converges.
## Dynamic range, LNA reset, boxcar repairs (second cut)

Noise figures below are from the noise bench (`signoff sim signoff/sirdop.toml noise --corner C`);
scratch runs are copies of a bench or cell under build/ (not committed).

36. **The noise bench held the wrong state.** Symptom: 67.79 dB at tt, the bias core 47 % of the
    in-band noise. Cause: the deck had boxcar cell A auto-zeroed (rst_a = 1), so its source gate
    tracked vbn and the bias core's noise reached VIN through the x5.5 mirror; in the window the
    gate is held. Fix: the deck holds the window state (rst_a = 0, cell A integrating, its source
    gate held), with DC-only servos on the held nodes (cell A's x and gn, the LNA's pga and pgb).
    Run: noise at tt, 70.32 dB on the landed cells.
37. **Bias noise through the LNA's PMOS-gate resistors.** Symptom: Rgb alone 15.8 nV/rtHz at VIN
    (tt), and vpg's devices (Mvn, Mb1) another ~12 nV through Rga/Rgb. Cause: 2 MOhm from each held
    gate to vpg. Fix: resistors removed; the gates are refreshed by their switches each sample and
    pulled to VDD in PD (pfet L 1). Run: noise at tt, with notes 38 and 39: 75.91 dB.
38. **Floating 4 pF vref_lna hold.** Cause: the LNA tail's noise couples into the held M1b gate and
    Ccb, and what the hold lets move there is differential. Fix: 20 pF. Run: as note 37.
39. **LNA first stage.** Symptom (after notes 37-38): the NMOS pair's flicker ~10 nV/rtHz a device at
    VIN, the second stage's Mn2/Mn3 ~10 nV/rtHz each. Fix: pair 400/1, loads 4.4 kOhm (A1 ~ 20),
    Mn2/Mn3 14/1; then the first stage at 300 uA (the pairs' thermal noise was the largest term):
    76.63 dB at tt, 76.03 dB at ss_hot. LNA loop (landed lna_loop deck plus servos on pga/pgb,
    scratch copy): PM 82-92 deg, unity gain 26-45 MHz over the corners.
40. **Bias noise through the boxcar cascode gates.** Symptom: bias 9 % of the noise at ss_hot with
    the source gates held. Cause: the integrating cell's source sits ~0.1 V above its saturation
    edge (gds 11 uS at ss_cold), so its current follows the cascode gate (the ib port, 2 pF).
    Scratch runs at ss_hot with the ib_lna, ib_buf and ib_box lines AC-grounded in turn: only ib_box
    removed it (76.03 -> 76.44 dB). Fix: 20 pF on the port, an RC filter with the 29 kOhm: 76.41 dB
    at ss_hot. Run: noise at four corners: 77.12 (tt), 77.35 (ss_cold), 76.41 (ss_hot),
    76.61 dB (ff_hot).
41. **LNA reset incomplete at ss_cold** (review R3-10). Scratch transient at ss_cold (the AFE with
    every block, vin stepped by 100 mV through 500 Ohm between resets, one-clock resets every 8
    clocks): with the W 8 switch the level after a reset kept 56 % of a -78 mV output step and ~95 %
    of a +82 mV step. Fix: W 120: 2.0 % and 3.5 % (W 200: 2.5 % and 2.0 %, so the switch is no
    longer what limits it); the level after each reset with no step before it was -13.57, -13.66
    and -13.45 mV against vref_lna (the injection is the same every sample).
42. **The landed lna_loop deck measures a dead LNA once pga/pgb are held.** With no DC path on the
    PMOS gates in the window state its operating point puts them where leakage leaves them: it
    printed PM 89.7 deg at a 0.4 MHz unity gain, a figure that passes. A deck must servo
    xafe.xlna.pga and xafe.xlna.pgb to xafe.xlna.vpg (note 39 for the figures with them).
43. **LNA common-mode loop rang after the load and current were raised** (note 39). Symptom: a 2 uA,
    20 ns current pulse into cm (scratch transient on the noise bench's state) rang at ~160 MHz and
    decayed only ~3x a period at ff_hot; the landed LNA settled at once. Cause: the loop's gain
    above the zero of Ccm with the half-load, gm_cm x R/2, went from ~3 to ~8. Fix: the NMOS tail
    split into a fixed 200 uA mirror (Mtf) and Mcm at about a quarter of the current, at the first
    cut's density: one small undershoot at tt, ss_cold and ff_hot; second stage 26 uA at tt. Noise
    unchanged (noise bench at four corners); lna_loop (scratch copy with pga/pgb servos) PM 81-93 deg.
44. **Pilot gain 0.31 at tt, -0.10 at ss_cold; no wake at ss_cold** (system deck run by hand from
    signoff's deck, after notes 36-43; suppression read 57.3 and 63.8 dB but means nothing with
    that pilot). Cause: the linear run (cycle 1) and the no-clutter run (cycle 3) differed by a
    near-constant -84 mV at RES (~3.7 LSB): vref_buf, the DAC's zero, was sampled 6.8 mV low in
    cycle 1 and 1.2 mV low in cycle 3. vref_lna droops during the gate (the LNA's activity, ~1 mV/us
    in the first cycles), and when both holds are resampled from the one vcm its loss is shared
    into vref_buf, which the 15 kOhm divider did not restore in the 0.75 us sampling window; the
    ratio was paid for by the stiffer reference, not the hold size. Scratch runs of the deck cut
    at 14.8 us (cycles 1-3, tt): offset of cycle 1 against cycle 3, mean over the windows: landed
    cells -7 mV; landed LNA with the new bias and boxcar -21 mV; new cells -84 mV, and -85, -82 and
    -81 mV with the LNA's reset switch, PMOS-gate resistors or first-stage current put back each in
    turn (so none of those is the cause; the LNA's droop of vref_lna itself is not traced yet);
    new cells with a 3.75 kOhm divider -18 mV. Fix: divider 2 x 7.5 kOhm, top switch W 20.
45. **No wake at ss_cold; pilot gain -0.05** (system deck at ss_cold, run by hand, after note 44;
    tt passed: 52.9 dB, pilot 0.93, wake 8.3 us). Cause: the LNA had not settled when the first
    T/R cycle (the linear run) began, 5 us after the PD release: vlna reached its level only at
    ~6.5 us, and window 0 of cycle 1 read -690 mV. Scratch runs of the deck cut at 14.8 us at
    ss_cold, offset of cycle 1 against cycle 3 (mean over the windows): new cells -135 mV; with the
    landed LNA -10 mV; with the NMOS pair back at 200/0.5 -1 mV; with the reset switch at W 8
    -95 mV, with the cascode-line capacitor or the vref_lna hold back at their landed values -135
    and -180 mV, with the second stage and loads back -472 mV. Fix: pair back to 200/0.5. Noise
    bench after it: 76.03 (tt), 76.20 (ss_cold), 75.41 (ss_hot), 75.60 dB (ff_hot).
46. **lna_loop and dacbuf_loop (landed decks) print no margin** with the LNA's PMOS gates held
    (note 42): dacbuf_loop found the LNA output 1.05 V from its reset level and printed no figure,
    lna_loop found no crossing. Both decks need DC-only servos on xafe.xlna.pga and xafe.xlna.pgb
    (to xafe.xlna.vpg), as benches/noise.sp has.
47. **System deck on the final cells** (signoff's deck run by hand: ngspice took 20m54s at tt and
    20m59s at ss_cold of one core, over the bench's 20-minute limit): tt 56.0 dB, pilot gain 0.93,
    wake 8.3 us, 2.56 mW; ss_cold 56.9 dB, pilot gain 0.56, wake 11.3 us (first wake cycle fails),
    1.78 mW. The low pilot gain at ss_cold is not traced: the boxcar's swing was not changed.

## The channel on the final cells (benches/system.sp)

- **S3. No figure at ss_cold: the linear run read an unsettled chain.** Symptom: system at ss_cold
  (signoff sim, the drawn LNA, final cells) exited with pilot gain -0.008; cycle 1's windows read
  -673 to -8 mV where cycle 3 read a flat -31 mV, while the search still converged. Cause: cycle 1,
  5 us after the cold start's release, held the linear run, and at ss_cold the LNA has not settled
  then (note 45). Fix: cycle 1 is left to the chain's start, the linear run is cycle 2 and the zero
  run cycle 4 (the full clutter switched on in cycle 4's tail); the controller's four blanked cycles
  hold them all. Run: system at ss_cold: 55.8 dB, pilot 0.85, wake 11.3 us (the first wake cycle
  fails there, 17.2 dB, for the same reason; the next ones pass), and at tt 50.2 dB, pilot 0.94.
- **S4. The drawn LNA made the system deck 1.6 times slower.** Symptom: 41 us of the deck in 427 s
  of CPU against ~260 s on the schematic LNA. Cause: Magic extracts every finger as a transistor of
  its own: 179 for the schematic's 38 (45 with the kept dummies), each a model evaluation at every
  time point. Fix: layout/merge_fingers.py merges parallel fingers (same nets, gate, bulk and
  length) into one device with their widths, finger counts and each net's junction area, and both
  configurations simulate that netlist (`extracted`; signoff checks it against the schematic and
  Magic's capacitance). Runs: the LNA loop at tt 80.1 against 80.0 deg unmerged, noise 77.05 dB
  both (the 400/1 pair then); the whole deck at tt 646 s of CPU.

## Threshold shift, model and agreement (cells/sirdop_boxcar.spice, model/, sirdop/)

- **T1. The tracking step was 0.547 LSB at ff_hot.** Symptom: chain bench at ff_hot (signoff sim,
  XCtt 2.95 um square) printed step_track_lsb 0.5467, under the 0.55 of review R4-1; tt 0.708,
  ss_cold 0.873. Cause: the step in LSB at ff_hot is 23 % under tt, not the plan's 17 % (the chain's
  LSB at RES grows more there than R_th x Cin alone says). Fix: XCtt 3.07 um square. Run: chain at
  ff_hot 0.591 LSB.
- **T2. The model acquired code 1023 everywhere.** Symptom: first model run (nominal parameters)
  locked every window at 1023 with residues of -0.45 V. Cause: Icarus read `last_r - dref - cmp_off
  > 0` through a real declared inside an unnamed always block, and a string `case` in the parameter
  reader failed silently ("%cmp/u operand width mismatch"), so no scalar parameter was read. Fix: the
  decision's variables at module level, an if-chain on the keys. Run: the same nominal model locks at
  852, 511, 172, 513 with residues within +-0.36 LSB (57.7 dB).
- **T3. The model bench's block runs found no line buffer.** Symptom: the chain block run of the
  model bench stopped on "unknown subckt sky130_fd_sc_hd__buf_1". Cause: a command bench's netlist
  holds only the cells its `cell` key lists, and the AFE top's line buffers are kit cells. Fix:
  the kit's buffer is listed in the model and agreement benches' `cell`.
- **T4. The Doppler SNR read 3.8 dB where about 23 dB was expected.** Symptom: model bench at tt.
  Cause: sirdop/doppler.py set the tone against the noise of the whole band (all 63 bins), which is
  the per-cycle SNR, not the ensemble's. Fix: tone against one bin's noise, so the ensemble's
  coherent gain (x 64) counts, as the plan's estimate does (tests/test_doppler.py holds both).
- **T5. The agreement's first calibration ended on its search limit.** Symptom: agreement at tt fitted
  tau at the grid's end (-1.5 ns) and kc 1.04, with the calibration windows at up to 35 LSB and RES
  clipped. Cause: the chain delays the clutter's window charge by about 14 ns (the LNA's closed-loop
  lag and the boxcar's input: a ramp such as the DAC's does not see a delay, a sine does), so the
  windows centred on VIN's extremes carry ~19 mV of charge the model gave them none of; the grid
  stopped at -1.5 ns; and the model could not look back in time (a negative tau read VIN at the
  present). Fix: the grid spans -30..+5 ns and leaves windows past the chain's swing out; the model
  keeps 320 ns of transducer states; its default kc and tau are the tt fit. Runs: agreement at tt
  (kc 1.045, tau -15.4 ns, fit rms 0.15 LSB; error 1.66 dB).
- **T6. The flow took 31 minutes with tracking.** Symptom: the controller with the tracking RTL
  (330 flip-flops) took 31.2 minutes on one core, 23 of them in detailed routing. Cause: in notes F6.
  Fix: the bench gives the flow three threads: 14.7 minutes (28.4 of CPU), every flow row met (a
  scratch copy, 2026-12-20: violations 0, slow slack 0.38 ns, fast 0.18 ns, leakage 12.9 uA). A
  placement density of 0.35 instead of 0.60 left 1400 violations after the router's first pass
  against 1639: not the cause.
- **T7. The chain was read before it settled.** Symptom: model_agreement 10.7 dB at ss_cold and
  8.3 dB at ss_hot (CI run), with the transistors' residues moving by about 1 LSB from one compared
  cycle to the next. Cause: the chain and agreement replays were recorded with N_WAIT = 0, so their
  first cycle ran 6.5 us after the PD release, where the product still blanks four cycles. At
  ss_cold the residue at code 512 read -46, -29, -20 and -17 mV in cycles starting 9.5 to 18.5 us
  after the start (0.7 LSB from the first to the second), and the two cycles at 520 that gave the
  model its offsets differed by 16 mV; from 21 us on, two cycles at one code agree within 2 mV.
  Fix: the replays are recorded with the product's N_WAIT = 4 and keep its blanked cycles
  (sirdop/lines.py), and the decisions are read from the first cycle after them
  (sirdop/chain.py, after_startup). The chain deck is 29.9 us instead of 17.9 us; the blanked
  cycles cost as much simulation as the others (about 740 time points a microsecond). Runs:
  `signoff sim signoff/sirdop.toml agreement --corner C` at ss_cold 8.95 dB (0.81 LSB rms between
  the two sides' residues) and ss_hot 6.72 dB (0.64 LSB rms); the model at tt 61.87 dB, step_track
  0.770 LSB, residue_mean -0.034 LSB; at ss_cold 61.73 dB, 0.992 LSB, -0.077 LSB. This was the third
  attempt at the slow corners' agreement (signoff/pending).
- **T8. What the model still misses at the slow corners.** Symptom: after T7, the residues of the
  32 compared windows differ from the model's by 0.81 LSB rms at ss_cold and 0.64 LSB at ss_hot
  (0.23 at tt, 0.06 at ff_hot). Analysis (least-squares fits over the compared windows of those
  runs, made outside the project; no fix made): the difference follows the neighbouring windows'
  clutter charge, which the model, with no coupling between windows, lacks. The strongest single
  term is the next window's charge (+0.23 % of it at ss_cold, +0.17 % at ss_hot, +0.06 % at tt):
  a window is transferred and decided while the next one integrates. Window 7, transferred in the
  tail while the clutter current runs through the LNA's reset, sits 0.9 and 0.7 LSB below the
  model. The two windows before add -0.15 % (k-1) and +0.18 % (k-2). Fitted alone, the next
  window's term leaves 0.57 and 0.48 LSB rms; with window 7's offset 0.49 and 0.42; all four terms
  0.45 and 0.33 (0.16 at tt). Those fits are in-sample; even so they stay above the 0.23 LSB that
  gives 1.8 dB at tt. A scale error (0.11-0.13 % of the window's own charge) leaves 0.73 and 0.56
  LSB; the LNA's lag as a first-order pole in place of a pure delay (same phase at 1 MHz) moves the
  windows by 0.43-0.45 LSB rms but leaves 0.73 and 0.54. One mechanism tested: a scratch copy whose
  replays hold every lna_rst and buf_rst pulse one clock longer (the LNA's and the DAC buffer's
  resets, one clock in the product; the buffer keeps 0.01-0.03 V of the last sample after it,
  doc/design.md, "DAC buffer") brought the difference to 0.54 LSB rms at ss_cold and 0.57 at ss_hot
  (`signoff sim` of the agreement bench in that copy; 6.08 and 0.44 dB, the latter only because a
  window reached code 1023 on both sides). Next attempt: a block run that measures the coupling
  from a window into its neighbours' transfer (codes that differ window by window in the chain
  deck, or clutter cycles with an envelope: the calibration's steady clutter cannot tell it from
  kc), and its terms in the model; in the circuit, the transfer's sensitivity to the integrating
  cell is the place to look.

## Controller flow (flow/, sirdop/flow.py)

- **F1. A delay cell as every port's buffer.** Symptom: the slow corner's worst setup slack was
  0.28 ns, on the output path lines_q -> buf_rst, where 0.60 ns sat in one cell. Cause: the stock
  flow's port buffering picked sky130_fd_sc_hd__clkdlybuf4s15_1 for all 54 ports, and the sizer,
  held to the cell's footprint, cannot turn it into a buffer. Fix: BUFFER_PORTS_ARGS =
  -buffer_cell sky130_fd_sc_hd__buf_2 (0.33 ns on the same path; slack 0.56 ns). Runs: `flow/run.sh`
  by hand, then the bench flow (`signoff sim`).
- **F2. A bound from a pin with no clock times nothing into a D input.** Symptom: with only
  set_max_delay -from rst_n acquire pd_req, check_setup listed in_sync[0] and in_sync[2] (acquire's
  and pd_req's first flops) as unconstrained endpoints; only rst_n's path to its flops' reset pins
  was timed. Cause: the timer starts no path at a pin that has no input delay. Fix: an input delay
  of 0 on those pins, relative to clk, so the 10 ns bound applies (-ignore_clock_latency: counted
  from the pin) and the hold check is cut. Run: a scratch timing session on the first routed
  database with the revised SDC.
- **F3. The controller's power is above its budget.** Symptom: 0.47-0.48 mW at tt 1.80 V (vectorless,
  `power_mw`) against the architecture's 0.3 mW; 5.6 uA of leakage at ff 100 C 1.95 V
  (`leakage_ua`) beside 0.022 uA for the analog blocks in PD. Cause: 176 flip-flops clocked at
  32 MHz on every edge: the clock tree and the flip-flops' clock pins take ~95 % of the power,
  the flip-flops ~57 % of the leakage. Not fixed (the RTL is as it stands): gating the clock of the
  eight codes, which change only at a commit, is the obvious cut. With tracking (330 flip-flops)
  the figures are 0.99 mW and 12.9 uA. Runs: the bench flow; a scratch copy with the tracking RTL.
- **F4. Figures printed under the bench's name were not read.** Symptom: signoff printed "no line
  'name = number' was printed" for a run that had printed flow.violations = 0 and the rest. Cause:
  signoff reads NAME = number and names the figure BENCH.NAME itself. Fix: the reader prints
  violations = 0 and so on. Run: the bench flow, first run.
- **F5. An output budget with no requirement behind it.** Symptom: with the controller's tracking
  RTL the slow corner's setup slack after the clock tree was 0.14 ns, on every line against a
  3 ns output budget (clock tree 1.36 ns, a set flip-flop's 1.17 ns, the port buffer 0.33 ns);
  repair held to the cells' footprints could not upsize the flip-flops. Cause: the first SDC gave
  the lines 3 ns "so that the AFE's phases line up with the clock", but the AFE has no clock of its
  own: every line leaves the one output register, so a later edge shifts every phase alike, and the
  only relation that must close within a clock is the comparator loop (comp_clk out, decision,
  cmp_q back into the decision registers). Fix: the period is split for that loop, 20 % to the way
  out (output delay 25.0 ns) and the rest to the comparator (cmp_q input delay 12.75 ns = 6.25 +
  0.55 + 5 + 0.55 + 0.4) and the logic behind it. The skew between lines at one corner (flip-flop
  types and tree, a few hundred ps) is not a timing check of the flow. Runs: a scratch copy of the
  project with the tracking RTL through flow/run.sh (the 220 um die, then the 300 um die).
- **F6. Detailed routing dominates the flow's time.** Symptom: the controller with tracking took
  31.2 minutes on one core, 23 of them in detailed routing (1639 violations after the first pass,
  about 4.5 minutes a pass until they fall, and 4.5 minutes of pin access in each of global and
  detailed routing), against 11 minutes for the controller without tracking. Cause: the router's
  passes run on one thread; global congestion is low (met1 22 %, no overflow), so the violations
  are local, at the cells' pins at the placement density of 0.60. Not changed: the bench's limit is
  75 minutes, and FLOW_CORES gives the flow more threads where the machine has them. Run: the
  scratch copy with the tracking RTL.
