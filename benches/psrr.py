#!/usr/bin/env python3
"""flagic psrr bench (a command bench): supply rejection, and the step response in every mode.

Records from the filter's own DC point, F = 7, Q code 16, side by side (design reviews R1, R12,
R14):
- the band-pass step: a 100 mV VIN step, the ringing record of `typical` (45 us); its ringing
  gives the poles and the band-pass gain at f0, and it is the band-pass record of the mode checks;
- ripple and quiet: VIN quiet, one with 20 mV at 20 kHz on AVDD from t = 0 and one without
  (90 us); their difference is the AVDD response (the filter's own start-up cancels), which
  `flagic psr` fits with the forced 20 kHz tone beside the poles' damped pair: psr_db; both save
  the supplies' currents, since the quiet record is the idd bench's too;
- the low-pass, high-pass and notch steps (45 us) and the notch with VIN quiet: `flagic modes`
  prints each mode's poles, its gains at DC and at the step's edge against the mode table, the
  half-clock and fclk/2 patterns, and the notch depth at f0 (the notch record minus its quiet
  twin);
- and from the band-pass step, `flagic valid`: when VOUT is valid inside a phase for the converter
  beside the macro (within 0.1 mV of its end-of-phase value), its largest jump after a phase edge
  and its error at 400 ns into the phase.
The ripple and quiet records cut from 100 to 90 us moved psr by 0.01 dB at tt (to 80 us, by
0.22 dB; doc/design-notes.md, "CI time").
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from records import RINGING, SUPPLY, as_twins, figures, side_by_side  # noqa: E402

QUIET = ".tran 20n 90u 0 50n"
# The ripple pair at reltol 1e-4, not the configuration's 3e-4: at 3e-4 the ripple record at slow
# stopped with 'timestep too small' at node avdd (CI run 5), and the pair holds a response of
# about 60 uV (doc/design-notes.md, "CI runs 4 and 5").
PAIR = ".options reltol=1e-4"
NOTCH_QUIET = ".tran 20n 45u 0 50n"     # the ringing record's length, VIN quiet (ringing.inc
                                        # would set vstep = 0.1 after the record's own .param)


NOTCH_PAIR = ("modes_3", "modes_3_quiet")    # a difference of two records: one setting


def main():
    jobs = [("psrr_step", {"vstep": 0.1}, RINGING),
            ("psrr_ripple", {"psr_amp": 0.02}, QUIET, None, PAIR, 1, SUPPLY),
            ("psrr_quiet", {}, QUIET, None, PAIR, 1, SUPPLY),
            ("modes_1", {"mode": 1, "vstep": 0.1}, RINGING),
            ("modes_2", {"mode": 2, "vstep": 0.1}, RINGING),
            ("modes_3", {"mode": 3, "vstep": 0.1}, RINGING),
            ("modes_3_quiet", {"mode": 3}, NOTCH_QUIET)]
    raws = as_twins(jobs, side_by_side(jobs, [NOTCH_PAIR]), NOTCH_PAIR)
    figures(["flagic", "psr", *raws[:3], "--amp", "0.02"], echo=True)
    figures(["flagic", "modes", raws[0], *raws[3:6], "--notch-quiet", raws[6]], echo=True)
    figures(["flagic", "valid", raws[0], "--at", "400e-9"], echo=True)


if __name__ == "__main__":
    main()
