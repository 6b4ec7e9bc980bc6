flagic typical: the whole filter, band-pass, F = 7 (20 kHz), Q code 16 (Q = 4), 100 mV step
* post: flagic ring samples VOUT once a clock at the end of phase 1 and prints f0_hz and q;
* flagic alternation prints the patterns at the half clock and at fclk/2 (design review R1,
* second review case 1).
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/filter.inc
.include benches/ringing.inc
* reltol 1e-4, not the configuration's 3e-4, which stopped step records at the phase-2 edge with
* 'timestep too small' (doc/design-notes.md, "The stops at the phase-2 edge"): signoff runs this
* deck itself, so no record of it can run again. 287 s of CPU against 253 s at 3e-4 at tt, f0
* and Q within 0.01 %.
.options reltol=1e-4
.control
run
write typical.raw v(vout) v(vin)
rusage time tranpoints
.endc
.end
