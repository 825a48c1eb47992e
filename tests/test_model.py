"""sirdop/model.py and sirdop/agreement.py: the model's suppression, its window log, the clutter fit."""
import math

import numpy as np
import pytest

from sirdop import agreement, model


def windows(qc, r, gains, cycles=(3, 4)):
    return {(n, k): (512, qc[k], 0.0, r[k], 0.0) for n in cycles for k in range(8)}


def test_suppression_known_answer():
    qc = 0.1 * np.array([1, 0.5, -1, -0.5, 1, 0.5, -1, -0.5])
    g = [40.0] * 8
    r = 40.0 * 0.001 * np.array([1, -1, 1, -1, 1, -1, 1, -1])     # 1 mV_eq at VIN
    s, mean = model.suppression(windows(qc, r, g), g, (3, 4))
    # rms qc = 0.0791 V against 1 mV: 37.96 dB; half the gain doubles the residue: -6 dB
    assert s == pytest.approx(20 * math.log10(math.sqrt(0.00625) / 0.001), abs=1e-9)
    s2, _ = model.suppression(windows(qc, r, g), [20.0] * 8, (3, 4))
    assert s - s2 == pytest.approx(6.02, abs=0.01)
    assert mean == pytest.approx(0.0, abs=1e-12)


def test_suppression_missing_window_fails():
    qc, g = np.ones(8) * 0.1, [40.0] * 8
    w = windows(qc, np.ones(8), g)
    del w[(4, 7)]
    with pytest.raises(model.ModelError):
        model.suppression(w, g, (3, 4))
    with pytest.raises(model.ModelError):
        model.suppression(windows(qc, np.zeros(8), g), g, (3, 4))


def test_window_log_garbled_fails(tmp_path):
    p = tmp_path / "w.win"
    p.write_text("# time cycle k code qc qd r n\n100.0 0 0 512 0.1 0.0 0.2\n")
    with pytest.raises(model.ModelError):
        model.read_windows(str(p))
    with pytest.raises(model.ModelError):
        model.read_windows(str(tmp_path / "none.win"))


def test_clutter_fit_recovers_scale_and_delay():
    # 16 windows of the system deck's phase: edges at the gate's windows, kc 0.99, tau -13.4 ns
    tref = 1.0e-6 + 37.5 * 31.25e-9
    D = np.array([(c - 512) * 0.555e-3 for c in range(1024)])
    gains, offs = np.full(8, 43.0), np.linspace(-0.002, 0.002, 8)
    rows = []
    for n in (0, 1):
        for k in range(8):
            ts = 1.0e-6 + 3e-6 * n + (32 + 8 * k + 3) * 31.25e-9
            te = ts + 5 * 31.25e-9
            q = agreement.vin(te, tref, 0.0, -13.4e-9) - agreement.vin(ts, tref, 0.0, -13.4e-9)
            code = 512 + int(round(0.99 * q / 0.555e-3))
            r = offs[k] + gains[k] * (0.99 * q - (D[code] - D[512]))
            rows.append({"k": k, "code": code, "r": r, "t_start": ts, "t_end": te})
    kc, tau, rms = agreement.fit_clutter(rows, gains, offs, D, tref)
    assert kc == pytest.approx(0.99, abs=2e-4)
    assert tau == pytest.approx(-13.4e-9, abs=0.02e-9)
    assert rms < 1e-6


def test_clutter_fit_leaves_clipped_windows_out_and_fails_on_too_few():
    tref = 1.0e-6 + 37.5 * 31.25e-9
    D = np.array([(c - 512) * 0.555e-3 for c in range(1024)])
    rows = [{"k": k, "code": 512, "r": 0.5, "t_start": 1e-6 + k * 250e-9, "t_end": 1.156e-6 + k * 250e-9}
            for k in range(8)]
    with pytest.raises(ValueError):
        agreement.fit_clutter(rows, np.full(8, 43.0), np.zeros(8), D, tref)


def test_concurrently_keeps_the_calls_order():
    import time
    slow = lambda: (time.sleep(0.2), "first")[1]
    fast = lambda: "second"
    assert model.concurrently(slow, fast) == ["first", "second"]


def test_concurrently_raises_a_failure_after_all_ended():
    import time
    done = []

    def fails():
        raise model.ModelError("block run dac failed")

    def late():
        time.sleep(0.2)
        done.append(1)
        return 1

    with pytest.raises(model.ModelError):
        model.concurrently(fails, late)
    assert done == [1]
