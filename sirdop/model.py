"""The model bench: block runs at the run's corner and mismatch sample, then the real-number model.

Command bench (signoff/sirdop.toml, [[bench]] model). In $SIGNOFF_DIR it writes and runs, each
with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (this corner's models and this sample's cells):

  dac     benches/dac.sp: the 1024 DAC currents into the buffer's virtual ground, Cfi, Cfo, Cin
          -> the level table D[c] = (Cfo/Cfi) x I(c) x W / Cin, in V at VIN ("V_eq")
  chain   benches/chain.sp: the AFE on the controller's replayed lines (sirdop/chain.py)
          -> per window the gain G[k] = 16 LSB of RES / (D[520] - D[504]) and the offset off[k]
             (the residue at code 512); the threshold steps of thr_s and thr_t
  comp    benches/comp_offset.sp: the comparator's input offset
  noise   benches/noise.sp (sirdop/noise.py): the per-window noise at VIN, the sampled estimate,
          and from its .ac run the chain's delay of the clutter at 1 MHz (the model's tau)

It writes rnm_params.txt and runs model/tb_rnm.sv (the controller RTL around model/sirdop_rnm.sv)
in Icarus twice:
  1. noiseless, the system deck's clutter and phase: acquisition, then MEASURE_CYCLES locked
     cycles -> suppression_db = 20 log10(rms qc / rms r/G) over those windows (r: what the
     comparator sees, RES - ref_hold, as the system deck's R[k]; qc: the clutter charge at VIN)
  2. noise on, a 1 MHz echo ECHO_DB under the clutter whose phase steps ECHO_STEP_DEG each T/R
     cycle: the first whole ensemble after lock -> doppler_snr_db of one gate sample (sirdop/doppler.py)
Prints suppression_db, doppler_snr_db, residue_mean_lsb (the quantiser's centre: the mean of r/G
over the 96 windows of acquisitions at 12 clutter phases, in the chain's LSB), residue_mean_system_lsb
(the same at the system deck's phase alone), and the block figures it used. Every figure: model.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sirdop import chain as chain_mod
from sirdop import doppler
from sirdop import noise as noise_mod
from sirdop.dnl import read_levels
from sirdop.lines import CLOCK_NS, LinesError, first_search, read_ctrl_log

W = 5 * CLOCK_NS * 1e-9
MEASURE_CYCLES = 2
ECHO_DB = -57.0
ECHO_STEP_DEG = 360.0 * 13 / 64        # the echo on bin 13 of the 64-cycle slow-time spectrum
N_WAIT, N_ENS = 4, 64                  # the product's values
SEARCH_CYCLES = 10
CENTRE_PHASES = [7.5 + 15.0 * i for i in range(12)]   # 7.5 .. 172.5 deg: 96 windows


class ModelError(RuntimeError):
    """A block run or the model failed, or its output is not what was expected."""


def root():
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def deck_body(path, subs=None):
    """A bench deck without its title line, $ROOT and the given strings replaced."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", root())
    for a, b in (subs or {}).items():
        if a not in body:
            raise ModelError(f"{path}: '{a}' not found to replace")
        body = body.replace(a, b)
    return body


def run_deck(name, body, cwd):
    """Write NAME.sp with this run's header and netlist, run ngspice in batch, return its log."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    deck = os.path.join(cwd, f"{name}.sp")
    body = body.replace(".include top/", f".include {root()}/top/")
    with open(deck, "w") as fh:
        fh.write(f"* {name}: block run of the model bench\n.include {header}\n.include {netlist}\n{body}\n")
    log = os.path.join(cwd, f"{name}.log")
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if rc != 0 or re.search(r"^(Error|ERROR|Fatal)", text, re.M):
        tail = "\n".join(text.splitlines()[-15:])
        raise ModelError(f"block run {name} failed (exit {rc}):\n{tail}")
    return text


def figure(text, name, run):
    m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise ModelError(f"block run {run}: no '{name} =' line")
    return float(m.group(1))


def concurrently(*calls):
    """Run the calls (block runs: one ngspice process each) side by side; their results in the
    calls' order. Every call ends before the first failure, if any, is raised."""
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(c) for c in calls]
        errors = [f.exception() for f in futures]
    for e in errors:
        if e is not None:
            raise e
    return [f.result() for f in futures]


