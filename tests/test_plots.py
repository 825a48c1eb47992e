"""Known-answer tests of the datasheet's generators: the plots' readers (doc/plots.py), not the
pictures, and the characteristics table (doc/datasheet_table.py).

Cases: DAC ramps with chosen step errors (known DNL and INL), tests/cases/noise_run (typed-in
ngspice raw files with a known density at VIN), loop gains with two poles (known crossing and
margin), a synthetic system.dat table with chosen residues, tests/cases/doppler_*.csv, and
tests/cases/values_*.csv (typed-in signoff value files, in both orders); and for each a missing or
garbled input, which must raise."""
import importlib.util
import math
import os
import shutil

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
_spec = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

LSB_A = 97.66e-9
OFFSET_A = -50.0e-6


def ramp(errors):
    """1024 levels whose step i -> i+1 is 1 + errors.get(i, 0) LSB."""
    steps = np.ones(1023)
    for i, e in errors.items():
        steps[i] += e
    return OFFSET_A + LSB_A * np.concatenate(([0.0], np.cumsum(steps)))


def write_levels(folder, levels):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "dac_levels.txt"), "w", encoding="ascii") as fh:
        for k, v in enumerate(levels):
            fh.write(f" {float(k):.10e} {v:.10e} \n")
    return folder


# ---- DAC: DNL and INL ----------------------------------------------------------------------------

def test_dnl_inl_known_answer(tmp_path):
    # step 100 -> 101 is 0.5 LSB narrow, step 511 -> 512 0.5 LSB wide: the span (and the LSB) is
    # unchanged, so DNL is -0.5 at code 101 and +0.5 at code 512, and INL is -0.5 from code 101 to
    # code 511 and 0 elsewhere
    codes, d, inl = plots.read_dac(write_levels(tmp_path / "dac", ramp({100: -0.5, 511: +0.5})))
    assert codes[0] == 1 and codes[-1] == 1023 and len(d) == len(inl) == 1023
    assert d[codes == 101][0] == pytest.approx(-0.5, abs=1e-6)
    assert d[codes == 512][0] == pytest.approx(+0.5, abs=1e-6)
    assert np.max(np.abs(np.delete(d, [100, 511]))) < 1e-6
    assert inl[codes == 101][0] == pytest.approx(-0.5, abs=1e-6)
    assert inl[codes == 511][0] == pytest.approx(-0.5, abs=1e-6)
    assert inl[codes == 100][0] == pytest.approx(0.0, abs=1e-6)
    assert inl[codes == 512][0] == pytest.approx(0.0, abs=1e-6)


def test_inl_of_a_bow_is_its_end_point_error():
    # levels k + c k (1023 - k) LSB: INL(k) = c k (1023 - k) exactly (end points fixed), largest at
    # the middle; a sign or factor-2 slip in the sum would show
    k = np.arange(1024)
    c = 1e-5
    levels = OFFSET_A + LSB_A * (k + c * k * (1023 - k))
    codes, _, inl = plots.dnl_inl(levels)
    assert inl == pytest.approx(c * codes * (1023 - codes), abs=1e-6)
    assert inl[codes == 511][0] == pytest.approx(c * 511 * 512, abs=1e-6)


def test_garbled_level_table_fails(tmp_path):
    folder = tmp_path / "dac"
    folder.mkdir()
    shutil.copy(os.path.join(CASES, "dnl_garbled.txt"), folder / "dac_levels.txt")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_dac(str(folder))


def test_missing_and_falling_level_tables_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_dac(str(tmp_path))
    with pytest.raises(plots.PlotError, match="do not rise"):
        plots.read_dac(write_levels(tmp_path / "dac", ramp({})[::-1]))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_mismatch_sample_in_both_orders(tmp_path, order):
    # sample 10001 has a 0.3 LSB step error, sample 10002 a 0.2 LSB one: 10001 is the worst,
    # whichever order the folders come in
    base = tmp_path / "runs" / "dac_mismatch" / "spec" / "dac"
    write_levels(base / "tt_sample_10001", ramp({300: +0.3, 700: -0.3}))
    write_levels(base / "tt_sample_10002", ramp({300: -0.2, 700: +0.2}))
    samples = plots.mismatch_samples(str(tmp_path / "runs"))
    assert [n for n, _ in samples] == [10001, 10002]
    n, codes, d, inl = plots.worst_sample([samples[i - 1] for i in order])
    assert n == 10001
    assert np.max(np.abs(d)) == pytest.approx(0.3, abs=1e-6)
    assert inl[codes == 500][0] == pytest.approx(0.3, abs=1e-6)


