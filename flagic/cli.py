"""The flagic command: the ringing fit, the Q trim and the whole-filter measurements."""

from __future__ import annotations

import argparse
import sys

from .measure import Figures, MeasureError, blame, load, step_of
from .modes import modes
from .overload import overload
from .pattern import patterns
from .psr import psr, psr_scale
from .rawfile import read_raw
from .ring import fit_record
from .step import find_step, fit_start
from .supply import supply
from .thd import thd
from .trim import TrimError, check, solve
from .valid import valid

DESCRIPTION = """\
Measurements of flagic's whole-filter records: ngspice raw files (ASCII or binary, real). The
clock rises at t = 0 and phase 1 runs while it is high; once-a-clock samples are taken at the ends
of phase 1, t = k/fs + 0.45/fs, half-clock samples at the ends of both phases (also + 0.95/fs).
The step's time comes from --tstep, else from v(vin) when the record holds it (ring and trim,
which need only the fit's start, fall back on the largest jump of VOUT's samples); fits start
2.5 clocks after it (its first two samples are not yet the poles' ringing alone). f0 is the undamped natural frequency |s|/2pi of the fitted pole pair
(s = fs ln z), Q = |s| / (2 |Re s|).

  flagic ring out.raw --fs 1e6                      f0_hz, q
  flagic trim a.raw b.raw --codes 3 12 --target 4   q_code, q_predicted
  flagic pattern typical.raw                        alt_hc_mv, alt_hc_early_mv, alt_c2_mv, alt_hc_growth
  flagic psr step.raw ripple.raw quiet.raw          gain_vin_db, gain_avdd_db, psr_db, psr_fit_misfit_uv
  flagic psr-scale ripple.raw ripple2.raw quiet.raw psr_scale_db
  flagic thd thd.raw                                fundamental_mv, thd_dbc, thd_fit_misfit_uv
  flagic overload overload.raw                      node extremes, in_cm_*, out_*, back_before_end
  flagic modes bp.raw lp.raw hp.raw notch.raw       per mode f0_hz, q, dc_gain, edge_gain, patterns;
                                                    notch_depth_db, mode_shape_errors
  flagic supply quiet.raw                           iavdd_ua, idvdd_ua (means over clocks 5 to 25)
  flagic valid step.raw --at 4e-7                   valid_ns, edge_jump_mv, sample_error_uv, ...

Each prints `name = number` lines. A file that can't be read, or a fit that fails its own sanity
checks, gives a one-line error naming the file, exit status 1, and no figure."""


def _vectors(p: argparse.ArgumentParser) -> None:
    p.add_argument("--vector", default="v(vout)",
                   help="the vector to measure (default v(vout); v(x) and x both match)")
    p.add_argument("--vin", default="v(vin)",
                   help="the input vector that gives the step, when the record holds it "
                        "(default v(vin))")
    p.add_argument("--fs", type=float, default=1e6,
                   help="the filter's clock, Hz (default 1e6)")


def _step(p: argparse.ArgumentParser) -> None:
    p.add_argument("--tstep", type=float, default=None,
                   help="the input step's time, s (default: from v(vin); ring and trim fall "
                        "back on the largest jump of the samples)")


def _vstep(p: argparse.ArgumentParser) -> None:
    p.add_argument("--vstep", type=float, default=None,
                   help="the input step's size, V (default: from v(vin))")


