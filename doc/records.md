# Records outside CI

Runs too long for CI, made with `make -j4 records` on the final cells (the drawn LNA extracted with
merged fingers, the other blocks schematic) on 2026-12-20, each a `signoff sim` of
`signoff/sirdop.toml` with one ngspice thread a run; results as printed, failures too.

## System deck at tt under three fixed mismatch seeds

`signoff sim signoff/sirdop.toml system --corner tt --samples 3 --seed 1` (samples 10001-10003,
and the nominal run beside them).

| run | suppression_db | wake_us | pilot_gain | resid_rms_mv | codes of samples 0-7 |
|---|---|---|---|---|---|
| nominal | 50.21 | 8.298 | 0.942 | 16.99 | 864 546 160 478 863 546 160 477 |
| seed 10001 | 54.11 | 8.298 | 0.999 | 11.43 | 861 543 156 475 860 543 157 475 |
| seed 10002 | 53.57 | 8.298 | 1.006 | 12.29 | 865 549 161 477 864 549 161 477 |
| seed 10003 | 51.80 | 8.298 | 0.992 | 14.93 | 865 546 161 480 865 546 161 480 |

Every sample keeps suppression >= 40 dB (row suppression's limit) and wakes at the first cycle. The
codes move by up to 4 LSB between samples: the DAC's zero (the VCM divider's mismatch, below).

## No-clutter and zero-charge acquisitions (review R2-1)

`signoff sim signoff/sirdop.toml system --corner C --at full=0` (no clutter from cycle 5 on; the
linear run keeps its 1/100 clutter, so the reference exists) and `--at dphase=90` (the clutter's
phase moved by 90 degrees, so the samples that held the largest window charge now sit on VIN's
extremes and the others take their place).

| corner, case | codes of samples 0-7 | resid_rms_mv | buf_peak_v (search) | lna_peak_v (search) | suppression_db |
|---|---|---|---|---|---|
| tt, no clutter | 512 512 512 512 512 512 512 512 | 8.43 | 0.153 | 0.196 | (no clutter: not a suppression) |
| ff_hot, no clutter | 513 513 513 513 513 513 513 513 | 16.39 | 0.218 | 0.284 | (no clutter: not a suppression) |
| tt, phase +90 deg | 547 160 478 864 547 160 478 864 | 9.20 | 0.295 | 0.255 | 56.04 |
| ff_hot, phase +90 deg | 531 260 495 766 531 260 495 766 | 20.77 | 0.294 | 0.262 | 48.89 |

