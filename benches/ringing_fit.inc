* A ringing record for a fit of f0 and Q alone (trim, model): ringing.inc's step, 35 us, the
* fit from 2.5 clocks after the step over 27 clocks (0.55 period). Against a 65 us record of the
* typical deck (extracted), f0 within 0.03 % and Q within 0.5 % at slow, slow_hot and fast
* (45 us: 0.012 % and 0.18 %), inside the Q budget's 0.5 % for the fit (doc/design-notes.md,
* "CI time"). Not for the pattern rows, whose window is the ringing record's last 20 us.
.param vstep=0.1
.save v(vout) v(vin)
.tran 20n 35u 0 50n
