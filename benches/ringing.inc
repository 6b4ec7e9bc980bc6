* A ringing record of the whole filter (typical, trim, psrr's step, which is also the band-pass
* step of the mode checks): VOUT and VIN saved, 45 us: the step at the fixture's tstep (5 us),
* the fit from 2.5 clocks after it (flagic.step.fit_start) over 37 clocks, 0.75 period and 0.6 of
* the decay time constant 2Q/w0 = 64 us. The tt record (extracted) cut from 65 to 45 us moved f0
* by 0.005 % and Q by 0.05 %, and psr's band-pass gain at f0 by 0.005 dB (doc/design-notes.md,
* "CI time").
.param vstep=0.1
.save v(vout) v(vin)
.tran 20n 45u 0 50n
