"""Doppler SNR of one gate sample's slow-time sequence over an ensemble.

x[n], n = 0..N-1: the residue of one gate sample in N successive T/R cycles (codes frozen). Its
spectrum X[m] = sum x[n] exp(-2 pi i m n / N) (rectangular window: the echo's phase steps by a whole
number of bins' worth each cycle, so it falls on one bin). With P[m] = |X[m]|^2, m = 0..N-1:

  tone   P[m0] + P[N - m0]                     (both sides of the tone at bin m0)
  noise  the mean of the other bins (DC, m = 0, and the tone's neighbours m0 +- 1 on both sides
         excluded): the noise in one bin of the ensemble's spectrum
  snr_db = 10 log10(tone / noise)
For a tone of amplitude A in white noise of sigma per cycle this is (A^2 / 2 sigma^2) x N: the
per-cycle SNR with the ensemble's coherent gain N (18 dB for 64 cycles).

The clutter residue is frozen through the ensemble: it lands in DC, which is excluded.
"""
import numpy as np


def snr_db(x, m0):
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 8 or not np.all(np.isfinite(x)):
        raise ValueError(f"a slow-time sequence of {n} finite values is needed (at least 8)")
    if not 2 <= m0 <= n // 2 - 2:
        raise ValueError(f"tone bin {m0} must lie in 2 .. {n // 2 - 2}")
    p = np.abs(np.fft.fft(x)) ** 2
    tone = p[m0] + p[n - m0]
    excl = {0, m0, n - m0, m0 - 1, m0 + 1, n - m0 - 1, n - m0 + 1}
    noise_bins = [p[m] for m in range(n) if m not in excl]
    noise = float(np.mean(noise_bins))
    if noise <= 1e-12 * tone:
        raise ValueError("no noise in the sequence (the model's noise off?): the SNR is not defined")
    return 10 * np.log10(tone / noise), p


def write_spectrum(path, p, prf_hz):
    """One-sided slow-time spectrum as freq_hz,power_db (relative to the largest non-DC bin)."""
    n = len(p)
    half = p[: n // 2 + 1]
    ref = max(float(np.max(half[1:])), 1e-300)
    with open(path, "w") as fh:
        fh.write("freq_hz,power_db\n")
        for m, v in enumerate(half):
            fh.write(f"{m * prf_hz / n:.3f},{10 * np.log10(max(v, 1e-300) / ref):.3f}\n")
