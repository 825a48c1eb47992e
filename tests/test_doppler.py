"""sirdop/doppler.py: the Doppler SNR of a slow-time sequence."""
import math

import numpy as np
import pytest

from sirdop import doppler


def tone(n, m0, amp, sigma, seed=1):
    rng = np.random.default_rng(seed)
    return amp * np.cos(2 * math.pi * m0 * np.arange(n) / n + 0.3) + sigma * rng.standard_normal(n)


def test_known_answer():
    # A cos + white noise of sigma over N cycles: SNR = (A^2 / 2) / sigma^2 x N = 36.99 + 36.12 dB
    snr, _ = doppler.snr_db(tone(4096, 100, 1.0, 0.01), 100)
    assert snr == pytest.approx(10 * math.log10(0.5 / 1e-4 * 4096), abs=0.15)
    # 64 cycles, as the model bench: the per-cycle SNR plus 18.06 dB (within the estimate's spread)
    snr64, _ = doppler.snr_db(tone(64, 13, 1.0, 0.1), 13)
    assert snr64 == pytest.approx(10 * math.log10(0.5 / 0.01 * 64), abs=1.5)


def test_twice_the_amplitude_is_6_db():
    a, _ = doppler.snr_db(tone(4096, 100, 1.0, 0.01), 100)
    b, _ = doppler.snr_db(tone(4096, 100, 2.0, 0.01), 100)
    assert b - a == pytest.approx(6.02, abs=0.05)


def test_dc_does_not_count():
    x = tone(4096, 100, 1.0, 0.01)
    a, _ = doppler.snr_db(x, 100)
    b, _ = doppler.snr_db(x + 50.0, 100)   # a frozen clutter residue
    assert b == pytest.approx(a, abs=1e-6)


def test_wrong_bin_reads_noise():
    snr, _ = doppler.snr_db(tone(4096, 100, 1.0, 0.01), 300)
    assert snr < 0


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        doppler.snr_db([1.0, 2.0, 3.0], 1)
    x = tone(64, 13, 1.0, 0.01)
    x[5] = float("nan")
    with pytest.raises(ValueError):
        doppler.snr_db(x, 13)
    with pytest.raises(ValueError):
        doppler.snr_db(tone(64, 13, 1.0, 0.01), 0)
    with pytest.raises(ValueError):
        doppler.snr_db(np.cos(2 * math.pi * 13 * np.arange(64) / 64), 13)   # no noise at all