def test_mismatch_run_absent_empty_or_garbled(tmp_path):
    assert plots.mismatch_samples(str(tmp_path)) == []
    (tmp_path / "dac_mismatch" / "spec" / "dac").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no tt_sample_N run folder"):
        plots.mismatch_samples(str(tmp_path))
    sample = tmp_path / "dac_mismatch" / "spec" / "dac" / "tt_sample_10001"
    sample.mkdir()
    shutil.copy(os.path.join(CASES, "dnl_short.txt"), sample / "dac_levels.txt")
    with pytest.raises(plots.PlotError, match="codes, expected 1024"):
        plots.worst_sample(plots.mismatch_samples(str(tmp_path)))


# ---- noise density at VIN ------------------------------------------------------------------------

def test_noise_density_known_answer():
    # typed-in runs: output noise 10 nV/rtHz over |h| 0.5 (1 MHz and below) or 0.25 (10 MHz and
    # above) at VIN is 20 or 40 nV/rtHz; in band en^2 = (20 nV)^2 f / 1 MHz, flat equivalent 20 nV
    f, en, flat = plots.read_noise(os.path.join(CASES, "noise_run"))
    assert f[0] == pytest.approx(1e4) and f[-1] == pytest.approx(2.2e8)
    assert en[f == 1e4][0] == pytest.approx(20e-9, rel=1e-6)
    assert en[f == 1e6][0] == pytest.approx(20e-9, rel=1e-6)
    assert en[f == 1e8][0] == pytest.approx(40e-9, rel=1e-6)
    assert flat == pytest.approx(20e-9, rel=1e-6)


def test_band_density_weighs_by_frequency():
    # two unequal halves, in both orders: the flat equivalent is their power mean
    f = np.linspace(0.5e6, 1.5e6, 1001)
    low = np.where(f < 1e6, 10e-9, 30e-9)
    high = low[::-1]
    want = math.sqrt((10e-9 ** 2 + 30e-9 ** 2) / 2)
    assert plots.band_density(f, low) == pytest.approx(want, rel=2e-3)
    assert plots.band_density(f, high) == pytest.approx(want, rel=2e-3)


def test_noise_missing_file_fails(tmp_path):
    for name in os.listdir(os.path.join(CASES, "noise_run")):
        if name != "ac_wide.raw":
            shutil.copy(os.path.join(CASES, "noise_run", name), tmp_path / name)
    with pytest.raises(plots.PlotError, match="ac_wide.raw: no such file"):
        plots.read_noise(str(tmp_path))


def test_noise_garbled_raw_fails(tmp_path):
    for name in os.listdir(os.path.join(CASES, "noise_run")):
        shutil.copy(os.path.join(CASES, "noise_run", name), tmp_path / name)
    path = tmp_path / "noise_wide.raw"
    path.write_text(path.read_text().replace("1.000000e-08", "1.0000O0e-08", 1))
    with pytest.raises(plots.PlotError, match="bad value"):
        plots.read_noise(str(tmp_path))


# ---- LNA loop gain -------------------------------------------------------------------------------

def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def write_loop(path, f, t):
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" frequency       tl              tl             \n")
        for fk, tk in zip(f, t):
            fh.write(f" {fk:.8e} {tk.real:.8e} {tk.imag:.8e} \n")


def crossing(a0, p1, p2):
    """Exact unity-gain frequency and margin of the two-pole loop."""
    # |T|^2 = 1: (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu, 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))


@pytest.mark.parametrize("p2_reset,p2_window", [(30e6, 60e6), (60e6, 30e6)])
def test_loop_curves_known_margins(tmp_path, p2_reset, p2_window):
    f = np.logspace(4, 9, 201)
    for state, p2 in (("reset", p2_reset), ("window", p2_window)):
        write_loop(tmp_path / f"loop_{state}.txt", f, two_pole(f, 1000, 20e3, p2))
    curves = plots.read_loops(str(tmp_path))
    for state, p2 in (("reset", p2_reset), ("window", p2_window)):
        fr, db, ph, crossings = curves[state]
        fu, pm = crossing(1000, 20e3, p2)
        assert db[0] == pytest.approx(20 * math.log10(abs(two_pole(1e4, 1000, 20e3, p2))), abs=1e-6)
        assert ph[0] == pytest.approx(-math.degrees(math.atan(0.5) + math.atan(1e4 / p2)), abs=1e-3)
        assert -180 < ph[-1] < -170
        assert len(crossings) == 1
        assert crossings[0][0] == pytest.approx(fu, rel=0.01)
        assert crossings[0][1] == pytest.approx(pm, abs=0.3)


