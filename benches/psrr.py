#!/usr/bin/env python3
"""flagic psrr bench (a command bench): supply rejection, band-pass, F = 7, Q code 16.

Three records from the filter's own DC point, side by side (design review R14): a 100 mV VIN
step (the ringing record of `typical`), whose ringing gives the poles and the band-pass gain at
f0; and two records with VIN quiet, one with 20 mV at 20 kHz on AVDD from t = 0 and one without.
Their difference is the AVDD response (the filter's own start-up cancels); `flagic psr` fits it
with the forced 20 kHz tone beside the poles' damped pair and prints psr_db.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import RINGING, figures, side_by_side  # noqa: E402

QUIET = ".tran 20n 100u 0 50n"


def main():
    raws = side_by_side([("psrr_step", {"vstep": 0.1}, RINGING),
                         ("psrr_ripple", {"psr_amp": 0.02}, QUIET),
                         ("psrr_quiet", {}, QUIET)])
    figures(["flagic", "psr", *raws, "--amp", "0.02"], echo=True)


if __name__ == "__main__":
    main()
