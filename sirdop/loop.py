"""Phase margin of a feedback loop from the loop gain that a loop bench wrote.

The loop benches (benches/lna_loop.sp, benches/dacbuf_loop.sp, benches/boxcar_loop.sp) break each
loop at a port pair, take the loop gain T(f) by Tian's method and write it with ngspice's wrdata
(``set wr_singlescale``, ``set wr_vecnames``) to ``loop_NAME.txt`` in the run folder:

    frequency  NAME  NAME
    f0         Re T  Im T
    ...

T is the return ratio with the loop's sign taken out: a negative-feedback loop has T > 0 (phase
near 0 deg, or near -90 deg past a dominant pole) where its gain is high.

One method for every loop:

1. Checks before any figure (each failure raises LoopError; the command prints no figure for
   that loop and no pm_deg, and exits non-zero): the file exists; its header is ``frequency``
   and two columns; at least MIN_POINTS rows of three finite numbers; frequencies positive and
   rising.
2. Low-end sanity: at the lowest frequency |T| must be above 0 dB (the loop has gain where it
   should regulate) and the phase within +-LOW_END_PHASE_DEG of 0. A loop of the wrong sign
   starts near +-180 deg; a healthy one starts between -90 deg (past a dominant pole) and +90 deg
   (a feedback path that still rises with frequency there: the DAC buffer's integrator in the
   window, whose VG sees the DAC's output resistance, starts at +96 deg at ff_hot).
3. The loop must end below 0 dB at the highest frequency, so that its last crossing lies inside
   the sweep.
4. The phase is unwrapped from the low end (continuous from the wrapped low-end value). Every
   0 dB crossing, falling or rising, is found as a sign change of |T| in dB between neighbouring
   points (a point at exactly 0 dB counts once, with the points after it) and placed by linear
   interpolation of the dB value in log frequency; the phase there is interpolated the same way,
   and the crossing's margin is 180 deg + phase.
5. The loop's figure is its worst margin over all crossings; its unity-gain frequency is the
   highest crossing.

Usage: ``python3 -m sirdop.loop NAME [NAME ...] [--dir FOLDER]`` (folder default $SIGNOFF_DIR).
Prints, for each loop, ``pm_NAME = deg``, ``ugf_NAME_mhz = MHz``, ``crossings_NAME = n``,
``t0_NAME_db = dB`` (low-end gain), and when every loop passed its checks ``pm_deg = worst``
(over all the loops named).
"""

import math
import os
import sys

import numpy as np

MIN_POINTS = 20
LOW_END_PHASE_DEG = 120.0


class LoopError(Exception):
    """The loop-gain file is missing or garbled, or the loop fails a sanity check."""


def read_loop(path):
    """Frequencies (Hz) and complex loop gain from a wrdata file at ``path``, checked."""
    if not os.path.isfile(path):
        raise LoopError(f"loop-gain file not found: {path}")
    freq = []
    gain = []
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty")
    header = lines[0].split()
    if len(header) != 3 or header[0] != "frequency":
        raise LoopError(f"{path}:1: expected the header 'frequency NAME NAME', got {lines[0].strip()!r}")
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise LoopError(f"{path}:{lineno}: expected 'frequency re im', got {line.strip()!r}")
        try:
            f, re, im = (float(x) for x in fields)
        except ValueError:
            raise LoopError(f"{path}:{lineno}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(f) and math.isfinite(re) and math.isfinite(im)):
            raise LoopError(f"{path}:{lineno}: non-finite value: {line.strip()!r}")
        freq.append(f)
        gain.append(complex(re, im))
    return np.array(freq), np.array(gain)


def margins(freq, gain):
    """Check the loop and return (crossings, low-end gain in dB, low-end phase in deg).

    crossings is a list of (frequency Hz, phase margin deg) in rising frequency.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape:
        raise LoopError("frequency and gain must be 1-D arrays of one length")
    if len(freq) < MIN_POINTS:
        raise LoopError(f"{len(freq)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("non-finite frequency or gain")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must be positive and rising")
    mag = np.abs(gain)
    if np.any(mag == 0):
        raise LoopError("loop gain is exactly zero at some frequency")
    db = 20 * np.log10(mag)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # start the unwrapped phase on the wrapped low-end value (numpy's unwrap already does)
    low_db = float(db[0])
    low_phase = float(phase[0])
    if not low_db > 0:
        raise LoopError(f"loop gain at the low end ({freq[0]:.4g} Hz) is {low_db:.3g} dB, not above 0 dB")
    if abs(low_phase) > LOW_END_PHASE_DEG:
        raise LoopError(
            f"loop phase at the low end ({freq[0]:.4g} Hz) is {low_phase:.1f} deg, outside "
            f"+-{LOW_END_PHASE_DEG:.0f} deg: not a negative-feedback loop")
    if not db[-1] < 0:
        raise LoopError(
            f"loop gain at the high end ({freq[-1]:.4g} Hz) is {db[-1]:.3g} dB: the last crossing "
            "lies outside the sweep")
    logf = np.log10(freq)
    crossings = []
    for i in range(len(db) - 1):
        a, b = db[i], db[i + 1]
        if (a >= 0) != (b >= 0):
            u = a / (a - b)
            fk = 10 ** (logf[i] + u * (logf[i + 1] - logf[i]))
            ph = phase[i] + u * (phase[i + 1] - phase[i])
            crossings.append((float(fk), float(180.0 + ph)))
    if not crossings:
        raise LoopError("the loop gain never crosses 0 dB")
    return crossings, low_db, low_phase


def loop_figures(freq, gain):
    """(worst margin deg, highest crossing Hz, number of crossings, low-end gain dB)."""
    crossings, low_db, _ = margins(freq, gain)
    worst = min(pm for _, pm in crossings)
    return worst, crossings[-1][0], len(crossings), low_db


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if "--dir" in argv:
        k = argv.index("--dir")
        if k + 1 >= len(argv):
            print("loop: error: --dir needs a folder", file=sys.stderr)
            return 2
        folder = argv[k + 1]
        del argv[k:k + 2]
    if not argv or any(name.startswith("-") for name in argv):
        print("usage: python3 -m sirdop.loop NAME [NAME ...] [--dir FOLDER]", file=sys.stderr)
        return 2
    if not folder:
        print("loop: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    worst_all = None
    failed = 0
    for name in argv:
        path = os.path.join(folder, f"loop_{name}.txt")
        try:
            crossings, low_db, low_phase = margins(*read_loop(path))
        except LoopError as err:
            print(f"loop: error: {name}: {err}", file=sys.stderr)
            failed += 1
            continue
        for fk, pmk in crossings:
            print(f"loop: {name}: crossing at {fk / 1e6:.4g} MHz, margin {pmk:.2f} deg")
        worst = min(pm for _, pm in crossings)
        print(f"loop: {name}: low end {low_db:.1f} dB, {low_phase:.1f} deg")
        print(f"pm_{name} = {worst:.3f}")
        print(f"ugf_{name}_mhz = {crossings[-1][0] / 1e6:.4f}")
        print(f"crossings_{name} = {len(crossings)}")
        print(f"t0_{name}_db = {low_db:.2f}")
        worst_all = worst if worst_all is None else min(worst_all, worst)
    if failed:
        print(f"loop: error: {failed} of {len(argv)} loops failed their checks; no pm_deg",
              file=sys.stderr)
        return 1
    print(f"pm_deg = {worst_all:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
