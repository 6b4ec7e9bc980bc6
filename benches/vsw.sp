flagic_vsw block bench: VSW level, its window, AVDD rejection, current
* The bias (flagic_bias) feeds the rail's IB and RUN; VCM = {vdd/2} through 50 Ohm, clean of AVDD.
* A 15 uA bench sink from VSW stands for the phase-line drivers' mean current.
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
.endc
.end
