"""Model records too long for CI (records/records.toml, `make records-sweep`): at one corner, the
model bench's block runs (sirdop/model.py), then noiseless acquisitions through the model:

  phase      the clutter's phase 0..350 deg in 10 deg steps, 200 mVpk (review DR-1, DR-2)
  amplitude  20, 50, 100, 150 and 200 mVpk at the system deck's phase
  unlocked   a 1.013 MHz clutter restarted at every transmit (not locked to the gate), 200 mVpk

Each line of sweep.txt in the run folder: case, value, suppression in dB, the buffer's clip share
(windows whose ramp reached buf_clip), the codes. Printed: the worst of each set and the phase that
made it. Failures are printed as they are: nothing is dropped.
"""
import os
import sys

import numpy as np

from sirdop import chain as chain_mod
from sirdop import model as m

PHASES = list(range(0, 360, 10))
AMPLITUDES = [0.02, 0.05, 0.10, 0.15, 0.20]


def acquire(vvp, cwd, params, gains, tag, extra):
    wins, ctrl = m.run_model(vvp, cwd, tag, params, m.N_WAIT + m.SEARCH_CYCLES + m.MEASURE_CYCLES + 2,
                             extra)
    n0 = m.first_locked(ctrl)
    sup, _ = m.suppression(wins, gains, range(n0, n0 + m.MEASURE_CYCLES))
    codes = [c for c in ctrl if c[0] == n0][0][4]
    return sup, codes


def main(argv=None):
    cwd = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not cwd:
        print("sweep: error: no run folder", file=sys.stderr)
        return 2
    try:
        D, cin_cfo = m.dac_levels(cwd)
        ch = m.chain_block(cwd)
        gains = m.chain_gains(ch, D)
        params = os.path.join(cwd, "rnm_params.txt")
        m.write_params(params, D, gains, ch["off_k"], 1e-3 * ch["step_search_mv"],
                       1e-3 * ch["step_track_mv"], m.comp_offset(cwd), 0.0, cin_cfo)
        vvp = m.build_tb(cwd)
        rows = []
        for deg in PHASES:
            rows.append(("phase", deg, *acquire(vvp, cwd, params, gains, f"ph{deg}", [f"+clutter_deg={deg}"])))
        for a in AMPLITUDES:
            rows.append(("amplitude_mvpk", 1e3 * a,
                         *acquire(vvp, cwd, params, gains, f"amp{a}", [f"+clutter_vpk={a}"])))
        rows.append(("unlocked_hz", 1.013e6, *acquire(vvp, cwd, params, gains, "unlocked",
                                                      ["+clutter_hz=1.013e6", "+restart=1"])))
    except (m.ModelError, chain_mod.ChainDataError, OSError, ValueError) as exc:
        print(f"sweep: error: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(cwd, "sweep.txt"), "w") as fh:
        for case, value, sup, codes in rows:
            fh.write(f"{case} {value:g} {sup:.2f} " + " ".join(map(str, codes)) + "\n")
            print(f"* {case} {value:g}: {sup:.2f} dB, codes {codes}")
    for case in ("phase", "amplitude_mvpk", "unlocked_hz"):
        sel = [r for r in rows if r[0] == case]
        worst = min(sel, key=lambda r: r[2])
        print(f"{case}_worst_db = {worst[2]:.3f}")
        print(f"{case}_worst_at = {worst[1]:g}")
        print(f"{case}_below_40 = {sum(1 for r in sel if r[2] < 40)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
