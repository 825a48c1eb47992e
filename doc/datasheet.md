# Sirdop datasheet: ultrasound receive channel with slow-time clutter cancellation (SKY130)

## 1. What it is

Sirdop is one receive channel of a wearable transcranial Doppler patch, a hard macro on SKY130
(sky130A: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po) with its loop controller in
SystemVerilog on sky130_fd_sc_hd. The skull's clutter echo (200 mVpk at 1 MHz at the transducer
terminal) is cancelled at the LNA's virtual ground, before any gain, by a current from a 10-bit DAC
whose code for each of the 8 samples of the range gate the controller finds by binary search over
10 transmit/receive (T/R) cycles and then holds. The clutter and a Doppler echo 57 dB weaker then
share one channel. The held residue RES of each sample is the analog output to the system's ADC.
The channel powers down between scans and keeps its codes through power-down.

Status of this release: every analog block is on transistors; the LNA is drawn (DRC and LVS clean)
and every figure below that involves it comes from its extraction; the DAC, DAC buffer, boxcar,
comparator and bias are schematics with estimated wire loads. The controller tracks the clutter
between Doppler ensembles and centres the residue with two threshold-shift lines; it passes its
self-checking bench around the channel's real-number model and the kit's stock OpenROAD flow. The
real-number model (model/sirdop_rnm.sv) takes its DAC table, gains, offsets, threshold steps and
noise from block runs at each corner and agrees with the transistors within the figure of
section 5.

## 2. Block diagram

```
 transducer (BVD)                              Cri 10p, reset, 2 MOhm
   C0 200p || 500R-79.6uH-318p                 +---||---+
         |  VIN       Cin 10p      VG          |        |         Cro 5p
         +-------------||-----------+---------[- OTA   ]+--VLNA----||----+--> boxcar cell A | B
                                    |          [+       ]                |    (Cbox 0.5p, inverter OTA,
                          Cfo 12p   |   VREF_LNA (held VCM)              |     correlated double sampling)
  DAC buffer out -----------||------+                                    |          |
  (two-stage Miller, Cfi 33p, reset)                                     |    output amp (Cs 0.5p/Csh 0.1p)
        ^                                                                |          |
  10-bit DAC (15 unary legs + 6-bit R-2R, rail references, 18 kOhm)      |   RES (held residue) --> system ADC
        ^  t[14:0], b[5:0]: code of each sample, stepped in its guard    |          |
        |                                                                |   StrongARM (RES vs ref_hold)
  loop controller (SystemVerilog): T/R timing master, binary search  <--------------+ cmp_q
        clk 32 MHz, rst_n, acquire, pd_req  ->  tx_trig, line timing, code[9:0]/code_idx/code_valid, locked
  bias: beta multiplier with start-up and power-down; VCM divider; references sampled and held
```

Current mode, single-ended, one supply. Sign convention: a rising VIN makes RES rise above
ref_hold; a DAC code above 512 cancels a rising VIN (doc/interfaces.md, "Sign convention").

## 3. Pins

### Analog front end, sirdop_afe (top/sirdop_afe.spice, subcircuit order)

| pin | direction | function |
|---|---|---|
| vin | in | transducer terminal (AC-coupled by Cin 10 pF into the LNA's virtual ground); bench source: the BVD model of section 4 |
| res | out | held residue of the last window: RES - ref_hold is proportional to the window's net charge into the LNA (clutter less the DAC's cancellation); to the system ADC (2 pF in every bench) and to the comparator |
| cmp_q | out | comparator decision: 1 when RES > ref_hold (residue positive) |
| t14 .. t0 | in | DAC thermometer lines: t[i] = 1 for i < code[9:6] |
| b5 .. b0 | in | DAC binary lines: code[5:0] |
| lna_rst, buf_rst | in | LNA and DAC buffer integrator resets (high = reset) |
| ref_smp | in | samples the VCM divider onto the held references vref_lna and vref_buf |
| int_a, int_b | in | boxcar cell A / B connected to the LNA's output current |
| xfer_a, xfer_b | in | boxcar cell A / B transferred to the output amplifier |
| az | in | ref_hold tracks RES (sampled onto its hold capacitor) |
| rst_sh | in | output amplifier auto-zero |
| rst_a, rst_b | in | boxcar cell A / B auto-zero and discharge |
| comp_clk | in | comparator clock (decision on its rising edge) |
| thr_s, thr_t | in | threshold-shift lines: each steps ref_hold through a small MIM capacitor (13.3 and 20.2 fF) when it moves between az and the decision |
| pd | in | power-down, high = down: no static current, every bias and reference node driven to a rail |
| VDD, VSS | supply | 1.62-1.98 V, 0 V |

