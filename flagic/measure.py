"""What the whole-filter measurements share: their error, their figures, records and differences.

A measurement reads its records (`load`), computes every figure into a `Figures` list, and only
then prints it, so that a measurement that fails prints nothing. Every failure becomes a
`MeasureError` that names the file at fault (`blame`).
"""

from __future__ import annotations

import math
from contextlib import contextmanager

import numpy as np

from .clock import SampleError, TOLERANCE, at, sample
from .fit import FitFailure
from .rawfile import RawError, Record, read_record
from .ring import FitError
from .step import Step, StepError, find_step


class MeasureError(Exception):
    """A record that can't be measured, or a fit that fails its own sanity checks."""

    def __init__(self, message: str, path: str | None = None):
        super().__init__(message)
        self.path = path


@contextmanager
def blame(path: str | None):
    """Turn any failure inside into a MeasureError that names `path` (unless it names one)."""
    try:
        yield
    except MeasureError as e:
        if e.path is None:
            e.path = path
        raise
    except (RawError, FitError, FitFailure, StepError, SampleError) as e:
        raise MeasureError(str(e), path) from None
    except (np.linalg.LinAlgError, ValueError, ZeroDivisionError, FloatingPointError) as e:
        raise MeasureError(f"the fit failed ({e})", path) from None


def load(path: str, vector: str = "v(vout)", vin: str = "v(vin)") -> Record:
    with blame(path):
        return read_record(path, vector, vin)


class Figures:
    """`name = number` lines, each checked to be a finite number before anything is printed."""

    def __init__(self):
        self.items: list[tuple[str, float, str]] = []

    def add(self, name: str, value: float, fmt: str = ".6g") -> None:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
        self.items.append((name, value, fmt))

    def extend(self, other: "Figures") -> None:
        self.items.extend(other.items)

    def lines(self) -> list[str]:
        return [f"{name} = {value:{fmt}}" for name, value, fmt in self.items]

    def __getitem__(self, name: str) -> float:
        for n, v, _ in self.items:
            if n == name:
                return v
        raise KeyError(name)


def db(ratio: float, what: str, path: str | None = None) -> float:
    """20 log10 of a positive ratio; a ratio that is zero or not finite is an error, not -inf."""
    if not (ratio > 0 and math.isfinite(ratio)):
        raise MeasureError(f"{what} is {ratio:g}: no figure in dB", path)
    return 20 * math.log10(ratio)


def clock_difference(a: Record, b: Record, fs: float, t_from: float,
                     same_length: bool) -> tuple[np.ndarray, np.ndarray]:
    """Once-a-clock samples of a minus those of b at the same instants, from t_from to the end
    of the shorter record. same_length: the two must be one record that differs in one
    quantity, so they must end within a clock of each other."""
    if same_length and abs(a.t[-1] - b.t[-1]) > 1 / fs:
        raise MeasureError(f"{a.path} ends at {a.t[-1]:.6g} s and {b.path} at {b.t[-1]:.6g} s: "
                           "a pair must be the same record", f"{a.path}, {b.path}")
    tk, xa = sample(a.t, a.x, fs, t_from=max(t_from, b.t[0]))
    keep = tk <= b.t[-1] + TOLERANCE / fs
    tk, xa = tk[keep], xa[keep]
    with blame(b.path):
        xb = at(b.t, b.x, tk)
    return tk, xa - xb


PAIR_LIMIT = 0.01        # |record - quiet twin| before the step, against the step's size, at most


def check_pair(tk: np.ndarray, d: np.ndarray, tstep: float, size: float, rec: Record,
               quiet: Record) -> None:
    """A step record and its quiet twin must be one record but for the step: their difference
    before the step stays within PAIR_LIMIT of the step's size."""
    pre = tk < tstep
    if np.any(pre) and np.max(np.abs(d[pre])) > PAIR_LIMIT * abs(size):
        raise MeasureError(f"it differs from {quiet.path} by {np.max(np.abs(d[pre])):.3g} V "
                           "before the step: the step record and the quiet record must be the "
                           "same record but for the step", rec.path)


def before_level(tk: np.ndarray, xk: np.ndarray, tstep: float, fs: float, path: str) -> float:
    """The level before the step: the mean of the (up to three) once-a-clock samples in the
    three clocks before it."""
    pick = (tk >= tstep - 3 / fs - TOLERANCE / fs) & (tk < tstep)
    if not np.any(pick):
        raise MeasureError(f"no clock sample before the step at {tstep:.6g} s", path)
    return float(np.mean(xk[pick]))


def vin_quiet(rec: Record, fs: float, limit: float = 1e-3) -> None:
    """A record that must have VIN quiet: its v(vin), when it holds one, may not move more than
    `limit` between its clock samples."""
    if rec.vin is None:
        return
    _, vk = sample(rec.t, rec.vin, fs)
    if len(vk) and np.ptp(vk) > limit:
        raise MeasureError(f"VIN is not quiet in it: v(vin) moves by {np.ptp(vk):.3g} V "
                           f"(at most {limit:g} V)", rec.path)


def step_of(rec: Record, fs: float, tstep: float | None) -> Step:
    """The step of a record whose windows or gains hang on the step's time: from --tstep or
    v(vin) only (the largest jump of VOUT comes after the step in low-pass and high-pass, and
    in a band-pass record where the ringing's steepest slope outruns the first jump)."""
    if rec.vin is None and tstep is None:
        raise MeasureError("no v(vin) to find the step by: give --tstep (the largest jump of "
                           "VOUT is not the step's time)", rec.path)
    with blame(rec.path):
        return find_step(rec.t, rec.x, fs, rec.vin, tstep)


def input_step(rec: Record, fs: float, tstep: float | None,
               vstep: float | None) -> tuple[Step, float]:
    """The step (`step_of`) and its size, from --vstep or v(vin)."""
    step = step_of(rec, fs, tstep)
    size = vstep if vstep is not None else step.amplitude
    if size is None:
        raise MeasureError("no v(vin) to give the step's size: give --vstep", rec.path)
    if size == 0:
        raise MeasureError("the step's size is zero", rec.path)
    return step, size
