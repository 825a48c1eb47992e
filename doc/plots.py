"""The datasheet's curves (doc/datasheet.md), made from the run folders that signoff leaves.

    python3 doc/plots.py RUNS_DIR OUT_DIR [NAME ...]

RUNS_DIR holds one `signoff sim signoff/sirdop.toml BENCH --corner tt --samples 0 -j 1 --out
RUNS_DIR/BENCH` folder a bench (or a `signoff run`'s build folder, which holds spec/BENCH/tt); each
bench's run at tt is read from the first of RUNS_DIR/BENCH/spec/BENCH/tt, RUNS_DIR/spec/BENCH/tt and
RUNS_DIR/BENCH/tt that exists. NAME picks some of the plots (default: all of PLOTS).

  dac_dnl_inl.png  DNL and INL of the 1024 levels (dac bench: dac_levels.txt, read and checked by
                   sirdop.dnl; end-point LSB, INL(k) = sum of DNL(1..k) = (I(k) - I(0))/LSB - k);
                   where RUNS_DIR/dac_mismatch holds a mismatch run (`signoff sim ... dac --corner
                   tt --samples N --out RUNS_DIR/dac_mismatch`), its sample with the largest |DNL|
                   beside the run with no mismatch (every sample's table must read)
  noise.png        noise density at VIN over frequency (noise bench: noise_wide.raw and
                   ac_wide.raw, the output noise divided by |VIN -> output|, as sirdop.noise refers
                   it), the 0.5-1.5 MHz band marked with its flat-equivalent density from
                   noise_inband.raw and ac_inband.raw (sirdop.noise's en_vin_nv)
  lna_loop.png     LNA loop gain magnitude and phase in the reset and window states (lna_loop bench:
                   loop_reset.txt, loop_window.txt, read and checked by sirdop.loop)
  residue.png      each window's residue RES - ref_hold at its decision, cycle by cycle (system
                   bench: system.dat, read by sirdop.system), in the chain's LSB at RES at tt
  doppler.png      the slow-time Doppler spectrum of one gate sample over a 64-cycle ensemble (model
                   bench: doppler_spectrum.csv, columns freq_hz,power_db)

Every input is checked; a missing file, column or value raises PlotError (exit 1), and no picture is
written for it: a plot that cannot be made is an error, never a blank picture. The readers need
numpy only; matplotlib is imported when a picture is drawn. Each picture carries the run folder it
was made from."""
import csv
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from sirdop import chain_zero, dnl, loop, noise, system  # noqa: E402

SIZE_IN = (6.4, 4.0)          # 640 x 400 pixels at DPI
DPI = 100
LSB_RES_MV = chain_zero.LSB_RES_MV   # the chain's LSB at RES at tt (23 mV)
DOPPLER_FILE = "doppler_spectrum.csv"
DOPPLER_COLUMNS = ("freq_hz", "power_db")
DOPPLER_MIN_POINTS = 8


class PlotError(Exception):
    """An input of a plot is missing or garbled: no picture."""


# ---- run folders ---------------------------------------------------------------------------------

def run_folder(runs_dir, bench, corner="tt"):
    """The folder of BENCH's run at CORNER under RUNS_DIR (see the module's text)."""
    tried = [os.path.join(runs_dir, bench, "spec", bench, corner),
             os.path.join(runs_dir, "spec", bench, corner),
             os.path.join(runs_dir, bench, corner)]
    for folder in tried:
        if os.path.isdir(folder):
            return folder
    raise PlotError(f"no {bench} run at {corner} under {runs_dir} (looked for "
                    + ", ".join(tried) + ")")


def need_file(folder, name, bench):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (the {bench} deck writes it in its run folder)")
    return path


# ---- readers: numbers only, checked -------------------------------------------------------------

def dnl_inl(levels):
    """(codes 1..1023, DNL, INL) in end-point LSB of a checked 1024-level ramp (sirdop.dnl)."""
    try:
        d = dnl.dnl(levels)
    except dnl.LevelsError as err:
        raise PlotError(str(err)) from None
    return np.arange(1, dnl.N_CODES), d, np.cumsum(d)


