# Sirdop: receive channel for a wearable transcranial Doppler patch (SKY130 hard macro)

Sirdop is one ultrasound receive channel on SKY130. The skull's clutter echo (200 mVpk at 1 MHz)
is cancelled at the LNA's virtual ground by a current from a 10-bit DAC whose code for each of the
8 samples of the range gate a slow-time loop finds by binary search over 10 transmit/receive cycles
and then holds, so the clutter and a Doppler echo 57 dB weaker share one channel. It runs from 1.62
to 1.98 V and 0 to 70 C, samples at 4 MS/s, and powers down between scans keeping its codes.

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

Current mode, single-ended, one supply. A sample is 8 clocks of 32 MHz: a guard of 3 clocks (the
DAC steps, the LNA and buffer integrators are reset and released) and a window of 5 clocks in which a
boxcar cell integrates the LNA's output current; the other cell transfers the previous window to
RES. `doc/interfaces.md` has the ports, the sign conventions and the controller's line-by-line
timing.

## Results

Figures come from one `bash .ci/run` on a clean clone beside the specification's folder (8 cores;
`signoff run signoff/lna.toml` and `signoff run signoff/sirdop.toml` side by side; 2586 s, exit 0,
"CI run 3" below),
at the corners of `signoff/sirdop.limits.toml`: tt 1.8 V 27 C; ss_cold 1.62 V 0 C; ss_hot 1.62 V
70 C; ff_hot 1.98 V 70 C (res and cap high at the slow corners, low at ff_hot). The LNA is drawn
(`layout/`) and every bench simulates its extraction (capacitance, with each transistor's parallel
fingers merged); the other blocks are schematics with estimated wire loads; "model" rows come from
the real-number model fed by that corner's (or mismatch sample's) block runs; "configured" rows are
RTL runs (logic bench, OpenROAD flow) that no SPICE corner bears on. `signoff run
signoff/lna.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the LNA's row and the layout fault);
`signoff run signoff/sirdop.toml` ended SIGNOFF OPEN: every row met but model_agreement at the slow
corners (8.9 dB at ss_cold, 6.7 dB at ss_hot against 3 dB; `signoff/pending` holds the row with
its three attempts), and the three planted faults caught. The datasheet, `doc/datasheet.md`, sets these
figures out with the pins, operating conditions, interface timing, power modes and the main curves
(`doc/plots.py`; the table below is `doc/datasheet_table.py` on that run's `spec/values.csv`).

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

Printed beside the rows by the same run: agreement (transistors / model suppression at the model's
codes, 32 window charges pooled) 53.9 / 55.8 dB at tt, 49.3 / 58.3 at ss_cold, 51.5 / 58.3 at
ss_hot, 51.8 / 51.9 at ff_hot (the two sides' residues 0.23 / 0.81 / 0.64 / 0.06 LSB rms apart);
the model's residue centre over 12 clutter phases -0.03 / -0.08 / -0.24 / +0.04 LSB (tt / ss_cold /
ss_hot / ff_hot; the search threshold s is 0.50 / 0.66 / 0.69 / 0.38 LSB there); the system deck's pilot gain 1.02 / 0.85 / 0.93 / 0.99 (tt /
ss_cold / ss_hot / ff_hot), its peak excursions during the search 0.26 V (LNA) and 0.26-0.29 V
(buffer); the chain's LSB at RES 23.4 / 17.4 / 16.3 / 31.3 mV; active power 1.77-3.87 mW over the
corners (row at tt); the controller's vectorless power from the flow 0.99 mW at tt (not in the
transistor figure). In-band noise at VIN 22.0-24.1 nV/rtHz; sampled dynamic range 64.7-66.7 dB
(noise bench, the plan's section 5 estimate). The drawn LNA is 108000 um2.

Outside CI (recorded, failures too, `doc/records.md`): the model at tt under 30 mismatch samples
(suppression 53.4-66.5 dB; the residue's centre within +-0.25 LSB in 29 of them, -0.299 LSB in
one, with a -5.2 mV comparator offset); the model over clutter phase (0-350 deg, no phase under
50.5 dB at any corner), amplitude and an unlocked tone; a static clutter through three
ensembles on transistors at every corner (every code held; at ss_cold one step after the first
ensemble, then held); the system deck under three mismatch seeds; the no-clutter and zero-charge
acquisitions; every block's shortest bench at seven crossed corners (`doc/corners.md`).

## Set-up

From the repository root, on a machine with ngspice 45 (d_cosim), Verilator, Icarus Verilog, Magic,
KLayout, Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` (OpenROAD, Yosys with its slang front
end), the sky130A kit under `$PDK_ROOT` and `signoff`:

