* A ringing record of the whole filter (typical, trim): VOUT saved, 110 us: the step at tstep
* = 10 us, then 100 us, about two ringing periods and 1.6 decay time constants 2Q/w0 = 64 us,
* enough for the ringing fit of noise-free samples (a 100 us window and a 190 us one agree within
* 0.02 % in f0 at tt; design review R9: records of about 250 us at most).
.param vstep=0.1
.save v(vout)
.tran 20n 110u 0 50n
