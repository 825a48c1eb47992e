"""Known-answer tests of sirdop.system, the system deck's measurement.

A synthetic system.dat is built to the deck's schedule (clock edges at 10 ns + k x 31.25 ns, first
T/R cycle on edge 174, PD from 53.80 us to 62.375 us, wake cycles from edge 2158, five of them) with
chosen window residues, pilot, supply current, PD current and held levels, and the figures are
checked against their exact values."""
import math

import numpy as np
import pytest

from sirdop import system as s

T = s.TCLK
EDGE0 = 10e-9
DT = 2e-9
T_END = 82.8e-6
PD_ON, PD_OFF = 53.80e-6, 62.375e-6
WAKE_EDGE = 2158
N_POST = 5
VDD = 1.8


def edge(k):
    return EDGE0 + k * T


def pulse(t, starts, width):
    v = np.zeros_like(t)
    for a in starts:
        v[(t >= a) & (t < a + width)] = VDD
    return v


FINAL = [500 + 37 * k for k in range(8)]


def build(ref, resid, zero, pilot_gain=1.0, wake_resid=None, i_act=1e-3, i_pd=1e-6,
          swap_sign=False, pd_level=0.0, t_end=T_END, lsb=0.023):
    """Synthetic deck output. ref: C[k] (clutter charge at RES, 8 values); resid: measured residue
    r[k] (RES - ref_hold after acquisition); zero: the mid-code, no-clutter reading R_zero[k] (the
    DAC's mid-code current), which only the linear run carries; wake_resid: list of per-cycle
    residues after the wake (each 8 values, pilot excluded)."""
    ref, resid, zero = map(np.asarray, (ref, resid, zero))
    t = np.arange(0.0, t_end, DT)
    d = {name: np.zeros_like(t) for name in s.COLUMNS}
    d["vdd"][:] = VDD
    pre = [edge(174 + 96 * n) for n in range(17)]            # 17th is cut by the PD
    post = [edge(WAKE_EDGE + 96 * n) for n in range(N_POST)]
    starts = pre + post
    d["trig"] = pulse(t, starts, T)
    d["pd_req"][(t >= PD_ON) & (t < PD_OFF)] = VDD
    d["pd"][(t >= PD_ON + 2 * T) & (t < PD_OFF + 2 * T)] = VDD
    lock_t = edge(1526)
    d["locked"][((t >= lock_t) & (t < PD_ON + 2 * T)) | (t >= PD_OFF + 3 * T)] = VDD
    # pilot sign toggles at every cycle start
    sign = np.zeros_like(t)
    level = 0.0
    for a in starts:
        level = VDD - level
        sign[t >= a] = level
    d["pilot_sign"] = sign
    # supply current: active everywhere but in PD
    d["idd"][:] = -i_act
    d["idd"][(t >= PD_ON + 2 * T) & (t < PD_OFF)] = -i_pd
    d["vref_lna"][:] = 0.9
    d["vref_buf"][:] = 0.9
    d["vlna"][:] = 0.9
    d["vbuf"][:] = 0.9
    # a 0.3 V LNA bump and a 0.25 V buffer dip inside the search (cycle 8)
    c8 = pre[7] + 40 * T
    d["vlna"][(t >= c8) & (t < c8 + 10e-9)] = 1.2
    d["vbuf"][(t >= c8) & (t < c8 + 10e-9)] = 0.65
    # held levels pulled to VSS in PD (pd_level: what is left of them at its end)
    in_pd = (t >= PD_ON + 2 * T) & (t < PD_OFF + 2 * T)
    for col in ("vref_lna", "vref_buf", "vlna", "vbuf"):
        d[col][in_pd] = pd_level

    def put_cycle(start, values, valid=True):
        for k in range(8):
            clocks = s.GATE + 8 * (k + 1) + 7 if k < 7 else s.N_TR + 7
            e = start + clocks * T
            if e + 5e-9 > t[-1]:
                continue
            sel = (t >= e - 20e-9) & (t < e + 5e-9)
            d["res"][sel] = values[k]
            d["comp_clk"][(t >= e) & (t < e + T)] = VDD

    def pil(start):
        on = np.interp(start + 40 * T, t, d["locked"]) > VDD / 2
        sg = 1.0 if np.interp(start + 40 * T, t, d["pilot_sign"]) > VDD / 2 else -1.0
        if swap_sign:
            sg = -sg
        return (s.EPS * sg * pilot_gain * ref) if on else 0.0 * ref

    def put_codes(start, codes):
        for k in range(8):
            a0 = start + (s.GATE + 8 * k) * T
            sel = (t >= a0) & (t < a0 + 8 * T)
            n_t, b = codes[k] // 64, codes[k] % 64
            for i in range(15):
                d[f"t{i}"][sel] = VDD if i < n_t else 0.0
            for i in range(6):
                d[f"b{i}"][sel] = VDD if (b >> i) & 1 else 0.0

    last = max(s.CYC_ACQ)
    for n, a in enumerate(pre[:16]):
        cyc = n + 1
        codes = [512] * 8
        if cyc == s.CYC_LINEAR:
            vals = zero + ref / 100.0
        elif cyc == s.CYC_ZERO:
            vals = zero
        elif cyc in s.CYC_MEAS:
            vals = resid + pil(a)
            codes = list(FINAL)
        elif last - 3 <= cyc <= last:
            # the last four trials (bits 3..0) sit 8, 4, 2, 1 codes above the final ones
            up = 2 ** (last - cyc)
            vals = resid - lsb * up
            codes = [c + up for c in FINAL]
        else:
            vals = zero + ref * 0.3            # earlier search cycles: anything
        put_codes(a, codes)
        put_cycle(a, vals)
    wake_resid = wake_resid if wake_resid is not None else [resid] * N_POST
    for n, a in enumerate(post):
        put_cycle(a, np.asarray(wake_resid[n]) + pil(a))
    return d


