flagic typical: the whole filter, band-pass, F = 7 (20 kHz), Q code 16 (Q = 4), 100 mV step
* post: flagic ring samples VOUT once a clock at the end of phase 1 and prints f0_hz and q;
* flagic alternation prints the patterns at the half clock and at fclk/2 (design review R1,
* second review case 1).
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/filter.inc
.include benches/ringing.inc
.control
run
write typical.raw v(vout) v(vin)
rusage time tranpoints
.endc
.end
