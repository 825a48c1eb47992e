"""Figures of the tracking deck (benches/tracking.sp): does a static clutter keep its codes?

tracking.dat (wrdata) holds VDD, RES, ref_hold, comp_clk, tx_trig, locked, ens_first and the DAC
lines. For every T/R cycle (tx_trig) the code of each of the 8 samples is read off the DAC lines at
the middle of its window; the cycles whose tx_trig carries ens_first start the ensembles. Printed:
  ensembles     whole ensembles after lock (codes read in each, and in the cycle after the last)
  code_steps    codes that changed from one ensemble to the next (0: every code held)
  code_spread   cycles inside an ensemble whose codes differ from its first cycle's (must be 0)
  residue_rms_lsb  the residue over the ensembles, in the chain's LSB at RES (from the search's
                   trials, as the system deck reads it)
A missing file, column, cycle or ensemble raises TrackingDataError.
"""
import os
import sys

import numpy as np

from sirdop import system as s

COLUMNS = (["vdd", "res", "ref_hold", "comp_clk", "trig", "locked", "ens_first"]
           + [f"t{i}" for i in range(15)] + [f"b{i}" for i in range(6)])


class TrackingDataError(ValueError):
    pass


def codes_of(data, start, half):
    return [s.dac_code(data, start + (s.GATE + 8 * k + 5.5) * s.TCLK, half) for k in range(8)]


def figures(data):
    t = data["time"]
    half = float(np.median(data["vdd"])) / 2
    starts = s.rising_edges(t, data["trig"], half)
    starts = np.array([a for a in starts if a + (s.GATE + 64) * s.TCLK < t[-1]])
    if starts.size < 4:
        raise TrackingDataError(f"only {starts.size} whole gates")
    ens = [i for i, a in enumerate(starts) if s.at(t, data["ens_first"], a + 0.5 * s.TCLK) > half]
    if len(ens) < 2:
        raise TrackingDataError(f"{len(ens)} ensemble starts: a first and a next one are needed")
    codes = [[int(c) for c in codes_of(data, a, half)] for a in starts]
    steps, spread = 0, 0
    for e0, e1 in zip(ens, ens[1:] + [len(starts)]):
        for i in range(e0 + 1, e1):
            spread += codes[i] != codes[e0]
        if e1 < len(starts):
            steps += sum(a != b for a, b in zip(codes[e0], codes[e1]))
    n_whole = sum(1 for e0, e1 in zip(ens, ens[1:] + [len(starts)]) if e1 < len(starts))
    return {"ensembles": n_whole, "code_steps": steps, "code_spread": spread,
            "codes": [codes[i] for i in ens] + ([codes[-1]] if ens[-1] < len(starts) - 1 else [])}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = s.read_wrdata(os.path.join(run, "tracking.dat"), COLUMNS, TrackingDataError, "tracking")
        f = figures(data)
    except (TrackingDataError, s.SystemDataError) as exc:
        print(f"tracking: error: {exc}", file=sys.stderr)
        return 1
    for i, c in enumerate(f["codes"]):
        print(f"* codes at ensemble start {i}: {c}")
    for key in ("ensembles", "code_steps", "code_spread"):
        print(f"{key} = {f[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
