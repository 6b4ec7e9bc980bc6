* The macro as the system sees it (every whole-filter bench but pm and noise), started from the
* filter's own DC point: every GIC node at VCM, since n3, n4 and n5 have no DC path in .op.
* KLU: about 10 % less CPU than the default solver on an 8 us record at tt (doc/design-notes.md,
* "CI time"); it breaks .noise, which pm and noise (benches/held.inc) do not use this file for.
.options klu
XDUT vin vout vcm clk mode0 mode1 f0 f1 f2 q0 q1 q2 q3 q4 avdd dvdd 0 flagic
.ic v(vout)={vcm} v(xdut.v1)={vcm} v(xdut.n3)={vcm} v(xdut.n4)={vcm} v(xdut.n5)={vcm}
