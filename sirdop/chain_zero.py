"""Figures of the chain_zero deck (benches/chain_zero.sp): the channel's residue with no clutter.

The deck writes chain_zero.dat (ngspice wrdata: a time column before every vector) with the columns
of COLUMNS. The first T/R cycle after the wake runs all eight samples at code 512 with no charge
into the LNA; each window's RES - ref_hold just before its decision (sirdop.system's reading) is
the residue the loop sees at mid-code. It prints, in the chain's LSB at RES (LSB_RES_MV):

  res_mean_lsb   the mean over the eight windows (the offset that moves every code alike)
  res_max_lsb    the window furthest from zero, with its sign

A missing or short file, a missing cycle or comparator edge raises ChainZeroError (exit 1)."""
import os
import sys

import numpy as np

from sirdop import system

COLUMNS = ["vdd", "res", "ref_hold", "comp_clk", "trig"]
LSB_RES_MV = 23.0   # the chain's LSB at RES at tt, a constant read off an earlier tt system run


class ChainZeroError(ValueError):
    """The deck's output is missing or not what the deck writes."""


def load(path):
    return system.read_wrdata(path, COLUMNS, ChainZeroError, "chain_zero")


def figures(data):
    t = data["time"]
    half = float(np.median(data["vdd"])) / 2
    starts = system.rising_edges(t, data["trig"], half)
    full = [s for s in starts if s + (system.N_TR + 8) * system.TCLK < t[-1]]
    if not full:
        raise ChainZeroError("no whole T/R cycle in the record")
    clk = system.rising_edges(t, data["comp_clk"], half)
    try:
        when = system.cycle_windows(np.array(full[:1]), clk)[0]
    except system.SystemDataError as exc:
        raise ChainZeroError(str(exc)) from exc
    r = system.residues(data, when) * 1e3 / LSB_RES_MV
    worst = float(r[int(np.argmax(np.abs(r)))])
    return {"res_mean_lsb": float(np.mean(r)), "res_max_lsb": worst, "windows_lsb": r}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        f = figures(load(os.path.join(folder, "chain_zero.dat")))
    except ChainZeroError as exc:
        print(f"chain_zero: error: {exc}", file=sys.stderr)
        return 1
    print("* windows 0-7 (LSB): " + " ".join(f"{x:+.3f}" for x in f["windows_lsb"]))
    print(f"res_mean_lsb = {f['res_mean_lsb']:.4f}")
    print(f"res_max_lsb = {f['res_max_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
