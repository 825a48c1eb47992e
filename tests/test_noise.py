"""Known-answer tests of sirdop.noise, the noise deck's measurement."""
import math

import numpy as np
import pytest

from sirdop import noise as nz


def write_raw(path, plotname, names, columns, cplx=False):
    """An ngspice ascii raw file with the given vectors (first one is the scale)."""
    n = len(columns[0])
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}",
             f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {n}", "Variables:"]
    for i, nm in enumerate(names):
        lines.append(f"\t{i}\t{nm}\tvoltage")
    lines.append("Values:")
    for p in range(n):
        for j, col in enumerate(columns):
            v = col[p]
            tok = f"{v.real:.15e},{v.imag:.15e}" if cplx else f"{float(v):.15e}"
            lines.append((f" {p}\t" if j == 0 else "\t") + tok)
    path.write_text("\n".join(lines) + "\n")


def make(tmp_path, density=28.2e-9, gain=1.0, lna_part=0.8, wide_density=None, bench_part=0.0):
    """White output noise 'density' x gain (V/rtHz) in band, split between an LNA device, the
    transducer resistor and a bench servo's resistor (bench_part); |h| = gain everywhere."""
    f = np.linspace(0.5e6, 1.5e6, 21)
    on = np.full_like(f, density * gain)
    lna = on * math.sqrt(lna_part)
    rm = on * math.sqrt(1 - lna_part - bench_part)
    rs = on * math.sqrt(bench_part)
    write_raw(tmp_path / "noise_inband.raw", "Noise Spectral Density Curves",
              ["frequency", "inoise_spectrum", "onoise.m.xafe.xlna.xm1a.msky130_fd_pr__nfet_01v8",
               "onoise.m.xafe.xlna.xm1a.msky130_fd_pr__nfet_01v8.id", "onoise_rm",
               "onoise_rm_thermal", "onoise_rsga", "onoise_spectrum"],
              [f, on, lna, lna, rm, rm, rs, on])
    write_raw(tmp_path / "ac_inband.raw", "AC Analysis", ["frequency", "h"],
              [f.astype(complex), np.full(f.size, gain + 0j)], cplx=True)
    fw = np.logspace(4, math.log10(2.2e8), 300)
    ow = np.full_like(fw, (wide_density or density) * gain)
    write_raw(tmp_path / "noise_wide.raw", "Noise Spectral Density Curves",
              ["frequency", "onoise_spectrum"], [fw, ow])
    fa = np.logspace(4, math.log10(2.2e8), 290)
    write_raw(tmp_path / "ac_wide.raw", "AC Analysis", ["frequency", "h"],
              [fa.astype(complex), np.full(fa.size, gain + 0j)], cplx=True)


def run(tmp_path, temp=27.0):
    return nz.figures(*(nz.read_raw(str(tmp_path / n)) for n in
                        ("noise_inband.raw", "ac_inband.raw", "noise_wide.raw", "ac_wide.raw")),
                      temp)


def test_flat_28nv_gives_74db(tmp_path):
    make(tmp_path)
    r = run(tmp_path)
    # 28.2 nV/rtHz over 1 MHz = 28.2 uV against 141.4 mV rms: 74.0 dB
    assert r["dr_db"] == pytest.approx(20 * math.log10(0.2 / math.sqrt(2) / 28.2e-6), abs=0.01)
    assert r["dr_db"] == pytest.approx(74.0, abs=0.05)
    assert r["en_vin_nv"] == pytest.approx(28.2, rel=1e-3)


def test_gain_is_divided_out(tmp_path):
    make(tmp_path, gain=3.0)
    assert run(tmp_path)["dr_db"] == pytest.approx(74.0, abs=0.05)


def test_double_noise_costs_6db(tmp_path):
    make(tmp_path, density=56.4e-9)
    assert run(tmp_path)["dr_db"] == pytest.approx(74.0 - 20 * math.log10(2), abs=0.05)


def test_shares_by_block(tmp_path):
    make(tmp_path, lna_part=0.8)
    sh = run(tmp_path)["shares"]
    assert sh["lna"] == pytest.approx(80.0, abs=0.1)
    assert sh["transducer"] == pytest.approx(20.0, abs=0.1)
    make(tmp_path, lna_part=0.3)
    sh = run(tmp_path)["shares"]
    assert sh["lna"] == pytest.approx(30.0, abs=0.1)
    assert sh["transducer"] == pytest.approx(70.0, abs=0.1)


