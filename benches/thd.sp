flagic thd: 500 mVpp at 20 kHz on VIN, band-pass, F = 7, Q code 16 (make thd; stretch row)
* 300 us from the filter's own DC point; post: harmonics 2 to 5 of the last two periods
* (200 to 300 us) against the fundamental give thd_dbc.
.include cells/flagic.spice
.include benches/fixture.inc
.param vin_amp=0.25
.include benches/filter.inc
.save v(vout)
.tran 20n 300u 0 50n
.control
run
write thd.raw v(vout)
.endc
.end
