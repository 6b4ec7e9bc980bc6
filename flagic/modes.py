"""The step response in each mode (design reviews R1 and R12): poles, gains, patterns, notch.

For each record (band-pass, low-pass, high-pass, notch, in that order; suffixes _bp _lp _hp
_notch), with the step found by flagic.step (v(vin) or --tstep) and its size from v(vin) or
--vstep:

    f0_hz, q        the ringing's poles from 2.5 clocks after the step (flagic.ring); the
                    notch prints none: its small ringing is fitted with the band-pass poles
    dc_gain         (the level the ringing settles to - the level before) / step
    edge_gain       (the first sample after the step - the level before) / step
    alt_*           the patterns (flagic.pattern)

The level before is the mean of the once-a-clock samples in the three clocks before the step.

    mode_shape_errors   how many of the eight gains miss the mode table by more than
                        SHAPE_TOLERANCE: DC and edge gains 0 and 0 (band-pass), 1 and 0
                        (low-pass), 0 and 1 (high-pass), 1 and 1 (notch)
    notch_depth_db      20 log10 |H(j w0)| of the notch, from its step response: with its poles
                        known (its own ringing fit), the ringing's amplitude and phase at the
                        step's time and the change of level are fitted, and for
                        N(s) = s^2 + a s + b over D(s) = s^2 + (w0/Q) s + w0^2 they give b (from
                        the level) and a (from the ringing), so |H(j w0)| = |b - w0^2 + j a w0| /
                        (w0^2 / Q) (flagic.fit.response_at_f0, high-frequency gain 1)

The filter's own start-up ringing (a few mV at the poles, from the record's start) adds to the
step's ringing and bounds the depth that a single record can show; with --notch-quiet, the notch
record with VIN quiet is subtracted from the notch record before the depth (poles, ringing and
level) is fitted, which cancels it (as the quiet record does for psr).
"""

from __future__ import annotations

import numpy as np

from .clock import TOLERANCE, sample
from .fit import linear_fit, pair_columns, response_at_f0
from .measure import (Figures, MeasureError, before_level, blame, check_pair, clock_difference,
                      db, input_step, vin_quiet)
from .pattern import patterns
from .rawfile import Record
from .ring import fit_samples
from .step import edge_time, fit_start

MODES = ("bp", "lp", "hp", "notch")
TABLE = {"bp": (0, 0), "lp": (1, 0), "hp": (0, 1), "notch": (1, 1)}   # (DC gain, edge gain)
SHAPE_TOLERANCE = 0.25


def one_mode(rec: Record, name: str, fs: float, tstep, vstep, quiet: Record | None = None,
             poles=None):
    """The mode's figures; with its quiet twin, gains come from their difference (the start-up
    ringing cancelled), the patterns from the record itself. With poles given (the band-pass
    record's: every mode has the same denominator), the ringing is fitted with those poles, the
    mode prints no poles of its own, and the fit also gives the notch's response at f0 (depth,
    None otherwise): for N(s) = s^2 + a s + b over D(s), b comes from the level and a from the
    ringing (flagic.fit.response_at_f0, high-frequency gain 1)."""
    step, size = input_step(rec, fs, tstep, vstep)
    out = Figures()
    with blame(rec.path):
        if quiet is None:
            tk, xk = sample(rec.t, rec.x, fs)
        else:
            tk, xk = clock_difference(rec, quiet, fs, rec.t[0], same_length=False)
            check_pair(tk, xk, step.time, size, rec, quiet)
        fit = tk >= fit_start(step, fs) - TOLERANCE / fs
        before = before_level(tk, xk, step.time, fs, rec.path)
        depth = None
        if poles is None:
            ring = fit_samples(tk[fit], xk[fit], fs)
            offset = ring.offset
            out.add(f"f0_hz_{name}", ring.f0_hz, ".7g")
            out.add(f"q_{name}", ring.q, ".6g")
        else:
            ring = poles
            cols = [*pair_columns(tk[fit], ring.sigma, ring.omega_d, step.time),
                    np.ones(fit.sum())]
            (a_cos, b_sin, offset), _ = linear_fit(cols, xk[fit])
            h = response_at_f0(a_cos, b_sin, offset - before, ring.sigma, ring.omega_d, size, 1.0)
            depth = db(abs(h), "the notch's response at f0")
        dc = (offset - before) / size
        edge = (xk[tk >= edge_time(step, fs) - TOLERANCE / fs][0] - before) / size
        out.add(f"dc_gain_{name}", dc, ".6g")
        out.add(f"edge_gain_{name}", edge, ".6g")
        out.extend(patterns(rec.t, rec.x, fs, step, f"_{name}"))
    return out, (dc, edge), ring, depth


def modes(records: list[Record], fs: float, tstep: float | None = None,
          vstep: float | None = None, notch_quiet: Record | None = None) -> Figures:
    if len(records) != len(MODES):
        raise MeasureError(f"{len(records)} records for the {len(MODES)} modes")
    out = Figures()
    errors = 0
    poles = None
    for rec, name in zip(records, MODES):
        twin = notch_quiet if name == "notch" else None
        if name == "notch" and twin is not None:
            with blame(twin.path):
                vin_quiet(twin, fs)
        figs, gains, ring, depth = one_mode(rec, name, fs, tstep, vstep, twin,
                                            poles if name == "notch" else None)
        if name == "bp":
            poles = ring
        out.extend(figs)
        errors += sum(abs(g - want) > SHAPE_TOLERANCE for g, want in zip(gains, TABLE[name]))
    out.add("notch_depth_db", depth, ".4g")
    out.add("mode_shape_errors", errors, ".0f")
    return out
