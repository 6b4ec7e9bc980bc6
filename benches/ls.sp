flagic_ls bench: delay, edges, duty cycle at 1 MHz, static AVDD and DVDD current
* Two shifters side by side: X1 on DVDD = {dvdd} (the corner's), X2 on DVDD = {dvdd_lo} = 1.08 V,
* the lowest control supply, at the corner's AVDD ({vdd}: 3.6 V at fast). Figures of X2 end in _lo.
* Each input is a 1 MHz clock with 1 ns edges through 200 ohm (the source impedance of a 1.2 V
* logic output), three periods, then A held high (5.0 to 5.9 us) and low (7.0 to 7.9 us) for the
* static currents. Delays and duty cycle are taken on the second period (A rises at 2 us).

.param dvdd_lo = 1.08
.param tedge = 1n
.csparam vdd = {vdd}
.csparam dvdd = {dvdd}
.csparam dvdd_lo = {dvdd_lo}

* Supplies; each shifter's AVDD and DVDD current through its own 0 V meter.
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VDVDDL dvddl 0 {dvdd_lo}
VIA1 avdd avdd1 0
VID1 dvdd dvdd1 0
VIA2 avdd avdd2 0
VID2 dvddl dvdd2 0

* Input clocks: 50 % at the 50 % points (pulse width 500 ns - tedge), then held high, then low.
VA1 as1 0 PWL(0 0 1u 0 {1u+tedge} {dvdd} {1.5u} {dvdd} {1.5u+tedge} 0 2u 0 {2u+tedge} {dvdd}
+ {2.5u} {dvdd} {2.5u+tedge} 0 3u 0 {3u+tedge} {dvdd} {3.5u} {dvdd} {3.5u+tedge} 0
+ 4u 0 {4u+tedge} {dvdd} 6u {dvdd} {6u+tedge} 0 8u 0)
VA2 as2 0 PWL(0 0 1u 0 {1u+tedge} {dvdd_lo} {1.5u} {dvdd_lo} {1.5u+tedge} 0 2u 0 {2u+tedge} {dvdd_lo}
+ {2.5u} {dvdd_lo} {2.5u+tedge} 0 3u 0 {3u+tedge} {dvdd_lo} {3.5u} {dvdd_lo} {3.5u+tedge} 0
+ 4u 0 {4u+tedge} {dvdd_lo} 6u {dvdd_lo} {6u+tedge} 0 8u 0)
* bench-only: the driving gate's output resistance
RA1 as1 a1 200
RA2 as2 a2 200

X1 a1 y1 yb1 dvdd1 avdd1 0 flagic_ls
X2 a2 y2 yb2 dvdd2 avdd2 0 flagic_ls

* bench-only: the next stage's gates and wire (the clock generator's or a decoder's input), 30 fF
CY1 y1 0 30f
CYB1 yb1 0 30f
CY2 y2 0 30f
CYB2 yb2 0 30f

.options method=gear reltol=1e-4
.save v(a1) v(y1) v(yb1) v(a2) v(y2) v(yb2) i(VIA1) i(VID1) i(VIA2) i(VID2)
.tran 10n 8u 0 50n

.control
run
let ha1 = $&dvdd/2
let ha2 = $&dvdd_lo/2
let hy = $&vdd/2
let lo10 = 0.1*$&vdd
let hi90 = 0.9*$&vdd

* shifter 1, DVDD = {dvdd}
meas tran ta1r when v(a1)=ha1 rise=2
meas tran ta1f when v(a1)=ha1 fall=2
meas tran ta1n when v(a1)=ha1 rise=3
meas tran ty1r when v(y1)=hy rise=2
meas tran ty1f when v(y1)=hy fall=2
meas tran ty1n when v(y1)=hy rise=3
meas tran tyb1f when v(yb1)=hy fall=2
meas tran tyb1r when v(yb1)=hy rise=2
meas tran tyb1n when v(yb1)=hy fall=3
meas tran tr1 trig v(y1) val=lo10 rise=2 targ v(y1) val=hi90 rise=2
meas tran tf1 trig v(y1) val=hi90 fall=2 targ v(y1) val=lo10 fall=2
meas tran iah1 avg i(VIA1) from=5.0u to=5.9u
meas tran ial1 avg i(VIA1) from=7.0u to=7.9u
meas tran idh1 avg i(VID1) from=5.0u to=5.9u
meas tran idl1 avg i(VID1) from=7.0u to=7.9u
meas tran iac1 avg i(VIA1) from=2u to=4u

* shifter 2, DVDD = {dvdd_lo}
meas tran ta2r when v(a2)=ha2 rise=2
meas tran ta2f when v(a2)=ha2 fall=2
meas tran ta2n when v(a2)=ha2 rise=3
meas tran ty2r when v(y2)=hy rise=2
meas tran ty2f when v(y2)=hy fall=2
meas tran ty2n when v(y2)=hy rise=3
meas tran tyb2f when v(yb2)=hy fall=2
meas tran tyb2r when v(yb2)=hy rise=2
meas tran tyb2n when v(yb2)=hy fall=3
meas tran tr2 trig v(y2) val=lo10 rise=2 targ v(y2) val=hi90 rise=2
meas tran tf2 trig v(y2) val=hi90 fall=2 targ v(y2) val=lo10 fall=2
meas tran iah2 avg i(VIA2) from=5.0u to=5.9u
meas tran ial2 avg i(VIA2) from=7.0u to=7.9u
meas tran idh2 avg i(VID2) from=5.0u to=5.9u
meas tran idl2 avg i(VID2) from=7.0u to=7.9u

* Figures. Delays from A's 50 % point to Y's or YB's; duty cycles of the outputs at 1 MHz, and
* their error against the input's own (measured at the pin; YB against A's low fraction: YB's
* high time runs from its rise, on A's fall, to its fall on A's next rise); static currents in pA, the larger of
* the two held states (a meter reads negative while it sources: the sign is dropped); the mean
* AVDD current while clocked at 1 MHz with both 30 fF loads, in uA (the clock's shifter).
let dyr = (ty1r - ta1r)*1e9
let dyf = (ty1f - ta1f)*1e9
let dybf = (tyb1f - ta1r)*1e9
let dybr = (tyb1r - ta1f)*1e9
let dutya = 100*(ta1f - ta1r)/(ta1n - ta1r)
let dutyy = 100*(ty1f - ty1r)/(ty1n - ty1r)
let dutyyb = 100*(tyb1n - tyb1r)/(tyb1n - tyb1f)
let derr = abs(dutyy - dutya)
let derrb = abs(dutyyb - (100 - dutya))
let iavdd = 1e12*max(abs(iah1), abs(ial1))
let idvdd = 1e12*max(abs(idh1), abs(idl1))
echo "delay_y_rise_ns = $&dyr"
echo "delay_y_fall_ns = $&dyf"
echo "delay_yb_fall_ns = $&dybf"
echo "delay_yb_rise_ns = $&dybr"
let trn = tr1*1e9
let tfn = tf1*1e9
echo "edge_y_rise_ns = $&trn"
echo "edge_y_fall_ns = $&tfn"
echo "duty_a_pct = $&dutya"
echo "duty_y_pct = $&dutyy"
echo "duty_yb_pct = $&dutyyb"
echo "duty_err_y_pct = $&derr"
echo "duty_err_yb_pct = $&derrb"
echo "iavdd_static_pa = $&iavdd"
echo "idvdd_static_pa = $&idvdd"
let iclk = 1e6*abs(iac1)
echo "iavdd_clocked_ua = $&iclk"

let dyr2 = (ty2r - ta2r)*1e9
let dyf2 = (ty2f - ta2f)*1e9
let dybf2 = (tyb2f - ta2r)*1e9
let dybr2 = (tyb2r - ta2f)*1e9
let dutya2 = 100*(ta2f - ta2r)/(ta2n - ta2r)
let dutyy2 = 100*(ty2f - ty2r)/(ty2n - ty2r)
let dutyyb2 = 100*(tyb2n - tyb2r)/(tyb2n - tyb2f)
let derr2 = abs(dutyy2 - dutya2)
let derrb2 = abs(dutyyb2 - (100 - dutya2))
let iavdd2 = 1e12*max(abs(iah2), abs(ial2))
let idvdd2 = 1e12*max(abs(idh2), abs(idl2))
echo "delay_y_rise_lo_ns = $&dyr2"
echo "delay_y_fall_lo_ns = $&dyf2"
echo "delay_yb_fall_lo_ns = $&dybf2"
echo "delay_yb_rise_lo_ns = $&dybr2"
let trn2 = tr2*1e9
let tfn2 = tf2*1e9
echo "edge_y_rise_lo_ns = $&trn2"
echo "edge_y_fall_lo_ns = $&tfn2"
echo "duty_y_lo_pct = $&dutyy2"
echo "duty_yb_lo_pct = $&dutyyb2"
echo "duty_err_y_lo_pct = $&derr2"
echo "duty_err_yb_lo_pct = $&derrb2"
echo "iavdd_static_lo_pa = $&iavdd2"
echo "idvdd_static_lo_pa = $&idvdd2"
.endc
.end
