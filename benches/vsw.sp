flagic_vsw block bench: VSW level, its window, AVDD rejection, current, load step and edge charge
* The bias (flagic_bias) feeds the rail's IB and RUN; VCM = {vdd/2} through 50 Ohm, clean of AVDD.
* A 15 uA bench sink from VSW stands for the phase-line drivers' mean current.
* Transient after the op and ac analyses (ISTEP and IEDGE are 0 there): at 1 us a second 15 uA
* (the drivers' current doubled), at 3.5 us one driver edge, 1 pC in 5 ns (200 uA).
* Figures:
*   vsw_step_mv         VSW after the 15 uA step less VSW before it (mean over 0.5 us each)
*   vsw_step_peak_mv    the largest excursion after the step (its settling: close to vsw_step_mv)
*   vsw_edge_mv         the least VSW after the edge less VSW before it
*   vsw_edge_settle_ns  from the edge until VSW stays within 1 mV of its level before the edge
*                       (2500: not within the record)
.csparam vdd = {vdd}
.param vcm = {vdd/2}
VDD avdd 0 DC {vdd} AC 1
VCMS vcms 0 DC {vcm}
RVCM vcms vcm 50
XBIAS ib1 ib2 ib3 run avdd 0 flagic_bias
RL1 ib1 avdd 200k
RL2 ib2 avdd 200k
XVSW vcm vsw ib3 run avdd 0 flagic_vsw
ILOAD vsw 0 DC 15u
ISTEP vsw 0 DC 0 PULSE(0 15u 1u 10n 10n 10u 20u)
IEDGE vsw 0 DC 0 PULSE(0 200u 3.5u 1n 1n 5n 20u)
.save v(vsw) v(vcm) v(avdd) v(run) v(ib3) i(vdd)
.control
op
let v = v(vsw)
let lo = v(vsw) - v(vcm) - 0.6
let hi = v(avdd) - v(vsw)
let idd = -i(vdd)*1e6
echo "vsw_v = $&v"
let rn = v(run)
let ibx = v(ib3)
echo "run_v = $&rn"
echo "ib3_v = $&ibx"
echo "vsw_above_swing_v = $&lo"
echo "vsw_below_avdd_v = $&hi"
echo "idd_bias_vsw_ua = $&idd"
ac lin 1 20k 20k
let r = db(mag(v(vsw)))
echo "vsw_avdd_db = $&r"
tran 10n 6u 0 50n
meas tran va avg v(vsw) from=0.5u to=1u > /dev/null
meas tran vpk min v(vsw) from=1u to=3u > /dev/null
meas tran vb avg v(vsw) from=3u to=3.5u > /dev/null
meas tran vmn min v(vsw) from=3.5u to=4.5u > /dev/null
let x = (vb - va)*1e3
echo "vsw_step_mv = $&x"
let x = (vpk - va)*1e3
echo "vsw_step_peak_mv = $&x"
let x = (vmn - vb)*1e3
echo "vsw_edge_mv = $&x"
* the last time point after the edge more than 1 mV off (6 us, the record's end, if it never settles)
let off = (time gt 3.5u)*(abs(v(vsw) - vb) gt 1m)
let x = (vecmax(off*time) - 3.5u)*1e9
if x lt 0
  let x = 0
end
echo "vsw_edge_settle_ns = $&x"
.endc
.end
