"""Least-squares fits on once-a-clock samples: tones, a damped pole pair and a constant.

A pole pair s = -sigma +- j omega_d contributes, with tau = t - origin,

    exp(-sigma tau) (A cos(omega_d tau) + B sin(omega_d tau)),

a tone of angular frequency w contributes a cos(w t) + b sin(w t). With the pair known, every
fit here is linear. With it unknown (the start-up transient beside a forced response) the pair is
found by variable projection: for each (sigma, omega_d) the linear terms are solved by least
squares, and the pair that leaves the least misfit is searched, first on a grid, then by a
nonlinear least-squares refinement (`fit_free_pair`).

The response at the poles' natural frequency w0 = |s| of a biquad
H(s) = (c2 s^2 + a s + b) / (s^2 + 2 sigma s + w0^2) follows from its step response of size V:

    y(tau) - y(before) = C + exp(-sigma tau) (A cos(omega_d tau) + B sin(omega_d tau)),  tau > 0,
    b = w0^2 C / V,   a = (omega_d B + sigma A + 2 sigma C) / V,
    H(j w0) = ((b - c2 w0^2) + j a w0) / (j 2 sigma w0),

with the high-frequency gain c2 given by the mode (0 for band-pass, 1 for a notch).
omega_d B + sigma A is x'(0) + 2 sigma x(0) of the ringing x, whose change with the origin is
-w0^2 x(0): zero where the ringing starts from 0, so a step time known to a fraction of a clock
is enough (`response_at_f0`).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class FitFailure(Exception):
    """A fit that fails its own sanity checks: the message names which."""


def pair_columns(tk: np.ndarray, sigma: float, omega_d: float, origin: float) -> list[np.ndarray]:
    tau = tk - origin
    decay = np.exp(-sigma * tau)
    return [decay * np.cos(omega_d * tau), decay * np.sin(omega_d * tau)]


def tone_columns(tk: np.ndarray, w: float) -> list[np.ndarray]:
    return [np.cos(w * tk), np.sin(w * tk)]


def linear_fit(columns: list[np.ndarray], y: np.ndarray) -> tuple[np.ndarray, float]:
    """Coefficients of the columns that fit y best, and the rms misfit."""
    a = np.column_stack(columns)
    if a.shape[0] < a.shape[1]:
        raise FitFailure(f"{a.shape[0]} samples for {a.shape[1]} unknowns")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    return coef, float(np.sqrt(np.mean((a @ coef - y) ** 2)))


def response_at_f0(a_cos: float, b_sin: float, c: float, sigma: float, omega_d: float,
                   vstep: float, hf_gain: float) -> complex:
    """H(j w0) of a biquad from its step response's ringing (A, B at the step's time), its change
    of level C and the step size V; hf_gain is c2 (module text)."""
    if not sigma > 0 or not omega_d > 0:
        raise FitFailure(f"no decaying pole pair (sigma {sigma:.4g}/s, omega_d {omega_d:.4g}/s)")
    if vstep == 0:
        raise FitFailure("the step's size is zero")
    w0 = math.hypot(sigma, omega_d)
    b = w0 * w0 * c / vstep
    a = (omega_d * b_sin + sigma * a_cos + 2 * sigma * c) / vstep
    return complex(b - hf_gain * w0 * w0, a * w0) / complex(0.0, 2 * sigma * w0)


@dataclass
class FreePair:
    sigma: float          # 1/s
    omega_d: float        # rad/s
    coef: np.ndarray      # the fixed columns' coefficients, then the pair's A and B
    misfit: float         # rms


def fit_free_pair(tk: np.ndarray, y: np.ndarray, fixed: list[np.ndarray],
                  origin: float, fs: float) -> FreePair:
    """y fitted by the fixed columns beside a damped pair whose sigma and omega_d are fitted
    too (variable projection). sigma is searched from 0.1 / T to 0.5 fs and omega_d from
    0.2 pi / T to 0.95 pi fs, T the window's length."""
    span = float(tk[-1] - tk[0])
    if span <= 0 or len(tk) < len(fixed) + 6:
        raise FitFailure(f"too few samples for the fit ({len(tk)} for {len(fixed) + 4} unknowns)")
    lo = np.array([math.log(0.1 / span), math.log(0.2 * math.pi / span)])
    hi = np.array([math.log(0.5 * fs), math.log(0.95 * math.pi * fs)])
    if not np.all(hi > lo):
        raise FitFailure(f"the window ({span:.3g} s) is too short for a pole pair at {fs:g} Hz")
    base = np.column_stack(fixed)

    def misfit(p):
        cols = np.column_stack([base, *pair_columns(tk, math.exp(p[0]), math.exp(p[1]), origin)])
        coef, *_ = np.linalg.lstsq(cols, y, rcond=None)
        return cols @ coef - y

    grid = [(ls, lw) for ls in np.linspace(lo[0], hi[0], 24) for lw in np.linspace(lo[1], hi[1], 90)]
    costs = np.array([np.sum(misfit(p) ** 2) for p in grid])
    best = None
    for i in np.argsort(costs)[:4]:
        try:
            sol = least_squares(misfit, grid[i], bounds=(lo, hi), x_scale=1.0, max_nfev=400)
        except (ValueError, np.linalg.LinAlgError):
            continue
        cost = float(np.sum(sol.fun ** 2))
        if best is None or cost < best[0]:
            best = (cost, sol.x)
    if best is None:
        raise FitFailure("the search for the start-up's pole pair failed")
    sigma, omega_d = math.exp(best[1][0]), math.exp(best[1][1])
    cols = [*fixed, *pair_columns(tk, sigma, omega_d, origin)]
    coef, rms = linear_fit(cols, y)
    return FreePair(sigma, omega_d, coef, rms)
