"""Known-answer tests of sirdop.chain_zero, the no-clutter residue of the channel.

A synthetic chain_zero.dat holds one T/R cycle (tx_trig on clock edge 174 of a 10 ns + k x 31.25 ns
grid), the comparator's clock at each window's decision instant and a chosen RES - ref_hold before
each decision; the figures are checked against their exact values in LSB."""
import numpy as np
import pytest

from sirdop import chain_zero as cz
from sirdop import system as s

T = s.TCLK
DT = 2e-9
VDD = 1.8
LSB = cz.LSB_RES_MV * 1e-3


def build(res_lsb, t_end=8.8e-6, ref_level=0.7):
    t = np.arange(0.0, t_end, DT)
    d = {name: np.zeros_like(t) for name in cz.COLUMNS}
    d["vdd"][:] = VDD
    start = 10e-9 + 174 * T
    d["trig"][(t >= start) & (t < start + T)] = VDD
    d["ref_hold"][:] = ref_level
    d["res"][:] = ref_level
    for k in range(8):
        clocks = s.GATE + 8 * (k + 1) + 7 if k < 7 else s.N_TR + 7
        e = start + clocks * T
        d["res"][(t >= e - 20e-9) & (t < e + 5e-9)] = ref_level + res_lsb[k] * LSB
        d["comp_clk"][(t >= e) & (t < e + T)] = VDD
    out = {"time": t}
    out.update(d)
    return out


def test_known_residues():
    r = np.array([0.5, -0.25, 0.1, 0.0, 0.3, -0.2, 0.05, 0.7])
    f = cz.figures(build(r))
    assert f["res_mean_lsb"] == pytest.approx(np.mean(r), abs=1e-6)   # 0.15 LSB
    assert f["res_max_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert np.allclose(f["windows_lsb"], r, atol=1e-6)


def test_worst_keeps_its_sign_in_both_orders():
    a = np.array([-0.9, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.8])
    assert cz.figures(build(a))["res_max_lsb"] == pytest.approx(-0.9, abs=1e-6)
    b = a[::-1].copy()
    assert cz.figures(build(b))["res_max_lsb"] == pytest.approx(-0.9, abs=1e-6)
    assert cz.figures(build(-a))["res_max_lsb"] == pytest.approx(0.9, abs=1e-6)


def test_scale_is_the_lsb_at_res():
    # 23 mV at RES is one LSB: a factor of 2 in the scale would read 2 or 0.5
    f = cz.figures(build(np.ones(8)))
    assert f["res_mean_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_no_cycle_or_short_record_fails():
    d = build(np.zeros(8))
    d["trig"][:] = 0.0
    with pytest.raises(cz.ChainZeroError):
        cz.figures(d)
    with pytest.raises(cz.ChainZeroError):
        cz.figures(build(np.zeros(8), t_end=7.0e-6))
    d = build(np.zeros(8))
    d["comp_clk"][:] = 0.0
    with pytest.raises(cz.ChainZeroError):
        cz.figures(d)


def test_files(tmp_path):
    d = build(np.full(8, 0.25))
    arr = np.empty((d["time"].size, 2 * len(cz.COLUMNS)))
    for i, name in enumerate(cz.COLUMNS):
        arr[:, 2 * i] = d["time"]
        arr[:, 2 * i + 1] = d[name]
    np.savetxt(tmp_path / "chain_zero.dat", arr, fmt="%.9e")
    assert cz.main([str(tmp_path)]) == 0
    assert cz.figures(cz.load(str(tmp_path / "chain_zero.dat")))["res_mean_lsb"] == \
        pytest.approx(0.25, abs=1e-4)
    with pytest.raises(cz.ChainZeroError):
        cz.load(str(tmp_path / "none.dat"))
    g = tmp_path / "garbled.dat"
    g.write_text("0 x\n" * 200)
    with pytest.raises(cz.ChainZeroError):
        cz.load(str(g))
    empty = tmp_path / "empty"
    empty.mkdir()
    assert cz.main([str(empty)]) == 1
