flagic thd: 500 mVpp at 20 kHz on VIN, band-pass, F = 7, Q code 16 (make thd; stretch row)
* 150 us from the filter's own DC point; post (flagic thd): harmonics 1 to 5 of 20 kHz fitted by
* least squares beside the start-up transient's damped pair and a constant, on the once-a-clock
* samples (a DFT of a window that holds the start-up reads the transient, not the distortion).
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
