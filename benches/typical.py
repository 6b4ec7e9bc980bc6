#!/usr/bin/env python3
"""flagic typical bench (a command bench; make typical): the whole filter, band-pass, F = 7
(20 kHz), Q code 16 (Q = 4), a 100 mV step, at each corner and mismatch sample it runs at.

The record is the psrr bench's band-pass step record (benches/ringing.inc, 45 us, at the
configuration's reltol, again at 1e-4 after a stop: benches/records.py); at tt without mismatch
the two benches share one simulation. `flagic ring` prints f0_hz and q; `flagic pattern` the
patterns at the half clock and at fclk/2 (design review R1, second review case 1).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import RINGING, figures, record  # noqa: E402


def main():
    raw = record("typical", {"vstep": 0.1}, RINGING)
    figures(["flagic", "ring", raw, "--fs", "1e6"], echo=True)
    figures(["flagic", "pattern", raw], echo=True)


if __name__ == "__main__":
    main()
