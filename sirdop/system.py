"""Figures of the system deck (benches/system.sp): suppression, wake-up, power, PD current.

The deck writes system.dat (ngspice wrdata: a time column before every vector) with the columns of
COLUMNS. This module finds the T/R cycles (tx_trig), reads each window's residue at the comparator's
decision instant, and computes:

  R[k]        RES - ref_hold just before window k's decision: what the comparator sees, zero for
              zero net charge into the LNA (the boxcar's correlated double sampling leaves its own
              offset, ~0.15 LSB in its block runs, which is not separated here).
  reference   C[k] = 100 x (R_lin[k] - R_zero[k]): the clutter charge per window at mid-code, read at
              RES through the chain gain of the linear run (clutter at 1/100, cycle 2) less the same
              codes' reading with no clutter (cycle 4), so the DAC's mid-code current (its zero is
              VDD/2 against the held VG) cancels.
  pilot gain  the measured cycles carry a pilot echo eps x clutter whose sign flips every cycle; half
              the difference of two cycles is that pilot alone, so
              g = sum((R_n - R_n+1) C) / (2 eps s_n sum(C^2)) is 1 for a live, linear chain at the
              linear run's gain, and ~0 for a dead or saturated one.
  suppression 20 log10(g rms C / rms r), r[k] = mean of the two measured cycles' R[k]: the residue
              after acquisition, read at RES like C, referred back through the chain gain g that
              the pilot shows at the acquired codes (R_zero is not subtracted: it holds the DAC's
              mid-code current, which the acquired codes do not carry).
  wake_us     from the release of pd_req to the end (last decision) of the first cycle after which no
              cycle fails; a cycle fails if its own suppression (its residue, with its own pilot
              gain from a neighbouring cycle) is under 40 dB or its pilot gain is outside
              PILOT_BAND. The cycles judged must reach WAKE_SPAN after the release.
  pd_hold_mv  the held and coupled nodes of PD_NODES at the end of PD, worst distance from their
              power-down rail: PD must be long enough for them to reach it, or a longer PD would
              wake from another state (no wake figure over PD_SETTLED_MV).
  power_mw    VDD x mean supply current over the two measured cycles.
  pd_current_ua  mean supply current over the last microsecond before pd_req is released.

Every reading it needs is checked; a missing file, column, edge or cycle raises SystemDataError.
"""
import math
import os
import sys

import numpy as np

COLUMNS = ["vdd", "idd", "res", "ref_hold", "comp_clk", "trig", "locked", "pd", "pd_req", "vin",
           "pilot_sign", "vlna", "vref_lna", "vbuf", "vref_buf"] + \
          [f"t{i}" for i in range(15)] + [f"b{i}" for i in range(6)]

TCLK = 31.25e-9          # 32 MHz master clock
N_TR = 96                # clocks per bench T/R cycle
GATE = 32                # first gate clock (reset part 0..31)
EPS = 0.005              # pilot amplitude as a share of the clutter (the deck's eps)
PILOT_BAND = (0.6, 1.4)  # pilot gain that counts as live: a dead or saturated chain shows ~0, a
                         # wrong gain 2; the channel showed 0.69-1.04 in its measured and wake
                         # cycles over the four corners (the boxcar cells compress at the slow ones,
                         # which the suppression's division by g takes out)
LIMIT_DB = 40.0          # suppression a wake cycle must reach
WAKE_SPAN = 20e-6        # the wake cycles judged must end this long after the release, or later
PD_NODES = (("vref_lna", 0.0), ("vref_buf", 0.0), ("vlna", 0.0), ("vbuf", 0.0))  # (column, rail/VDD)
PD_SETTLED_MV = 50.0     # a held node further than this from its PD rail at the end of PD
# cycle numbers of the deck's schedule (1 = first cycle after the first PD release)
CYC_LINEAR, CYC_ZERO = 2, 4
CYC_ACQ = range(5, 15)
CYC_MEAS = (15, 16)


class SystemDataError(ValueError):
    """The deck's output is missing, short or not what the schedule says."""


def read_wrdata(path, columns, error=None, deck="system"):
    """Read a deck's wrdata table (a time column before every vector) into a dict of arrays,
    'time' first, one entry per name in columns; a missing, garbled or short file raises error."""
    error = error or SystemDataError
    if not os.path.isfile(path):
        raise error(f"{path}: no such file (did the {deck} deck run?)")
    try:
        raw = np.loadtxt(path, dtype=float, ndmin=2)
    except ValueError as exc:
        raise error(f"{path}: not a table of numbers: {exc}") from exc
    if raw.shape[1] != 2 * len(columns):
        raise error(f"{path}: {raw.shape[1]} columns, expected {2 * len(columns)}")
    if raw.shape[0] < 100:
        raise error(f"{path}: only {raw.shape[0]} rows")
    if not np.all(np.isfinite(raw)):
        raise error(f"{path}: non-finite values")
    data = {"time": raw[:, 0]}
    for i, name in enumerate(columns):
        data[name] = raw[:, 2 * i + 1]
    if np.any(np.diff(data["time"]) <= 0):
        raise error(f"{path}: time is not increasing")
    return data


