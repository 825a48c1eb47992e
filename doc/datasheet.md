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

Figures from one CI run (`bash .ci/run` on a clean clone, 2026-12-20, 2586 s: `signoff run
signoff/lna.toml` SIGNOFF PASS; `signoff run signoff/sirdop.toml` SIGNOFF OPEN, open only for
model_agreement at the slow corners), at the four corners of section 4. "extracted sirdop_lna"
means the drawn LNA's extraction (capacitance, parallel fingers merged) with the other blocks
schematic; "model" means the real-number model fed by that corner's or sample's block runs;
"configured" means an RTL run (logic bench, flow). Min and max are over the corners or the mismatch
samples, with where; typ is tt. The table is `python3 doc/datasheet_table.py --run "CI run 3"
build/signoff/sirdop/spec/values.csv` on that run.

| row | figure | limit | min | typ (tt) | max | unit | source | run |
|---|---|---|---|---|---|---|---|---|
| suppression | system.suppression_db | >= 40 | 53.614 (ff_hot) | 60.234 | 65.451 (ss_hot) | dB | extracted sirdop_lna, other blocks schematic | CI run 3 |
| dynamic_range | noise.dr_db | >= 74 | 75.358 (ss_hot) | 75.978 | 76.146 (ss_cold) | dB | extracted sirdop_lna, other blocks schematic | CI run 3 |
| dnl | dac.dnl_max_lsb | <= 0.5 | 0.0647 (tt sample 5) | 0.1145 (median of 30) | 0.1795 (tt sample 22) | LSB | schematic | CI run 3 |
| lna_phase_margin | lna_loop.pm_deg | >= 50 | 73.74 (ff_hot) | 81.401 | 84.833 (ss_cold) | deg | extracted sirdop_lna, other blocks schematic | CI run 3 |
| wake_up | system.wake_us | <= 20 | 8.298 (tt) | 8.298 | 11.298 (ss_cold) | us | extracted sirdop_lna, other blocks schematic | CI run 3 |
| active_power | system.power_mw | <= 3.6 | 2.55185 (tt) | 2.55185 | 2.55185 (tt) | mW | extracted sirdop_lna, other blocks schematic | CI run 3 |
| pd_current | system.pd_current_ua | <= 2 | 0.0227174 (ff_hot) | - | 0.0227174 (ff_hot) | uA | extracted sirdop_lna, other blocks schematic | CI run 3 |
| doppler_snr | model.doppler_snr_db | >= 30 (stretch) | 21.022 (ff_hot) | 22.152 | 22.934 (ss_cold) | dB | model | CI run 3 |
| dynamic_range_80 | noise.dr_db | >= 80 (stretch) | 75.358 (ss_hot) | 75.978 | 76.146 (ss_cold) | dB | extracted sirdop_lna, other blocks schematic | CI run 3 |
| register_leakage | flow.leakage_ua | printed | 12.923 (tt) | 12.923 | 12.923 (tt) | uA | configured | CI run 3 |
| suppression_tt | system.suppression_db | >= 40 | 60.234 (tt) | 60.234 | 60.234 (tt) | dB | extracted sirdop_lna, other blocks schematic | CI run 3 |
| suppression_mismatch | model.suppression_db | >= 40 | 56.612 (tt sample 8) | 57.96 (median of 10) | 66.487 (tt sample 9) | dB | model | CI run 3 |
| dacbuf_phase_margin | dacbuf_loop.pm_deg | >= 50 | 92.577 (ff_hot) | 94.112 | 94.876 (ss_hot) | deg | extracted sirdop_lna, other blocks schematic | CI run 3 |
| boxcar_phase_margin | boxcar_loop.pm_deg | >= 50 | 69.691 (tt) | 69.691 | 70.234 (ss_hot) | deg | extracted sirdop_lna, other blocks schematic | CI run 3 |
| bias_startup | bias.startup_us | <= 5 | 1.4803154557 (ff_hot) | 2.2944559143 | 3.4013413269 (ss_cold) | us | extracted sirdop_lna, other blocks schematic | CI run 3 |
| model_agreement | agreement.error_db | <= 3 | 0.055 (ff_hot) | 1.834 | 8.948 (ss_cold) | dB | model | CI run 3 |
| logic_bench | logic.failures | <= 0 | 0.0 (tt) | 0.0 | 0.0 (tt) |  | configured | CI run 3 |
| logic_checks | logic.checks | >= 100 | 15317.0 (tt) | 15317.0 | 15317.0 (tt) |  | configured | CI run 3 |
| logic_reset | logic.reset_unknowns | <= 0 | 0.0 (tt) | 0.0 | 0.0 (tt) |  | configured | CI run 3 |
| flow_violations | flow.violations | <= 0 | 0.0 (tt) | 0.0 | 0.0 (tt) |  | configured | CI run 3 |
| flow_slack_slow | flow.slack_slow_ns | >= 0 | 0.38 (tt) | 0.38 | 0.38 (tt) | ns | configured | CI run 3 |
| flow_slack_fast | flow.slack_fast_ns | >= 0 | 0.18 (tt) | 0.18 | 0.18 (tt) | ns | configured | CI run 3 |
| flow_derate | flow.derate_pct | >= 5 | 5.0 (tt) | 5.0 | 5.0 (tt) | % | configured | CI run 3 |
| comp_offset_lsb | comp_offset.offset_lsb | printed | -0.2269391304 (tt sample 21) | 0.02492 (median of 30) | 0.1913826087 (tt sample 23) | LSB | schematic | CI run 3 |
| dac_zero_lsb | dac_zero.zero_lsb | printed | -2.515880913 (tt sample 3) | 0.6114 (median of 30) | 3.2744574092 (tt sample 29) | LSB | extracted sirdop_lna, other blocks schematic | CI run 3 |
| threshold_track | model.step_track_lsb | >= 0.55 | 0.5898 (ff_hot) | 0.77 | 1.0397 (ss_hot) | LSB | model | CI run 3 |
| residue_centre | system.residue_mean_lsb | >= -0.25, <= 0.25 | -0.143945 (ss_cold) | 0.013985 | 0.247226 (ff_hot) | LSB | extracted sirdop_lna, other blocks schematic | CI run 3 |
| model_residue_centre | model.residue_mean_lsb | >= -0.25, <= 0.25 | -0.1264 (tt sample 9) | -0.05235 (median of 10) | 0.0805 (tt sample 2) | LSB | model | CI run 3 |
| model_suppression_tt | model.suppression_db | >= 40 | 61.869 (tt) | 61.869 | 61.869 (tt) | dB | model | CI run 3 |