def read_dac(folder):
    try:
        levels = dnl.read_levels(need_file(folder, dnl.LEVELS_FILE, "dac"))
    except dnl.LevelsError as err:
        raise PlotError(str(err)) from None
    return dnl_inl(levels)


def mismatch_samples(runs_dir, bench="dac", corner="tt"):
    """The mismatch samples' run folders of RUNS_DIR/BENCH_mismatch (a `signoff sim ... --samples N
    --out RUNS_DIR/BENCH_mismatch` run): [(sample number, folder)], rising. No such run: []; a run
    folder without a sample folder raises."""
    base = os.path.join(runs_dir, f"{bench}_mismatch", "spec", bench)
    if not os.path.isdir(os.path.join(runs_dir, f"{bench}_mismatch")):
        return []
    pat = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    found = sorted((int(m.group(1)), os.path.join(base, n))
                   for n in (os.listdir(base) if os.path.isdir(base) else [])
                   if (m := pat.match(n)) and os.path.isdir(os.path.join(base, n)))
    if not found:
        raise PlotError(f"{base}: no {corner}_sample_N run folder in the {bench} mismatch run")
    return found


def worst_sample(samples):
    """(sample, codes, DNL, INL) of the sample with the largest |DNL|; every sample must read."""
    if not samples:
        raise PlotError("no mismatch sample to choose from")
    worst = None
    for n, folder in samples:
        codes, d, inl = read_dac(folder)
        if worst is None or np.max(np.abs(d)) > np.max(np.abs(worst[2])):
            worst = (n, codes, d, inl)
    return worst


def vin_density(noise_raw, ac_raw, tag="wide"):
    """(f Hz, noise density at VIN in V/rtHz) from a .noise and an .ac plot (dicts of
    sirdop.noise.read_raw): the output noise over |VIN -> output|, as sirdop.noise refers it."""
    try:
        f, on, h = noise.spectrum_and_transfer(noise_raw, ac_raw, tag)
    except noise.NoiseDataError as err:
        raise PlotError(str(err)) from None
    if np.any(h <= 0) or np.any(on < 0):
        raise PlotError("zero transfer to the output or a negative noise density")
    return f, on / h


def band_density(f, en, band=noise.BAND):
    """Flat-equivalent density over the band: sqrt(integral of en^2 over the band / its width)."""
    sel = (f >= band[0] * 0.9999) & (f <= band[1] * 1.0001)
    if np.count_nonzero(sel) < 2:
        raise PlotError(f"fewer than two points in {band[0] / 1e6:g}-{band[1] / 1e6:g} MHz")
    return math.sqrt(float(np.trapezoid(en[sel] ** 2, f[sel])) / (f[sel][-1] - f[sel][0]))


def read_noise(folder):
    """The wide run's density at VIN (10 kHz-220 MHz) and the in-band run's flat equivalent over
    0.5-1.5 MHz (the density whose band integral is the one dr_db is computed from)."""
    runs = {}
    try:
        for tag in ("wide", "inband"):
            runs[tag] = vin_density(noise.read_raw(need_file(folder, f"noise_{tag}.raw", "noise")),
                                    noise.read_raw(need_file(folder, f"ac_{tag}.raw", "noise")), tag)
    except noise.NoiseDataError as err:
        raise PlotError(str(err)) from None
    f, en = runs["wide"]
    return f, en, band_density(*runs["inband"])


def loop_curve(freq, gain):
    """(f, |T| dB, unwrapped phase deg, crossings [(f, margin deg)]) of a checked loop gain."""
    try:
        crossings, _, _ = loop.margins(freq, gain)
    except loop.LoopError as err:
        raise PlotError(str(err)) from None
    return (np.asarray(freq), 20 * np.log10(np.abs(gain)),
            np.degrees(np.unwrap(np.angle(gain))), crossings)


def read_loops(folder, states=("reset", "window")):
    out = {}
    for state in states:
        try:
            out[state] = loop_curve(*loop.read_loop(need_file(folder, f"loop_{state}.txt", "lna_loop")))
        except (loop.LoopError, PlotError) as err:
            raise PlotError(f"{state}: {err}") from None
    return out


