flagic psrr: supply rejection, band-pass, F = 7, Q code 16
* Three records from the filter's own DC point (design review R14): a 100 mV VIN step at the
* fixture's tstep (85 us), whose ringing gives the poles and the band-pass gain at f0; then two
* records with VIN quiet (100 us each), one with 20 mV at 20 kHz on AVDD from t = 0 and one
* without. Their difference is the AVDD response (the filter's own start-up cancels); post
* (flagic psr) fits it with the forced 20 kHz tone beside the poles' damped pair.
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/filter.inc
.save v(vout) v(vin)
.control
alterparam vstep = 0.1
reset
tran 20n 85u 0 50n
write psrr_step.raw v(vout) v(vin)
destroy all
alterparam vstep = 0
alterparam psr_amp = 0.02
reset
tran 20n 100u 0 50n
write psrr_ripple.raw v(vout) v(vin)
destroy all
alterparam psr_amp = 0
reset
tran 20n 100u 0 50n
write psrr_quiet.raw v(vout) v(vin)
.endc
.end