def test_sampled_window_noise_known_answer(tmp_path):
    # white S up to 220 MHz weighted by |2 sin(pi f W)|^2: mean weight 2, so var ~ 2 S B
    d = 20e-9
    make(tmp_path, density=28.2e-9, wide_density=d)
    r = run(tmp_path, temp=27.0)
    fw = np.logspace(4, math.log10(2.2e8), 300)
    var = np.trapezoid(d ** 2 * (2 * np.sin(np.pi * fw * nz.W)) ** 2, fw)
    var += nz.K_B * 300.15 * (nz.CRO + nz.CBOX) / nz.CRO ** 2
    assert r["window_noise_uv"] == pytest.approx(math.sqrt(var) * 1e6, rel=1e-6)
    assert r["window_noise_uv"] == pytest.approx(math.sqrt(2 * d ** 2 * 2.2e8) * 1e6, rel=0.05)
    assert r["dr_sampled_db"] == pytest.approx(
        20 * math.log10(0.2 / math.sqrt(2) / math.sqrt(var / 2)), abs=0.01)


def test_group_names():
    assert nz.group_of("onoise.m.xafe.xbox.xa.xmp.msky130_fd_pr__pfet_01v8") == "boxcar"
    assert nz.group_of("onoise.m.xafe.xbuf_t3.x0.msky130_fd_pr__nfet_01v8") == "line_buffers"
    assert nz.group_of("onoise.m.xafe.xbuf.xm1.msky130_fd_pr__nfet_01v8") == "dacbuf"
    assert nz.group_of("onoise.r.xafe.xdac.xr1.rbody") == "dac"
    assert nz.group_of("onoise.r.xafe.xdac.xr1.rbody_thermal") is None
    assert nz.group_of("onoise.m.xafe.xlna.xm1a.msky130_fd_pr__nfet_01v8.id") is None
    assert nz.group_of("onoise_rm") == "transducer"
    # the AFE top wraps the wired channel in one more level (xc)
    assert nz.group_of("onoise.m.xafe.xc.xlna.xm1a.msky130_fd_pr__nfet_01v8") == "lna"
    assert nz.group_of("onoise.m.xafe.xc.xbuf_t3.x0.msky130_fd_pr__nfet_01v8") == "line_buffers"
    assert nz.group_of("onoise_rm_thermal") is None
    assert nz.group_of("onoise_spectrum") is None


def test_missing_and_garbled(tmp_path):
    with pytest.raises(nz.NoiseDataError):
        nz.read_raw(str(tmp_path / "none.raw"))
    make(tmp_path)
    p = tmp_path / "noise_wide.raw"
    p.write_text(p.read_text().replace("e+", "x+", 3))
    with pytest.raises(nz.NoiseDataError):
        nz.read_raw(str(p))
    make(tmp_path)
    q = tmp_path / "ac_inband.raw"
    q.write_text("\n".join(q.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(nz.NoiseDataError):
        nz.read_raw(str(q))
    assert nz.main([str(tmp_path)]) == 1      # no SIGNOFF_TEMP, or short file: fails either way


def test_wide_run_must_reach_200mhz(tmp_path):
    make(tmp_path)
    fw = np.logspace(4, 8, 100)
    write_raw(tmp_path / "noise_wide.raw", "Noise Spectral Density Curves",
              ["frequency", "onoise_spectrum"], [fw, np.full_like(fw, 1e-8)])
    with pytest.raises(nz.NoiseDataError):
        run(tmp_path)


def test_servo_noise_rejected(tmp_path):
    # a servo resistor at 0.3 % of the noise passes and is printed as the bench's share ...
    make(tmp_path, bench_part=0.003)
    r = run(tmp_path)
    assert r["shares"]["bench"] == pytest.approx(0.3, abs=0.01)
    assert r["shares"]["transducer"] == pytest.approx(19.7, abs=0.01)
    # ... at 1 % (a servo that is not silent in band) the figures are refused
    make(tmp_path, bench_part=0.01)
    with pytest.raises(nz.NoiseDataError):
        run(tmp_path)


def test_servo_names_are_bench():
    for name in ("onoise_rsga", "onoise_rsgb", "onoise_rsgn", "onoise_rsx", "onoise_rsv",
                 "onoise_rsl", "onoise_rsb"):
        assert nz.group_of(name) == "bench"
    assert nz.group_of("onoise_rvin") == "transducer"
    assert nz.group_of("onoise.m.xafe.xc.xbox.xa.xmn.msky130_fd_pr__nfet_01v8") == "boxcar"
