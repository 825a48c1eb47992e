"""Figures of the chain bench (benches/chain.sp): the chain's gain, offsets and threshold steps.

The deck replays the controller's lines (a d_source file written by sirdop/lines.py) into the AFE
and writes chain.dat (wrdata: a time column before each of RES, ref_hold, comp_clk, az, tx_trig).
The lines file says what was replayed: each window's code and each line's level. For every
comparator decision (comp_clk rising) on the last completed window:

  r     = RES(t_dec - 0.3 ns) - ref_hold(t_az + 0.5 clock): the residue as the comparator would see
          it without a threshold step (ref_hold read after az opened, before the lines move at j = 4)
  dref  = ref_hold(t_dec - 0.3 ns) - ref_hold(t_az + 0.5 clock): what the threshold lines did
  dthr  = a line's level at the decision less its level when az fell (-1, 0 or +1)

  step_s  = mean dref of the decisions with dthr_s = -1, less the mean of those with no line change
            (the search threshold, -s), sign turned: a positive step lowers the threshold
  step_t  = the same for dthr_t = +1 (ref_hold up: the +t vote) and -1 (the -t vote); the smaller
  lsb     = (r at code 512 - 8 - r at code 512 + 8) / 16 per window: the chain's LSB at RES
  off[k]  = (r at code 512 - 8 + r at code 512 + 8) / 2: the residue at mid-code

Printed: lsb_res_mv, step_search_lsb, step_track_lsb, step_search_mv, step_track_mv. A missing file,
column, decision or code set raises ChainDataError.
"""
import os
import sys

import numpy as np

from sirdop.lines import CLOCK_NS, REPLAYED, LinesError, code_of_levels, first_search, read_ctrl_log
from sirdop.system import read_wrdata

COLUMNS = ["res", "ref_hold", "comp_clk", "az", "trig"]
DELTA = 8          # the code sets' distance from mid-code (benches/chain.codes)


class ChainDataError(ValueError):
    """The chain deck's output or its lines file is missing or not what the sequence says."""


def read_dsource(path):
    """[(time_s, {line: 0/1})] from a d_source file written by sirdop/lines.py."""
    if not os.path.isfile(path):
        raise ChainDataError(f"lines file not found: {path}")
    rows = []
    with open(path, encoding="ascii", errors="replace") as fh:
        for n, line in enumerate(fh, 1):
            if not line.strip() or line.startswith("*"):
                continue
            p = line.split()
            if len(p) != 1 + len(REPLAYED) or any(s not in ("0s", "1s") for s in p[1:]):
                raise ChainDataError(f"{path}:{n}: not a row of {len(REPLAYED)} line states")
            rows.append((float(p[0]), {k: int(s[0]) for k, s in zip(REPLAYED, p[1:])}))
    if len(rows) < 2:
        raise ChainDataError(f"{path}: fewer than two rows")
    return rows


def code_of(st):
    """The DAC code of a replayed row's line states."""
    try:
        return code_of_levels(st.__getitem__)
    except LinesError as exc:
        raise ChainDataError(str(exc)) from exc


def decisions(rows):
    """[(cycle, k, code, t_dec, t_az, dthr_s, dthr_t, t_start, t_end)] for every comparator decision
    that follows a completed window (t_start, t_end: its window's line edges); times in seconds, from
    the replayed lines."""
    out = []
    prev = None
    cycle, k_next = -1, 0
    win = {"a": None, "b": None}
    last = None                       # (cycle, k, code) of the last completed window
    t_az, thr_az = None, None
    for t, st in rows:
        if prev is not None:
            rise = {n: (not prev[n]) and st[n] for n in st}
            fall = {n: prev[n] and (not st[n]) for n in st}
            if rise["tx_trig"]:
                cycle, k_next = cycle + 1, 0
            if st["pd"]:
                win = {"a": None, "b": None}
                last = None
            for x in ("a", "b"):
                if fall[f"int_{x}"] and win[x] is not None:
                    last = win[x] + (t,)
                    win[x] = None
                if fall[f"rst_{x}"] and st[f"int_{x}"] and not st["pd"]:
                    win[x] = (cycle, k_next, code_of(st), t)
                    k_next += 1
            if fall["az"]:
                t_az, thr_az = t, (prev["thr_s"], prev["thr_t"])
            if rise["comp_clk"] and last is not None and t_az is not None:
                out.append((last[0], last[1], last[2], t, t_az,
                            st["thr_s"] - thr_az[0], st["thr_t"] - thr_az[1], last[3], last[4]))
                last = None
        prev = st
    return out


def measure(data, rows):
    """Per-decision readings: list of dicts with cycle, k, code, r, dref, dthr_s, dthr_t."""
    t = data["time"]
    out = []
    for cyc, k, code, t_dec, t_az, ds, dt, ts, te in decisions(rows):
        if t_dec > t[-1]:
            raise ChainDataError(f"the run ended before the decision at {t_dec * 1e6:.4f} us")
        ref0 = np.interp(t_az + 0.5 * CLOCK_NS * 1e-9, t, data["ref_hold"])
        res = np.interp(t_dec - 0.3e-9, t, data["res"])
        ref1 = np.interp(t_dec - 0.3e-9, t, data["ref_hold"])
        out.append({"cycle": cyc, "k": k, "code": code, "r": res - ref0, "dref": ref1 - ref0,
                    "dthr_s": ds, "dthr_t": dt, "t_start": ts, "t_end": te})
    return out


