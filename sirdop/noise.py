"""Figures of the noise deck (benches/noise.sp): dynamic range in band and sampled, shares.

Inputs (ngspice ascii raw files in the run folder):
  noise_inband.raw  .noise 0.5-1.5 MHz: onoise_spectrum and each device's contribution (V/rtHz at
                    the output, the voltage across Cro)
  ac_inband.raw     h = output / VIN over the same frequencies (complex)
  noise_wide.raw    .noise 10 kHz-200 MHz: onoise_spectrum
  ac_wide.raw       h over the same frequencies
The noise is referred to VIN by |h(f)|. Figures:
  dr_db          20 log10(FULL_SCALE_RMS / sqrt(integral of S_vin over 0.5-1.5 MHz)): the
                 specification's dynamic range, a .noise estimate in continuous time.
  dr_sampled_db  architecture section 5 and review DR-3: a window's charge is Cro times the change
                 of the output over W, so the per-window noise is the output noise weighted by
                 |2 sin(pi f W)|^2 up to 200 MHz, referred to VIN by |h| at 1 MHz, plus the
                 integrating cell's reset kT/C (sqrt(k T (Cro + Cbox)) / Cro); folded at 4 MS/s,
                 half of it lies in 0.5-1.5 MHz (white after folding), and that half is set
                 against the full-scale clutter.
  en_vin_nv      the in-band noise as a flat density at VIN (nV/rtHz).
  share_<group>  each block's part of the in-band output noise power, in percent.
The deck's DC-only servos (VCCS through a 1e6 s low-pass) must be silent at every analysed
frequency: the bench's own elements (group "bench") may hold at most BENCH_SHARE_MAX_PCT of the
in-band output noise, else the figures are not the channel's and NoiseDataError is raised.
A missing file, vector or point, or a non-finite value, raises NoiseDataError.
"""
import math
import os
import sys

import numpy as np

FULL_SCALE_RMS = 0.2 / math.sqrt(2)     # 200 mVpk clutter at VIN
BAND = (0.5e6, 1.5e6)
W = 5 * 31.25e-9                        # window: 5 clocks of 32 MHz
FS = 4e6                                # sample rate
CRO = 5e-12
CBOX = 0.5e-12
K_B = 1.380649e-23
BENCH_SHARE_MAX_PCT = 0.5               # servos and other bench elements: silent in band

DEVICE_ENDINGS = ("fet_01v8", "fet_01v8_hvt", ".rhead", ".rbody")
GROUPS = {"xlna": "lna", "xbuf": "dacbuf", "xdac": "dac", "xbox": "boxcar", "xbias": "bias",
          "xcmp": "comp"}


class NoiseDataError(ValueError):
    """A noise deck output is missing or not what the deck writes."""


def read_raw(path):
    """Read an ngspice ascii raw file: {name: array} (complex where the plot is complex)."""
    if not os.path.isfile(path):
        raise NoiseDataError(f"{path}: no such file (did the noise deck run?)")
    with open(path) as fh:
        lines = fh.read().splitlines()
    head = {}
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        if ":" in lines[i]:
            k, v = lines[i].split(":", 1)
            head[k.strip()] = v.strip()
        i += 1
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except (KeyError, ValueError) as exc:
        raise NoiseDataError(f"{path}: no variable or point count") from exc
    cplx = "complex" in head.get("Flags", "")
    names = []
    for j in range(nvar):
        parts = lines[i + 1 + j].split()
        if len(parts) < 2:
            raise NoiseDataError(f"{path}: bad variable line {lines[i + 1 + j]!r}")
        names.append(parts[1])
    i += 1 + nvar
    if i >= len(lines) or not lines[i].startswith("Values:"):
        raise NoiseDataError(f"{path}: no Values section")
    tokens = " ".join(lines[i + 1:]).split()
    per = nvar + 1                       # each point starts with its index
    if len(tokens) != per * npts:
        raise NoiseDataError(f"{path}: {len(tokens)} values, expected {per * npts}")
    vals = np.empty((npts, nvar), dtype=complex if cplx else float)
    for p in range(npts):
        row = tokens[p * per + 1:(p + 1) * per]
        for j, tok in enumerate(row):
            try:
                if cplx:
                    re_, im_ = tok.split(",")
                    vals[p, j] = complex(float(re_), float(im_))
                else:
                    vals[p, j] = float(tok)
            except ValueError as exc:
                raise NoiseDataError(f"{path}: bad value {tok!r}") from exc
    if not np.all(np.isfinite(vals)):
        raise NoiseDataError(f"{path}: non-finite values")
    return {n: vals[:, j] for j, n in enumerate(names)}


def need(d, name, path):
    if name not in d:
        raise NoiseDataError(f"{path}: no vector {name}")
    return d[name]