def _ring_options(p: argparse.ArgumentParser) -> None:
    _vectors(p)
    _step(p)
    p.add_argument("--t0", type=float, default=None,
                   help="time of the first sample, s (default 0.45/fs: the end of phase 1)")
    p.add_argument("--start", type=float, default=None,
                   help="fit only samples at or after this time, s (default: 2.5 clocks "
                        "after the step)")


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="flagic", description=DESCRIPTION,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = top.add_subparsers(dest="command", required=True,
                             metavar="{ring,trim,pattern,psr,psr-scale,thd,overload,modes,"
                                     "supply,valid}")

    p = sub.add_parser("ring", help="fit f0 and Q of one ringing record",
                       description="Fit f0 and Q of the ringing in one raw file.")
    p.add_argument("raw", metavar="FILE.raw")
    _ring_options(p)

    p = sub.add_parser("trim", help="solve the Q code from two records",
                       description="Fit two records taken at two Q codes, solve 1/Q as linear in "
                                   "the code, print the code (0..31) nearest to the target and "
                                   "its predicted Q.")
    p.add_argument("raws", metavar="FILE.raw", nargs=2)
    p.add_argument("--codes", type=int, nargs=2, required=True, metavar=("CODE_A", "CODE_B"),
                   help="the Q codes of the two records, in the same order")
    p.add_argument("--target", type=float, required=True, help="the Q wanted")
    _ring_options(p)

    p = sub.add_parser("pattern", help="the half-clock and fclk/2 patterns of a step record",
                       description="The alternation patterns (flagic.pattern): the half-clock "
                                   "pattern late and early, the fclk/2 pattern late, growth.")
    p.add_argument("raw", metavar="FILE.raw")
    _vectors(p)
    _step(p)

    p = sub.add_parser("psr", help="supply rejection from a step, a ripple and a quiet record",
                       description="Band-pass gain at f0 from STEP - QUIET, gain from AVDD from "
                                   "RIPPLE - QUIET, and their ratio (flagic.psr).")
    p.add_argument("raws", metavar="FILE.raw", nargs=3, help="STEP RIPPLE QUIET")
    p.add_argument("--amp", type=float, default=0.02, help="the ripple's amplitude, V (0.02)")
    p.add_argument("--f", type=float, default=20e3, help="the ripple's frequency, Hz (20e3)")
    _vectors(p)
    _step(p)
    _vstep(p)

    p = sub.add_parser("psr-scale", help="ratio of two ripple responses (linearity check)",
                       description="The ratio in dB of the responses RIPPLE2 - QUIET and RIPPLE - "
                                   "QUIET at --f, fitted with one pole pair (flagic.psr).")
    p.add_argument("raws", metavar="FILE.raw", nargs=3, help="RIPPLE RIPPLE2 QUIET")
    p.add_argument("--f", type=float, default=20e3, help="the ripple's frequency, Hz (20e3)")
    p.add_argument("--step", default=None, metavar="STEP.raw",
                   help="a step record (as for psr) to take the poles from; default: the pole "
                        "pair is fitted beside the tone")
    _vectors(p)
    _step(p)
    _vstep(p)

    p = sub.add_parser("thd", help="harmonic distortion of a sine record",
                       description="Harmonics 1 to 5 of --f fitted beside the start-up's damped "
                                   "pair and a constant (flagic.thd).")
    p.add_argument("raw", metavar="FILE.raw")
    p.add_argument("--f", type=float, default=20e3, help="the input's frequency, Hz (20e3)")
    _vectors(p)

    p = sub.add_parser("overload", help="node swings of an overload step record",
                       description="Each node's extremes against VCM and the time the op-amps' "
                                   "inputs and outputs spend outside their ranges "
                                   "(flagic.overload; design review R7).")
    p.add_argument("raw", metavar="FILE.raw")
    p.add_argument("--fs", type=float, default=1e6, help="the filter's clock, Hz (default 1e6)")

    p = sub.add_parser("modes", help="the step response in each mode",
                       description="Poles, DC and edge gains and patterns in each mode, the notch "
                                   "depth at f0 and the mode table's check (flagic.modes).")
    p.add_argument("raws", metavar="FILE.raw", nargs=4, help="BP LP HP NOTCH")
    p.add_argument("--notch-quiet", default=None, metavar="QUIET.raw",
                   help="the notch record with VIN quiet, subtracted before the notch depth fit")
    _vectors(p)
    _step(p)
    _vstep(p)

    p = sub.add_parser("supply", help="mean supply currents of a record",
                       description="The means of -i(vavdd) and -i(vdvdd) over a window, uA "
                                   "(flagic.supply).")
    p.add_argument("raw", metavar="FILE.raw")
    p.add_argument("--from", dest="t1", type=float, default=None,
                   help="window start, s (default: 5 clock periods)")
    p.add_argument("--to", dest="t2", type=float, default=None,
                   help="window end, s (default: 25 clock periods)")
    p.add_argument("--fs", type=float, default=1e6, help="the filter's clock, Hz (default 1e6)")

    p = sub.add_parser("valid", help="when VOUT is valid inside a phase",
                       description="The time into the phase after which VOUT stays within --tol "
                                   "of its end-of-phase value, the largest jump after a phase "
                                   "edge and the error at a sampling instant, the worst over "
                                   "the phases after the start-up window (flagic.valid).")
    p.add_argument("raw", metavar="FILE.raw")
    p.add_argument("--tol", type=float, default=1e-4, help="the band, V (default 1e-4)")
    p.add_argument("--at", type=float, default=None,
                   help="the sampling instant, s into each phase (default 0.4/fs)")
    p.add_argument("--from", dest="t_from", type=float, default=None,
                   help="the first phase's earliest edge, s (default: 5 clock periods)")
    _vectors(p)
    return top