Printed by the same run, beside the rows:

| parameter | tt | ss_cold | ss_hot | ff_hot | unit | source |
|---|---|---|---|---|---|---|
| active power (analog, transistors; row at tt) | 2.55 | 1.77 | 2.14 | 3.87 | mW | system |
| chain's LSB at RES | 23.4 | 17.4 | 16.3 | 31.3 | mV | system |
| acquired residue rms | 0.25 | 0.48 | 0.18 | 0.37 | LSB | system |
| pilot echo gain at the acquired codes | 1.02 | 0.85 | 0.93 | 0.99 | | system |
| search threshold s / tracking threshold t | 0.50 / 0.77 | 0.66 / 0.99 | 0.69 / 1.04 | 0.38 / 0.59 | LSB | model (chain block run) |
| the chain's delay of the clutter (tau) | -14.3 | -18.7 | -18.7 | -10.2 | ns | model (noise block run, .ac) |
| agreement: transistors / model at the model's codes | 53.9 / 55.8 | 49.3 / 58.3 | 51.5 / 58.3 | 51.8 / 51.9 | dB | agreement |
| agreement: rms of the residues' difference | 0.23 | 0.81 | 0.64 | 0.06 | LSB | agreement |
| model's residue centre over 12 clutter phases | -0.03 | -0.08 | -0.24 | +0.04 | LSB | model |
| controller power (vectorless, flow) | 0.99 | | | | mW | configured |

