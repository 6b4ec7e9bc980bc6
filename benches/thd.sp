flagic thd: 500 mVpp at 20 kHz on VIN, band-pass, F = 7, Q code 16 (make thd; stretch row)
* 120 us from the filter's own DC point (CI run 3's tt record cut from 150 to 120 us read
* -72.68 against -71.73 dBc, to 100 us -73.46); post (flagic thd): harmonics 1 to 5 of 20 kHz
* fitted by least squares beside the start-up transient's damped pair and a constant, on the
* once-a-clock samples (a DFT of a window that holds the start-up reads the transient, not the
* distortion).
.include cells/flagic.spice
.include benches/fixture.inc
.param vin_amp=0.25
.include benches/filter.inc
* reltol 1e-4, not the configuration's 3e-4: at 3e-4 this record stopped at 13.5 us with
* 'timestep too small' at node avdd (CI run 5)
.options reltol=1e-4
.save v(vout) v(vin)
.tran 20n 120u 0 50n
.control
run
write thd.raw v(vout) v(vin)
rusage time tranpoints
.endc
.end
