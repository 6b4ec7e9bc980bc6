"""The filter's clock and the instants at which every measurement samples a record.

The clock rises at t = 0 and phase 1 runs while it is high, so with fs the clock rate

    end of phase 1 of clock k:  t = k / fs + 0.45 / fs
    end of phase 2 of clock k:  t = k / fs + 0.95 / fs

Once-a-clock samples are taken at the ends of phase 1 (t0 = 0.45 / fs); half-clock samples at
the ends of both phases, which are evenly spaced by 0.5 / fs from the same t0: the half-clock
sample m is at t0 + m / (2 fs). Every measurement of the package samples through `sample` or
`window`; both interpolate the record linearly between its time points.
"""

from __future__ import annotations

import math

import numpy as np

P1_END = 0.45          # end of phase 1, in clock periods after the clock's rising edge
P2_END = 0.95          # end of phase 2
TOLERANCE = 1e-6       # of a sample period: instants this close to a limit count as on it


class SampleError(Exception):
    """Instants that the record does not hold: the message names them."""


def first_sample(fs: float) -> float:
    """Time of the once-a-clock sample of clock 0: the end of its phase 1."""
    return P1_END / fs


def sample(t: np.ndarray, x: np.ndarray, fs: float, t0: float | None = None,
           t_from: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """x at t0 + k/fs for every k whose instant lies inside the record and, when t_from is given,
    at or after t_from. t0 defaults to the end of phase 1 of clock 0."""
    if t0 is None:
        t0 = first_sample(fs)
    lo = t[0] if t_from is None else max(t[0], t_from)
    k_first = math.ceil((lo - t0) * fs - TOLERANCE)
    k_last = math.floor((t[-1] - t0) * fs + TOLERANCE)
    k = np.arange(k_first, k_last + 1)
    tk = np.clip(t0 + k / fs, t[0], t[-1])
    return tk, np.interp(tk, t, x)


def window(t: np.ndarray, x: np.ndarray, fs: float, t1: float, t2: float,
           per_clock: int) -> tuple[np.ndarray, np.ndarray]:
    """Samples in the window [t1, t2): per_clock 1 at the ends of phase 1, 2 at the ends of both
    phases. The sample index m runs over ceil(t1 rate) <= m < floor(t2 rate), rate = fs
    per_clock, and sample m is at P1_END/fs + m/rate (the instants of the first post script)."""
    rate = fs * per_clock
    m = np.arange(math.ceil(t1 * rate - TOLERANCE), math.floor(t2 * rate + TOLERANCE))
    times = P1_END / fs + m / rate
    return times, at(t, x, times)


def at(t: np.ndarray, x: np.ndarray, times: np.ndarray) -> np.ndarray:
    """x at the given instants, each of which must lie inside the record."""
    times = np.asarray(times, dtype=float)
    slack = TOLERANCE * max(t[-1] - t[0], 1e-12)
    if times.size and (times.min() < t[0] - slack or times.max() > t[-1] + slack):
        raise SampleError(f"the record ({t[0]:.6g} to {t[-1]:.6g} s) does not hold the instants "
                          f"{times.min():.6g} to {times.max():.6g} s")
    return np.interp(times, t, x)
