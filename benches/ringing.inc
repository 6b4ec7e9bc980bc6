* A ringing record of the whole filter (typical, trim): VOUT saved, 85 us: the step at tstep
* = 5 us, then 80 us, 1.6 ringing periods and 1.25 decay time constants 2Q/w0 = 64 us, enough
* for the ringing fit of noise-free samples (at tt, fits of 70 us and of 100 us of ringing agree
* within 0.03 % in f0 and in Q; design review R9: records of about 250 us at most).
.param vstep=0.1
.save v(vout) v(vin)
.tran 20n 85u 0 50n
