RLC band-pass step response for flagic's test (ideal parts: a test deck, not a bench)
* A 1 V step through R into L parallel C: V(vout)/V(vin) = (s L/R) / (s^2 L C + s L/R + 1),
* f0 = 1 / (2 pi sqrt(L C)) = 20.0 kHz, Q = R sqrt(C / L) = 4.0. The test reads the .param lines.
.param lval = 6.333e-3
.param cval = 10n
.param rval = 3183
VIN vin 0 PULSE(0 1 5u 10n 10n 1 2)
R1 vin vout {rval}
L1 vout 0 {lval}
C1 vout 0 {cval}
.options reltol=1e-6
.tran 20n 250u 0 20n
.save v(vout)
.end