def load(path):
    """Read system.dat into a dict of equal-length arrays, 'time' first."""
    return read_wrdata(path, COLUMNS)


def rising_edges(t, v, level):
    """Times where v crosses level upwards, linearly interpolated."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(t, v, level):
    return rising_edges(t, -v, -level)


def at(t, v, when):
    """v linearly interpolated at the times 'when'."""
    return np.interp(when, t, v)


def cycle_windows(starts, clk_edges):
    """Decision instants of windows 0..7 of each cycle, from the comparator clock's rising edges.

    Window k (k < 7) is decided at j = 7 of sample k+1 (cycle clock GATE + 8(k+1) + 7); window 7 in
    the tail, at clock N_TR + 7 counted from its cycle's start. Each expected instant must have a
    comparator edge within half a clock."""
    out = []
    for s in starts:
        row = []
        for k in range(8):
            clocks = GATE + 8 * (k + 1) + 7 if k < 7 else N_TR + 7
            want = s + clocks * TCLK
            if clk_edges.size == 0:
                raise SystemDataError("no comparator clock edges")
            i = int(np.argmin(np.abs(clk_edges - want)))
            if abs(clk_edges[i] - want) > 0.5 * TCLK:
                raise SystemDataError(f"no comparator clock edge near {want * 1e6:.4f} us "
                                      f"(window {k} of the cycle at {s * 1e6:.4f} us)")
            row.append(clk_edges[i])
        out.append(row)
    return np.array(out)


def residues(data, when):
    """RES just before each decision instant (0.5 ns before the clock edge) less ref_hold as az left
    it (3.5 clocks before the edge: after az falls at j = 3, before the threshold lines move at
    j = 4): the residue without the threshold step the controller applies to that decision."""
    t = data["time"]
    return at(t, data["res"], when - 0.5e-9) - at(t, data["ref_hold"], when - 3.5 * TCLK)


def lsb_fit(r_rows, code_rows, span=15):
    """The chain's LSB at RES from residues at nearby codes: R[n][k] = a[k] - L code[n][k], one L for
    all windows, fitted over the rows whose code lies within span of each window's last code."""
    r_rows, code_rows = np.asarray(r_rows, float), np.asarray(code_rows, float)
    x, y = [], []
    for k in range(r_rows.shape[1]):
        sel = np.abs(code_rows[:, k] - code_rows[-1, k]) <= span
        if np.unique(code_rows[sel, k]).size < 2:
            continue
        x.append(code_rows[sel, k] - np.mean(code_rows[sel, k]))
        y.append(r_rows[sel, k] - np.mean(r_rows[sel, k]))
    if not x:
        raise SystemDataError("no window tried two codes near its final one: no LSB at RES")
    x, y = np.concatenate(x), np.concatenate(y)
    lsb = -float(np.dot(x, y) / np.dot(x, x))
    if lsb <= 0:
        raise SystemDataError(f"the residue does not fall as the code rises (LSB {lsb * 1e3:.2f} mV)")
    return lsb


def dac_code(data, when, half):
    """The code on the DAC lines at 'when': 64 x (thermometer lines high) + the binary lines.
    A thermometer that is not a run of ones from t0 is not a code and raises."""
    t = data["time"]
    therm = [at(t, data[f"t{i}"], when) > half for i in range(15)]
    n = sum(therm)
    if therm != [True] * n + [False] * (15 - n):
        raise SystemDataError(f"DAC lines at {when * 1e6:.4f} us are not a thermometer code")
    return 64 * n + sum((1 << i) for i in range(6) if at(t, data[f"b{i}"], when) > half)


def rms(x):
    return float(np.sqrt(np.mean(np.square(x))))


def suppression_db(ref, resid, gain=1.0):
    """20 log10(gain x rms ref / rms resid): the residue referred back through the chain gain that
    the pilot measured (gain 1 = the linear run's); infinite only if the residue is exactly zero."""
    r_ref, r_res = rms(ref), rms(resid)
    if r_ref <= 0:
        raise SystemDataError("the reference clutter charge is zero: linear run shows nothing")
    if not gain > 0:
        raise SystemDataError(f"chain gain {gain}: the residue cannot be referred back")
    if r_res == 0:
        return math.inf
    return 20 * math.log10(gain * r_ref / r_res)


