flagic overload: a full-scale notch step, or a 1 V overload step in low-pass or high-pass (R7)
* Design review R7, recorded at slow (ss, 3.0 V, -40 C: the PMOS pairs' least headroom), once,
* outside CI. The step goes up, from VCM to VCM + vstep at the fixture's tstep (5 us): upwards is
* the side where the PMOS input pairs run out of headroom. The deck's own case is the notch at
* full scale; the other two come from signoff's --at, which sets .param after the deck:
*   notch      mode = 3, vstep = 0.5   (the deck's default)
*   low-pass   --at mode=1 --at vstep=1
*   high-pass  --at mode=2 --at vstep=1
* F = 7, Q code 16, from the filter's own DC point, 150 us. At DC the op-amp inputs sit at
* VCM + vstep/2 in low-pass and high-pass and at VCM + vstep in notch, so these steps hold them
* above VCM + 0.3 V for as long as VIN stays up (see the mode table).
* Saved: VOUT (A1's output V2), V1 (A2's output) and the op-amp inputs n3, n4, n5 (A1: + n5,
* - n4; A2: + n3, - n4), through the top's hierarchy, and VIN, VCM.
* post (flagic overload): each node's extremes against VCM, the time spent outside the op-amps'
* input common-mode range (VCM +/- 0.3 V) and output range (VCM +/- 0.6 V), and when the last
* excursion ends.
.include cells/flagic.spice
.include benches/fixture.inc
.param mode=3 vstep=0.5 tstop=150u
.include benches/filter.inc
* reltol 1e-4: at 3e-4 the 1 V low-pass and high-pass steps stopped with 'timestep too small'
.options reltol=1e-4
.save v(vout) v(vin) v(vcm) v(xdut.v1) v(xdut.n3) v(xdut.n4) v(xdut.n5)
.tran 20n {tstop} 0 50n
.control
run
write overload.raw v(vout) v(vin) v(vcm) v(xdut.v1) v(xdut.n3) v(xdut.n4) v(xdut.n5)
.endc
.end
