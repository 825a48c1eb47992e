"""Tests of the phase-margin measurement (sirdop.loop) on loops with known answers."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from sirdop import loop

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def two_pole(a0, p1, p2, per_decade=200, f0=1e3, f1=1e10):
    """Grid and loop gain a0 / ((1 + j f/p1)(1 + j f/p2))."""
    n = int(round(per_decade * math.log10(f1 / f0))) + 1
    f = np.logspace(math.log10(f0), math.log10(f1), n)
    return f, a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_answer(a0, p1, p2):
    """Exact crossing frequency and phase margin of two_pole()."""
    a, b = 1 / p1 ** 2, 1 / p2 ** 2
    # (1 + a x)(1 + b x) = a0^2 with x = f^2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0 ** 2))) / (2 * a * b)
    fc = math.sqrt(x)
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def piecewise(db_knots, ph_knots, step=0.025):
    """Loop gain whose dB and phase are piecewise linear in log10(f) between knots (x, value)."""
    x = np.round(np.arange(4.0, 9.0 + step / 2, step), 10)
    db = np.interp(x, [k[0] for k in db_knots], [k[1] for k in db_knots])
    ph = np.interp(x, [k[0] for k in ph_knots], [k[1] for k in ph_knots])
    return 10 ** x, 10 ** (db / 20) * np.exp(1j * np.radians(ph))


def write_loop(path, f, t, name="tl"):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f" frequency       {name}              {name}             \n")
        for fk, tk in zip(f, t):
            handle.write(f" {fk:.8e} {tk.real:.8e} {tk.imag:.8e} \n")
    return path


# ---- known answers ----------------------------------------------------------------------------

def test_two_pole_loop_gives_its_exact_margin():
    a0, p1, p2 = 1000.0, 1e4, 1e7
    fc, pm = two_pole_answer(a0, p1, p2)
    worst, ugf, n, low_db = loop.loop_figures(*two_pole(a0, p1, p2))
    assert n == 1
    assert worst == pytest.approx(pm, abs=0.05)
    assert ugf == pytest.approx(fc, rel=2e-3)
    assert low_db == pytest.approx(20 * math.log10(a0 / math.hypot(1, 1e3 / p1)), abs=1e-6)
    assert 45 < pm < 60


def test_a_factor_of_two_in_gain_is_seen():
    a0, p1, p2 = 1000.0, 1e4, 1e7
    worst1, ugf1, _, _ = loop.loop_figures(*two_pole(a0, p1, p2))
    worst2, ugf2, _, _ = loop.loop_figures(*two_pole(2 * a0, p1, p2))
    assert worst2 == pytest.approx(two_pole_answer(2 * a0, p1, p2)[1], abs=0.05)
    assert worst1 - worst2 > 5
    assert ugf2 / ugf1 == pytest.approx(two_pole_answer(2 * a0, p1, p2)[0] / two_pole_answer(a0, p1, p2)[0], rel=3e-3)


def test_a_coarse_grid_keeps_the_answer():
    # the benches sweep 20 to 40 points a decade
    a0, p1, p2 = 1000.0, 1e4, 1e7
    worst, _, _, _ = loop.loop_figures(*two_pole(a0, p1, p2, per_decade=20))
    assert worst == pytest.approx(two_pole_answer(a0, p1, p2)[1], abs=0.5)


def test_phase_past_minus_180_gives_a_negative_margin():
    # three coincident poles at 1 MHz, gain 100: crossing where the phase is beyond -180 deg
    f = np.logspace(3, 10, 1401)
    t = 100 / (1 + 1j * f / 1e6) ** 3
    fc = 1e6 * math.sqrt(100 ** (2 / 3) - 1)
    pm = 180 - 3 * math.degrees(math.atan(fc / 1e6))
    worst, ugf, _, _ = loop.loop_figures(f, t)
    assert pm < 0
    assert worst == pytest.approx(pm, abs=0.1)
    assert ugf == pytest.approx(fc, rel=2e-3)


# ---- several crossings, worst picked in either order ------------------------------------------

DB_THREE = [(4.0, 40.0), (5.5, -23.0), (6.0, 10.0), (7.0, 10.0), (8.0, -35.0), (9.0, -50.0)]
X_THREE = [4 + 1.5 * 40 / 63, 5.5 + 0.5 * 23 / 33, 7 + 10 / 45]


@pytest.mark.parametrize("ph_knots, worst_index", [
    ([(4.0, -20.0), (9.0, -170.0)], 2),     # phase falls: the last crossing is the worst
    ([(4.0, -100.0), (9.0, 0.0)], 0),       # phase rises: the first crossing is the worst
    ([(4.0, -10.0), (5.85, -150.0), (9.0, -30.0)], 1),   # the middle one
])
def test_every_crossing_is_scanned_and_the_worst_taken(ph_knots, worst_index):
    f, t = piecewise(DB_THREE, ph_knots)
    crossings, _, _ = loop.margins(f, t)
    assert len(crossings) == 3
    xs = [k[0] for k in ph_knots]
    ys = [k[1] for k in ph_knots]
    expected = [180 + float(np.interp(x, xs, ys)) for x in X_THREE]
    for (fk, pmk), x, pm in zip(crossings, X_THREE, expected):
        assert math.log10(fk) == pytest.approx(x, abs=1e-9)
        assert pmk == pytest.approx(pm, abs=1e-6)
    worst, ugf, n, _ = loop.loop_figures(f, t)
    assert n == 3
    assert worst == pytest.approx(expected[worst_index], abs=1e-6)
    assert worst == pytest.approx(min(expected), abs=1e-6)
    assert math.log10(ugf) == pytest.approx(X_THREE[-1], abs=1e-9)


def test_a_point_exactly_at_0_db_counts_once():
    f, t = piecewise([(4.0, 20.0), (6.0, 0.0), (9.0, -40.0)], [(4.0, -30.0), (9.0, -130.0)])
    crossings, _, _ = loop.margins(f, t)
    assert len(crossings) == 1
    assert math.log10(crossings[0][0]) == pytest.approx(6.0, abs=1e-9)
    assert crossings[0][1] == pytest.approx(180 - 30 - 40, abs=1e-6)


# ---- loops that must print no figure ---------------------------------------------------------

def test_a_sign_error_is_rejected():
    f, t = two_pole(1000.0, 1e4, 1e7)
    with pytest.raises(loop.LoopError, match="not a negative-feedback loop"):
        loop.margins(f, -t)


def test_low_end_gain_below_0_db_is_rejected():
    f, t = two_pole(0.5, 1e4, 1e7)
    with pytest.raises(loop.LoopError, match="not above 0 dB"):
        loop.margins(f, t)


def test_a_loop_that_never_crosses_is_rejected():
    f = np.logspace(4, 9, 201)
    t = 100 / (1 + 1j * f / 1e12)
    with pytest.raises(loop.LoopError, match="high end"):
        loop.margins(f, t)


def test_too_few_points_are_rejected():
    f, t = two_pole(1000.0, 1e4, 1e7, per_decade=1)
    with pytest.raises(loop.LoopError, match="points"):
        loop.margins(f, t)


def test_frequencies_out_of_order_are_rejected():
    f, t = two_pole(1000.0, 1e4, 1e7)
    f = f.copy()
    f[10], f[11] = f[11], f[10]
    with pytest.raises(loop.LoopError, match="rising"):
        loop.margins(f, t)


# ---- files -------------------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    f, t = two_pole(1000.0, 1e4, 1e7)
    path = write_loop(tmp_path / "loop_a.txt", f, t)
    rf, rt = loop.read_loop(str(path))
    assert np.allclose(rf, f, rtol=1e-8)
    assert np.allclose(rt, t, rtol=1e-7)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="not found"):
        loop.read_loop(str(tmp_path / "loop_none.txt"))


def test_garbled_file_fails():
    with pytest.raises(loop.LoopError, match="not a number"):
        loop.read_loop(os.path.join(CASES, "loop_garbled.txt"))


def test_file_without_header_fails(tmp_path):
    f, t = two_pole(1000.0, 1e4, 1e7)
    path = write_loop(tmp_path / "loop_a.txt", f, t)
    lines = path.read_text().splitlines()[1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match="header"):
        loop.read_loop(str(path))


def test_real_only_file_fails(tmp_path):
    # a loop gain written as magnitude only (two columns) is not accepted
    path = tmp_path / "loop_a.txt"
    path.write_text(" frequency tl\n 1.0e4 2.0\n 1.0e5 1.0\n")
    with pytest.raises(loop.LoopError, match="header"):
        loop.read_loop(str(path))


def run_cli(*args):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "sirdop.loop", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)


def test_command_prints_the_worst_of_all_loops(tmp_path):
    a0, p1, p2 = 1000.0, 1e4, 1e7
    write_loop(tmp_path / "loop_one.txt", *two_pole(a0, p1, p2))
    write_loop(tmp_path / "loop_two.txt", *two_pole(2 * a0, p1, p2))
    pm1 = two_pole_answer(a0, p1, p2)[1]
    pm2 = two_pole_answer(2 * a0, p1, p2)[1]
    for order in (("one", "two"), ("two", "one")):
        res = run_cli(*order, "--dir", str(tmp_path))
        assert res.returncode == 0, res.stderr
        figures = dict(line.split(" = ") for line in res.stdout.splitlines() if " = " in line)
        assert float(figures["pm_one"]) == pytest.approx(pm1, abs=0.05)
        assert float(figures["pm_two"]) == pytest.approx(pm2, abs=0.05)
        assert float(figures["pm_deg"]) == pytest.approx(min(pm1, pm2), abs=0.05)


def test_command_prints_no_pm_deg_when_a_loop_fails(tmp_path):
    write_loop(tmp_path / "loop_one.txt", *two_pole(1000.0, 1e4, 1e7))
    f, t = two_pole(1000.0, 1e4, 1e7)
    write_loop(tmp_path / "loop_two.txt", f, -t)
    res = run_cli("one", "two", "--dir", str(tmp_path))
    assert res.returncode == 1
    assert "pm_one = " in res.stdout
    assert "pm_deg" not in res.stdout
    assert "pm_two" not in res.stdout


def test_command_with_a_missing_or_garbled_file_fails(tmp_path):
    write_loop(tmp_path / "loop_one.txt", *two_pole(1000.0, 1e4, 1e7))
    res = run_cli("one", "absent", "--dir", str(tmp_path))
    assert res.returncode == 1
    assert "pm_deg" not in res.stdout
    shutil.copy(os.path.join(CASES, "loop_garbled.txt"), tmp_path / "loop_bad.txt")
    res = run_cli("bad", "--dir", str(tmp_path))
    assert res.returncode == 1
    assert "pm_deg" not in res.stdout


def test_command_without_a_folder_fails():
    res = run_cli("one")
    assert res.returncode == 2


def test_a_loop_with_low_end_lead_is_measured():
    # T = (j f / fz) a0 / ((1 + j f/p1)(1 + j f/p2)): +90 deg at the low end, like the DAC buffer's
    # window loop whose VG sees the DAC's output resistance; crossing found by bisection on |T|
    fz, a0, p1, p2 = 1e3, 1.0, 1e6, 3e6
    f = np.logspace(4, 10, 1201)
    t = (1j * f / fz) * a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    mag = lambda x: abs((1j * x / fz) * a0 / ((1 + 1j * x / p1) * (1 + 1j * x / p2)))
    lo, hi = 1e6, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    pm = 180 + 90 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    crossings, low_db, low_phase = loop.margins(f, t)
    assert low_phase == pytest.approx(90 - math.degrees(math.atan(1e4 / p1) + math.atan(1e4 / p2)), abs=1e-6)
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(fc, rel=2e-3)
    assert crossings[0][1] == pytest.approx(pm, abs=0.05)