def after_startup(readings, n_blank):
    """The readings from cycle n_blank on, renumbered from 0 there. The replays start with the
    product's blanked cycles (the chain settling after its release, n_blank = the controller's
    N_WAIT, read from its log by sirdop.lines.first_search); the decisions in them are the chain's
    start-up, not its operation."""
    if n_blank < 0:
        raise ChainDataError(f"a negative number of blanked cycles: {n_blank}")
    out = [dict(x, cycle=x["cycle"] - n_blank) for x in readings if x["cycle"] >= n_blank]
    if not out:
        raise ChainDataError(f"no decision after the {n_blank} blanked cycles")
    return out


def replay_readings(dat_path, lines_path, n_blank, error=ChainDataError, tag="chain"):
    """The decisions of a chain replay after its blanked cycles: the deck's wrdata file (a missing
    or garbled one raises error) measured against the d_source file it replayed."""
    data = read_wrdata(dat_path, COLUMNS, error, tag)
    return after_startup(measure(data, read_dsource(lines_path)), n_blank)


def figures(readings):
    by = lambda f: [x for x in readings if f(x)]
    base = by(lambda x: x["dthr_s"] == 0 and x["dthr_t"] == 0)
    s_dn = by(lambda x: x["dthr_s"] == -1 and x["dthr_t"] == 0)
    t_up = by(lambda x: x["dthr_t"] == 1 and x["dthr_s"] == 0)
    t_dn = by(lambda x: x["dthr_t"] == -1 and x["dthr_s"] == 0)
    for name, group in (("thr_s falling", s_dn), ("thr_t rising", t_up), ("thr_t falling", t_dn)):
        if len(group) < 4:
            raise ChainDataError(f"only {len(group)} decisions with {name}")
    # ref_hold's own move between az and the decision (droop, kickback) where some decision saw
    # no line move; else 0 (it read 0.05 mV in a tt run, doc/notes.md)
    b = np.mean([x["dref"] for x in base]) if len(base) >= 4 else 0.0
    step_s = -(np.mean([x["dref"] for x in s_dn]) - b)
    t_plus = np.mean([x["dref"] for x in t_up]) - b
    t_minus = -(np.mean([x["dref"] for x in t_dn]) - b)
    r_at = {}
    for x in readings:
        r_at.setdefault((x["code"], x["k"]), []).append(x["r"])
    lsb, off = [], []
    for k in range(8):
        lo, hi = r_at.get((512 - DELTA, k)), r_at.get((512 + DELTA, k))
        if not lo or not hi:
            raise ChainDataError(f"window {k}: no reading at code {512 - DELTA} or {512 + DELTA}")
        lsb.append((np.mean(lo) - np.mean(hi)) / (2 * DELTA))
        off.append((np.mean(lo) + np.mean(hi)) / 2)     # the residue at 512, between the two
    lsb = np.array(lsb)
    if np.any(lsb <= 0):
        raise ChainDataError(f"a window's residue does not fall as its code rises: LSB {lsb}")
    l_mean = float(np.mean(lsb))
    return {"lsb_res_mv": 1e3 * l_mean, "lsb_k": lsb, "off_k": np.array(off),
            "step_search_mv": 1e3 * step_s, "step_track_mv": 1e3 * min(t_plus, t_minus),
            "step_track_up_mv": 1e3 * t_plus, "step_track_dn_mv": 1e3 * t_minus,
            "step_search_lsb": step_s / l_mean, "step_track_lsb": min(t_plus, t_minus) / l_mean,
            "base_mv": 1e3 * b, "base_n": len(base)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    lines = argv[1] if len(argv) > 1 else os.path.join("build", "lines", "chain.lines")
    ctrl = argv[2] if len(argv) > 2 else os.path.join("build", "lines", "chain.ctrl")
    try:
        f = figures(replay_readings(os.path.join(run, "chain.dat"), lines,
                                    first_search(read_ctrl_log(ctrl))))
    except (ChainDataError, LinesError) as exc:
        print(f"chain: error: {exc}", file=sys.stderr)
        return 1
    print("chain: LSB at RES per window (mV): " + " ".join(f"{1e3 * v:.2f}" for v in f["lsb_k"]))
    print("chain: residue at code 512 per window (LSB): "
          + " ".join(f"{v / f['lsb_k'][i]:+.2f}" for i, v in enumerate(f["off_k"])))
    print(f"chain: thr_t step up {f['step_track_up_mv']:.2f} mV, down {f['step_track_dn_mv']:.2f} mV;"
          f" ref_hold with no line change moves {f['base_mv']:+.3f} mV ({f['base_n']} decisions)")
    for key in ("lsb_res_mv", "step_search_mv", "step_track_mv", "step_search_lsb", "step_track_lsb"):
        print(f"{key} = {f[key]:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
