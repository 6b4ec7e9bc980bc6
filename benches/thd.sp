flagic thd: 500 mVpp at 20 kHz on VIN, band-pass, F = 7, Q code 16 (make thd; stretch row)
* 150 us from the filter's own DC point; post: harmonics 2 to 5 by a DFT of the last two periods
* (50 to 150 us, where no pole of the filter rings) against the fundamental, which is fitted as
* the forced 20 kHz response beside the start-up's damped ringing at the poles (as in psrr).
.include cells/flagic.spice
.include benches/fixture.inc
.param vin_amp=0.25
.include benches/filter.inc
.save v(vout) v(vin)
.tran 20n 150u 0 50n
.control
run
write thd.raw v(vout) v(vin)
.endc
.end
