#!/usr/bin/env python3
"""flagic thd bench (a command bench; make thd, stretch row): 500 mVpp at 20 kHz on VIN,
band-pass, F = 7, Q code 16.

One 120 us record from the filter's own DC point (benches/records.py), at reltol 1e-4, not the
configuration's 3e-4, at which it stopped at 13.5 us with 'timestep too small' (CI run 5). CI run
3's tt record cut from 150 to 120 us read -72.68 against -71.73 dBc, to 100 us -73.46. A command
bench, so that its record, the longest of the configuration, waits in the records' queue ahead
of the shorter ones (a plain deck starts only when signoff reaches its row, last but one).
`flagic thd` fits harmonics 1 to 5 of 20 kHz by least squares beside the start-up transient's
damped pair and a constant, on the once-a-clock samples (a DFT of a window that holds the
start-up reads the transient, not the distortion): thd_dbc, fundamental_mv.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import TIGHT, figures, record  # noqa: E402


def main():
    raw = record("thd", {"vin_amp": 0.25}, ".tran 20n 120u 0 50n", options=TIGHT)
    figures(["flagic", "thd", raw], echo=True)


if __name__ == "__main__":
    main()
