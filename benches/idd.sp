flagic idd: mean AVDD current, clock running, band-pass, F = 7, Q code 16
* From the filter's own DC point, 5 us to settle the clock generator and the bias, then the mean
* over 20 clock periods (a transient: an .op would leave the clock's latches undecided).
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/filter.inc
* reltol 1e-4, as the typical deck: signoff runs this deck itself, so no record of it can run
* again after a stop at the phase-2 edge (doc/design-notes.md, "The stops at the phase-2 edge")
.options reltol=1e-4
.save v(vout) i(vavdd) i(vdvdd)
.tran 20n 25u 0 50n
.control
run
meas tran iavdd avg i(vavdd) from=5u to=25u > /dev/null
meas tran idvdd avg i(vdvdd) from=5u to=25u > /dev/null
let ia = -1e6*iavdd
let idv = -1e6*idvdd
echo "iavdd_ua = $&ia"
echo "idvdd_ua = $&idv"
rusage time tranpoints
.endc
.end