def _ring(path: str, args: argparse.Namespace):
    rec = load(path, args.vector, args.vin)
    with blame(path):
        start = args.start
        if start is None:
            step = find_step(rec.t, rec.x, args.fs, rec.vin, args.tstep, args.t0)
            start = fit_start(step, args.fs)
        return fit_record(rec.t, rec.x, args.fs, args.t0, start)


def _last_transient(path: str):
    """The last transient plot of a raw file (its first vector is time)."""
    plots = [p for p in read_raw(path) if p.names and p.names[0].lower() == "time"]
    if not plots:
        raise MeasureError("no transient plot in the record")
    return plots[-1]


def run(args: argparse.Namespace) -> Figures:
    out = Figures()
    if args.command == "ring":
        r = _ring(args.raw, args)
        out.add("f0_hz", r.f0_hz, ".7g")
        out.add("q", r.q, ".6g")
    elif args.command == "trim":
        try:
            check(tuple(args.codes), args.target)
        except TrimError as e:
            raise MeasureError(str(e)) from None
        qs = tuple(_ring(path, args).q for path in args.raws)
        try:
            tr = solve(tuple(args.codes), qs, args.target)
        except TrimError as e:
            raise MeasureError(str(e), ", ".join(args.raws)) from None
        out.add("q_code", tr.code, ".0f")
        out.add("q_predicted", tr.q_predicted, ".6g")
    elif args.command == "pattern":
        rec = load(args.raw, args.vector, args.vin)
        step = step_of(rec, args.fs, args.tstep)
        with blame(args.raw):
            out.extend(patterns(rec.t, rec.x, args.fs, step))
    elif args.command == "psr":
        recs = [load(p, args.vector, args.vin) for p in args.raws]
        out.extend(psr(*recs, args.fs, args.amp, args.f, args.tstep, args.vstep))
    elif args.command == "psr-scale":
        recs = [load(p, args.vector, args.vin) for p in args.raws]
        step = None if args.step is None else load(args.step, args.vector, args.vin)
        out.extend(psr_scale(*recs, args.fs, args.f, step, args.tstep, args.vstep))
    elif args.command == "thd":
        out.extend(thd(load(args.raw, args.vector, args.vin), args.fs, args.f))
    elif args.command == "overload":
        with blame(args.raw):
            out.extend(overload(_last_transient(args.raw), args.fs))
    elif args.command == "supply":
        with blame(args.raw):
            out.extend(supply(_last_transient(args.raw), args.fs, args.t1, args.t2))
    elif args.command == "valid":
        rec = load(args.raw, args.vector, args.vin)
        with blame(args.raw):
            out.extend(valid(rec, args.fs, args.tol, args.at, args.t_from))
    elif args.command == "modes":
        recs = [load(p, args.vector, args.vin) for p in args.raws]
        quiet = None if args.notch_quiet is None else load(args.notch_quiet, args.vector, args.vin)
        out.extend(modes(recs, args.fs, args.tstep, args.vstep, quiet))
    return out


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        if hasattr(args, "fs") and not args.fs > 0:
            raise MeasureError(f"--fs must be positive (got {args.fs:g})")
        lines = run(args).lines()
    except MeasureError as e:
        files = [args.raw] if hasattr(args, "raw") else list(args.raws)
        where = e.path if e.path is not None else ", ".join(files)
        print(f"flagic {args.command}: {where}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
