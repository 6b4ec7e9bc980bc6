"""When VOUT is valid inside a phase: for the converter that samples it beside the macro.

The clock rises at t = 0; phase 1 of clock k starts at its edge k / fs, phase 2 at k / fs + 0.5 / fs
(flagic.clock). A phase's end-of-phase value is VOUT at its half-clock sample (0.45 / fs after
its edge: the value every other measurement of the package samples). Inside the phase, from its
edge to that sample, VOUT is read at the record's own points (linear between them, as
flagic.clock reads it) and its deviation from the end-of-phase value is taken:

    valid_ns          the time into the phase after which the deviation stays within --tol
                      (0.1 mV), the crossing found on the straight line between two points; the
                      worst over the phases; valid_p1_ns, valid_p2_ns the worst of each phase
    edge_jump_mv      the deviation of largest size in any phase (signed): how far VOUT is from
                      its end-of-phase value after a phase edge; edge_jump_min_mv and
                      edge_jump_max_mv its most negative and most positive
    sample_ns         the stated sampling instant, --at into each phase
    sample_error_uv   VOUT there less the end-of-phase value, the one of largest size (signed)
    valid_phases      the phases measured

The phases measured are those whose edge lies at or after the start-up window (--from, default
flagic.supply's 5 clocks: the clock generator and the bias settled) and whose end-of-phase sample
lies inside the record. A record with fewer than two such phases (one of each), or whose points
lie more than MAX_GAP of a clock apart inside them (too coarse to show the settling), is refused.
"""

from __future__ import annotations

import math

import numpy as np

from .clock import P1_END, TOLERANCE
from .measure import Figures, MeasureError
from .rawfile import Record
from .supply import FROM_CLOCKS

TOL = 1e-4          # V: VOUT within this of its end-of-phase value is valid
AT = 0.4            # the default sampling instant, clock periods into the phase
MAX_GAP = 0.1       # clock periods: the widest spacing of a record's points inside a phase


def settle(t: np.ndarray, dev: np.ndarray, tol: float) -> float:
    """The instant after which |dev| stays within tol, on the straight lines between the points
    (t[0] when it is within from the start)."""
    out = np.flatnonzero(np.abs(dev) > tol)
    if not out.size:
        return float(t[0])
    i = int(out[-1])
    if i == len(t) - 1:
        return float(t[-1])
    level = math.copysign(tol, dev[i])      # the side of the band it leaves from
    frac = (dev[i] - level) / (dev[i] - dev[i + 1])
    return float(t[i] + frac * (t[i + 1] - t[i]))


def valid(rec: Record, fs: float, tol: float = TOL, at: float | None = None,
          t_from: float | None = None) -> Figures:
    """The figures of the module for one record (VOUT in rec.x)."""
    half = 0.5 / fs
    end = P1_END / fs                        # the end-of-phase sample, after the phase's edge
    at = AT / fs if at is None else at
    t_from = FROM_CLOCKS / fs if t_from is None else t_from
    if not tol > 0:
        raise MeasureError(f"--tol must be positive (got {tol:g})")
    if not 0 <= at < half:
        raise MeasureError(f"--at {at:g} s is not inside a phase (0 to {half:g} s)")
    t, x = rec.t, rec.x
    first = max(math.ceil(t_from / half - TOLERANCE), 0)
    last = math.floor((t[-1] - end) / half + TOLERANCE)
    if last < first + 1:
        raise MeasureError(f"fewer than two whole phases after {t_from:.6g} s: the record ends "
                           f"at {t[-1]:.6g} s", rec.path)
    worst = {0: 0.0, 1: 0.0}
    jump_min, jump_max, err = math.inf, -math.inf, 0.0
    slack = TOLERANCE / fs
    for j in range(first, last + 1):
        edge = j * half
        inside = (t > edge) & (t < edge + end)
        tp = np.concatenate(([edge], t[inside], [edge + end]))
        gap = float(np.max(np.diff(tp)))
        if gap > MAX_GAP / fs + slack:
            raise MeasureError(f"the record's points lie {1e9 * gap:.4g} ns apart in the phase "
                               f"from {edge:.6g} s (at most {MAX_GAP:g} clock): too coarse "
                               "to show VOUT settle", rec.path)
        xp = np.interp(tp, t, x)
        dev = xp - xp[-1]
        worst[j % 2] = max(worst[j % 2], settle(tp, dev, tol) - edge)
        jump_min, jump_max = min(jump_min, float(dev.min())), max(jump_max, float(dev.max()))
        e = float(np.interp(edge + at, t, x) - xp[-1])
        if abs(e) > abs(err):
            err = e
    out = Figures()
    out.add("valid_ns", 1e9 * max(worst.values()), ".4g")
    out.add("valid_p1_ns", 1e9 * worst[0], ".4g")
    out.add("valid_p2_ns", 1e9 * worst[1], ".4g")
    out.add("edge_jump_mv", 1e3 * (jump_min if -jump_min > jump_max else jump_max), ".4g")
    out.add("edge_jump_min_mv", 1e3 * jump_min, ".4g")
    out.add("edge_jump_max_mv", 1e3 * jump_max, ".4g")
    out.add("sample_ns", 1e9 * at, ".4g")
    out.add("sample_error_uv", 1e6 * err, ".4g")
    out.add("valid_phases", last - first + 1, ".0f")
    return out