def pilot_gain(r_n, r_next, ref, sign_n, eps=EPS):
    """Gain of the pilot in cycle n against its expected eps x C, from two cycles of opposite sign."""
    den = 2 * eps * sign_n * float(np.sum(np.square(ref)))
    if den == 0:
        raise SystemDataError("pilot gain: zero reference or sign")
    return float(np.sum((np.asarray(r_n) - np.asarray(r_next)) * ref)) / den


def wake_time(release, ends, passed):
    """Time from release to the end of the first cycle after which no cycle fails (None if none)."""
    if len(ends) != len(passed):
        raise SystemDataError("wake: one pass flag per cycle end is needed")
    first = None
    for i in range(len(passed)):
        if all(passed[i:]):
            first = i
            break
    if first is None:
        return None
    return ends[first] - release


def figures(data):
    t = data["time"]
    vdd = float(np.median(data["vdd"]))
    half = vdd / 2
    starts = rising_edges(t, data["trig"], half)
    if starts.size < max(CYC_MEAS) + 1:
        raise SystemDataError(f"only {starts.size} T/R cycles started; the schedule needs "
                              f"{max(CYC_MEAS) + 1} or more")
    clk_edges = rising_edges(t, data["comp_clk"], half)
    pdr_rise = rising_edges(t, data["pd_req"], half)
    pdr_fall = falling_edges(t, data["pd_req"], half)
    if pdr_rise.size != 1 or pdr_fall.size != 1:
        raise SystemDataError("pd_req must rise and fall exactly once")
    release = float(pdr_fall[0])

    # cycles before the PD (numbered from 1) and after the wake
    pre = starts[starts < pdr_rise[0]]
    post = starts[starts > release]
    # a cycle counts only if its tail ended before the PD began
    pre_full = np.array([s for s in pre if s + (N_TR + 8) * TCLK < pdr_rise[0]])
    if pre_full.size < max(CYC_MEAS):
        raise SystemDataError(f"{pre_full.size} whole cycles before PD, {max(CYC_MEAS)} needed")
    win_pre = cycle_windows(pre_full, clk_edges)
    r_pre = np.array([residues(data, w) for w in win_pre])

    r_lin, r_zero = r_pre[CYC_LINEAR - 1], r_pre[CYC_ZERO - 1]
    ref = 100.0 * (r_lin - r_zero)
    m1, m2 = (r_pre[c - 1] for c in CYC_MEAS)
    resid = 0.5 * (m1 + m2)

    def sign(cyc_windows):
        s = at(t, data["pilot_sign"], cyc_windows[0]) > half
        on = at(t, data["locked"], cyc_windows[0]) > half
        if not on:
            return 0.0
        return 1.0 if s else -1.0

    s1 = sign(win_pre[CYC_MEAS[0] - 1])
    if s1 == 0.0:
        raise SystemDataError("the controller is not locked in the measured cycles")
    g_meas = pilot_gain(m1, m2, ref, s1)
    supp = suppression_db(ref, resid, g_meas) if g_meas > 0 else -math.inf

    # PD: the held nodes at the end of PD, against their rails
    sel = (t >= release - 200e-9) & (t <= release - 50e-9)
    if not np.any(sel):
        raise SystemDataError("no samples at the end of PD")
    pd_hold = max(float(np.max(np.abs(data[col][sel] - rail * vdd))) for col, rail in PD_NODES)

    # wake: every cycle after the release whose tail fits in the record; each is judged with the
    # pilot gain from its next cycle (the last one from its previous)
    t_end = t[-1]
    post_full = np.array([s for s in post if s + (N_TR + 8) * TCLK < t_end])
    if post_full.size < 2:
        raise SystemDataError(f"{post_full.size} whole cycles after the wake, 2 or more needed")
    win_post = cycle_windows(post_full, clk_edges)
    if win_post[-1][7] < release + WAKE_SPAN:
        raise SystemDataError(f"the cycles after the wake end {(win_post[-1][7] - release) * 1e6:.2f} "
                              f"us after the release; {WAKE_SPAN * 1e6:.0f} us must be judged")
    r_post = np.array([residues(data, w) for w in win_post])
    ends, passed, wake_rows = [], [], []
    for n in range(len(post_full)):
        partner = n + 1 if n + 1 < len(post_full) else n - 1
        s_n = sign(win_post[n])
        g = pilot_gain(r_post[n], r_post[partner], ref, s_n) if s_n else 0.0
        s_db = suppression_db(ref, r_post[n], g) if g > 0 else -math.inf
        ok = s_db >= LIMIT_DB and PILOT_BAND[0] <= g <= PILOT_BAND[1]
        wake_rows.append((n + 1, s_db, g, ok))
        ends.append(win_post[n][7])
        passed.append(ok)
    wake = wake_time(release, ends, passed)
    if pd_hold * 1e3 > PD_SETTLED_MV:
        wake = None

    # power over the two measured cycles, PD current over the last microsecond of PD
    a, b = pre_full[CYC_MEAS[0] - 1], pre_full[CYC_MEAS[1] - 1] + N_TR * TCLK
    sel = (t >= a) & (t <= b)
    i_act = -np.trapezoid(data["idd"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    sel = (t >= release - 1e-6) & (t <= release)
    i_pd = -np.trapezoid(data["idd"][sel], t[sel]) / (t[sel][-1] - t[sel][0])

    # peak excursions during the search
    a, b = pre_full[min(CYC_ACQ) - 1], pre_full[max(CYC_ACQ) - 1] + (N_TR + 8) * TCLK
    sel = (t >= a) & (t <= b)
    lna_pk = float(np.max(np.abs(data["vlna"][sel] - data["vref_lna"][sel])))
    buf_pk = float(np.max(np.abs(data["vbuf"][sel] - data["vref_buf"][sel])))

    # VIN amplitude over the first measured cycle
    a, b = pre_full[CYC_MEAS[0] - 1], pre_full[CYC_MEAS[0] - 1] + N_TR * TCLK
    sel = (t >= a) & (t <= b)
    vin_pk = 0.5 * float(np.max(data["vin"][sel]) - np.min(data["vin"][sel]))

    # final codes: the DAC lines at the middle of each window of the first measured cycle
    codes = {k: dac_code(data, pre_full[CYC_MEAS[0] - 1] + (GATE + 8 * k + 5.5) * TCLK, half)
             for k in range(8)}
    # the chain's LSB at RES from the last search trials and the measured cycles; the residue's mean
    fit_cycles = range(max(CYC_ACQ) - 3, max(CYC_MEAS) + 1)
    code_rows = [[dac_code(data, pre_full[c - 1] + (GATE + 8 * k + 5.5) * TCLK, half) for k in range(8)]
                 for c in fit_cycles]
    lsb_res = lsb_fit([r_pre[c - 1] for c in fit_cycles], code_rows)

    return {
        "suppression_db": supp,
        "wake_us": None if wake is None else wake * 1e6,
        "power_mw": vdd * i_act * 1e3,
        "pd_current_ua": i_pd * 1e6,
        "pilot_gain": g_meas,
        "lna_peak_v": lna_pk,
        "buf_peak_v": buf_pk,
        "vin_pk_mv": vin_pk * 1e3,
        "ref_rms_mv": rms(ref) * 1e3,
        "resid_rms_mv": rms(resid) * 1e3,
        "lsb_res_mv": lsb_res * 1e3,
        "residue_mean_lsb": float(np.mean(resid)) / lsb_res,
        "codes": codes,
        "wake_rows": wake_rows,
        "pd_hold_mv": pd_hold * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        f = figures(load(os.path.join(folder, "system.dat")))
    except SystemDataError as exc:
        print(f"system: error: {exc}", file=sys.stderr)
        return 1
    for k in sorted(f["codes"]):
        print(f"* code of sample {k}: {f['codes'][k]}")
    for n, s_db, g, ok in f["wake_rows"]:
        print(f"* wake cycle {n}: suppression {s_db:.1f} dB, pilot gain {g:.3f}, "
              f"{'pass' if ok else 'fail'}")
    if not PILOT_BAND[0] <= f["pilot_gain"] <= PILOT_BAND[1]:
        print(f"system: error: pilot gain {f['pilot_gain']:.3f} outside {PILOT_BAND}: the chain "
              "is not live and linear in the measured cycles, so its suppression means nothing",
              file=sys.stderr)
        return 1
    print(f"suppression_db = {f['suppression_db']:.3f}")
    if f["pd_hold_mv"] > PD_SETTLED_MV:
        print(f"* wake_us: a held node is {f['pd_hold_mv']:.1f} mV from its rail at the end of PD "
              "(PD too short to discharge it; no figure)")
    elif f["wake_us"] is None:
        print("* wake_us: no measured cycle after the release passes (no figure)")
    else:
        print(f"wake_us = {f['wake_us']:.3f}")
    for name in ("power_mw", "pd_current_ua", "pd_hold_mv", "pilot_gain", "lna_peak_v",
                 "buf_peak_v", "vin_pk_mv", "ref_rms_mv", "resid_rms_mv", "lsb_res_mv",
                 "residue_mean_lsb"):
        print(f"{name} = {f[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