def dac_levels(cwd):
    text = run_deck("dac", deck_body(os.path.join(root(), "benches/dac.sp")), cwd)
    m = re.search(r"dac: Cfi ([-+0-9.eE]+) F, Cfo ([-+0-9.eE]+) F, Cin ([-+0-9.eE]+) F", text)
    if not m:
        raise ModelError("block run dac: no capacitance line")
    cfi, cfo, cin = (float(x) for x in m.groups())
    current = read_levels(os.path.join(cwd, "dac_levels.txt"))
    return (cfo / cfi) * np.asarray(current) * W / cin, cin / cfo


def chain_block(cwd):
    """The chain block run on the controller's recorded lines (build/lines, copied into the run
    folder), with the blanked cycles its replay starts with read from the recording's log."""
    lines = os.path.join(cwd, "chain.lines")
    shutil.copyfile(os.path.join(root(), "build", "lines", "chain.lines"), lines)
    n_blank = first_search(read_ctrl(os.path.join(root(), "build", "lines", "chain.ctrl")))
    run_deck("chain", deck_body(os.path.join(root(), "benches/chain.sp"),
                                {f"{root()}/build/lines/chain.lines": lines}), cwd)
    return chain_mod.figures(chain_mod.replay_readings(os.path.join(cwd, "chain.dat"), lines, n_blank,
                                                       ModelError, "chain"))


def chain_gains(ch, D):
    """G[k]: RES volts per volt at VIN, from the chain's LSB at RES per window (sirdop/chain.py) and
    the DAC table's step between the chain's two code sets."""
    dD = D[512 + chain_mod.DELTA] - D[512 - chain_mod.DELTA]
    if dD <= 0:
        raise ModelError("the DAC table does not rise over the chain's code sets")
    return ch["lsb_k"] * 2 * chain_mod.DELTA / dD


def comp_offset(cwd):
    text = run_deck("comp", deck_body(os.path.join(root(), "benches/comp_offset.sp")), cwd)
    return 1e-3 * figure(text, "offset_mv", "comp")


def window_noise(cwd):
    run_deck("noise", deck_body(os.path.join(root(), "benches/noise.sp")), cwd)
    r = noise_mod.figures(*[noise_mod.read_raw(os.path.join(cwd, f)) for f in
                            ("noise_inband.raw", "ac_inband.raw", "noise_wide.raw", "ac_wide.raw")],
                          float(os.environ.get("SIGNOFF_TEMP", "27")))
    return 1e-6 * r["window_noise_uv"]


def lna_delay_ns(cwd, f_hz=1e6):
    """The chain's delay of the clutter at f_hz, from the noise deck's .ac run (ac_inband.raw: the
    LNA output over VIN, an inverting integrator of gain Cin/Cri, so its phase is 180 deg less the
    closed loop's lag): the model's tau is minus this (the boxcar's input adds ~1 ns more, which the
    agreement bench's fit finds)."""
    r = noise_mod.read_raw(os.path.join(cwd, "ac_inband.raw"))
    names = list(r)
    f, h = np.real(r[names[0]]), r.get("h")
    if h is None:
        raise ModelError("ac_inband.raw holds no transfer h")
    i = int(np.argmin(np.abs(f - f_hz)))
    if abs(f[i] - f_hz) > 0.05 * f_hz:
        raise ModelError(f"no .ac point near {f_hz:g} Hz")
    lag = 180.0 - float(np.degrees(np.angle(h[i]))) % 360.0
    if not 0.0 < lag < 45.0:
        raise ModelError(f"the LNA's transfer at {f_hz:g} Hz lags {lag:.1f} deg: not an integrator's")
    return lag / 360.0 / f_hz * 1e9


