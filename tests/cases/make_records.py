"""Generator of the test records: ngspice raw files (ASCII and binary) written at test time.

A band-pass step response of known f0 and Q: flat at VCM until the step, then

    x(t) = VCM + A exp(-sigma tau) sin(omega_d tau),   tau = t - t_step,
    sigma = omega0 / (2 Q),   omega_d = omega0 sqrt(1 - 1/(4 Q^2)),

on a time grid of uneven steps (as a simulator's), so that sampling interpolates. Run as a
script it writes the records into a folder: python3 make_records.py OUTDIR.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

VCM = 1.65


def write_raw(path, t, vectors: dict[str, np.ndarray], binary: bool,
              plotname: str = "Transient Analysis") -> Path:
    """An ngspice raw file of one real transient plot: time first, then the vectors."""
    names = ["time", *vectors]
    kinds = ["time"] + ["voltage" if n.startswith("v(") else "current" for n in vectors]
    cols = np.column_stack([t, *vectors.values()]).astype("<f8")
    head = [
        "Title: flagic test record",
        "Date: Thu Jan  1 00:00:00  2026",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(t)}",
        "Variables:",
        *(f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))),
    ]
    path = Path(path)
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(head) + "\nBinary:\n").encode("ascii"))
            f.write(cols.tobytes())
        else:
            lines = head + ["Values:"]
            for p, row in enumerate(cols):
                lines.append(f" {p}\t{row[0]:.15e}")
                lines.extend(f"\t{v:.15e}" for v in row[1:])
                lines.append("")
            f.write(("\n".join(lines) + "\n").encode("ascii"))
    return path


def time_grid(t_end: float, step: float = 10e-9, seed: int = 1) -> np.ndarray:
    """Uneven steps between 0.5 and 1.5 times `step`, from 0 to t_end (fixed seed)."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.5, 1.5, int(1.2 * t_end / step) + 10)
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return np.concatenate([t[t < t_end], [t_end]])


def damped_step(t, f0: float, q: float, amplitude: float = 0.2, t_step: float = 5e-6):
    """The band-pass step response above, at VCM before the step."""
    w0 = 2 * math.pi * f0
    sigma = w0 / (2 * q)
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))
    tau = np.maximum(t - t_step, 0.0)
    return VCM + amplitude * np.exp(-sigma * tau) * np.sin(wd * tau)


def exponential_step(t, tau_s: float = 20e-6, amplitude: float = 0.2, t_step: float = 5e-6):
    """A first-order step: settles with no ringing."""
    tau = np.maximum(t - t_step, 0.0)
    return VCM + amplitude * (1 - np.exp(-tau / tau_s))


def staircase(f0: float, q: float, fs: float = 1e6, periods: int = 250, step_at: int = 5,
              amplitude: float = 0.2, phase2_offset: float = 0.05, edge: float = 1e-9):
    """A switched-capacitor output: one value a clock period, the clock rising at t = k / fs.

    In the first half clock the output holds y[n] = VCM + A r^n sin(theta n) (n counted from the
    step), z = r exp(j theta) = exp(s / fs); in the second half it is off by phase2_offset (as
    while an op-amp is reconfigured), so only samples in the first half clock see y[n]. Edges
    of `edge` seconds.
    """
    w0 = 2 * math.pi * f0
    s_pole = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
    z = np.exp(s_pole / fs)
    n = np.arange(periods) - step_at
    y = np.where(n >= 0, VCM + amplitude * np.abs(z) ** n * np.sin(np.angle(z) * n), VCM)
    t, x = [], []
    for k, v in enumerate(y):
        for frac, level in ((0.0, v), (0.5, v + phase2_offset)):
            t0 = (k + frac) / fs
            t += [t0 + edge, t0 + 0.5 / fs]
            x += [level, level]
    return np.array([0.0] + t), np.array([VCM] + x)


def ring_record(path, f0=20e3, q=4.0, binary=True, t_end=250e-6, vector="v(vout)"):
    t = time_grid(t_end)
    return write_raw(path, t, {vector: damped_step(t, f0, q)}, binary)


def trim_q(code: int) -> float:
    """Q of the synthetic trim records: 1/Q = (96 + 2 code) / 509, the architecture's first cut."""
    return 509 / (96 + 2 * code)


def main(outdir: str) -> None:
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    ring_record(out / "ring_ascii.raw", binary=False)
    ring_record(out / "ring_binary.raw", binary=True)
    for code in (3, 12):
        ring_record(out / f"trim_{code}.raw", q=trim_q(code))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