def write(path, d):
    t = np.arange(0.0, d["vdd"].size * DT - DT / 2, DT)
    arr = np.empty((t.size, 2 * len(s.COLUMNS)))
    for i, name in enumerate(s.COLUMNS):
        arr[:, 2 * i] = t
        arr[:, 2 * i + 1] = d[name]
    np.savetxt(path, arr, fmt="%.9e")


def data_of(d):
    out = {"time": np.arange(0.0, d["vdd"].size * DT - DT / 2, DT)}
    out.update(d)
    return out


REF = 0.1 * np.array([1.0, 0.5, -1.0, -0.5, 1.0, 0.5, -1.0, -0.5])
ZERO = np.array([0.01, -0.02, 0.005, 0.0, 0.003, -0.004, 0.002, 0.001])
RESID = 0.001 * np.array([1.0, -1.0, 0.5, -0.5, 1.0, -1.0, 0.5, -0.5])


def expected_db(ref, resid):
    return 20 * math.log10(np.sqrt(np.mean(ref ** 2)) / np.sqrt(np.mean(resid ** 2)))


def test_known_suppression_and_power():
    f = s.figures(data_of(build(REF, RESID, ZERO)))
    assert f["suppression_db"] == pytest.approx(expected_db(REF, RESID), abs=0.01)
    # exact value: rms 0.0791 V against 0.000791 V -> 40.0 dB; a factor 2 is 6 dB away
    assert f["suppression_db"] == pytest.approx(40.0, abs=0.05)
    assert f["pilot_gain"] == pytest.approx(1.0, abs=0.01)
    assert f["power_mw"] == pytest.approx(1.8, rel=0.01)
    assert f["lsb_res_mv"] == pytest.approx(23.0, rel=0.01)
    assert f["residue_mean_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert f["pd_current_ua"] == pytest.approx(1.0, rel=0.01)
    assert f["lna_peak_v"] == pytest.approx(0.3, abs=1e-6)
    assert f["buf_peak_v"] == pytest.approx(0.25, abs=1e-6)


def test_lsb_and_residue_mean():
    # a residue of +0.25 LSB of 11.5 mV in every window; a factor 2 in the LSB moves both figures
    f = s.figures(data_of(build(REF, np.full(8, 0.25 * 0.0115), ZERO, lsb=0.0115)))
    assert f["lsb_res_mv"] == pytest.approx(11.5, rel=0.01)
    assert f["residue_mean_lsb"] == pytest.approx(0.25, abs=0.005)
    f = s.figures(data_of(build(REF, np.full(8, -0.5 * 0.023), ZERO, lsb=0.023)))
    assert f["residue_mean_lsb"] == pytest.approx(-0.5, abs=0.005)


def test_lsb_fit_rejects_a_rising_residue():
    with pytest.raises(s.SystemDataError):
        s.lsb_fit([[0.023] * 8, [0.0] * 8], [[513] * 8, [512] * 8])


def test_zero_level_is_not_subtracted_from_the_residue():
    # the mid-code reading is the DAC's own current there; the acquired codes do not carry it, so a
    # large zero level changes the reference by nothing and the residue by nothing
    f1 = s.figures(data_of(build(REF, RESID, ZERO)))
    f2 = s.figures(data_of(build(REF, RESID, ZERO + 0.05)))
    assert f1["suppression_db"] == pytest.approx(f2["suppression_db"], abs=0.01)


def test_suppression_scales_with_residue():
    f1 = s.figures(data_of(build(REF, RESID, ZERO)))
    f2 = s.figures(data_of(build(REF, 2 * RESID, ZERO)))
    assert f1["suppression_db"] - f2["suppression_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_pilot_gain_sees_dead_chain_and_swapped_sign():
    assert s.figures(data_of(build(REF, RESID, ZERO, pilot_gain=0.0)))["pilot_gain"] == \
        pytest.approx(0.0, abs=0.01)
    assert s.figures(data_of(build(REF, RESID, ZERO, pilot_gain=2.0)))["pilot_gain"] == \
        pytest.approx(2.0, abs=0.02)
    assert s.figures(data_of(build(REF, RESID, ZERO, swap_sign=True)))["pilot_gain"] == \
        pytest.approx(-1.0, abs=0.01)


def test_wake_ends_at_first_cycle_after_which_none_fails():
    bad = 0.05 * np.ones(8)                  # ~4 dB: fails
    good = RESID / 4                         # 52 dB, with the pilot (-46 dB) on top: ~45 dB
    f = s.figures(data_of(build(REF, RESID, ZERO, wake_resid=[bad, good, good, good, good])))
    end_of_cycle2 = edge(WAKE_EDGE + 96) + (s.N_TR + 7) * T
    assert f["wake_us"] == pytest.approx((end_of_cycle2 - PD_OFF) * 1e6, abs=0.01)
    # pass, fail, then passes: the first pass does not count, since a later cycle fails
    f = s.figures(data_of(build(REF, RESID, ZERO, wake_resid=[good, bad, good, good, good])))
    end_of_cycle3 = edge(WAKE_EDGE + 2 * 96) + (s.N_TR + 7) * T
    assert f["wake_us"] == pytest.approx((end_of_cycle3 - PD_OFF) * 1e6, abs=0.01)
    f = s.figures(data_of(build(REF, RESID, ZERO, wake_resid=[good] * 5)))
    end_of_cycle1 = edge(WAKE_EDGE) + (s.N_TR + 7) * T
    assert f["wake_us"] == pytest.approx((end_of_cycle1 - PD_OFF) * 1e6, abs=0.01)
    # the last judged cycle, 20 us after the release, fails: no wake figure
    f = s.figures(data_of(build(REF, RESID, ZERO, wake_resid=[good] * 4 + [bad])))
    assert f["wake_us"] is None


def test_wake_none_when_every_cycle_fails():
    bad = 0.05 * np.ones(8)
    f = s.figures(data_of(build(REF, RESID, ZERO, wake_resid=[bad] * 5)))
    assert f["wake_us"] is None
    # alive but 38.7 dB (residue at -40 dB plus the pilot): fails the 40 dB limit
    f = s.figures(data_of(build(REF, RESID, ZERO, wake_resid=[RESID] * 5)))
    assert f["wake_us"] is None


def test_wake_needs_twenty_microseconds_of_cycles():
    # the record stops before the fifth cycle after the wake ends: 20 us are not judged
    with pytest.raises(s.SystemDataError):
        s.figures(data_of(build(REF, RESID, ZERO, t_end=79.0e-6)))


def test_pd_too_short_gives_no_wake_figure():
    good = [RESID / 4] * 5
    f = s.figures(data_of(build(REF, RESID, ZERO, pd_level=0.3, wake_resid=good)))
    assert f["pd_hold_mv"] == pytest.approx(300.0, abs=0.5)
    assert f["wake_us"] is None
    f = s.figures(data_of(build(REF, RESID, ZERO, pd_level=0.02, wake_resid=good)))
    assert f["pd_hold_mv"] == pytest.approx(20.0, abs=0.5)
    assert f["wake_us"] is not None


def test_suppression_referred_through_the_pilot_gain():
    # a chain at 0.8 of the linear run's gain shows the residue 0.8 times as large and the pilot at
    # 0.8: referred back through g the suppression is that of the unscaled residue (40 dB); without
    # g it would read 1.9 dB high
    f = s.figures(data_of(build(REF, 0.8 * RESID, ZERO, pilot_gain=0.8)))
    assert f["pilot_gain"] == pytest.approx(0.8, abs=0.01)
    assert f["suppression_db"] == pytest.approx(expected_db(REF, RESID), abs=0.02)
    assert s.suppression_db(REF, RESID, 2.0) - s.suppression_db(REF, RESID, 1.0) == \
        pytest.approx(20 * math.log10(2), abs=1e-9)
    with pytest.raises(s.SystemDataError):
        s.suppression_db(REF, RESID, 0.0)
    with pytest.raises(s.SystemDataError):
        s.suppression_db(REF, RESID, -1.0)


def test_wake_time_picks_first_cycle_both_orders():
    assert s.wake_time(0.0, [1.0, 2.0, 3.0], [False, True, True]) == 2.0
    assert s.wake_time(0.0, [1.0, 2.0, 3.0], [True, False, True]) == 3.0
    assert s.wake_time(0.5, [1.0, 2.0], [True, True]) == 0.5
    assert s.wake_time(0.0, [1.0, 2.0], [False, False]) is None


def test_rising_edge_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert s.rising_edges(t, v, 0.25)[0] == pytest.approx(1.25)
    assert s.falling_edges(t, v[::-1], 0.25)[0] == pytest.approx(1.75)


def test_missing_comparator_edge_fails():
    d = build(REF, RESID, ZERO)
    d["comp_clk"][:] = 0.0
    with pytest.raises(s.SystemDataError):
        s.figures(data_of(d))


def test_unlocked_measurement_fails():
    d = build(REF, RESID, ZERO)
    d["locked"][:] = 0.0
    with pytest.raises(s.SystemDataError):
        s.figures(data_of(d))


def test_file_round_trip_and_bad_files(tmp_path):
    p = tmp_path / "system.dat"
    write(p, build(REF, RESID, ZERO))
    f = s.figures(s.load(str(p)))
    assert f["suppression_db"] == pytest.approx(expected_db(REF, RESID), abs=0.01)
    assert s.main([str(tmp_path)]) == 0
    with pytest.raises(s.SystemDataError):
        s.load(str(tmp_path / "none.dat"))
    q = tmp_path / "short.dat"
    q.write_text("0 1 2\n")
    with pytest.raises(s.SystemDataError):
        s.load(str(q))
    g = tmp_path / "garbled.dat"
    g.write_text("0 x\n" * 200)
    with pytest.raises(s.SystemDataError):
        s.load(str(g))
    empty = tmp_path / "empty"
    empty.mkdir()
    assert s.main([str(empty)]) == 1


def test_codes_read_from_the_dac_lines():
    t = np.arange(0.0, 1e-6, DT)
    d = {"time": t}
    for i in range(15):
        d[f"t{i}"] = np.full_like(t, VDD if i < 13 else 0.0)      # 13 legs: 832
    for i in range(6):
        d[f"b{i}"] = np.full_like(t, VDD if (14 >> i) & 1 else 0.0)  # binary 14
    assert s.dac_code(d, 0.5e-6, VDD / 2) == 846
    d["b0"][:] = VDD                                                  # an LSB more, not less
    assert s.dac_code(d, 0.5e-6, VDD / 2) == 847
    d["t13"][:] = VDD                                                 # 14 legs
    assert s.dac_code(d, 0.5e-6, VDD / 2) == 911
    d["t3"][:] = 0.0                                                  # a hole: not a thermometer
    with pytest.raises(s.SystemDataError):
        s.dac_code(d, 0.5e-6, VDD / 2)


def test_pilot_band_edges(tmp_path):
    # a chain at 0.55 of the linear run's gain is outside the band: no suppression figure, exit 1;
    # at 0.65 it is inside
    p = tmp_path / "system.dat"
    write(p, build(REF, 0.55 * RESID, ZERO, pilot_gain=0.55))
    assert s.main([str(tmp_path)]) == 1
    write(p, build(REF, 0.65 * RESID, ZERO, pilot_gain=0.65))
    assert s.main([str(tmp_path)]) == 0
    write(p, build(REF, 1.45 * RESID, ZERO, pilot_gain=1.45))
    assert s.main([str(tmp_path)]) == 1
