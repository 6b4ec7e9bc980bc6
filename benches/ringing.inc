* A ringing record of the whole filter (typical, trim, psrr's step): VOUT and VIN saved, 65 us:
* the step at the fixture's tstep (5 us), then 60 us of ringing, 1.2 periods and about one decay
* time constant 2Q/w0 = 64 us. At tt the same record cut from 85 us to 65 us moved f0 by 0.02 %
* and Q by 0.17 % (doc/design-notes.md, "CI time").
.param vstep=0.1
.save v(vout) v(vin)
.tran 20n 65u 0 50n
