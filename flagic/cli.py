"""The flagic command: `flagic ring` and `flagic trim`."""

from __future__ import annotations

import argparse
import sys

from .rawfile import RawError, read_vector
from .ring import FitError, fit_record
from .trim import TrimError, check, solve

DESCRIPTION = """\
Fit the ringing of a band-pass step response in an ngspice raw file (ASCII or binary, real),
sampled once a clock period at t0 + k/fs. f0 is the undamped natural frequency |s|/2pi of the
fitted pole pair (s = fs ln z), not the ringing frequency; Q = |s| / (2 |Re s|).

  flagic ring out.raw --fs 1e6                     prints f0_hz = N and q = N
  flagic trim a.raw b.raw --codes 3 12 --target 4  prints q_code = N and q_predicted = N

A file that can't be read or fitted gives a one-line error naming it, and exit status 1."""


def _common(p: argparse.ArgumentParser) -> None:
    p.add_argument("--vector", default="v(vout)",
                   help="the vector to fit (default v(vout); v(x) and x both match)")
    p.add_argument("--fs", type=float, default=1e6,
                   help="sampling rate, the filter's clock, in Hz (default 1e6)")
    p.add_argument("--t0", type=float, default=None,
                   help="time of the first sample, s (default 0.45/fs: just before the end of "
                        "the first half clock of a clock that rises at t = 0)")
    p.add_argument("--start", type=float, default=None,
                   help="fit only samples after this time, s (default: just after the largest "
                        "jump between two samples, the step)")


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="flagic", description=DESCRIPTION,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = top.add_subparsers(dest="command", required=True, metavar="{ring,trim}")
    ring = sub.add_parser("ring", help="fit f0 and Q of one ringing record",
                          description="Fit f0 and Q of the ringing in one raw file.")
    ring.add_argument("raw", metavar="FILE.raw")
    _common(ring)
    trim = sub.add_parser("trim", help="solve the Q code from two records",
                          description="Fit two records taken at two Q codes, solve 1/Q as "
                                      "linear in the code, print the code (0..31) nearest to "
                                      "the target and its predicted Q.")
    trim.add_argument("raws", metavar="FILE.raw", nargs=2)
    trim.add_argument("--codes", type=int, nargs=2, required=True, metavar=("CODE_A", "CODE_B"),
                      help="the Q codes of the two records, in the same order")
    trim.add_argument("--target", type=float, required=True, help="the Q wanted")
    _common(trim)
    return top


def _fit(path: str, args: argparse.Namespace):
    t, x = read_vector(path, args.vector)
    return fit_record(t, x, args.fs, args.t0, args.start)


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    where = ""
    try:
        if args.command == "ring":
            where = args.raw
            r = _fit(args.raw, args)
            print(f"f0_hz = {r.f0_hz:.7g}")
            print(f"q = {r.q:.6g}")
        else:
            where = f"{args.raws[0]}, {args.raws[1]}"
            check(tuple(args.codes), args.target)
            qs = []
            for path in args.raws:
                where = path
                qs.append(_fit(path, args).q)
            where = f"{args.raws[0]}, {args.raws[1]}"
            tr = solve(tuple(args.codes), tuple(qs), args.target)
            print(f"q_code = {tr.code}")
            print(f"q_predicted = {tr.q_predicted:.6g}")
    except (RawError, FitError, TrimError) as e:
        print(f"flagic {args.command}: {where}: {e}", file=sys.stderr)
        return 1
    return 0
