"""Harmonic distortion of a record driven by a sine at --f from rest (the thd bench).

The once-a-clock samples from the end of the first clock on are fitted by least squares with
harmonics 1 to 5 of --f (a cosine and a sine each), the start-up transient's damped pole pair and
a constant; the pair's decay and frequency are fitted too (flagic.fit.fit_free_pair), so the
start-up, which a DFT of the same window would leak into the harmonic bins, is not read as
distortion.

    fundamental_mv     amplitude of harmonic 1, mV
    thd_dbc            sqrt(a2^2 + ... + a5^2) / a1, in dB
    thd_fit_misfit_uv  rms misfit of the fit, uV

Sanity checks: the fifth harmonic below half the clock; at least two periods of --f in the
window; the misfit at most MAX_MISFIT of the fundamental.
"""

from __future__ import annotations

import math

import numpy as np

from .clock import sample
from .fit import FitFailure, fit_free_pair, tone_columns
from .measure import Figures, blame, db
from .psr import MIN_PERIODS
from .rawfile import Record

HARMONICS = 5
MAX_MISFIT = 0.01        # rms misfit against the fundamental's amplitude, at most


def thd(rec: Record, fs: float, f: float) -> Figures:
    with blame(rec.path):
        if not 0 < HARMONICS * f < fs / 2:
            raise FitFailure(f"harmonic {HARMONICS} of --f {f:g} Hz is not below half the clock "
                             f"({fs / 2:g} Hz)")
        tk, xk = sample(rec.t, rec.x, fs, t_from=1 / fs)
        if len(tk) < 2 or (tk[-1] - tk[0]) * f < MIN_PERIODS:
            raise FitFailure(f"the record holds fewer than {MIN_PERIODS:g} periods of {f:g} Hz "
                             "after the first clock")
        w = 2 * math.pi * f
        fixed = [c for h in range(1, HARMONICS + 1) for c in tone_columns(tk, h * w)]
        fixed.append(np.ones_like(tk))
        pair = fit_free_pair(tk, xk, fixed, 0.0, fs)
        amps = [math.hypot(pair.coef[2 * i], pair.coef[2 * i + 1]) for i in range(HARMONICS)]
        if not amps[0] > 0:
            raise FitFailure("no fundamental: its fitted amplitude is zero")
        if pair.misfit > MAX_MISFIT * amps[0]:
            raise FitFailure(f"the fit misses the samples by {1e6 * pair.misfit:.3g} uV rms, over "
                             f"{100 * MAX_MISFIT:g} % of the fundamental ({1e3 * amps[0]:.4g} mV)")
        distortion = math.sqrt(sum(a * a for a in amps[1:]))
        out = Figures()
        out.add("fundamental_mv", 1e3 * amps[0], ".6g")
        out.add("thd_dbc", db(distortion / amps[0], "the harmonics' sum"), ".4g")
        out.add("thd_fit_misfit_uv", 1e6 * pair.misfit, ".4g")
    return out
