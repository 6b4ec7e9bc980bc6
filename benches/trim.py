#!/usr/bin/env python3
"""flagic trim bench (a command bench of signoff, run once a corner and sample).

Production trim as the specification gives it: two ringing records of the whole filter at the
corner's process, 3.3 V and 27 C (band-pass, F = 7), at the nominal Q code 16 and at one other
code, side by side; `flagic trim` solves 1/Q as linear in the code for target Q = 4; then a verify
record at the corner's own supply and temperature with that code held. Where the corner's
conditions are the trim's and the code is 16, the code-16 record is the verify record (no record
is simulated twice). Prints f0_hz and q of the verify record, q_code, q_predicted and
q_untrimmed (Q of the code-16 record: the untrimmed filter).

Every record is the fit's ringing record (benches/ringing_fit.inc: the step of `make typical`,
35 us). Exits non-zero when a simulation or a fit fails.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import FIT_RINGING, HEADER, figures, record, side_by_side  # noqa: E402

CODES = (16, 6)          # the nominal code (untrimmed Q is a record) and one well below it
TARGET_Q = 4.0
FIT = ("--fs", "1e6")   # the clock; the fit starts half a clock after the step in v(vin)


def at_trim_conditions(header):
    """The corner's process models, at the trim's 3.3 V, 27 C (DVDD 1.2 V)."""
    header = re.sub(r"^\.temp .*$", ".temp 27", header, flags=re.M)
    header = re.sub(r"^\.param vdd=.*$", ".param vdd=3.3", header, flags=re.M)
    return re.sub(r"^\.param dvdd=.*$", ".param dvdd=1.2", header, flags=re.M)


def main():
    trim_header = at_trim_conditions(HEADER)
    chain = 1 if trim_header == HEADER else 2      # the verify record follows the pair
    raws = side_by_side([(f"trim_q{code}", {"qcode": code}, FIT_RINGING, trim_header, "", chain)
                         for code in CODES])
    untrimmed = figures(["flagic", "ring", raws[0], *FIT])
    solved = figures(["flagic", "trim", *raws, "--codes", *map(str, CODES),
                      "--target", str(TARGET_Q), *FIT])
    code = int(solved["q_code"])
    if code == CODES[0] and trim_header == HEADER:
        verify = untrimmed
    else:
        verify = figures(["flagic", "ring", record("verify", {"qcode": code}, FIT_RINGING), *FIT])
    print(f"f0_hz = {verify['f0_hz']}")
    print(f"q = {verify['q']}")
    print(f"q_code = {code}")
    print(f"q_predicted = {solved['q_predicted']}")
    print(f"q_untrimmed = {untrimmed['q']}")


if __name__ == "__main__":
    main()
