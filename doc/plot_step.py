#!/usr/bin/env python3
"""Plot a typical record (band-pass step response) for the README: doc/typical_step.png.

    python3 doc/plot_step.py RUN_FOLDER/typical.raw "caption naming the run"

Needs matplotlib (not a dependency of the flagic tool).
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

from flagic.rawfile import read_record
from flagic.ring import fit_record
from flagic.step import find_step, fit_start

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(raw, caption):
    rec = read_record(raw)
    t, x = rec.t, rec.x
    ring = fit_record(t, x, 1e6, start=fit_start(find_step(t, x, 1e6, rec.vin), 1e6))
    tk = np.arange(1, int(t[-1] * 1e6)) * 1e-6 + 0.45e-6
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.6))
    ax[0].plot(t * 1e6, x, lw=0.6, label="VOUT")
    ax[0].plot(tk * 1e6, np.interp(tk, t, x), ".", ms=3, label="end of phase 1")
    ax[0].set_ylabel("V")
    ax[0].set_title(f"band-pass step, F = 7, Q code 16: f0 = {ring.f0_hz:.0f} Hz, Q = {ring.q:.3f}",
                    fontsize=9)
    ax[0].legend(fontsize=8)
    m = (t > 20e-6) & (t < 23e-6)
    ax[1].plot(t[m] * 1e6, x[m], lw=0.8)
    ax[1].set_xlabel("time (us)")
    ax[1].set_ylabel("V")
    ax[1].set_title("three clock periods: the charge dump and settling each half clock", fontsize=9)
    fig.text(0.01, 0.005, caption, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = Path(__file__).with_name("typical_step.png")
    fig.savefig(out, dpi=80)
    print(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
