flagic psrr: supply rejection, band-pass, F = 7, Q code 16
* Two records from the filter's own DC point: a 100 mV step on VIN at 5 us (85 us), then a
* 20 mV, 20 kHz sine on AVDD from t = 0 (100 us). post (benches/post.py psr): the step's ringing
* gives the poles and the band-pass gain at f0, gain_vin_db = 20 log(R wd / (2 sigma vstep)) for a
* ringing of amplitude R, decay sigma and frequency wd (the step response of K (w0/Q) s /
* (s^2 + (w0/Q) s + w0^2)); the AVDD record, sampled once a clock, is fitted with the forced
* 20 kHz response plus the same damped pole pair (the ripple's own start-up transient) and a
* constant, and the forced amplitude over 20 mV is gain_avdd_db; psr_db is their difference.
* A fit of the steady state in place of a 300 us wait for it (design review R9); on synthetic
* records a 10 % error in the poles moves gain_avdd_db by 0.25 dB.
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/filter.inc
.save v(vout)
.control
alterparam vstep = 0.1
reset
tran 20n 85u 0 50n
write psrr_vin.raw v(vout)
destroy all
alterparam vstep = 0
alterparam psr_amp = 0.02
reset
tran 20n 100u 0 50n
write psrr_avdd.raw v(vout)
.endc
.end