def cycle_residues(data):
    """Every whole T/R cycle of a system.dat table (sirdop.system's reading): a list of
    (cycle start s, [RES - ref_hold at windows 0..7] V), and the PD interval (pd_req's rise, fall).
    A cycle counts if its tail ends before pd_req rises or starts after it falls, and ends inside
    the record; each of its eight decisions needs its comparator edge (else PlotError)."""
    try:
        t = data["time"]
        half = float(np.median(data["vdd"])) / 2
        starts = system.rising_edges(t, data["trig"], half)
        clk = system.rising_edges(t, data["comp_clk"], half)
        rise = system.rising_edges(t, data["pd_req"], half)
        fall = system.falling_edges(t, data["pd_req"], half)
    except KeyError as err:
        raise PlotError(f"system data has no column {err}") from None
    if starts.size == 0:
        raise PlotError("no T/R cycle (tx_trig never rises)")
    if rise.size > 1 or fall.size > 1 or rise.size != fall.size:
        raise PlotError("pd_req must rise and fall once, or never")
    pd = (float(rise[0]), float(fall[0])) if rise.size else None
    tail = (system.N_TR + 8) * system.TCLK
    whole = [s for s in starts if s + tail < t[-1]
             and (pd is None or s + tail < pd[0] or s > pd[1])]
    if not whole:
        raise PlotError("no whole T/R cycle in the record")
    try:
        when = system.cycle_windows(np.array(whole), clk)
        return [(s, system.residues(data, w)) for s, w in zip(whole, when)], pd
    except system.SystemDataError as err:
        raise PlotError(str(err)) from None
    except KeyError as err:
        raise PlotError(f"system data has no column {err}") from None


def read_system(folder):
    try:
        data = system.load(need_file(folder, "system.dat", "system"))
    except system.SystemDataError as err:
        raise PlotError(str(err)) from None
    return cycle_residues(data)


def read_doppler(path):
    """(freq Hz, power dB) of a doppler_spectrum.csv: header freq_hz,power_db (other columns may
    follow), at least DOPPLER_MIN_POINTS rows of finite numbers, frequencies rising."""
    if os.path.isdir(path):
        path = os.path.join(path, DOPPLER_FILE)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (the model bench writes it in its run folder)")
    with open(path, newline="", encoding="ascii", errors="replace") as fh:
        rows = [r for r in csv.reader(fh) if any(c.strip() for c in r)]
    if not rows:
        raise PlotError(f"{path}: empty")
    head = [c.strip() for c in rows[0]]
    missing = [c for c in DOPPLER_COLUMNS if c not in head]
    if missing:
        raise PlotError(f"{path}:1: no column {', '.join(missing)} in the header {','.join(head)}")
    idx = [head.index(c) for c in DOPPLER_COLUMNS]
    freq, power = [], []
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(head):
            raise PlotError(f"{path}:{n}: {len(row)} fields, the header has {len(head)}")
        try:
            fq, pw = (float(row[i]) for i in idx)
        except ValueError:
            raise PlotError(f"{path}:{n}: not a number: {','.join(row)}") from None
        if not (math.isfinite(fq) and math.isfinite(pw)):
            raise PlotError(f"{path}:{n}: non-finite value: {','.join(row)}")
        freq.append(fq)
        power.append(pw)
    if len(freq) < DOPPLER_MIN_POINTS:
        raise PlotError(f"{path}: {len(freq)} points, at least {DOPPLER_MIN_POINTS} needed")
    freq = np.array(freq)
    if np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: frequencies are not rising")
    return freq, np.array(power)


# ---- pictures ----------------------------------------------------------------------------------

