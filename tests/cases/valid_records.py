"""Generator of the records for flagic valid: VOUT settling inside each phase, of known answer.

In half clock j (its edge at j / (2 fs); phase 1 when j is even) VOUT is

    v(t) = level + stair j + A exp(-(t - edge) / tau),

A, tau = a1, tau1 in phase 1 and a2, tau2 in phase 2 (a3, tau3 in the start-up clocks when
given). The points of half clock j are its edge plus 1 ps (the new phase's start), then every
`step` up to and including the next edge (which holds the old phase's value), so the jump at
the edge is 1 ps long. With the end-of-phase sample 0.45 / fs after the edge, the deviation
from the end-of-phase value is A (exp(-s / tau) - exp(-0.45 / (fs tau))), s the time into the
phase, and the band tol is left for good at s = -tau ln(tol / |A| + exp(-0.45 / (fs tau))).
Run as a script it writes one record into a folder: python3 valid_records.py OUTDIR.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from make_records import VCM, write_raw

END = 0.45          # the end-of-phase sample, clock periods after the phase's edge


def settle_ns(a: float, tau: float, tol: float = 1e-4, fs: float = 1e6) -> float:
    """The known time into the phase after which the deviation stays within tol, ns."""
    return -1e9 * tau * math.log(tol / abs(a) + math.exp(-END / (fs * tau)))


def deviation(a: float, tau: float, s: float, fs: float = 1e6) -> float:
    """The known deviation from the end-of-phase value at s into the phase, V."""
    return a * (math.exp(-s / tau) - math.exp(-END / (fs * tau)))


def settling(path, a1=-4e-3, tau1=60e-9, a2=2.6e-3, tau2=40e-9, stair=0.0, clocks=20,
             fs=1e6, step=1e-9, startup_clocks=5, a3=None, tau3=None, binary=True,
             vector="v(vout)") -> Path:
    half = 0.5 / fs
    ts, vs = [np.array([0.0])], [np.array([VCM])]
    for j in range(2 * clocks):
        edge = j * half
        a, tau = (a1, tau1) if j % 2 == 0 else (a2, tau2)
        if a3 is not None and j < 2 * startup_clocks:
            a, tau = a3, tau3
        n = int(round(half / step))
        t = np.concatenate(([edge + 1e-12], edge + step * np.arange(1, n + 1)))
        ts.append(t)
        vs.append(VCM + stair * j + a * np.exp(-(t - edge) / tau))
    t, v = np.concatenate(ts), np.concatenate(vs)
    return write_raw(path, t, {vector: v}, binary)


def main(outdir: str) -> None:
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    settling(out / "valid.raw")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