Active power at ff_hot (3.87 mW) is above 3.6 mW; the specification holds active power at the
typical corner only. The controller's 0.99 mW (330 flip-flops clocked at 32 MHz, ~95 % clock tree
and clock pins) is not in the transistor figure and is above the plan's 0.3 mW budget
(doc/notes.md, F3). The DAC's range and LSB scale with the supply, the resistors and the
capacitors (the plan's estimate, "Sirdop: architecture and budgets", section 5); at tt the dac bench
gives 284.85 mV-equivalent for 512 codes, 0.56 mV-equivalent a code.

The agreement is unmet at the slow corners (signoff/pending): there the transistors' residues
follow the neighbouring windows' clutter charge by a few tenths of a percent, coupling between
windows that the model does not have (doc/notes.md, T8); at tt and ff_hot the model matches within
1.9 dB. The residue_centre row reads the mean of one clutter phase's eight windows, which a
threshold away from half an LSB moves by steps of about a quarter LSB (doc/design.md, "Centred
residue"); model_residue_centre, the mean over twelve phases, is the quantiser's centre.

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
  tt, 0.38-0.69 LSB over the corners), so the code rounds; in tracking against +-t (thr_t; t = 0.77
  LSB at tt, 0.59-1.04 LSB; CI run 3, the model bench's chain block run).

## 7. Power modes

| mode | entered by | state | figures |
|---|---|---|---|
| active | rst_n high, pd_req low, after the wake | every block biased; T/R cycles run | 2.55 mW at tt (1.77-3.87 mW over the corners), analog, transistors |
| power-down (PD) | pd_req high (two clocks), or rst_n low | bias off, DAC and VCM paths open, every bias and reference node at a rail; the codes and the locked state are kept in the controller | 0.022 uA at ff_hot, 70 C (row at ff_hot), analog blocks |
| wake | pd_req falls | N_WAKE clocks (5 us) of bias and reference start-up, then 4 blanked cycles; the kept codes are used as they are (no re-acquisition) | 40 dB suppression reached 8.30 us (tt, ss_hot, ff_hot) to 11.30 us (ss_cold) after the release: the end of the first cycle after the release whose residue passes |

The controller stays powered in PD: its cells' library leakage at ff 100 C 1.95 V is 12.9 uA (6.0
uA of it the flip-flops; flow bench, the routed block, CI run), beside the analog blocks' 0.023 uA at
ff_hot. The specification's 2 uA row is the analog blocks'; the registers' figure is printed beside
it (register_leakage) and is above it.

## 8. Curves

Made by `python3 doc/plots.py RUNS doc [NAME ...]`, each picture from the run folder printed in
its lower right corner: the noise, LNA loop, residue and Doppler curves from the CI run of section 5
(RUNS = its build/signoff/sirdop), the DNL and INL from `signoff sim signoff/sirdop.toml dac --corner
tt` runs on these cells (the DAC is unchanged since; RUNS = build/sheet).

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

Run: system bench at tt in the CI run (the whole channel on transistors with the controller in
co-simulation, extracted LNA). Each window's RES less ref_hold as az left it (before the threshold
lines move), in the chain's LSB at RES at tt (23 mV), cycle by cycle: the blanked cycles (the
chain's start, the linear run at 1/100 clutter, no clutter), the ten search cycles, the two
measured cycles, PD (shaded) and the cycles after the wake. The band of +-1 LSB is shaded; the axis
is linear inside it and logarithmic outside. The first search trials drive RES to its limits; the
measured cycles and those after the wake carry the bench's pilot echo (0.5 % of the clutter, its
sign flipped every cycle), so consecutive cycles alternate about their mean, the residue (5.86 mV,
0.25 LSB rms; mean +0.014 LSB). The same run printed suppression_db = 60.234, wake_us = 8.298,
power_mw = 2.552 and pilot_gain = 1.024 at tt.

### Doppler spectrum
![Slow-time Doppler spectrum of one gate sample over a 64-cycle ensemble](doppler.png)

Run: model bench at tt in the CI run: the model with its noise on (101.7 uV at VIN per window, the
noise bench's sampled estimate) and a 1 MHz echo 57 dB under the 200 mVpk clutter whose phase steps
360 x 13/64 deg a cycle, window 0's residue over the first whole ensemble after lock (the codes
frozen), one-sided, relative to the largest non-DC bin. doppler_snr_db = 22.15 (tone against one
bin's noise, DC and the tone's neighbours excluded): the stretch row's 30 dB is not met, as the
plan's estimate foresaw (section 5 of "Sirdop: architecture and budgets": the folded noise).

### Layout of the LNA
![The drawn LNA](lna_layout.png)

The drawn LNA (108000 um2), made by layout/lna_png.py (`klayout -zz -r layout/lna_png.py`) from the
GDS that `make layout` draws.

## 9. Verification

`make test` (pytest and the controller's Icarus bench), `signoff run signoff/lna.toml` (DRC, LVS,
extraction, the LNA's row, the layout fault) and `signoff run signoff/sirdop.toml` (every row at
every corner and over the mismatch samples, the model and agreement benches, the logic bench, the
OpenROAD flow, the circuit and logic faults); records outside CI in doc/corners.md and
doc/records.md; the design in doc/design.md, its failures in doc/notes.md, the reviews in
doc/design_review.rst.