def test_loop_garbled_and_missing_fail(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_garbled.txt"), tmp_path / "loop_reset.txt")
    f = np.logspace(4, 9, 201)
    write_loop(tmp_path / "loop_window.txt", f, two_pole(f, 1000, 20e3, 60e6))
    with pytest.raises(plots.PlotError, match="reset: .*not a number"):
        plots.read_loops(str(tmp_path))
    os.remove(tmp_path / "loop_reset.txt")
    with pytest.raises(plots.PlotError, match="loop_reset.txt: no such file"):
        plots.read_loops(str(tmp_path))


def test_loop_of_the_wrong_sign_fails(tmp_path):
    f = np.logspace(4, 9, 201)
    write_loop(tmp_path / "loop_reset.txt", f, -two_pole(f, 1000, 20e3, 60e6))
    write_loop(tmp_path / "loop_window.txt", f, two_pole(f, 1000, 20e3, 60e6))
    with pytest.raises(plots.PlotError, match="reset: .*not a negative-feedback loop"):
        plots.read_loops(str(tmp_path))


# ---- residue cycle by cycle (system.dat) ---------------------------------------------------------

T = 31.25e-9
EDGE0 = 10e-9
DT = 1e-9
VDD = 1.8
PRE = (174, 270, 366, 462)          # the cycle at 462 runs into PD: not whole
PD_EDGES = (500, 600)
POST = (700, 796)


def edge(k):
    return EDGE0 + k * T


def decision(start, k):
    clocks = 32 + 8 * (k + 1) + 7 if k < 7 else 96 + 7
    return start + clocks * T


def value(n, k):
    """The chosen residue (V) of window k of whole cycle n: unequal, both signs."""
    return (-1) ** k * 1e-3 * (10 * n + k + 1)


def synthetic(drop_clk=None):
    t = np.arange(0.0, edge(920), DT)
    d = {c: np.zeros_like(t) for c in ("vdd", "res", "ref_hold", "comp_clk", "trig", "pd_req")}
    d["time"] = t
    d["vdd"][:] = VDD
    d["ref_hold"][:] = 0.9
    d["res"][:] = 0.9
    d["pd_req"][(t >= edge(PD_EDGES[0])) & (t < edge(PD_EDGES[1]))] = VDD
    whole = [edge(e) for e in PRE[:3] + POST]
    for e in PRE + POST:
        s = edge(e)
        d["trig"][(t >= s) & (t < s + T)] = VDD
        for k in range(8):
            w = decision(s, k)
            if w > t[-1] or (drop_clk == (e, k)):
                continue
            d["comp_clk"][(t >= w) & (t < w + T)] = VDD
            if s in whole:
                d["res"][(t >= w - 20e-9) & (t < w + 5e-9)] = 0.9 + value(whole.index(s), k)
    return d


def test_cycle_residues_known_answer():
    cycles, pd = plots.cycle_residues(synthetic())
    assert pd[0] == pytest.approx(edge(PD_EDGES[0]), abs=DT)
    assert pd[1] == pytest.approx(edge(PD_EDGES[1]), abs=DT)
    starts = [s for s, _ in cycles]
    assert starts == pytest.approx([edge(e) for e in PRE[:3] + POST], abs=DT)
    for n, (_, r) in enumerate(cycles):
        assert r == pytest.approx([value(n, k) for k in range(8)], abs=1e-9)


def test_cycle_residues_missing_edge_or_column_fails():
    with pytest.raises(plots.PlotError, match="no comparator clock edge"):
        plots.cycle_residues(synthetic(drop_clk=(POST[1], 7)))
    d = synthetic()
    del d["ref_hold"]
    with pytest.raises(plots.PlotError, match="no column 'ref_hold'"):
        plots.cycle_residues(d)
    d = synthetic()
    del d["trig"]
    with pytest.raises(plots.PlotError, match="no column 'trig'"):
        plots.cycle_residues(d)


def test_system_table_garbled_or_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="system.dat: no such file"):
        plots.read_system(str(tmp_path))
    (tmp_path / "system.dat").write_text("0 1.8 0 -1e-3\n1e-9 1.8 1e-9 -1e-3\n")
    with pytest.raises(plots.PlotError, match="columns, expected"):
        plots.read_system(str(tmp_path))


# ---- Doppler spectrum ----------------------------------------------------------------------------

def test_doppler_known_answer():
    freq, power = plots.read_doppler(os.path.join(CASES, "doppler_spectrum.csv"))
    assert len(freq) == 16
    assert freq[np.argmax(power)] == pytest.approx(83333.332)
    assert power[freq == 0.0][0] == pytest.approx(-10.0)
    assert np.median(power) == pytest.approx(-35.0)


