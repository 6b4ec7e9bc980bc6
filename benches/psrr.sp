flagic psrr: supply rejection, band-pass, F = 7, Q code 16
* Two records of 300 us from the filter's own DC point: a 20 mV, 20 kHz sine on AVDD alone, then
* a 50 mV, 20 kHz sine on VIN alone. Both build up through the resonance (time constant 2Q/w0 =
* 64 us); the last period, 250 to 300 us, is within about 2 % of the steady state. post: the
* 20 kHz amplitude of VOUT in that period over the source's amplitude gives gain_avdd_db and
* gain_vin_db, and psr_db = gain_vin_db - gain_avdd_db (design review R9: a short steady-state
* window).
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/filter.inc
.save v(vout)
.tran 20n 300u 0 50n
.control
alterparam psr_amp = 0.02
reset
run
write psrr_avdd.raw v(vout)
destroy all
alterparam psr_amp = 0
alterparam vin_amp = 0.05
reset
run
write psrr_vin.raw v(vout)
.endc
.end