Every control line enters through a sky130_fd_sc_hd__buf_1 and is a VDD logic level, high =
asserted. The controller drives all of them; the user drives none directly.

### Loop controller, sirdop_ctrl (rtl/sirdop_ctrl.sv)

| port | direction | function |
|---|---|---|
| clk | in | 32 MHz master clock, rising edge |
| rst_n | in | asynchronous reset, low = reset (released through two flops); the channel is in PD while low |
| acquire | in | level; a rising edge starts a new acquisition (latched in PD, served after wake) |
| pd_req | in | level; high = power down (passes two flops) |
| cmp_q | in | from sirdop_afe |
| tx_trig | out | one clock high at the start of every T/R cycle: the transmit trigger (the controller is the T/R timing master) |
| t[14:0], b[5:0], lna_rst, buf_rst, ref_smp, int_a, int_b, xfer_a, xfer_b, az, rst_sh, rst_a, rst_b, comp_clk, pd | out | to sirdop_afe (above) |
| code[9:0], code_idx[2:0], code_valid | out | each gate sample's code and index, valid for one clock at j = 0 of the sample; 0 otherwise (for reconstruction) |
| locked | out | 1 once the 10 search cycles have committed; 0 in PD, shows the kept state again from wake |
| thr_s | out | threshold-shift line of the search: steps ref_hold so that a trial bit stays while the residue is above -s (s ~ 0.5 LSB: the code rounds) |
| thr_t | out | threshold-shift line of tracking: +t or -t on the cycles the LFSR picks |
| ens_first | out | ensemble marker: high during the tx_trig clock of each 64-cycle ensemble's first cycle |

thr_s and thr_t drive the two threshold-shift capacitors at ref_hold through sirdop_afe's pins of
the same names (line buffers as the other lines); they move only at j = 1 and j = 4 of a sample.

Parameters (benches use the defaults): N_TR = 96 clocks a T/R cycle, GATE_DELAY = 0, GUARD = 3,
N_WAIT = 4 blanked cycles, N_WAKE = 160 clocks, N_ENS = 64 cycles an ensemble.

