#!/usr/bin/env python3
"""flagic idd bench (a command bench): mean AVDD current, clock running, band-pass, F = 7,
Q code 16, VIN quiet.

The record is the psrr bench's quiet record (VIN quiet, from the filter's own DC point), which
saves the supplies' currents too (benches/records.py: one simulation for both benches at tt);
`flagic supply` takes the means over clock periods 5 to 25, after the clock generator and the bias have
settled (a transient: an .op would leave the clock's latches undecided): iavdd_ua, idvdd_ua.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from psrr import PAIR, QUIET  # noqa: E402
from records import SUPPLY, figures, record  # noqa: E402


def main():
    raw = record("psrr_quiet", {}, QUIET, None, PAIR, 1, SUPPLY)
    figures(["flagic", "supply", raw], echo=True)


if __name__ == "__main__":
    main()
