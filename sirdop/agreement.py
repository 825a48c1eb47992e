"""The agreement bench: the model's clutter suppression against the transistors' at one corner.

Command bench (signoff/sirdop.toml, [[bench]] agreement); review DR-5: a suppression set by
fractions of an LSB cannot be compared on one gate, so 32 window charges are pooled, the model's
noise is off (ngspice transients are noiseless), and the transistors run at the codes the model
acquired. In $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (this corner):

 1. block runs as the model bench's (sirdop/model.py): the DAC table, the chain (gain, offsets,
    threshold steps), the comparator's offset;
 2. calibration of the clutter path: the model acquires at the system deck's phase (0 deg); the
    controller (RTL, the product's N_WAIT) is recorded acquiring those codes under a scripted
    comparator and the AFE replays, after the four blanked cycles and the chain's sequence, two
    locked cycles with that clutter (benches/chain.sp, EMF on). The clutter
    charge scale kc and the window's time offset tau are fitted to those 16 residues
    (the odd windows, centred on VIN's extremes, set tau; the even ones, on zero crossings, kc);
 3. comparison: the calibrated model acquires at PHASES with a slow envelope (ENV_DEPTH, period one
    T/R cycle, so that all 8 windows differ); the recorded lines of two locked cycles per phase are
    replayed on transistors and, from the same file, into the model (model/tb_replay.sv) with the
    same EMF (one segment per phase, 40 ns ramps in the reset part between them);
 4. both sides' residues r (RES - ref_hold before the threshold step) over the 4 x 2 x 8 = 64
    decisions (32 window charges, each twice) give the suppression 20 log10(rms qc / rms r/G):
    error_db = |S_transistors - S_model|.
Also printed: the two suppressions, kc, tau_ns, the rms of the residues' difference in LSB, and
review DR-5's sensitivity: the model alone, acquiring its own codes at the four phases with kc
moved by +-0.3 %, against the same at kc (pooled over the 32 windows); at the transistors' codes the
same move is far larger (a 0.3 % scale is ~1 LSB on the largest windows), which is why kc and tau
are fitted before the codes are chosen.
"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np

from sirdop import chain as chain_mod
from sirdop import lines as lines_mod
from sirdop import model as m
from sirdop.lines import CLOCK_NS

PHASES = (20.0, 65.0, 110.0, 155.0)     # clutter phases of the comparison, deg
ENV_DEPTH = 0.6                         # envelope 0.4 .. 1.0 over each T/R cycle
CLUTTER_VPK = 0.2
RAMP_NS = 40.0
W_HZ = 2 * math.pi * 1e6
BVD_PHASE_DEG = 33.43                   # VIN lags the EMF at 1 MHz (Cvin 210 pF)
BVD_GAIN = 0.8347


def run_tb(vvp, cwd, args, tag):
    p = subprocess.run(["vvp", "-N", vvp, *args], cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0 or "tb_" not in p.stdout:
        raise m.ModelError(f"Icarus run {tag} failed: {p.stdout[-400:]} {p.stderr[-400:]}")


def acquire(vvp, cwd, params, tag, deg, env_depth=0.0, windows=False):
    """Closed-loop model acquisition (the product's N_WAIT): the 8 codes it locks on (and, with
    windows, its window log and the first locked cycle)."""
    extra = [f"+clutter_deg={deg}"]
    if env_depth:
        extra.append(f"+env_depth={env_depth}")
    wins, ctrl = m.run_model(vvp, cwd, tag, params, m.N_WAIT + m.SEARCH_CYCLES + 3, extra)
    n0 = m.first_locked(ctrl)
    codes = [c for c in ctrl if c[0] == n0][0][4]
    return (codes, wins, n0) if windows else codes


def pooled_model_db(vvp, cwd, params, gains, tag):
    """The model alone, acquiring at the four phases: suppression over the pooled 32 windows of
    each phase's first locked cycle (review DR-5's sensitivity run)."""
    qc, res = [], []
    for i, deg in enumerate(PHASES):
        _, wins, n0 = acquire(vvp, cwd, params, f"{tag}{i}", deg, ENV_DEPTH, windows=True)
        for k in range(8):
            _, q, _, r, _ = wins[(n0, k)]
            qc.append(q)
            res.append(r / gains[k])
    return 20 * math.log10(float(np.sqrt(np.mean(np.square(qc)))) / float(np.sqrt(np.mean(np.square(res)))))


def record(cwd, vvp, code_sets, tag, build):
    """The controller (the product's N_WAIT) acquiring each set in turn under the scripted
    comparator; build cuts the replay out of its recording (sirdop/lines.py); the d_source file and
    the starts of its cycles after the blanked ones, and the number of blanked cycles."""
    script = os.path.join(cwd, f"{tag}.codes")
    with open(script, "w") as fh:
        for s in code_sets:
            fh.write("codes " + " ".join(str(c) for c in s) + "\n")
    run_tb(vvp, cwd, [f"+script={script}", "+hold=3", f"+lines={tag}.dump",
                       f"+ctrl_log={tag}.ctrl", "+cycles=400"], tag)
    rows = lines_mod.read_dump(os.path.join(cwd, f"{tag}.dump"))
    log = lines_mod.read_ctrl_log(os.path.join(cwd, f"{tag}.ctrl"))
    acquired = lines_mod.acquired_sets(log)
    if [list(s) for s in code_sets] != acquired:
        raise m.ModelError(f"{tag}: the controller acquired {acquired}, not {code_sets}")
    seq = build(rows, log)
    path = os.path.join(cwd, f"{tag}.lines")
    lines_mod.write_dsource(seq, path)
    n_blank = lines_mod.first_search(log)
    starts = [t for t, v in seq if lines_mod.bit(v, "tx_trig")]
    if len(starts) < n_blank + 1:
        raise m.ModelError(f"{tag}: {len(starts)} cycles in the replay, "
                           f"fewer than its {n_blank} blanked ones")
    return path, seq, starts[n_blank:], n_blank


def tran_end(seq):
    return (seq[-1][0] + CLOCK_NS) * 1e-9


def ngspice_replay(cwd, tag, lines_path, seq, emf_lines, n_blank):
    body = m.deck_body(os.path.join(m.root(), "benches/chain.sp"),
                       {f"{m.root()}/build/lines/chain.lines": lines_path,
                        "Vemf emf 0 0": emf_lines,
                        "tran 0.5n 29.9u 0 10n uic": f"tran 0.5n {tran_end(seq) * 1e6:.4f}u 0 10n uic",
                        "wrdata chain.dat": f"wrdata {tag}.dat"})
    m.run_deck(tag, body, cwd)
    return chain_mod.replay_readings(os.path.join(cwd, f"{tag}.dat"), lines_path, n_blank,
                                     m.ModelError, tag)


def vin(t, tref, deg, tau=0.0):
    return CLUTTER_VPK * np.sin(W_HZ * (t + tau - tref) + math.radians(deg))


def fit_clutter(readings, gains, offs, D, tref, r_max=0.35):
    """kc and tau (s) that make off + G (kc qc(tau) - (D[c] - D[512])) meet the residues; windows
    whose residue reaches r_max (the chain's linear swing) are left out. tau is searched over
    -30..+5 ns in 0.01 ns steps, kc by least squares at each."""
    use = [r for r in readings if abs(r["r"]) < r_max]
    if len(use) < 8:
        raise ValueError(f"only {len(use)} of {len(readings)} calibration windows inside the chain's swing")
    k = np.array([r["k"] for r in use])
    y = np.array([(r["r"] - offs[r["k"]]) / gains[r["k"]] + D[r["code"]] - D[512] for r in use])
    ts = np.array([r["t_start"] for r in use])
    te = np.array([r["t_end"] for r in use])
    taus = np.arange(-30e-9, 5e-9, 0.01e-9)
    x = vin(te[None, :], tref, 0.0, taus[:, None]) - vin(ts[None, :], tref, 0.0, taus[:, None])
    kc = np.sum(x * y, axis=1) / np.sum(x * x, axis=1)
    err = np.sum((y[None, :] - kc[:, None] * x) ** 2, axis=1)
    i = int(np.argmin(err))
    if i in (0, len(taus) - 1):
        raise ValueError(f"the clutter's delay fit ends on its search limit ({taus[i] * 1e9:.2f} ns)")
    return float(kc[i]), float(taus[i]), float(np.sqrt(err[i] / len(use)))


def emf_deck(tref, segments, env_depth):
    """B-source EMF of the comparison: one PWL envelope per segment (t_on, t_off, deg)."""
    out = []
    terms = []
    for i, (on, off, deg) in enumerate(segments):
        pts = [(0.0, 0.0)] if on > 0 else []
        if on > 0:
            pts += [(on, 0.0), (on + RAMP_NS * 1e-9, 1.0)]
        else:
            pts += [(0.0, 1.0)]
        pts += [(off - RAMP_NS * 1e-9, 1.0), (off, 0.0)]
        out.append(f"Vseg{i} seg{i} 0 pwl(" + " ".join(f"{a:.6e} {b}" for a, b in pts) + ")")
        terms.append(f"v(seg{i})*sin(2*pi*1e6*(time - {tref:.9e}) + {math.radians(BVD_PHASE_DEG + deg):.9f})")
    env = f"(1 - {env_depth}*(1 + cos(2*pi*(time - {tref:.9e})/3e-6))/2)"
    out.append(f"Bemf emf 0 V = {CLUTTER_VPK / BVD_GAIN:.9e}*{env}*(" + " + ".join(terms) + ")")
    return "\n".join(out)


def main(argv=None):
    cwd = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not cwd:
        print("agreement: error: no run folder ($SIGNOFF_DIR)", file=sys.stderr)
        return 2
    os.makedirs(cwd, exist_ok=True)
    try:
        # the DAC table, the comparator and the noise deck (its .ac run: the chain's delay), side by side
        (D, cin_cfo), cmp_off, _ = m.concurrently(
            lambda: m.dac_levels(cwd), lambda: m.comp_offset(cwd), lambda: m.window_noise(cwd))
        vvp = m.build_tb(cwd)
        params = os.path.join(cwd, "rnm_params.txt")
        # 1. run 1: the chain's sequence (as benches/chain.sp) and three cycles of the system deck's
        # clutter at the codes a first model acquires (this DAC table; the plan's gain, no offsets,
        # the model's default kc and the delay of the noise deck's .ac run at 1 MHz as tau)
        tau0 = -m.lna_delay_ns(cwd)
        nominal = os.path.join(cwd, "nominal_params.txt")
        m.write_params(nominal, D, [42.0] * 8, [0.0] * 8, 0.0113, 0.0178, cmp_off, 0.0, cin_cfo, tau0)
        codes0 = acquire(vvp, cwd, nominal, "cal_acq", 0.0)
        sets = [[512] * 8, [512 + chain_mod.DELTA] * 8, [512 - chain_mod.DELTA] * 8, codes0]
        run1, seq1, starts1, nb1 = record(cwd, vvp, sets, "run1",
                                     lambda rows, log: lines_mod.chain_sequence(rows, log, extra=3))
        tref = (starts1[0] + 37.5 * CLOCK_NS) * 1e-9
        t_on = (starts1[4] + 8 * CLOCK_NS) * 1e-9            # reset part of the first clutter cycle
        emf1 = emf_deck(tref, [(t_on, tran_end(seq1) + 1e-6, 0.0)], 0.0)
        tr1 = ngspice_replay(cwd, "run1_tr", run1, seq1, emf1, nb1)
        ch = chain_mod.figures([r for r in tr1 if r["cycle"] <= 3])
        gains = m.chain_gains(ch, D)
        offs = ch["off_k"]
        m.write_params(params, D, gains, offs, 1e-3 * ch["step_search_mv"],
                       1e-3 * ch["step_track_mv"], cmp_off, 0.0, cin_cfo)
        cal = [r for r in tr1 if r["cycle"] in (5, 6)]        # after a settling cycle
        if len(cal) != 16:
            raise m.ModelError(f"calibration: {len(cal)} decisions, 16 expected")
        kc, tau, fit_rms = fit_clutter(cal, gains, offs, D, tref)
        with open(params, "a") as fh:
            fh.write(f"kc {kc:.9e}\ntau_ns {tau * 1e9:.6f}\n")
        # 2. run 2: the calibrated model's codes at four phases, each held two cycles (the first
        # settles the transducer after the phase switch; the second is compared)
        sets = [acquire(vvp, cwd, params, f"acq{i}", deg, ENV_DEPTH) for i, deg in enumerate(PHASES)]
        run2, seq2, starts, n_blank = record(cwd, vvp, sets, "run2",
                                    lambda rows, log: lines_mod.sets_sequence(rows, log, per_set=2)[0])
        tref = (starts[0] + 37.5 * CLOCK_NS) * 1e-9
        segs = []
        for i, deg in enumerate(PHASES):
            on = 0.0 if i == 0 else (starts[2 * i] + 8 * CLOCK_NS) * 1e-9
            off = (starts[2 * i + 2] + 8 * CLOCK_NS) * 1e-9 + RAMP_NS * 1e-9 \
                if 2 * i + 2 < len(starts) else tran_end(seq2) + 1e-6
            segs.append((on, off, deg))
        compared = {2 * i + 1 for i in range(len(PHASES))}
        tr = [r for r in ngspice_replay(cwd, "run2_tr", run2, seq2, emf_deck(tref, segs, ENV_DEPTH),
                                        n_blank) if r["cycle"] in compared]
        sched = os.path.join(cwd, "cmp.sched")
        with open(sched, "w") as fh:
            for on, off, deg in segs:
                fh.write(f"seg {on * 1e9:.4f} {off * 1e9:.4f} {RAMP_NS} {deg}\n")
        r_model = {}
        for tag, scale in (("cmp_model", 1.0), ("cmp_hi", 1.003), ("cmp_lo", 0.997)):
            p2 = os.path.join(cwd, f"{tag}.params")
            with open(params) as src, open(p2, "w") as dst:
                dst.write(src.read() + f"kc {kc * scale:.9e}\n")
            vvr = os.path.join(cwd, "tb_replay.vvp")
            if not os.path.isfile(vvr):
                p = subprocess.run(["iverilog", "-g2012", "-s", "tb_replay", "-o", vvr,
                                    f"{m.root()}/model/tb_replay.sv", f"{m.root()}/model/sirdop_rnm.sv"],
                                   capture_output=True, text=True)
                if p.returncode != 0:
                    raise m.ModelError(f"iverilog tb_replay: {p.stderr[-600:]}")
            run_tb(vvr, cwd, [f"+replay={run2}", f"+rnm_params={p2}", f"+rnm_log={tag}.win",
                              f"+tref_ns={tref * 1e9:.4f}", f"+env_depth={ENV_DEPTH}",
                              f"+clutter_vpk={CLUTTER_VPK}", f"+sched={sched}"], tag)
            r_model[tag] = m.read_windows(os.path.join(cwd, f"{tag}.win"))
        rows = []
        for r in tr:
            key = (r["cycle"] + n_blank, r["k"])         # the model's log counts the blanked cycles
            if key not in r_model["cmp_model"]:
                raise m.ModelError(f"the model has no window {key}")
            wm = r_model["cmp_model"][key]
            if wm[0] != r["code"]:
                raise m.ModelError(f"window {key}: code {wm[0]} in the model, {r['code']} replayed")
            g = gains[r["k"]]
            rows.append((wm[1], r["r"] / g, wm[3] / g, r_model["cmp_hi"][key][3] / g,
                         r_model["cmp_lo"][key][3] / g))
        rows = np.array(rows)
        # DR-5: the model alone at kc and kc +- 0.3 %, each acquiring its own codes
        pooled = {}
        for tag, scale in (("dr5_mid", 1.0), ("dr5_hi", 1.003), ("dr5_lo", 0.997)):
            p3 = os.path.join(cwd, f"{tag}.params")
            with open(params) as src, open(p3, "w") as dst:
                dst.write(src.read() + f"kc {kc * scale:.9e}\n")
            pooled[tag] = pooled_model_db(vvp, cwd, p3, gains, tag)
        if len(rows) < 32:
            raise m.ModelError(f"only {len(rows)} decisions pooled")
        rms = lambda v: float(np.sqrt(np.mean(v ** 2)))
        s_tr = 20 * math.log10(rms(rows[:, 0]) / rms(rows[:, 1]))
        s_m = 20 * math.log10(rms(rows[:, 0]) / rms(rows[:, 2]))
        s_hi = 20 * math.log10(rms(rows[:, 0]) / rms(rows[:, 3]))
        s_lo = 20 * math.log10(rms(rows[:, 0]) / rms(rows[:, 4]))
        lsb = (D[1023] - D[0]) / 1023
    except (m.ModelError, chain_mod.ChainDataError, lines_mod.LinesError, OSError, ValueError) as exc:
        print(f"agreement: error: {exc}", file=sys.stderr)
        return 1
    print(f"agreement: calibration kc {kc:.5f}, tau {tau * 1e9:.2f} ns, fit rms {fit_rms / lsb:.3f} LSB")
    print(f"agreement: codes per phase {sets}")
    print(f"agreement: {len(rows)} decisions pooled; at the transistors' codes the model with kc +0.3 % "
          f"reads {s_hi:.2f} dB, -0.3 % {s_lo:.2f} dB")
    print(f"agreement: the model alone acquiring at the four phases: {pooled['dr5_mid']:.2f} dB; kc +0.3 % "
          f"{pooled['dr5_hi']:.2f} dB, -0.3 % {pooled['dr5_lo']:.2f} dB")
    print(f"suppression_tr_db = {s_tr:.3f}")
    print(f"suppression_model_db = {s_m:.3f}")
    print(f"rms_diff_lsb = {rms(rows[:, 1] - rows[:, 2]) / lsb:.4f}")
    print(f"scale_sensitivity_db = {max(abs(pooled['dr5_hi'] - pooled['dr5_mid']), abs(pooled['dr5_lo'] - pooled['dr5_mid'])):.3f}")
    print(f"error_db = {abs(s_tr - s_m):.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
