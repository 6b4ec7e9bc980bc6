"""Supply rejection of the band-pass filter from three records (design review R14).

    STEP    a step on VIN, no ripple
    RIPPLE  VIN quiet, a sine of amplitude --amp at --f on AVDD
    QUIET   VIN quiet, no ripple: the filter's own start-up alone

The input side: the once-a-clock samples of STEP minus those of QUIET are the step response
alone (the filter's start-up ringing, a few mV at the poles, cancels); its ringing after the fit
start gives the poles (flagic.ring) and the band-pass gain at f0 (flagic.fit.response_at_f0, high-
frequency gain 0), over the step's size; the step's time comes from v(vin) or --tstep, its size
from v(vin) or --vstep.

The supply side: the once-a-clock samples of RIPPLE minus those of QUIET, from the end of the
first clock on, are fitted with the forced tone at --f beside the poles' damped pair (the
ripple's own start-up transient) and a constant; the tone's amplitude over --amp is the gain from
AVDD.

    gain_vin_db, gain_avdd_db, psr_db = gain_vin_db - gain_avdd_db, psr_fit_misfit_uv (rms)

psr-scale: the two supply responses RIPPLE - QUIET and RIPPLE2 - QUIET fitted alike with one pole
pair (from STEP - QUIET when given, else fitted beside the tone: flagic.fit.fit_free_pair), and
the ratio of their tones in dB: psr_scale_db (40 mV against 20 mV of ripple reads 6.02 dB for a
linear response).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .clock import TOLERANCE
from .fit import FitFailure, fit_free_pair, linear_fit, pair_columns, response_at_f0, tone_columns
from .measure import (Figures, MeasureError, before_level, blame, check_pair, clock_difference,
                      db, input_step, vin_quiet)
from .rawfile import Record
from .ring import Ringing, fit_samples
from .step import fit_start

MIN_PERIODS = 1.5        # periods of the tone in a fitted window, at least


@dataclass
class InputSide:
    ring: Ringing
    gain: float          # |H(j w0)|, the band-pass gain at f0
    tstep: float


def input_side(step_rec: Record, quiet: Record, fs: float, tstep: float | None,
               vstep: float | None) -> InputSide:
    step, size = input_step(step_rec, fs, tstep, vstep)
    tk, d = clock_difference(step_rec, quiet, fs, 1 / fs, same_length=False)
    check_pair(tk, d, step.time, size, step_rec, quiet)
    with blame(step_rec.path):
        before = before_level(tk, d, step.time, fs, step_rec.path)
        fit = tk >= fit_start(step, fs) - TOLERANCE / fs
        ring = fit_samples(tk[fit], d[fit], fs)
        cols = [*pair_columns(tk[fit], ring.sigma, ring.omega_d, step.time), np.ones(fit.sum())]
        (a_cos, b_sin, c), _ = linear_fit(cols, d[fit])
        h = response_at_f0(a_cos, b_sin, c - before, ring.sigma, ring.omega_d, size, 0.0)
    return InputSide(ring, abs(h), step.time)


@dataclass
class SupplySide:
    amplitude: float     # of the forced tone, V
    misfit: float        # rms, V


def supply_difference(ripple: Record, quiet: Record, fs: float) -> tuple[np.ndarray, np.ndarray]:
    for rec in (ripple, quiet):
        with blame(rec.path):
            vin_quiet(rec, fs)
    tk, d = clock_difference(ripple, quiet, fs, 1 / fs, same_length=True)
    if not np.any(d):
        raise MeasureError("the ripple record and the quiet record are the same: no response "
                           "from AVDD to fit", f"{ripple.path}, {quiet.path}")
    return tk, d


def supply_side(tk, d, f: float, sigma: float, omega_d: float, fs: float, where: str) -> SupplySide:
    with blame(where):
        check_tone(tk, f, fs)
        w = 2 * math.pi * f
        cols = [*tone_columns(tk, w), *pair_columns(tk, sigma, omega_d, 0.0), np.ones_like(tk)]
        coef, misfit = linear_fit(cols, d)
    return SupplySide(math.hypot(coef[0], coef[1]), misfit)


def check_tone(tk, f: float, fs: float) -> None:
    if not 0 < f < fs / 2:
        raise FitFailure(f"--f {f:g} Hz is not between 0 and half the clock ({fs / 2:g} Hz)")
    if len(tk) < 2 or (tk[-1] - tk[0]) * f < MIN_PERIODS:
        span = tk[-1] - tk[0] if len(tk) else 0.0
        raise FitFailure(f"the window ({span:.3g} s) holds fewer than {MIN_PERIODS:g} periods "
                         f"of {f:g} Hz")


def psr(step_rec: Record, ripple: Record, quiet: Record, fs: float, amp: float, f: float,
        tstep: float | None = None, vstep: float | None = None) -> Figures:
    if not amp > 0:
        raise MeasureError(f"--amp must be positive (got {amp:g})")
    vin = input_side(step_rec, quiet, fs, tstep, vstep)
    tk, d = supply_difference(ripple, quiet, fs)
    sup = supply_side(tk, d, f, vin.ring.sigma, vin.ring.omega_d, fs, ripple.path)
    g_vin = db(vin.gain, "the band-pass gain at f0", step_rec.path)
    g_avdd = db(sup.amplitude / amp, "the gain from AVDD", ripple.path)
    out = Figures()
    out.add("gain_vin_db", g_vin, ".5g")
    out.add("gain_avdd_db", g_avdd, ".5g")
    out.add("psr_db", g_vin - g_avdd, ".5g")
    out.add("psr_fit_misfit_uv", 1e6 * sup.misfit, ".4g")
    return out


def psr_scale(ripple: Record, ripple2: Record, quiet: Record, fs: float, f: float,
              step_rec: Record | None = None, tstep: float | None = None,
              vstep: float | None = None) -> Figures:
    tk1, d1 = supply_difference(ripple, quiet, fs)
    tk2, d2 = supply_difference(ripple2, quiet, fs)
    if step_rec is not None:
        ring = input_side(step_rec, quiet, fs, tstep, vstep).ring
        sigma, omega_d = ring.sigma, ring.omega_d
    else:
        with blame(ripple.path):
            check_tone(tk1, f, fs)
            w = 2 * math.pi * f
            pair = fit_free_pair(tk1, d1, [*tone_columns(tk1, w), np.ones_like(tk1)], 0.0, fs)
            sigma, omega_d = pair.sigma, pair.omega_d
    one = supply_side(tk1, d1, f, sigma, omega_d, fs, ripple.path)
    two = supply_side(tk2, d2, f, sigma, omega_d, fs, ripple2.path)
    a1 = db(one.amplitude, "the response to the first ripple", ripple.path)
    a2 = db(two.amplitude, "the response to the second ripple", ripple2.path)
    out = Figures()
    out.add("psr_scale_db", a2 - a1, ".4g")
    return out