With no clutter every code ends at mid-code (one LSB above it at ff_hot, the DAC's zero there), the
residue is 0.37 LSB rms at tt (0.71 at ff_hot, in the chain's LSB at RES at tt, 23 mV), and the
buffer stays within 0.22 V of its reset level. With the phase moved, the codes are the nominal run's
moved by one sample (the window charges follow the clutter), the search keeps the buffer within its
0.45 V budget and suppression stays above 40 dB. The samples meant to sit on VIN's extremes do not
read exactly zero charge (547 and 478, 35 LSB from mid-code at tt): the window grid sits about 16 ns
(6 degrees of the clutter) from where the deck's phase puts it, so their charge is small, not zero.

## The channel's residue with no clutter at mid-code, 30 fixed seeds at tt

`signoff sim signoff/sirdop.toml chain_zero --corner tt --samples 30 --seed 1`: the first cycle
after the wake, every sample at code 512, no charge in (benches/chain_zero.sp).

| figure | nominal | 30 samples |
|---|---|---|
| res_mean_lsb (mean of the 8 windows) | -2.98 (before the VCM divider's change, scratch run) | -4.25 to +2.00, sigma 1.43 |
| res_max_lsb (furthest window) | | -4.31 to +2.06 |

The spread is that of the DAC's zero (dac_zero in CI: -2.19 to +4.47 LSB over its 30 samples),
which the VCM divider's resistor mismatch sets; the eight windows of a sample agree within 0.17 LSB
(samples 10001-10003: spreads of 0.17, 0.10 and 0.12 LSB), so what the boxcar's and the LNA's double
sampling leave differently from window to window is of that order. A
constant offset of every sample moves every code alike and costs range, not suppression.

## The model over clutter phase, amplitude and an unlocked tone, every corner

`signoff sim records/records.toml sweep -j 4 --samples 0` (`make records-sweep`; sirdop/sweep.py):
at each corner the model bench's block runs (DAC table, chain, comparator; noise off), then
noiseless model acquisitions with the controller RTL, suppression over the two measured cycles as
the system deck defines it (model; the model's default kc = 1.044 and tau = -13.65 ns, the
agreement bench's fit at tt). Run on 2026-12-20 with the final cells and the chain block run that
starts with the product's four blanked cycles (doc/notes.md, T7).

| corner | phase 0-350 deg (36 runs): worst, at | best | amplitude 20 / 50 / 100 / 150 / 200 mVpk | 1.013 MHz tone restarted at each transmit |
|---|---|---|---|---|
| tt | 54.31 dB at 350 deg | 60.46 | 36.65 / 46.73 / 50.13 / 52.81 / 56.35 | 57.85 |
| ss_cold | 55.53 dB at 230 deg | 67.52 | 39.94 / 46.33 / 55.87 / 55.13 / 60.66 | 60.09 |
| ss_hot | 56.94 dB at 200 deg | 71.57 | 47.20 / 48.27 / 53.71 / 68.46 / 62.63 | 46.09 |
| ff_hot | 50.50 dB at 330 deg | 65.72 | 30.73 / 45.79 / 49.14 / 51.07 / 56.28 | 52.38 |

Every phase stays above 40 dB at every corner (review DR-1 and DR-2: no phase sticks at a code end or
clips the buffer in the model). Suppression is the clutter's rms over the residue's: the residue is
set by the quantiser (a fraction of an LSB), so a smaller clutter gives a proportionally smaller
figure; at 20 mVpk it reads 31-40 dB (below the 40 dB of the specification's row, which is stated
for the 200 mVpk clutter). A tone off the gate's grid but restarted at every transmit is as static
from cycle to cycle as the locked one, and is cancelled as well; at ss_hot its codes reach 1023 in
windows 0 and 4 and 1-2 in windows 2 and 6, at the DAC's ends, which leaves 46.1 dB (47.2 dB in the
earlier run of this record, whose chain was read before it settled; its phases gave 50.8 to
68.1 dB).

## The model at tt under 30 fixed mismatch samples (review R4-3)

`make records-samples`: `signoff sim signoff/sirdop.toml model --corner tt --samples 30`
(2026-12-20, the chain deck with the product's four blanked cycles; the first ten samples are those
CI runs for the rows suppression_mismatch and model_residue_centre). Each sample's model is fed by
that sample's DAC table, chain, comparator and noise block runs.

| figure | nominal | 30 samples: min | median | max | limit |
|---|---|---|---|---|---|
| model.suppression_db | 61.87 | 53.42 (sample 21) | 57.38 | 66.49 (sample 9) | >= 40 |
| model.residue_mean_lsb | -0.034 | -0.299 (sample 21) | -0.037 | +0.160 (sample 23) | +-0.25 |
| comparator offset at RES (mV, from the comp block run) | 0.78 | -5.22 (sample 21) | 0.57 | 4.40 (sample 23) | |

29 of the 30 samples keep the residue's centre within +-0.25 LSB; sample 21 does not (-0.299 LSB).
The centre follows the comparator's offset (about 1/23 LSB per mV, the chain's 23 mV LSB at RES):
sample 21's -5.2 mV is -0.22 LSB of it, the quantiser's own centre the rest. Not mended in the design
(doc/design_review.rst, R4-3).

## A static clutter through three ensembles, on transistors, every corner

`signoff sim records/records.toml tracking --corner C --samples 0` (`make records-tracking`;
benches/tracking.sp, sirdop/tracking.py): the whole channel as the system deck runs it, the
controller built with N_ENS = 4 (the product's 64 shortened in this deck only), the system deck's
clutter at 200 mVpk and its phase, static from the cold start; cold start, four blanked cycles, the
search, then three whole ensembles and the first cycle after them (90 us). Codes read off the DAC
lines at the start of each ensemble and at the cycle after the third; run on 2026-12-20 with the
final cells (XCts 2.44 um, XCtt 3.07 um).

| corner | codes at lock (samples 0-7) | after ensemble 1 | after 2 | after 3 | codes changed inside an ensemble |
|---|---|---|---|---|---|
| tt | 864 547 161 478 864 547 161 478 | same | same | same | 0 |
| ss_cold | 994 573 29 448 993 573 29 448 | sample 0: 993 | same | same | 0 |
| ss_hot | 1013 579 14 449 1013 578 14 449 | same | same | same | 0 |
| ff_hot | 766 531 260 496 766 531 260 496 | same | same | same | 0 |

At tt, ss_hot and ff_hot every code held through the three ensembles. At ss_cold sample 0 took one
step after the first ensemble (994 to 993, towards sample 4's code for the same charge) and then
held: its residue after the search was beyond t (0.94 LSB there), which the chain's slow settling
after the cold start at ss_cold explains (the search ran from 12 us after the release; doc/notes.md,
S3); one step, in the direction of the other window with the same charge, and no step back.
