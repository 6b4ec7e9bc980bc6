flagic idd: mean AVDD current, clock running, band-pass, F = 7, Q code 16
* From the filter's own DC point, 10 us to settle the clock generator and the bias, then the mean
* over 20 clock periods (a transient: an .op would leave the clock's latches undecided).
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/filter.inc
.save v(vout) i(vavdd) i(vdvdd)
.tran 20n 30u 0 50n
.meas tran iavdd avg i(vavdd) from=10u to=30u
.meas tran idvdd avg i(vdvdd) from=10u to=30u
.control
run
let ia = -1e6*iavdd
let idv = -1e6*idvdd
echo "iavdd_ua = $&ia"
echo "idvdd_ua = $&idv"
.endc
.end
