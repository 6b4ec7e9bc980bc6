* A ringing record of the whole filter (typical, trim): VOUT saved, 200 us: the step at tstep
* = 10 us, then about three decay time constants 2Q/w0 = 64 us, enough for the ringing fit
* (design review R9: records of about 250 us at most).
.param vstep=0.1
.save v(vout)
.tran 20n 200u 0 50n
