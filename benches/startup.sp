flagic_bias start-up from the zero state: 10 us AVDD ramp, both op-amps and the switch rail as its loads
* The bias feeds the two op-amps (IB1 -> XA1, IB2 -> XA2), each a follower of VCM with 10 pF, as
* in the filter. AVDD ramps 0 -> {vdd} in 10 us from t = 0 through 5 Ohm (bench source
* resistance); VCM ramps with it: a PWL 0 -> {vdd/2} in 10 us through 1 kOhm (the reference's
* source impedance). The zero state: every mirror gate starts at its supply (.ic; both supplies
* are 0 V at t = 0) and the run uses uic, so no operating point is computed before the ramp.
* The `op` at full supply first gives the DC value of each output current (the PWL sources take
* their DC value there).
* Figures:
*   bias_ua          DC output current of IB1 (the op-amp reference current) at full supply
*   t_start_us       time after the ramp's end (10 us) until both outputs IB1, IB2 are within 10 %
*                    of their DC values and stay there to the end of the run (0 if before the end)
*   t_band_us        the same time counted from t = 0 (the ramp's start)
*   bias_dc_err_pct  IB1 at the end of the run against its DC value, %
*   vsw_margin_min_v least VSW - max(VCM, O1, O2) through the run (the switches' P+ diffusions
*                    sit at those levels; below about -0.4 V their n-wells would forward-bias)
*   vsw_v            VSW at the end of the run
*   vsw_margin_ramp_v  the least margin again through a 1 ms ramp of AVDD and VCM, where AVDD is
*                    above 1 V (below it no device of the rail conducts: CD alone holds VSW
*                    against the load); vsw_margin_ramp_all_v the same over the whole ramp
.csparam vdd = {vdd}

* supply: 0 -> vdd in 10 us, 5 Ohm source resistance (bench only)
VDDS avdds 0 DC {vdd} PWL(0 0 10u {vdd})
RVDD avdds avdd 5
* VCM: 0 -> vdd/2 in 10 us with AVDD, 1 kOhm source impedance (bench only)
VCMS vcms 0 DC {vdd/2} PWL(0 0 10u {vdd/2})
RVCM vcms vcm 1k

XBIAS ib1b ib2b ib3 run avdd 0 flagic_bias
* the switch rail, its drivers' mean current (15 uA) as a bench sink, and its margin over the
* switched signals through the ramp (design review R13)
XVSW vcm vsw ib3 run avdd 0 flagic_vsw
GLOAD vsw 0 vsw 0 6u
* VM1, VM2 measure the output currents (bench-only ammeters)
VM1 ib1 ib1b DC 0
VM2 ib2 ib2b DC 0
XA1 vcm o1 o1 ib1 avdd 0 flagic_opamp
CO1 o1 0 10p
XA2 vcm o2 o2 ib2 avdd 0 flagic_opamp
CO2 o2 0 10p

* the zero state: PMOS mirror gates at AVDD, NMOS mirror gates at AVSS (both 0 V at t = 0)
.ic v(xbias.pb)=0 v(xbias.nb)=0 v(ib1)=0 v(ib2)=0 v(xa1.n0)=0 v(xa2.n0)=0

.save i(vm1) i(vm2) v(avdd) v(vsw) v(vcm) v(o1) v(o2)

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let x = i(vm1)*1e6
set bias_ua = "$&x"
let x = i(vm2)*1e6
set ib2_dc_ua = "$&x"
tran 20n 40u 0 50n uic
linearize v(vsw) v(vcm) v(o1) v(o2) i(vm1) i(vm2)
let r1 = i(vm1)*1e6/$bias_ua
let r2 = i(vm2)*1e6/$ib2_dc_ua
* grid times at which an output is more than 10 % off its DC value
let off1 = abs(r1 - 1) gt 0.1
let off2 = abs(r2 - 1) gt 0.1
let tl1 = vecmax(off1*time)
let tl2 = vecmax(off2*time)
let tl = tl1
if tl2 gt tl1
  let tl = tl2
end
* the first grid time after the last one off: from t = 0, and from the ramp's end
let x = (tl + 20n)*1e6
set t_band_us = "$&x"
let x = (tl + 20n - 10u)*1e6
if x lt 0
  let x = 0
end
set t_start_us = "$&x"
let n = length(time) - 1
let x = (r1[n] - 1)*100
set bias_dc_err_pct = "$&x"
let hi1 = v(vcm)
let hi2 = v(o1)*(v(o1) gt hi1) + hi1*(v(o1) le hi1)
let hi3 = v(o2)*(v(o2) gt hi2) + hi2*(v(o2) le hi2)
let vm = vecmin(v(vsw) - hi3)
echo "vsw_margin_min_v = $&vm"
let x = v(vsw)[n]
echo "vsw_v = $&x"
echo "bias_ua = $bias_ua"
echo "ib2_dc_ua = $ib2_dc_ua"
echo "t_band_us = $t_band_us"
echo "t_start_us = $t_start_us"
echo "bias_dc_err_pct = $bias_dc_err_pct"
* the same zero state and a 1 ms ramp: a slow supply, for VSW's margin alone (design review R13)
let pa = vector(4)*0
let pa[2] = 1m
let pa[3] = vdd
let pb = pa
let pb[3] = vdd/2
alter @vdds[pwl] = pa
alter @vcms[pwl] = pb
tran 0.5u 1.1m 0 1u uic
let hi1 = v(vcm)
let hi2 = v(o1)*(v(o1) gt hi1) + hi1*(v(o1) le hi1)
let hi3 = v(o2)*(v(o2) gt hi2) + hi2*(v(o2) le hi2)
let mg = v(vsw) - hi3
let vm = vecmin(mg)
echo "vsw_margin_ramp_all_v = $&vm"
let vm = vecmin(mg + 10*(v(avdd) le 1))
echo "vsw_margin_ramp_v = $&vm"
.endc
.end