@pytest.mark.parametrize("case,message", [
    ("doppler_nocolumn.csv", "no column power_db"),
    ("doppler_garbled.csv", ":6: not a number"),
    ("doppler_absent.csv", "no such file"),
])
def test_doppler_bad_inputs_fail(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_doppler(os.path.join(CASES, case))


def test_doppler_falling_or_short_fails(tmp_path):
    rows = open(os.path.join(CASES, "doppler_spectrum.csv")).read().splitlines()
    (tmp_path / "falling.csv").write_text("\n".join([rows[0]] + rows[1:][::-1]) + "\n")
    with pytest.raises(plots.PlotError, match="not rising"):
        plots.read_doppler(str(tmp_path / "falling.csv"))
    (tmp_path / "short.csv").write_text("\n".join(rows[:5]) + "\n")
    with pytest.raises(plots.PlotError, match="4 points"):
        plots.read_doppler(str(tmp_path / "short.csv"))


# ---- the command: a plot that cannot be made writes nothing and fails ----------------------------

def test_missing_run_writes_no_picture(tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(tmp_path / "runs"), str(out), "dac", "doppler"]) == 1
    assert not list(out.iterdir())
    err = capsys.readouterr().err
    assert "dac: no dac run at tt" in err and "doppler: no model run at tt" in err


def test_run_folder_without_its_file_writes_no_picture(tmp_path, capsys):
    (tmp_path / "runs" / "model" / "spec" / "model" / "tt").mkdir(parents=True)
    out = tmp_path / "out"
    assert plots.main([str(tmp_path / "runs"), str(out), "doppler"]) == 1
    assert not (out / "doppler.png").exists()
    assert "doppler_spectrum.csv: no such file" in capsys.readouterr().err


def test_unknown_plot_name_is_refused(tmp_path):
    assert plots.main([str(tmp_path), str(tmp_path / "out"), "bode"]) == 2


# ---- the datasheet's table (doc/datasheet_table.py) ----------------------------------------------

_tspec = importlib.util.spec_from_file_location(
    "datasheet_table", os.path.join(HERE, "..", "doc", "datasheet_table.py"))
dtable = importlib.util.module_from_spec(_tspec)
_tspec.loader.exec_module(dtable)


def table_rows(*cases, run="CI run"):
    values = [v for c in cases for v in dtable.read_values(os.path.join(CASES, c))]
    text = dtable.table(values, dtable.load_config("signoff/sirdop.toml"), run)
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


@pytest.mark.parametrize("case", ["values_four_corners.csv", "values_reversed.csv"])
def test_table_min_typ_max_in_both_orders(case):
    rows = table_rows(case)
    # row, figure, limit, min, typ, max, unit, source, run
    assert rows["dynamic_range"][2:7] == [">= 74", "75.36 (ss_hot)", "75.98", "76.15 (ss_cold)", "dB"]
    assert rows["suppression"][3:6] == ["50.2 (tt)", "50.2", "55.8 (ss_cold)"]
    assert rows["dnl"][2:6] == ["<= 0.5", "0.0921 (tt sample 10003)", "0.1153 (median of 3)",
                                "0.1359 (tt sample 10002)"]
    assert rows["dynamic_range_80"][2] == ">= 80 (stretch)"
    assert rows["comp_offset_lsb"][2:4] == ["printed", "no figure in this run"]
    assert rows["dnl"][8] == "CI run"


def test_table_sources():
    rows = table_rows("values_four_corners.csv")
    # the noise deck instantiates the drawn LNA (through the AFE top); the dac deck does not
    assert rows["dynamic_range"][7] == "extracted sirdop_lna, other blocks schematic"
    assert rows["dnl"][7] == "schematic"
    assert rows["suppression_mismatch"][7] == "model"


@pytest.mark.parametrize("case,message", [
    ("values_garbled.csv", r":8: value '75.3.6' is not a number"),
    ("values_unknown_row.csv", r":12: row 'dnl_max' is not in the configuration"),
    ("values_absent.csv", "no such file"),
    ("doppler_spectrum.csv", "expected the header row,where,value,unit,netlist"),
])
def test_table_bad_inputs_fail(case, message):
    with pytest.raises(dtable.TableError, match=message):
        table_rows(case)


def test_table_unknown_corner_unit_or_twice_fails(tmp_path):
    head = "row,where,value,unit,netlist\n"
    for body, message in (("suppression,nokit_hot,50,dB,schematic\n", "no corner"),
                          ("suppression,tt,50,mV,schematic\n", "unit 'mV'"),
                          ("suppression,tt,50,dB,schematic\nsuppression,tt,51,dB,schematic\n",
                           "twice")):
        path = tmp_path / "values.csv"
        path.write_text(head + body)
        with pytest.raises(dtable.TableError, match=message):
            dtable.table(dtable.read_values(str(path)), dtable.load_config("signoff/sirdop.toml"), "r")


def test_table_command_prints_nothing_on_error(capsys):
    assert dtable.main([os.path.join(CASES, "values_garbled.csv")]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "not a number" in out.err
