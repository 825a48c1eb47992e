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

Figures come from one `bash .ci/run` on a clean clone beside the specification's folder (8 cores,
the four corners side by side: `signoff run signoff/lna.toml`, then `signoff run
signoff/sirdop.toml`), at the corners of `signoff/sirdop.limits.toml`: tt 1.8 V 27 C; ss_cold
1.62 V 0 C; ss_hot 1.62 V 70 C; ff_hot 1.98 V 70 C (res and cap high at the slow corners, low at
ff_hot). The LNA is drawn (`layout/`) and every bench simulates its extraction (capacitance, with
each transistor's parallel fingers merged); the other blocks are schematics with estimated wire
loads. `signoff run signoff/lna.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the LNA's row and
the layout fault); `signoff run signoff/sirdop.toml` ended SIGNOFF OPEN, open only for the parts not
built yet (model, agreement, logic bench, OpenROAD flow: `signoff/pending`). The model's figures
are not built yet. The datasheet, `doc/datasheet.md`, sets these figures out as min / typ / max with
the pins, operating conditions, interface timing, power modes and the main curves
(`doc/plots.py`; its table generator `doc/datasheet_table.py` reads a run's `spec/values.csv`).

| row (limit) | figure | worst (corner) | margin at the worst | all four corners (tt / ss_cold / ss_hot / ff_hot) | netlist |
|---|---|---|---|---|---|
| suppression (>= 40 dB) | system.suppression_db | 50.2 dB (tt) | 10.2 dB | 50.2 / 55.8 / 55.2 / 50.7 | extracted LNA |
| suppression_tt (>= 40 dB) | system.suppression_db | 50.2 dB (tt) | 10.2 dB | tt only | extracted LNA |
| dynamic_range (>= 74 dB) | noise.dr_db | 75.36 dB (ss_hot) | 1.36 dB | 75.98 / 76.15 / 75.36 / 75.56 | extracted LNA |
| dnl (<= 0.5 LSB, 30 fixed seeds at tt) | dac.dnl_max_lsb | 0.180 LSB (sample 22) | 0.32 LSB | tt only | schematic |
| lna_phase_margin (>= 50 deg) | lna_loop.pm_deg | 73.7 deg (ff_hot) | 23.7 deg | 81.4 / 84.8 / 81.5 / 73.7 | extracted LNA |
| wake_up (<= 20 us) | system.wake_us | 11.30 us (ss_cold) | 8.7 us | 8.30 / 11.30 / 8.30 / 8.30 | extracted LNA |
| active_power (<= 3.6 mW, tt) | system.power_mw | 2.55 mW | 1.05 mW | tt only (1.77 / 2.13 / 3.87 at the others, printed) | extracted LNA |
| pd_current (<= 2 uA, ff_hot) | system.pd_current_ua | 0.022 uA | 1.98 uA | ff_hot only | extracted LNA |
| dacbuf_phase_margin (>= 50 deg) | dacbuf_loop.pm_deg | 92.6 deg (ff_hot) | 42.6 deg | 94.1 / 94.1 / 94.9 / 92.6 | extracted LNA |
| boxcar_phase_margin (>= 50 deg) | boxcar_loop.pm_deg | 69.7 deg (tt) | 19.7 deg | 69.7 / 70.2 / 70.2 / 69.7 | extracted LNA |
| bias_startup (<= 5 us) | bias.startup_us | 3.40 us (ss_cold) | 1.60 us | 2.29 / 3.40 / 2.81 / 1.48 | schematic |
| dynamic_range_80 (stretch) | noise.dr_db | 75.36 dB (ss_hot) | unmet | as dynamic_range | extracted LNA |
| comp_offset_lsb (printed, 30 seeds at tt) | comp_offset.offset_lsb | -0.23 to +0.19 LSB | | tt only | schematic |
| dac_zero_lsb (printed, 30 seeds at tt) | dac_zero.zero_lsb | -2.19 to +4.47 LSB | | tt only | schematic |
| suppression_mismatch, model_agreement, doppler_snr | model, agreement | not built | | pending | model |
| logic_* | logic | not built | | pending | |
| flow_violations (<= 0), flow_slack_slow, flow_slack_fast (>= 0 ns), flow_derate (>= 5 %) | flow.violations, flow.slack_slow_ns, flow.slack_fast_ns, flow.derate_pct | 0; 0.340 ns (slow); 0.150 ns (fast, at 1.95 V); 5 % | 0.150 ns (fast) | one flow run, no SPICE corner (the bench flow by `signoff sim`, not yet in a CI run; doc/design.md) | routed controller |
| register_leakage (stretch, printed) | flow.leakage_ua | 5.64 uA (ff 100 C 1.95 V) | | as above | routed controller |

Printed beside the rows by the same run (system deck): the pilot echo's gain at the acquired codes
0.94 / 0.85 / 0.96 / 1.00 (the suppression is referred back through it), the held nodes 8-16 mV from
their rails at the end of PD, the peak excursion during the search 0.26 V at the LNA and 0.26-0.29 V
at the buffer (budget 0.45 V); the LNA's common-mode step overshoots 0-10 % (lna_loop). In-band noise
at VIN 22.0-24.1 nV/rtHz; sampled dynamic range 64.7-66.7 dB (noise bench, the estimate of the
plan's section 5). The drawn LNA is 108000 um2.

Outside CI (recorded, failures too): every block's shortest bench at seven crossed corners,
`doc/corners.md` (nothing failed); the system deck at tt under three fixed mismatch seeds and the
no-clutter and zero-charge acquisitions, `doc/records.md`; the channel's residue with no clutter
over 30 seeds, `doc/records.md`.

## Set-up

From the repository root, on a machine with ngspice 45 (d_cosim), Verilator, Icarus Verilog, Magic,
KLayout, Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` (OpenROAD, Yosys with its slang front
end), the sky130A kit under `$PDK_ROOT` and `signoff`:

```
make build         # the controller for the co-simulation, the drawn LNA and its extraction
make test          # the controller's self-checking Icarus bench and the pytest cases
make system        # the whole channel at tt (system deck, one thread)
make flow          # the controller through the stock OpenROAD flow (one core: 11-31 minutes)
make crossed       # records: every block's shortest bench at the crossed corners
make -j4 records   # records: system deck under three seeds, no-clutter and zero-charge acquisitions
```

The system deck (82.8 us of the channel with its controller) took 12.8-14.1 minutes a corner in
two CI runs like the one above, the four corners beside each other and the other benches on 8 cores; 646 s of
CPU at tt in a scratch run beside one or two other runs; doc/notes.md (S1) has where its time goes. `.ci/run` took
1029 s and 1035 s (the same figures both times).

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