def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.0})
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def _save(fig, out, source):
    fig.text(0.995, 0.005, f"doc/plots.py from {source}", ha="right", va="bottom", fontsize=6,
             color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    # 8-bit palette keeps a line plot well under 60 kB
    fig.savefig(out, dpi=DPI, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as plt
    plt.close(fig)
    try:
        from PIL import Image
        with Image.open(out) as im:
            im.convert("RGB").quantize(colors=256).save(out, optimize=True)
    except ImportError:
        pass
    return out


def plot_dac(folder, out, source, samples=()):
    codes, d, inl = read_dac(folder)
    fig, (a1, a2) = _figure(2)
    k = int(np.argmax(np.abs(d)))
    title = f"DAC at tt (schematic): max |DNL| {abs(d[k]):.3f} LSB without mismatch"
    inl_title = f"max |INL| {np.max(np.abs(inl)):.3f} LSB without mismatch"
    if samples:
        n, wc, wd, winl = worst_sample(samples)
        a1.plot(wc, wd, color="C3", lw=0.5, label=f"sample {n}, worst of {len(samples)}")
        a2.plot(wc, winl, color="C3", lw=0.7, label=f"sample {n}")
        title += f", {np.max(np.abs(wd)):.3f} in sample {n}"
        inl_title += f", {np.max(np.abs(winl)):.3f} in sample {n}"
        source += f" and {os.path.dirname(os.path.dirname(samples[0][1]))}"
    a1.plot(codes, d, color="C0", lw=0.6, label="without mismatch")
    a1.set_title(title, fontsize=8)
    a1.set_ylabel("DNL (LSB)")
    a2.plot(codes, inl, color="C1" if not samples else "C0", lw=0.8, label="without mismatch")
    a2.set_title(inl_title, fontsize=8)
    a2.set_ylabel("INL (LSB, end points)")
    a2.set_xlabel("code")
    a2.set_xlim(0, dnl.N_CODES - 1)
    for a in (a1, a2):
        a.grid(True, lw=0.3)
        if samples:
            a.legend(loc="lower left", fontsize=6)
    return _save(fig, out, source)


def plot_noise(folder, out, source):
    f, en, flat = read_noise(folder)
    fig, (a,) = _figure(1)
    a.loglog(f, en * 1e9, color="C0")
    a.axvspan(*noise.BAND, color="C2", alpha=0.15, label="0.5-1.5 MHz")
    a.hlines(flat * 1e9, *noise.BAND, colors="C3",
             label=f"band, flat equivalent {flat * 1e9:.1f} nV/rtHz")
    a.set_title("Noise density at VIN, window state at mid-code, tt (.noise estimate)")
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("nV/rtHz at VIN")
    a.grid(True, which="both", lw=0.3)
    a.legend(loc="upper right")
    return _save(fig, out, source)


def plot_loop(folder, out, source):
    curves = read_loops(folder)
    fig, (am, ap) = _figure(2)
    for n, (state, (f, db, ph, crossings)) in enumerate(curves.items()):
        worst = min(pm for _, pm in crossings)
        fu = crossings[-1][0]
        am.semilogx(f, db, color=f"C{n}", label=f"{state}: {fu / 1e6:.1f} MHz, margin {worst:.1f} deg")
        ap.semilogx(f, ph, color=f"C{n}")
        for fk, pm in crossings:
            ap.plot([fk], [pm - 180.0], "o", color=f"C{n}", ms=3)
    am.axhline(0, color="0.3", lw=0.5)
    ap.axhline(-180, color="0.3", lw=0.5)
    am.set_title("LNA loop gain T(f) at tt (extracted LNA, loaded by the DAC buffer)")
    am.set_ylabel("|T| (dB)")
    ap.set_ylabel("phase of T (deg)")
    ap.set_xlabel("frequency (Hz)")
    am.legend(loc="lower left")
    for a in (am, ap):
        a.grid(True, which="both", lw=0.3)
    return _save(fig, out, source)


def plot_residue(folder, out, source):
    cycles, pd = read_system(folder)
    fig, (a,) = _figure(1)
    x = np.array([s for s, _ in cycles]) * 1e6
    r = np.array([v for _, v in cycles]) * 1e3 / LSB_RES_MV
    markers = "os^vD<>p"
    for k in range(8):
        a.plot(x + 0.12 * (k - 3.5), r[:, k], markers[k], ms=2.5, color=f"C{k}", label=f"window {k}")
    if pd is not None:
        a.axvspan(pd[0] * 1e6, pd[1] * 1e6, color="0.85")
        a.text(0.5 * (pd[0] + pd[1]) * 1e6, 140, "PD", ha="center", fontsize=7)
    # the system deck's schedule (sirdop.system): cycles before PD numbered from 1
    pre = [s * 1e6 for s, _ in cycles if pd is None or s < pd[0]]
    if len(pre) >= max(system.CYC_MEAS):
        cyc = system.N_TR * system.TCLK * 1e6
        for first, last, name in ((1, system.CYC_ZERO, "blanked"),
                                  (min(system.CYC_ACQ), max(system.CYC_ACQ), "search"),
                                  (min(system.CYC_MEAS), max(system.CYC_MEAS), "measured")):
            a.annotate("", (pre[first - 1] - 0.2, 100), (pre[last - 1] + cyc - 0.2, 100),
                       arrowprops={"arrowstyle": "<->", "lw": 0.6, "color": "0.3"})
            a.text(0.5 * (pre[first - 1] + pre[last - 1] + cyc) - 0.2, 140, name, ha="center",
                   fontsize=7)
        post = [s * 1e6 for s, _ in cycles if pd is not None and s > pd[1]]
        if post:
            a.text(0.5 * (post[0] + post[-1] + cyc), 140, "after the wake", ha="center", fontsize=7)
    a.set_yscale("symlog", linthresh=1.0)
    ticks = [-30, -10, -3, -1, 0, 1, 3, 10, 30]
    a.set_yticks(ticks, [str(t) for t in ticks])
    a.set_ylim(-60, 300)
    a.axhspan(-1, 1, color="C2", alpha=0.12)
    a.set_title("Residue RES - ref_hold at each decision, cycle by cycle, tt (system deck)")
    a.set_xlabel("start of the T/R cycle (us)")
    a.set_ylabel(f"residue (LSB of {LSB_RES_MV:g} mV at RES)")
    a.grid(True, which="major", lw=0.3)
    a.legend(loc="lower right", ncol=4, fontsize=6)
    return _save(fig, out, source)


def plot_doppler(folder, out, source):
    freq, power = read_doppler(folder)
    fig, (a,) = _figure(1)
    a.plot(freq / 1e3, power, color="C0", marker=".", ms=3)
    a.set_title(f"Slow-time Doppler spectrum of one gate sample, {len(freq)} bins (model, tt)")
    a.set_xlabel("Doppler frequency (kHz)")
    a.set_ylabel("power (dB)")
    a.grid(True, lw=0.3)
    return _save(fig, out, source)


# name: (bench whose tt run it reads, drawing function, output file)
PLOTS = {
    "dac": ("dac", plot_dac, "dac_dnl_inl.png"),
    "noise": ("noise", plot_noise, "noise.png"),
    "lna_loop": ("lna_loop", plot_loop, "lna_loop.png"),
    "residue": ("system", plot_residue, "residue.png"),
    "doppler": ("model", plot_doppler, "doppler.png"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 doc/plots.py RUNS_DIR OUT_DIR [" + " | ".join(PLOTS) + " ...]",
              file=sys.stderr)
        return 2
    runs, out_dir, names = argv[0], argv[1], argv[2:] or list(PLOTS)
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        print(f"plots: error: unknown plot {', '.join(unknown)} (known: {', '.join(PLOTS)})",
              file=sys.stderr)
        return 2
    os.makedirs(out_dir, exist_ok=True)
    failed = 0
    for name in names:
        bench, draw, fname = PLOTS[name]
        out = os.path.join(out_dir, fname)
        try:
            folder = os.path.abspath(run_folder(runs, bench))
            source = os.path.relpath(folder, ROOT) if folder.startswith(ROOT + os.sep) else folder
            if name == "dac":
                samples = [(n, os.path.abspath(f)) for n, f in mismatch_samples(runs)]
                samples = [(n, os.path.relpath(f, ROOT) if f.startswith(ROOT + os.sep) else f)
                           for n, f in samples]
                draw(folder, out, source, samples)
            else:
                draw(folder, out, source)
        except PlotError as err:
            print(f"plots: error: {name}: {err}", file=sys.stderr)
            failed += 1
            continue
        print(f"plots: {name}: {out} ({os.path.getsize(out) // 1024} kB)")
    if failed:
        print(f"plots: error: {failed} of {len(names)} plots not made", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