## 4. Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.62 to 1.98 V (1.8 V typical) |
| temperature | 0 to 70 C |
| process corners verified | tt 1.8 V 27 C; ss_cold 1.62 V 0 C; ss_hot 1.62 V 70 C; ff_hot 1.98 V 70 C (res and cap high at the slow corners, low at ff_hot); seven crossed corners for every block's shortest bench (doc/corners.md) |
| clock | 32 MHz (31.25 ns) |
| T/R cycle | 3 us in the benches (N_TR = 96: 1 us reset part, 2 us gate) |
| sampling | 4 MS/s, 8 samples a gate, each 8 clocks: guard 3 clocks, window 5 clocks (156.25 ns) |
| source | bench Butterworth-Van Dyke transducer: C0 200 pF parallel to 500 Ohm, 79.6 uH, 318 pF (1 MHz) |
| clutter at VIN | up to 200 mVpk at 1 MHz |
| RES load | 2 pF (the system ADC's input, kit MIM) |

## 5. Electrical characteristics

Figures from the CI run of README.md's results (`bash .ci/run` on a clean clone: `signoff run
signoff/lna.toml`, SIGNOFF PASS; `signoff run signoff/sirdop.toml`, SIGNOFF OPEN, open only for the
parts not built), at the four corners of section 4; "extracted LNA" means the drawn LNA's extraction
(capacitance, parallel fingers merged) with the other blocks schematic. Min and max are over the
four corners (or the mismatch samples), with where; typ is tt. `python3 doc/datasheet_table.py
--run LABEL VALUES` prints the rows' figures in this form from the spec/values.csv that signoff
leaves (after `signoff run`, build/signoff/sirdop/spec/values.csv; so far tried on `signoff sim`
folders and typed-in files, not on a whole run's), for the next CI run's figures to be pasted in.

| parameter | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|
| static clutter suppression after acquisition | 50.2 (tt) | 50.2 | 55.8 (ss_cold) | dB | >= 40 | extracted LNA | CI, system |
| dynamic range, 0.5-1.5 MHz (.noise estimate) | 75.36 (ss_hot) | 75.98 | 76.15 (ss_cold) | dB | >= 74 (80 stretch: unmet) | extracted LNA | CI, noise |
| input-referred noise at VIN, in band, flat equivalent | 22.0 | 22.5 (curves' run) | 24.1 | nV/rtHz | | extracted LNA | CI, noise (printed) |
| sampled dynamic range (per-window noise folded at 4 MS/s, estimate) | 64.7 | 65.9 (curves' run) | 66.7 | dB | | extracted LNA | CI, noise (printed) |
| DAC \|DNL\|, untrimmed, mismatch (30 fixed seeds at tt) | 0.0647 (sample 5) | 0.1145 (median of 30); 0.028 without mismatch | 0.180 (sample 22) | LSB | <= 0.5 | schematic | CI, dac; min and median: curves' run |
| DAC range at the LNA input, code 512 to 1023 (each side of mid-code) | | 284.85 (curves' run) | | mV-equivalent | | schematic | dac |
| LNA loop phase margin | 73.7 (ff_hot) | 81.4 | 84.8 (ss_cold) | deg | >= 50 | extracted LNA | CI, lna_loop |
| DAC buffer loop phase margin | 92.6 (ff_hot) | 94.1 | 94.9 (ss_hot) | deg | >= 50 | extracted LNA | CI, dacbuf_loop |
| boxcar loop phase margin (worst of all phases) | 69.7 (tt, ff_hot) | 69.7 | 70.2 (ss_cold, ss_hot) | deg | >= 50 | extracted LNA | CI, boxcar_loop |
| bias start-up after PD release | 1.48 (ff_hot) | 2.29 | 3.40 (ss_cold) | us | <= 5 | schematic | CI, bias |
| wake-up from PD to 40 dB suppression | 8.30 (tt, ss_hot, ff_hot) | 8.30 | 11.30 (ss_cold) | us | <= 20 | extracted LNA | CI, system |
| active power (analog, transistors) | 1.77 (ss_cold) | 2.55 | 3.87 (ff_hot) | mW | <= 3.6 at tt | extracted LNA | CI, system |
| power-down current (analog) | | 0.013 (curves' run) | 0.022 (ff_hot) | uA | <= 2 at ff_hot | extracted LNA | CI, system |
| comparator offset at RES (30 fixed seeds at tt) | -0.23 | | +0.19 | LSB | printed | schematic | CI, comp_offset |
| DAC zero at mid-code (30 fixed seeds at tt) | -2.19 | | +4.47 | LSB | printed | schematic | CI, dac_zero |
| pilot echo gain at the acquired codes | 0.85 (ss_cold) | 0.94 | 1.00 (ff_hot) | | | extracted LNA | CI, system (printed) |
| peak LNA / buffer excursion during the search | | | 0.26 / 0.29 | V | budget 0.45 | extracted LNA | CI, system (printed) |
| LNA common-mode step overshoot | 0 | | 10 | % | | extracted LNA | CI, lna_loop (printed) |
| clutter suppression under mismatch (10 samples) | | | | dB | >= 40 | model | to come from the model bench |
| model against transistors, suppression | | | | dB | <= 3 | model | to come from the agreement bench |
| Doppler SNR, 64-cycle ensemble | | | | dB | >= 30 (stretch) | model | to come from the model bench |
| drawn LNA area | | 108000 | | um2 | | layout | layout/sirdop_lna.py |

Active power at ff_hot (3.87 mW) is above 3.6 mW; the specification holds active power at the
typical corner only. The DAC range and LSB scale with the supply, the resistors and the capacitors
(the plan's estimate, "Sirdop: architecture and budgets", section 5: 199 mV at ss_hot to 393 mV at
ff_hot; the dac bench at tt gives 284.85 mV, 0.56 mV-equivalent a code).

The "curves' run" figures are from `signoff sim signoff/sirdop.toml BENCH --corner tt --samples 0
-j 1 --out build/sheet/BENCH` at this release's sources, the runs that made the curves of section 8
(the README's CI run printed the in-band noise and the sampled dynamic range as ranges over the four
corners only).

## 6. Timing of the control interface

All from doc/interfaces.md ("Controller timing"), checked by rtl/tb_sirdop_ctrl.sv.

- **Clock.** 32 MHz, one rising edge; every output is a bit of one output register (no glitch, no
  combinational path from an input).
- **rst_n.** Asserts asynchronously; released through two flops. pd falls at the earliest four
  clocks after rst_n rises; after reset every code is 512.
- **T/R cycle.** N_TR clocks (96). Clock c = 0 issues tx_trig (one clock). The reset part follows
  (32 clocks: integrators reset, references sampled while ref_smp is high from clock 4 to 27, boxcar
  auto-zeroed), then the gate: 8 samples of 8 clocks. Sample k: guard (3 clocks: the DAC steps to
  sample k's code, the LNA and buffer integrators are reset at j = 0 and released), window (5 clocks:
  the boxcar cell integrates); the other cell transfers window k-1 meanwhile, and the comparator
  decides on the edge that ends j = 7. Window 7 is transferred and decided in the 8 clocks after the
  gate (the tail). With N_TR = 96 the gate is 2 us, 4 MS/s.
- **code / code_idx / code_valid.** code_valid is high for one clock at j = 0 of each gate sample,
  with that sample's code and index; 0 in the tail and outside the gate.
- **Wake and blanking.** After rst_n rises or pd_req falls the controller waits N_WAKE clocks
  (160, 5 us: bias, VCM and references) with the reset-part lines, then starts a T/R cycle at once.
  The first N_WAIT cycles (4, 12 us) are blanked: no decision is stored. A cycle cut short by PD
  stores nothing; a cycle's eight decisions are committed together at the end of its tail.
- **Acquisition.** After reset, and on a rising edge of acquire, the first cycle after blanking
  tries bit 9 for all 8 samples (code 512); each committed cycle decides one bit (comparator 1 keeps
  it), bit 9 first: 10 cycles (30 us at N_TR = 96), after which the codes are frozen and locked
  rises. An acquisition cut by PD restarts from bit 9 after the wake; acquire raised in PD is
  latched.
- **Latencies.** pd follows pd_req two clocks after the edge that samples it; the first tx_trig
  after a wake comes exactly N_WAKE clocks after pd falls; acquire is seen two clocks after the edge
  that samples it and served at the next cycle start.
- **Ensembles.** Codes stay frozen through each 64-cycle Doppler ensemble; a user records the gate
  samples (RES through the system ADC, with code and code_idx) of 64 cycles from a tx_trig with
  ens_first high. An ensemble starts on the first cycle after blanking and on the first cycle after
  an acquisition's last commit. Between ensembles a code steps by one LSB where at least 17 of the 32
  decisions against +t (residue above it) or against -t (below it) agree; +t and -t alternate in an
  LFSR-chosen order inside each pair of cycles; a step that reverses the last one needs two
  ensembles in a row; codes saturate at 0 and 1023. The step lands at the commit after the
  ensemble's last cycle, before the next gate; a pd_req seen in that tail waits for it (at most 8
  clocks). The count and the votes clear at PD and at acquire.
- **Threshold shift.** In a search trial the comparator decides against -s (thr_s; s = 0.5 LSB at
  tt, 0.38-0.67 LSB over the corners), so the code rounds; in tracking against +-t (thr_t; t = 0.76
  LSB at tt, 0.59-1.01 LSB).

## 7. Power modes

| mode | entered by | state | figures |
|---|---|---|---|
| active | rst_n high, pd_req low, after the wake | every block biased; T/R cycles run | 2.55 mW at tt (1.77-3.87 mW over the corners), analog, transistors |
| power-down (PD) | pd_req high (two clocks), or rst_n low | bias off, DAC and VCM paths open, every bias and reference node at a rail; the codes and the locked state are kept in the controller | 0.022 uA at ff_hot, 70 C (row at ff_hot), analog blocks |
| wake | pd_req falls | N_WAKE clocks (5 us) of bias and reference start-up, then 4 blanked cycles; the kept codes are used as they are (no re-acquisition) | 40 dB suppression reached 8.30 us (tt, ss_hot, ff_hot) to 11.30 us (ss_cold) after the release: the end of the first cycle after the release whose residue passes |

The controller stays powered in PD: its registers' library leakage at ff 100 C 1.95 V is
REGLEAK uA (flow bench, the routed block), beside the analog blocks' PDCUR uA.

## 8. Curves

Each picture is made by `python3 doc/plots.py build/sheet doc dac noise lna_loop residue` from the
runs named under it (`signoff sim signoff/sirdop.toml BENCH --corner tt --samples 0 -j 1 --out
build/sheet/BENCH`, tt, one ngspice thread, on this release's sources), and carries its run folder
in its lower right corner. Without a plot name the command also asks for the model bench's run and
fails until that bench exists.

### DAC DNL and INL
![DNL and INL of the 1024 DAC levels at tt](dac_dnl_inl.png)

Runs: dac bench at tt (schematic) without mismatch, and its 30 fixed-seed mismatch samples
(`signoff sim signoff/sirdop.toml dac --corner tt --samples 30 -j 1 --out build/sheet/dac_mismatch`,
the draw that signoff run uses), of which the worst, sample 22, is drawn. The levels are the DAC's
currents into the DAC buffer's virtual ground; DNL and INL in end-point LSB (sirdop/dnl.py). That
run printed dnl_max_lsb 0.0647 to 0.1795 (sample 22), as the CI run (0.180, sample 22). In sample
22 the largest steps are at unary carries (codes 768, 320, 64, 640: -0.18 to -0.07 LSB); without
mismatch they are at the binary part's top carry (codes 32 + 64 k, -0.028 LSB). Another draw of 30 samples (`--seed 1`)
gave 0.0804 to 0.2252 LSB (sample 10027): the row's margin depends on the draw by about 0.05 LSB.

### Noise at VIN
![Noise density at VIN over frequency](noise.png)

Run: noise bench at tt (extracted LNA, schematic DAC at mid-code, buffer and integrating boxcar
cell). The output noise referred to VIN through the channel's transfer; the band 0.5-1.5 MHz is
marked with its flat-equivalent density, from which the dynamic range is computed. A .noise
estimate: ngspice has no periodic noise analysis, so the folding of the clocked channel is not in
this curve (the sampled dynamic range of section 5 estimates it).

### LNA loop gain
![LNA loop gain magnitude and phase, reset and window states](lna_loop.png)

Run: lna_loop bench at tt (extracted LNA loaded by the DAC buffer and the boxcar, Tian's method),
in the reset state and in the window state; the markers are the phase at each 0 dB crossing.

### Residue cycle by cycle
![Residue of each window at its decision, cycle by cycle](residue.png)

Run: system bench at tt (the whole channel on transistors with the controller in co-simulation,
extracted LNA). Each window's RES - ref_hold just before its decision, in the chain's LSB at RES
at tt (23 mV), cycle by cycle: the blanked cycles (the chain's start, the linear run at 1/100
clutter, no clutter), the ten search cycles, the two measured cycles, PD (shaded) and the cycles
after the wake. The band of +-1 LSB is shaded; the axis is linear inside it and logarithmic
outside. The first search trials drive RES to its limits (about -30 and +48 LSB); the measured
cycles and
those after the wake carry the bench's pilot echo (0.5 % of the clutter, its sign flipped every
cycle: 1.20 LSB rms in the two measured cycles), so consecutive cycles alternate about their
mean, the residue (0.74 LSB rms, 16.99 mV).
The same run printed suppression_db = 50.206, wake_us = 8.298, power_mw = 2.5507, pd_current_ua =
0.01298 and pilot_gain = 0.9419: the CI run's tt figures, where it has them.

### Doppler spectrum
The slow-time spectrum of one gate sample over a 64-cycle ensemble comes from the model bench
(`doppler_spectrum.csv`), which is not built yet: `python3 doc/plots.py RUNS doc doppler` draws it
(doc/doppler.png) once that bench has run.

### Layout of the LNA
![The drawn LNA](lna_layout.png)

The drawn LNA (108000 um2), made by layout/lna_png.py (`klayout -zz -r layout/lna_png.py`) from the
GDS that `make layout` draws.

## 9. Verification

`make test` (pytest and the controller's Icarus bench), `signoff run signoff/lna.toml` (DRC, LVS,
extraction, the LNA's row, the layout fault) and `signoff run signoff/sirdop.toml` (every row at
every corner, the circuit fault); records outside CI in doc/corners.md and doc/records.md; the
design in doc/design.md, its failures in doc/notes.md, the reviews in doc/design_review.rst.
