"""Frequency response of a sampled-data record from its step response (the model's curves).

A switched-capacitor filter whose equations are the same in both phases is time-invariant at the
half-clock rate fh = 2 fs: sampled at the ends of both phases (flagic.clock: t0 + m / fh), its
output y[m] answers a step of size a in its input, held from sample m0 on, with

    h[m] = (y[m] - y[m - 1]) / a          m >= m0    (the impulse response; y[m0 - 1] the level
                                                        before the step)
    H(f) = sum_m h[m] exp(-j 2 pi f (m - m0) / fh)      (its transfer function at f)

The record must be long enough for the response to have settled: the tail it leaves out is
measured as the last 10 % of the record's steps against the largest step (`settled`), and a
record whose tail is more than SETTLED of it is refused.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .clock import window
from .step import StepError, find_step

SETTLED = 1e-4        # the record's last tenth of steps against its largest, at most


class ResponseError(Exception):
    """A record that gives no transfer function: the message names why."""


@dataclass
class Response:
    freq_hz: np.ndarray
    h: np.ndarray             # complex transfer function at freq_hz
    settled: float            # the tail's largest step against the largest step

    @property
    def magnitude_db(self) -> np.ndarray:
        return 20 * np.log10(np.maximum(np.abs(self.h), 1e-300))

    @property
    def phase_deg(self) -> np.ndarray:
        return np.degrees(np.unwrap(np.angle(self.h)))


def from_samples(y: np.ndarray, first: int, amplitude: float, fh: float,
                 freq_hz: np.ndarray) -> Response:
    """H(f) from half-clock samples y of a step of `amplitude` that the samples see from index
    `first` on (y[first - 1] is the level before it)."""
    if amplitude == 0:
        raise ResponseError("the step's amplitude is zero")
    if first < 1 or len(y) - first < 20:
        raise ResponseError(f"too few samples around the step ({first} before, "
                            f"{len(y) - first} after it; at least 1 and 20)")
    h = np.diff(y[first - 1:]) / amplitude
    biggest = float(np.max(np.abs(h)))
    if biggest == 0:
        raise ResponseError("the output does not move after the step")
    tail = h[-max(len(h) // 10, 1):]
    settled = float(np.max(np.abs(tail))) / biggest
    if settled > SETTLED:
        raise ResponseError(f"the response has not settled by the record's end (its last tenth "
                            f"steps by {settled:.3g} of its largest step; at most {SETTLED:g}): "
                            "a longer record")
    m = np.arange(len(h))
    w = 2 * np.pi * np.asarray(freq_hz, dtype=float) / fh
    return Response(np.asarray(freq_hz, dtype=float), np.exp(-1j * np.outer(w, m)) @ h, settled)


def from_record(t: np.ndarray, y: np.ndarray, vin: np.ndarray, fs: float,
                freq_hz: np.ndarray) -> Response:
    """H(f) of a record (time t, output y, input vin) that holds one input step: the output
    sampled at the ends of both phases; the step's time and size are v(vin)'s (flagic.step), and
    the first half-clock sample after its time is the first to see it."""
    try:
        step = find_step(t, y, fs, vin)
    except StepError as e:
        raise ResponseError(str(e)) from None
    tm, ym = window(t, y, fs, t[0], t[-1], 2)
    first = int(np.searchsorted(tm, step.time, side="right"))
    return from_samples(ym, first, float(step.amplitude), 2 * fs, freq_hz)