def group_of(vector):
    """Block group of a per-device noise vector name, None for totals and device parts."""
    if not vector.startswith("onoise"):
        return None
    name = vector[len("onoise"):].lstrip("._")
    if name == "spectrum":
        return None
    parts = name.split(".")
    if len(parts) == 1:                       # a top-level element: rm, rvin, rsv ...
        if name.endswith("_thermal") or name.endswith("_1overf"):
            return None
        return {"rm": "transducer", "rvin": "transducer"}.get(name, "bench")
    if not name.endswith(DEVICE_ENDINGS):
        return None
    if len(parts) > 2 and parts[1] == "xafe":
        blk = parts[2]
        if blk == "xc" and len(parts) > 3:    # sirdop_afe wraps the wired channel as xc
            blk = parts[3]
        if blk.startswith("xbuf_"):
            return "line_buffers"
        return GROUPS.get(blk, blk)
    return "bench"


def integrate(f, y):
    return float(np.trapezoid(y, f))


def spectrum_and_transfer(noise, ac, tag):
    """Output noise density and |h| on the noise run's frequencies (|h| interpolated in log f, since
    ngspice's .noise and .ac sweeps do not land on the same points)."""
    f = np.real(need(noise, "frequency", f"noise_{tag}.raw"))
    on = np.real(need(noise, "onoise_spectrum", f"noise_{tag}.raw"))
    fa = np.real(need(ac, "frequency", f"ac_{tag}.raw"))
    h = np.abs(need(ac, "h", f"ac_{tag}.raw"))
    if f.size < 3 or fa.size < 3 or fa[0] > f[0] * 1.0001 or fa[-1] < f[-1] * 0.9999:
        raise NoiseDataError(f"the {tag} ac run does not cover the noise run's frequencies")
    return f, on, np.interp(np.log(f), np.log(fa), h)


def figures(inband, ac_in, wide, ac_wide, temp_c):
    f, on, h = spectrum_and_transfer(inband, ac_in, "inband")
    if f[0] > BAND[0] * 1.0001 or f[-1] < BAND[1] * 0.9999:
        raise NoiseDataError("in-band run does not span 0.5-1.5 MHz")
    if np.any(h <= 0):
        raise NoiseDataError("zero transfer to the output")
    s_vin = (on / h) ** 2
    sel = (f >= BAND[0] * 0.9999) & (f <= BAND[1] * 1.0001)
    v2 = integrate(f[sel], s_vin[sel])
    dr = 20 * math.log10(FULL_SCALE_RMS / math.sqrt(v2))
    en = math.sqrt(v2 / (BAND[1] - BAND[0]))

    total = integrate(f[sel], on[sel] ** 2)
    shares = {}
    for name, vec in inband.items():
        g = group_of(name)
        if g is None:
            continue
        shares[g] = shares.get(g, 0.0) + integrate(f[sel], np.real(vec)[sel] ** 2)
    if not shares:
        raise NoiseDataError("noise_inband.raw has no per-device contributions")
    shares = {g: 100.0 * p / total for g, p in shares.items()}
    if shares.get("bench", 0.0) > BENCH_SHARE_MAX_PCT:
        raise NoiseDataError(f"bench elements make {shares['bench']:.2f} % of the in-band noise "
                             f"(at most {BENCH_SHARE_MAX_PCT} %): a servo is not silent")

    fw, ow, hw = spectrum_and_transfer(wide, ac_wide, "wide")
    if fw[-1] < 199e6:
        raise NoiseDataError("wide run stops below 200 MHz")
    h1 = float(np.interp(math.log(1e6), np.log(fw), hw))
    weight = (2 * np.sin(np.pi * fw * W)) ** 2
    var_win = integrate(fw, ow ** 2 * weight) / h1 ** 2
    var_reset = K_B * (temp_c + 273.15) * (CRO + CBOX) / CRO ** 2 / h1 ** 2
    var_inband = 0.5 * (var_win + var_reset)
    dr_s = 20 * math.log10(FULL_SCALE_RMS / math.sqrt(var_inband))
    return {
        "dr_db": dr,
        "en_vin_nv": en * 1e9,
        "dr_sampled_db": dr_s,
        "window_noise_uv": math.sqrt(var_win + var_reset) * 1e6,
        "shares": shares,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    temp = os.environ.get("SIGNOFF_TEMP")
    try:
        if temp is None:
            raise NoiseDataError("SIGNOFF_TEMP is not set: the reset kT/C needs the temperature")
        r = figures(read_raw(os.path.join(folder, "noise_inband.raw")),
                    read_raw(os.path.join(folder, "ac_inband.raw")),
                    read_raw(os.path.join(folder, "noise_wide.raw")),
                    read_raw(os.path.join(folder, "ac_wide.raw")), float(temp))
    except (NoiseDataError, ValueError) as exc:
        print(f"noise: error: {exc}", file=sys.stderr)
        return 1
    print(f"dr_db = {r['dr_db']:.3f}")
    print(f"en_vin_nv = {r['en_vin_nv']:.3f}")
    print(f"dr_sampled_db = {r['dr_sampled_db']:.3f}")
    print(f"window_noise_uv = {r['window_noise_uv']:.3f}")
    for g in sorted(r["shares"]):
        print(f"share_{g}_pct = {r['shares'][g]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
