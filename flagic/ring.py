"""Fit the ringing of a band-pass step response: f0 (undamped natural frequency) and Q.

The record is sampled once a clock period, at t_k = t0 + k / fs (t0 = 0.45 / fs by default: just
before the end of the first half clock of a clock that rises at t = 0, so each sample sees the
same phase; the instants are flagic.clock's). After the step the samples follow a pole pair and
a constant:

    x[n] = a1 x[n-1] + a2 x[n-2] + c                   (linear prediction, least squares)
    z^2 - a1 z - a2 = 0,  z = r exp(+-j theta)          (a complex pair: a1^2 + 4 a2 < 0)
    s = fs ln z = -sigma +- j omega_d
    f0 = |s| / (2 pi),  Q = |s| / (2 |Re s|)

f0 is |s|, the undamped natural frequency, not the ringing frequency omega_d = f0 sqrt(1 - 1/4Q^2).
The pole pair is then refined by a nonlinear least-squares fit of the samples themselves,

    x(tau) = C + exp(-sigma tau) (A cos(omega_d tau) + B sin(omega_d tau)),

and the refined pair is kept when it fits the samples better.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .clock import TOLERANCE, first_sample, sample
from .step import StepError, find_step


class FitError(Exception):
    """A record with no ringing to fit: the message names why."""


MIN_SAMPLES = 10          # samples after the start, at least
MIN_CYCLES = 0.5          # ringing cycles in the fitted window, at least
MIN_AMPLITUDE = 1e-6      # ringing amplitude against the record's largest |value|, at least
MAX_RESIDUAL = 0.05       # rms misfit against the ringing amplitude, at most


@dataclass
class Ringing:
    f0_hz: float          # undamped natural frequency |s| / 2 pi
    q: float              # |s| / (2 |Re s|)
    sigma: float          # decay rate, 1/s
    omega_d: float        # ringing frequency, rad/s
    amplitude: float      # of the ringing at the first fitted sample
    offset: float         # the constant it settles to
    residual: float       # rms misfit / amplitude
    samples: int          # samples fitted
    start: float          # time of the first fitted sample, s
    refined: bool         # True when the nonlinear fit was kept


def _linear_parts(n: np.ndarray, x: np.ndarray, sigma_n: float, omega_n: float):
    """A, B, C for a given pole pair (per-sample sigma and omega): linear least squares."""
    decay = np.exp(-sigma_n * n)
    basis = np.column_stack([decay * np.cos(omega_n * n), decay * np.sin(omega_n * n),
                             np.ones_like(n)])
    coef, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return coef, basis @ coef - x


def fit_samples(tk: np.ndarray, xk: np.ndarray, fs: float) -> Ringing:
    """f0 and Q of the samples xk (taken at tk, one per 1/fs), all of them after the step."""
    if len(xk) < MIN_SAMPLES:
        raise FitError(f"no ringing: too few samples after the start ({len(xk)}, "
                       f"at least {MIN_SAMPLES})")
    scale = float(np.max(np.abs(xk)))
    mean = float(np.mean(xk))
    x = xk - mean
    if np.ptp(x) <= MIN_AMPLITUDE * max(scale, 1e-9):
        raise FitError(f"no ringing: the samples are flat (peak to peak {np.ptp(x):.3g})")

    # linear prediction: x[n] = a1 x[n-1] + a2 x[n-2] + c
    rows = np.column_stack([x[1:-1], x[:-2], np.ones(len(x) - 2)])
    (a1, a2, _c), *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    disc = a1 * a1 + 4 * a2
    if disc >= 0:
        raise FitError("no ringing: no complex pole pair (the samples do not oscillate: "
                       f"a1 = {a1:.6g}, a2 = {a2:.6g})")
    z = complex(a1 / 2, math.sqrt(-disc) / 2)
    if abs(z) >= 1:
        raise FitError(f"no decaying ringing: the pole pair is outside the unit circle "
                       f"(|z| = {abs(z):.6g})")
    s_n = np.log(z)                       # s / fs: per-sample decay and angle
    sigma_n, omega_n = -s_n.real, s_n.imag

    n = np.arange(len(x), dtype=float)
    coef, res = _linear_parts(n, x, sigma_n, omega_n)
    cost = float(np.sum(res * res))
    refined = False

    # refine: damped sinusoid plus offset, all five parameters (sigma, omega in units of fs)
    def misfit(p):
        decay = np.exp(-p[0] * n)
        return p[2] * decay * np.cos(p[1] * n) + p[3] * decay * np.sin(p[1] * n) + p[4] - x

    try:
        sol = least_squares(misfit, [sigma_n, omega_n, *coef], method="lm",
                            x_scale=[max(sigma_n, 1e-6), omega_n,
                                     *(np.abs(coef) + np.ptp(x))], max_nfev=2000)
        sol_cost = float(np.sum(sol.fun ** 2))
        if (sol.success and 0 < sol.x[0] and 0 < sol.x[1] < math.pi
                and sol_cost < cost):
            sigma_n, omega_n = float(sol.x[0]), float(sol.x[1])
            coef, res, cost = sol.x[2:], sol.fun, sol_cost
            refined = True
    except (ValueError, np.linalg.LinAlgError):
        pass

    amplitude = float(math.hypot(coef[0], coef[1]))
    if amplitude <= MIN_AMPLITUDE * max(scale, 1e-9):
        raise FitError(f"no ringing: its amplitude {amplitude:.3g} is too small against the "
                       f"record's level {scale:.3g}")
    residual = math.sqrt(cost / len(x)) / amplitude
    if residual > MAX_RESIDUAL:
        raise FitError(f"no clean ringing: the damped sine misses the samples by "
                       f"{100 * residual:.3g} % of its amplitude (at most {100 * MAX_RESIDUAL:g} %)")
    cycles = omega_n * (len(x) - 1) / (2 * math.pi)
    if cycles < MIN_CYCLES:
        raise FitError(f"no ringing: the fitted window holds {cycles:.2g} cycles "
                       f"(at least {MIN_CYCLES:g})")

    s_abs = math.hypot(sigma_n, omega_n) * fs
    return Ringing(f0_hz=s_abs / (2 * math.pi), q=s_abs / (2 * sigma_n * fs),
                   sigma=sigma_n * fs, omega_d=omega_n * fs, amplitude=amplitude,
                   offset=float(coef[2]) + mean, residual=residual, samples=len(x),
                   start=float(tk[0]), refined=refined)


def fit_record(t: np.ndarray, x: np.ndarray, fs: float, t0: float | None = None,
               start: float | None = None) -> Ringing:
    """Sample a record at t0 + k/fs and fit its ringing from the first sample at or after `start`
    (default: the first sample after the largest jump between two samples, flagic.step's
    fallback)."""
    if fs <= 0:
        raise FitError(f"fs must be positive (got {fs:g})")
    if t0 is None:
        t0 = first_sample(fs)
    if len(t) < 2 or not t[-1] > t[0]:
        raise FitError(f"no ringing: too few samples (the record holds {len(t)} points)")
    if np.any(np.diff(t) < 0):
        raise FitError("the time vector runs backwards")
    if start is None:
        try:
            start = find_step(t, x, fs, t0=t0).time
        except StepError as e:
            raise FitError(f"no ringing: {e}") from None
    tk, xk = sample(t, x, fs, t0)
    first = int(np.searchsorted(tk, start - TOLERANCE / fs, side="left"))
    return fit_samples(tk[first:], xk[first:], fs)
