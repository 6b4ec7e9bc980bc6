"""The input step of a record: its time and size, found in one place for every measurement.

In order of precedence:

1. an explicit time (the --tstep option);
2. the record's input vector v(vin), sampled once a clock at the ends of phase 1: the largest
   change between two samples is the step, which must stand out (at least MIN_STEP volts and
   MIN_RATIO times every other change); its time is where v(vin) first crosses the midpoint of
   the two levels, and its size is the change between the two samples;
3. with no input vector, the largest change between two once-a-clock samples of the measured
   vector: the step's time is taken midway between those two samples, so that the fit starts
   at the first sample after the jump. This is the ringing fit's old default (flagic ring and
   trim), where only the fit's start hangs on it and any start after the step will do; it is not
   the step's time in general (in low-pass the output starts slowly, and in a band-pass record
   the ringing's steepest slope can outrun the first jump), so the measurements whose windows or
   gains hang on the step's time take it from 1 or 2 only (flagic.measure.step_of).

Every fit of the ringing starts two and a half clocks after the step's time (`fit_start`);
the step's edge is its first sample, half a clock after it (`edge_time`).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .clock import sample

MIN_STEP = 1e-3        # V: a smaller change of v(vin) is not a step
MIN_RATIO = 10.0       # the step against the largest other change between clock samples
FIT_DELAY = 2.5        # clock periods from the step's time to the first fitted instant
EDGE_DELAY = 0.5       # clock periods from the step's time to its first sample (the edge)


class StepError(Exception):
    """No step to be found: the message names why."""


@dataclass
class Step:
    time: float                  # s
    amplitude: float | None      # V, signed: the change of v(vin) (None without v(vin))
    source: str                  # where the time came from


def fit_start(step: Step, fs: float) -> float:
    """The first instant a fit of the step's ringing may use: two and a half clocks after the
    step. The filter's first two samples after the step are not yet its poles' ringing alone: on
    the typical record (tt, extracted) the first one sits 0.48 mV off a fit of the pole pair, and
    a fit that holds it drifts with the record's length (Q +1.2 % from 65 to 55 us); from the
    third sample on, the misfit falls 30-fold and f0 and Q hold within 0.01 % and 0.1 % from 65
    down to 45 us (doc/design-notes.md, "CI time")."""
    return step.time + FIT_DELAY / fs


def edge_time(step: Step, fs: float) -> float:
    """The instant of the step's first sample, half a clock after it (the edge gain's)."""
    return step.time + EDGE_DELAY / fs


def find_step(t: np.ndarray, x: np.ndarray, fs: float, vin: np.ndarray | None = None,
              tstep: float | None = None, t0: float | None = None) -> Step:
    """The step of a record (time t, measured vector x, input vin or None); see the module."""
    if tstep is not None:
        if not t[0] <= tstep < t[-1]:
            raise StepError(f"--tstep {tstep:g} s is outside the record "
                            f"({t[0]:.6g} to {t[-1]:.6g} s)")
        return Step(tstep, None if vin is None else _size_at(t, vin, fs, tstep), "--tstep")
    if vin is not None:
        return _from_input(t, vin, fs)
    return _from_jump(t, x, fs, t0)


def _from_input(t, vin, fs) -> Step:
    tk, vk = sample(t, vin, fs)
    if len(vk) < 3:
        raise StepError(f"no step in v(vin): the record holds {len(vk)} clock samples")
    d = np.diff(vk)
    j = int(np.argmax(np.abs(d)))
    big = abs(d[j])
    others = np.abs(np.delete(d, j))
    second = float(others.max()) if others.size else 0.0
    if big < MIN_STEP or big < MIN_RATIO * second:
        raise StepError(f"no step in v(vin): its largest change between clock samples is "
                        f"{big:.3g} V, the next {second:.3g} V (a step is at least "
                        f"{MIN_STEP:g} V and {MIN_RATIO:g} times any other); give --tstep")
    mid = 0.5 * (vk[j] + vk[j + 1])
    sign = np.sign(d[j])
    # the raw points from the first after tk[j] to the first at or after tk[j + 1]
    lo = int(np.searchsorted(t, tk[j], side="right"))
    hi = min(int(np.searchsorted(t, tk[j + 1], side="left")) + 1, len(t))
    seg = np.arange(lo, hi)
    past = seg[sign * (vin[seg] - mid) >= 0]
    if not past.size:
        raise StepError("v(vin) does not cross the middle of its step between two clock samples")
    i = int(past[0])
    v0, v1 = vin[i - 1], vin[i]
    frac = 1.0 if v1 == v0 else float((mid - v0) / (v1 - v0))
    time = float(t[i - 1] + min(max(frac, 0.0), 1.0) * (t[i] - t[i - 1]))
    return Step(max(time, float(tk[j])), float(d[j]), "v(vin)")


def _size_at(t, vin, fs, tstep) -> float:
    """The change of v(vin) between the clock samples on either side of tstep."""
    tk, vk = sample(t, vin, fs)
    before = np.flatnonzero(tk < tstep)
    after = np.flatnonzero(tk > tstep)
    if not before.size or not after.size:
        raise StepError(f"v(vin) has no clock sample on both sides of --tstep {tstep:g} s")
    return float(vk[after[0]] - vk[before[-1]])


def _from_jump(t, x, fs, t0) -> Step:
    tk, xk = sample(t, x, fs, t0)
    if len(xk) < 2:
        raise StepError(f"no step: the record holds {len(xk)} clock samples")
    first = int(np.argmax(np.abs(np.diff(xk)))) + 1
    return Step(float(0.5 * (tk[first - 1] + tk[first])), None, "largest jump of the samples")
