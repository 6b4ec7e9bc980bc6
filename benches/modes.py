#!/usr/bin/env python3
"""flagic modes bench (a command bench): the step response in each mode (design review R1).

A 100 mV step in band-pass, low-pass, high-pass and notch, F = 7, Q code 16, and the notch with
VIN quiet, side by side from the filter's own DC point; `flagic modes` prints each mode's poles,
its gains at DC and at the step's edge against the mode table, the half-clock and fclk/2
patterns, and the notch depth at f0 from the notch record minus its quiet twin (the filter's own
start-up ringing cancels; design review R12).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import figures, side_by_side  # noqa: E402

TRAN = ".tran 20n 45u 0 50n"


def main():
    raws = side_by_side([(f"modes_{mode}", {"mode": mode, "vstep": 0.1}, TRAN)
                         for mode in range(4)] + [("modes_3_quiet", {"mode": 3}, TRAN)])
    figures(["flagic", "modes", *raws[:4], "--notch-quiet", raws[4]], echo=True)


if __name__ == "__main__":
    main()