def write_params(path, D, gains, offs, step_s, step_t, cmp_off, noise_eq, cin_cfo, tau_ns=None):
    with open(path, "w") as fh:
        fh.write("# Sirdop real-number model parameters (written by sirdop/model.py from block runs)\n")
        for key, value in (("step_s", step_s), ("step_t", step_t), ("cmp_off", cmp_off),
                           ("noise_eq", noise_eq), ("cin_cfo", cin_cfo)):
            fh.write(f"{key} {value:.9e}\n")
        if tau_ns is not None:
            fh.write(f"tau_ns {tau_ns:.6f}\n")
        for k in range(8):
            fh.write(f"gain {k} {gains[k]:.9e}\noff {k} {offs[k]:.9e}\n")
        for c in range(1024):
            fh.write(f"D {c} {D[c]:.9e}\n")


def build_tb(cwd, n_wait=N_WAIT, n_ens=N_ENS):
    vvp = os.path.join(cwd, f"tb_rnm_w{n_wait}_e{n_ens}.vvp")
    r = root()
    cmd = ["iverilog", "-g2012", "-P", f"tb_rnm.N_WAIT={n_wait}", "-P", f"tb_rnm.N_ENS={n_ens}",
           "-s", "tb_rnm", "-o", vvp, f"{r}/model/tb_rnm.sv", f"{r}/model/sirdop_rnm.sv",
           f"{r}/rtl/sirdop_ctrl.sv"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise ModelError(f"iverilog failed: {p.stderr[-800:]}")
    return vvp


def run_model(vvp, cwd, tag, params, cycles, extra=()):
    args = ["vvp", "-N", vvp, f"+rnm_params={params}", f"+cycles={cycles}",
            f"+rnm_log={tag}.win", f"+ctrl_log={tag}.ctrl", *extra]
    p = subprocess.run(args, cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0 or "tb_rnm:" not in p.stdout:
        raise ModelError(f"model run {tag} failed: {p.stdout[-400:]} {p.stderr[-400:]}")
    return read_windows(os.path.join(cwd, f"{tag}.win")), read_ctrl(os.path.join(cwd, f"{tag}.ctrl"))


def read_windows(path):
    """{(cycle, k): (code, qc, qd, r, noise)} from the model's window log."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no window log")
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if line.startswith("#") or not line.strip():
                continue
            p = line.split()
            if len(p) != 8:
                raise ModelError(f"{path}:{n}: expected 8 fields")
            out[(int(p[1]), int(p[2]))] = (int(p[3]), float(p[4]), float(p[5]), float(p[6]), float(p[7]))
    if not out:
        raise ModelError(f"{path}: no windows")
    return out


def read_ctrl(path):
    try:
        return read_ctrl_log(path)
    except LinesError as exc:
        raise ModelError(str(exc)) from exc


def first_locked(ctrl):
    for c in ctrl:
        if c[2] == 1:
            return c[0]
    raise ModelError("the controller never locked")


def suppression(wins, gains, cycles):
    """20 log10(rms qc / rms r/G) over the windows of the given cycles, and the residue mean in
    units of the gain-referred r (V_eq)."""
    qc, res = [], []
    for n in cycles:
        for k in range(8):
            if (n, k) not in wins:
                raise ModelError(f"no window {k} in cycle {n}")
            code, q, qd, r, noise = wins[(n, k)]
            qc.append(q)
            res.append((r + noise) / gains[k])
    qc, res = np.array(qc), np.array(res)
    rr = float(np.sqrt(np.mean(res ** 2)))
    if rr == 0.0:
        raise ModelError("the residue is exactly zero")
    return 20 * np.log10(float(np.sqrt(np.mean(qc ** 2))) / rr), float(np.mean(res))


def main(argv=None):
    cwd = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not cwd:
        print("model: error: no run folder ($SIGNOFF_DIR)", file=sys.stderr)
        return 2
    os.makedirs(cwd, exist_ok=True)
    try:
        # the four block runs are independent: side by side
        (D, cin_cfo), ch, cmp_off, noise_eq = concurrently(
            lambda: dac_levels(cwd), lambda: chain_block(cwd), lambda: comp_offset(cwd),
            lambda: window_noise(cwd))
        gains = chain_gains(ch, D)
        offs = ch["off_k"]
        step_s, step_t = 1e-3 * ch["step_search_mv"], 1e-3 * ch["step_track_mv"]
        tau = -lna_delay_ns(cwd)
        params = os.path.join(cwd, "rnm_params.txt")
        write_params(params, D, gains, offs, step_s, step_t, cmp_off, noise_eq, cin_cfo, tau)
        vvp = build_tb(cwd)
        # 1. suppression, noiseless, the system deck's clutter and phase
        cyc = N_WAIT + SEARCH_CYCLES + MEASURE_CYCLES + 2
        wins, ctrl = run_model(vvp, cwd, "acq", params, cyc)
        n0 = first_locked(ctrl)
        sup, mean_sys = suppression(wins, gains, range(n0, n0 + MEASURE_CYCLES))
        lsb_veq = (D[1023] - D[0]) / 1023
        # the quantiser's centre: the residue's mean over CENTRE_PHASES clutter phases (one
        # phase gives only two independent window charges, and its mean is 0 or +-1/2 LSB as
        # they fall)
        res = []
        for deg in CENTRE_PHASES:
            w3, c3 = run_model(vvp, cwd, f"ctr{deg:g}", params, N_WAIT + SEARCH_CYCLES + 3,
                               [f"+clutter_deg={deg}"])
            n3 = first_locked(c3)
            res += [w3[(n3, k)][3] / gains[k] for k in range(8)]
        mean_veq = float(np.mean(res))
        # 2. Doppler: noise and echo on, the first whole ensemble after lock
        cyc2 = N_WAIT + SEARCH_CYCLES + N_ENS + 4
        wins2, ctrl2 = run_model(vvp, cwd, "doppler", params, cyc2,
                                 ["+noise=1", "+echo=1", f"+echo_db={ECHO_DB}",
                                  f"+echo_step_deg={ECHO_STEP_DEG}", "+seed=7"])
        ens = [c[0] for c in ctrl2 if c[3] == 1]
        n_e = ens[0] if ens else first_locked(ctrl2)
        seq = [(wins2[(n, 0)][3] + wins2[(n, 0)][4]) / gains[0] for n in range(n_e, n_e + N_ENS)
               if (n, 0) in wins2]
        if len(seq) != N_ENS:
            raise ModelError(f"the ensemble holds {len(seq)} of {N_ENS} cycles")
        snr, spec = doppler.snr_db(np.array(seq), round(ECHO_STEP_DEG / 360 * N_ENS))
        doppler.write_spectrum(os.path.join(cwd, "doppler_spectrum.csv"), spec, 1 / (96 * CLOCK_NS * 1e-9))
    except (ModelError, chain_mod.ChainDataError, noise_mod.NoiseDataError, LinesError, OSError,
            ValueError) as exc:
        print(f"model: error: {exc}", file=sys.stderr)
        return 1
    print("model: gains (V/V) " + " ".join(f"{g:.2f}" for g in gains))
    print(f"model: cmp_off {1e3 * cmp_off:.3f} mV, noise {1e6 * noise_eq:.1f} uV_eq per window, "
          f"LSB {1e3 * lsb_veq:.4f} mV_eq, tau {tau:.2f} ns")
    print(f"suppression_db = {sup:.3f}")
    print(f"doppler_snr_db = {snr:.3f}")
    print(f"residue_mean_lsb = {mean_veq / lsb_veq:.4f}")
    print(f"residue_mean_system_lsb = {mean_sys / lsb_veq:.4f}")
    print(f"step_search_lsb = {ch['step_search_lsb']:.4f}")
    print(f"step_track_lsb = {ch['step_track_lsb']:.4f}")
    print(f"lsb_res_mv = {ch['lsb_res_mv']:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