```
make build         # the controller's co-simulation libraries, its recorded lines, the drawn LNA
make test          # the controller's self-checking Icarus bench and the pytest cases
make system        # the whole channel at tt (system deck, one thread)
make flow          # the controller through the stock OpenROAD flow (three threads: ~15 minutes)
make crossed       # records: every block's shortest bench at the crossed corners
make -j4 records   # records: system deck under three seeds, no-clutter and zero-charge acquisitions
make records-sweep     # records: the model over clutter phase, amplitude and an unlocked tone
make records-tracking  # records: a static clutter through three ensembles, every corner
make records-samples   # records: the model at tt under 30 mismatch samples
```

Run times in the CI run above (8 cores, everything side by side): the system deck (82.8 us of the
channel with its controller) up to 15.3 minutes a corner, the agreement bench up to 15.0 minutes a
corner, the model bench up to 6.5 minutes a run (14 runs: four corners, ten mismatch samples), the
flow 19.4 minutes on three threads; the build and the tests about a minute, `signoff run` of the
channel 38 minutes for the rows and 4 minutes for the faults. `.ci/run` took 2586 s, over the
specification's 30-minute aim: the CPU is the limit on 8 cores (about 270 core-minutes of
simulation and flow, summed from the runs' wall times: the model's 14 runs 80, the system deck 58,
the agreement 57, the flow about 30), not any one bench. The blanked cycles that the chain and
agreement replays now start with (doc/notes.md, T7) added about 25 of them (the model's and the
agreement's runs) to the run before, which took 2394 s. Two repeats on later sources (line breaks,
documents, and one shared reader for the chain replays' decisions) took 2809 s and, on the final
sources, 2456 s, with every row's figure the same (the system deck up to 17.7 and 14.4 minutes,
the agreement 15.1 and 14.3, the model 6.6 and 6.1 a run, the flow 20.5 and 18.7).

`bash .ci/run` is the whole check: it installs what it uses, builds, runs the tests, then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

`signoff` is a tool this project needs and does not contain. Its last line decides: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is not a sign-off.

## Layout of the repository

- `cells/` the six leaf blocks, one hand-written SPICE subcircuit each, sizes explained beside the
  devices; `top/sirdop_afe.spice` wires them with the line buffers (not a sign-off cell).
- `layout/` the LNA's layout script (`sirdop_lna.py`), its picture generator, the finger merge of
  its extraction; `doc/lna_layout.png` is the picture.
- `rtl/` the controller (`sirdop_ctrl.sv`), its co-simulation wrapper and its Icarus bench.
- `flow/` the controller's OpenROAD flow on sky130hd: `config.mk`, `constraint.sdc`, `run.sh` (the
  bench flow), the per-corner and power reports (`corners.tcl`, `power.tcl`); `sirdop/flow.py` reads them.
- `model/` the channel's real-number model (`sirdop_rnm.sv`), the bench that closes the loop around
  it with the controller RTL (`tb_rnm.sv`, also the recorder of the controller's lines) and the
  open-loop replay bench (`tb_replay.sv`).
- `benches/` plain ngspice decks (`channel.inc`: the channel with its controller, for the
  whole-channel decks; `chain.sp`: the AFE on the controller's recorded lines; `tracking.sp`: a
  static clutter through three short ensembles) and the logic bench (`logic.sh`); `sirdop/` the
  measurements and the model and agreement benches (suppression and wake-up, noise, DNL, loop
  margins, the chain's gain and threshold steps, the Doppler SNR, the flow's figures) with their
  tests in `tests/`; `tests/faults/` the planted faults.
- `signoff/` the configurations (the channel, the drawn LNA), the locked rows (unchanged copies) and
  the pending list; `records/` the crossed-corner configuration and the records' configuration
  (chain deck alone, tracking, the model's sweeps, the no-clutter residue), run outside CI.
- `doc/` `datasheet.md` (the release's user guide) with its plots and their generators (`plots.py`,
  `datasheet_table.py`), `design.md` (each block's design and each bench), `interfaces.md` (ports,
  signs, timing), `design_review.rst` (the reviews' table), `notes.md` (failures met), `corners.md`,
  `records.md`.
