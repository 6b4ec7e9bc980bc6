"""flagic.response: the transfer function of a half-clock-sampled step record, on records of
known answer."""

import numpy as np
import pytest
from scipy import signal

from flagic.response import ResponseError, from_record, from_samples

FS = 1e6            # clock; half-clock samples at 2 FS
FH = 2 * FS
FREQS = np.array([100.0, 2e3, 20e3, 100e3, 400e3])


def step_of(b, a, n=6000, first=100, amplitude=0.1):
    u = np.zeros(n)
    u[first:] = amplitude
    return signal.lfilter(b, a, u), first, amplitude


def expected(b, a):
    _, h = signal.freqz(b, a, worN=2 * np.pi * FREQS / FH)
    return h


def test_first_order():
    p = 0.97
    b, a = [1 - p], [1, -p]
    y, first, amp = step_of(b, a)
    r = from_samples(y, first, amp, FH, FREQS)
    assert np.allclose(r.h, expected(b, a), rtol=1e-9, atol=1e-12)
    assert r.magnitude_db[0] == pytest.approx(0.0, abs=1e-3)


def test_bandpass_biquad():
    # a band-pass of f0 20 kHz, Q 4 at the half-clock rate, by the bilinear transform
    w0, q = 2 * np.pi * 20e3, 4.0
    b, a = signal.bilinear([2 * w0 / q, 0], [1, w0 / q, w0 * w0], fs=FH)
    y, first, amp = step_of(b, a, n=20000)
    r = from_samples(y, first, amp, FH, FREQS)
    assert np.allclose(r.h, expected(b, a), rtol=1e-6, atol=1e-9)
    assert abs(r.h[2]) == pytest.approx(2.0, rel=2e-3)       # gain 2 at f0
    assert r.phase_deg[2] == pytest.approx(0.0, abs=0.5)


def test_from_record_rows_like_the_model():
    """Two rows a half clock, flat over the phase (the model's raw): the step from v(vin)."""
    p = 0.9
    b, a = [1 - p], [1, -p]
    y, first, amp = step_of(b, a, n=400, first=10)
    th = 0.5 / FS
    t = np.ravel([[k * th + 2e-9, (k + 1) * th] for k in range(len(y))])
    yy = np.repeat(y, 2)
    vin = np.repeat(np.where(np.arange(len(y)) >= first, amp, 0.0), 2)
    r = from_record(t, yy, vin, FS, FREQS)
    assert np.allclose(r.h, expected(b, a), rtol=1e-9, atol=1e-12)


def test_refuses_an_unsettled_record():
    b, a = [0.001], [1, -0.999]          # time constant of 1000 samples
    y, first, amp = step_of(b, a, n=1500)
    with pytest.raises(ResponseError, match="not settled"):
        from_samples(y, first, amp, FH, FREQS)


def test_refuses_no_step():
    with pytest.raises(ResponseError, match="zero"):
        from_samples(np.zeros(100), 10, 0.0, FH, FREQS)
    with pytest.raises(ResponseError, match="does not move"):
        from_samples(np.zeros(100), 10, 0.1, FH, FREQS)
