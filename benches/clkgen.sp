flagic clkgen bench: five FBRs as in the filter, F = 7
* flagic_clkgen drives the gates of three flagic_fbr (FBR1, FBR2, FBR4) and two flagic_fbrh (FBR3,
* FBR5), each FBR between a node at VCM + 0.3 V (an op-amp output) and VCM (an input node).
* Prints: nonoverlap_ns (least of the four groups, both edges: from the moment the one phase's
* switches are fully off, P below 10 % and PB above 90 % of AVDD, to the moment the other phase's
* switches start to turn on, P above 10 % or PB below 90 %), t_rise_ns and t_fall_ns (slowest
* 10-90 % edge of the sixteen lines), skew_ns (largest |P - PB| at 50 %, every group and edge),
* idd_clkgen_ua (mean AVDD current of the clkgen over two periods).
.param vcm = {vdd/2}
.param tr = 2n
.csparam vdd = {vdd}

VAVDD avdd 0 {vdd}
* separate supply branch of the clkgen, to read its current (0 V meter)
VICK avdd avddck 0
* CK: 3.3 V clock from the level shifter, 1 MHz, 50 %, 2 ns edges through 1 kOhm (the shifter's
* output impedance, bench-only). Starts low (phase 2), first rise at 0.5 us.
VCK cks 0 PULSE(0 {vdd} 0.5u {tr} {tr} {0.5u-tr} 1u)
RCK cks ck 1k
* F = 7: the F bits at AVDD (FnB at 0) through 1 kOhm (level shifter outputs, bench-only)
VF1 fhi 0 {vdd}
VF0 flo 0 0
RF0 fhi f0 1k
RF1 fhi f1 1k
RF2 fhi f2 1k
RF0B flo f0b 1k
RF1B flo f1b 1k
RF2B flo f2b 1k

XCLK ck f0 f0b f1 f1b f2 f2b k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b
+ k3p1 k3p1b k3p2 k3p2b avddck vsw 0 flagic_clkgen
* the switch rail as in the filter: the real bias and flagic_vsw, VCM through 50 Ohm (bench-only)
VVCM vcms 0 {vcm}
RVCM vcms vcmr 50
XBIAS ib1 ib2 ib3 run avdd 0 flagic_bias
RIB1 avdd ib1 200k
RIB2 avdd ib2 200k
XVSW vcmr vsw ib3 run avdd 0 flagic_vsw

* the five FBRs; A at VCM + 0.3 V, B at VCM through 50 Ohm (op-amp closed-loop output impedance, bench-only)
VA va 0 {vcm+0.3}
VB vb 0 {vcm}
XF1 a1 b1 k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbr
XF2 a2 b2 k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbr
XF4 a4 b4 k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbr
XF3 a3 b3 k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbrh
XF5 a5 b5 k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbrh
RA1 va a1 50
RA2 va a2 50
RA3 va a3 50
RA4 va a4 50
RA5 va a5 50
RB1 vb b1 50
RB2 vb b2 50
RB3 vb b3 50
RB4 vb b4 50
RB5 vb b5 50

* estimated wire of each phase line across the core to the five FBRs (about 500 um of Metal2),
* bench-only here: the same estimate belongs in cells/flagic.spice
XW0A k0p1 0 cparasitic c=100f
XW0B k0p1b 0 cparasitic c=100f
XW0C k0p2 0 cparasitic c=100f
XW0D k0p2b 0 cparasitic c=100f
XW1A k1p1 0 cparasitic c=100f
XW1B k1p1b 0 cparasitic c=100f
XW1C k1p2 0 cparasitic c=100f
XW1D k1p2b 0 cparasitic c=100f
XW2A k2p1 0 cparasitic c=100f
XW2B k2p1b 0 cparasitic c=100f
XW2C k2p2 0 cparasitic c=100f
XW2D k2p2b 0 cparasitic c=100f
XW3A k3p1 0 cparasitic c=100f
XW3B k3p1b 0 cparasitic c=100f
XW3C k3p2 0 cparasitic c=100f
XW3D k3p2b 0 cparasitic c=100f

* The DC point before the transient: the clock generator's state with CK low (phase 2, every
* group on at F = 7) and VSW at its DC level (VCM + 1.06 to 1.10 V over the corners) as
* nodesets. Without them every direct method fails at slow and only ngspice's transient op
* reaches the point, or not, depending on the rail's capacitors (doc/design-notes.md,
* "Switch rail, start-up coupling").
.nodeset v(vsw)={vcm+1.07}
.nodeset v(k0p1)=0 v(k0p1b)={vcm+1.07} v(k0p2)={vcm+1.07} v(k0p2b)=0
.nodeset v(k1p1)=0 v(k1p1b)={vcm+1.07} v(k1p2)={vcm+1.07} v(k1p2b)=0
.nodeset v(k2p1)=0 v(k2p1b)={vcm+1.07} v(k2p2)={vcm+1.07} v(k2p2b)=0
.nodeset v(k3p1)=0 v(k3p1b)={vcm+1.07} v(k3p2)={vcm+1.07} v(k3p2b)=0
.nodeset v(xclk.ckb)={vdd} v(xclk.x1)={vdd} v(xclk.x1a)=0 v(xclk.d1)={vdd} v(xclk.ph1)=0
.nodeset v(xclk.x2)=0 v(xclk.x2a)={vdd} v(xclk.d2)=0 v(xclk.ph2)={vdd}

.options method=gear reltol=1e-4
.save v(ck) v(k0p1) v(k0p1b) v(k0p2) v(k0p2b) v(k1p1) v(k1p1b) v(k1p2) v(k1p2b)
+ v(k2p1) v(k2p1b) v(k2p2) v(k2p2b) v(k3p1) v(k3p1b) v(k3p2) v(k3p2b) i(VICK) v(vsw)
.tran 10n 3.1u 0 20n

.control
run
* the phase lines swing between AVSS and VSW
meas tran vswl avg v(vsw) from=1u to=3u > /dev/null
echo "vsw_v = $&vswl"
let lo = 0.1*vswl
let hi = 0.9*vswl
let mid = 0.5*vswl
let nov = 1
let trmax = 0
let tfmax = 0
let skmax = 0
* CK rises at 1.5 us (phase 2 ends, phase 1 begins) and falls at 2.0 us (phase 1 ends, phase 2 begins)
foreach k 0 1 2 3
  * edge R: phase 2 off, then phase 1 on
  meas tran a1_{$k} when v(k{$k}p2)=lo fall=1 td=1.4u > /dev/null
  meas tran a2_{$k} when v(k{$k}p2b)=hi rise=1 td=1.4u > /dev/null
  meas tran a3_{$k} when v(k{$k}p1)=lo rise=1 td=1.4u > /dev/null
  meas tran a4_{$k} when v(k{$k}p1b)=hi fall=1 td=1.4u > /dev/null
  let toff = (a1_{$k} + a2_{$k} + abs(a1_{$k} - a2_{$k}))/2
  let ton = (a3_{$k} + a4_{$k} - abs(a3_{$k} - a4_{$k}))/2
  let n1 = ton - toff
  * edge F: phase 1 off, then phase 2 on
  meas tran b1_{$k} when v(k{$k}p1)=lo fall=1 td=1.9u > /dev/null
  meas tran b2_{$k} when v(k{$k}p1b)=hi rise=1 td=1.9u > /dev/null
  meas tran b3_{$k} when v(k{$k}p2)=lo rise=1 td=1.9u > /dev/null
  meas tran b4_{$k} when v(k{$k}p2b)=hi fall=1 td=1.9u > /dev/null
  let toff = (b1_{$k} + b2_{$k} + abs(b1_{$k} - b2_{$k}))/2
  let ton = (b3_{$k} + b4_{$k} - abs(b3_{$k} - b4_{$k}))/2
  let n2 = ton - toff
  if n1 < nov
    let nov = n1
  end
  if n2 < nov
    let nov = n2
  end
  * 10-90 % edges of the four lines
  meas tran r1_{$k} trig v(k{$k}p1) val=lo rise=1 td=1.4u targ v(k{$k}p1) val=hi rise=1 td=1.4u > /dev/null
  meas tran r2_{$k} trig v(k{$k}p2) val=lo rise=1 td=1.9u targ v(k{$k}p2) val=hi rise=1 td=1.9u > /dev/null
  meas tran r3_{$k} trig v(k{$k}p1b) val=lo rise=1 td=1.9u targ v(k{$k}p1b) val=hi rise=1 td=1.9u > /dev/null
  meas tran r4_{$k} trig v(k{$k}p2b) val=lo rise=1 td=1.4u targ v(k{$k}p2b) val=hi rise=1 td=1.4u > /dev/null
  meas tran f1_{$k} trig v(k{$k}p1) val=hi fall=1 td=1.9u targ v(k{$k}p1) val=lo fall=1 td=1.9u > /dev/null
  meas tran f2_{$k} trig v(k{$k}p2) val=hi fall=1 td=1.4u targ v(k{$k}p2) val=lo fall=1 td=1.4u > /dev/null
  meas tran f3_{$k} trig v(k{$k}p1b) val=hi fall=1 td=1.4u targ v(k{$k}p1b) val=lo fall=1 td=1.4u > /dev/null
  meas tran f4_{$k} trig v(k{$k}p2b) val=hi fall=1 td=1.9u targ v(k{$k}p2b) val=lo fall=1 td=1.9u > /dev/null
  foreach r r1_{$k} r2_{$k} r3_{$k} r4_{$k}
    if $r > trmax
      let trmax = $r
    end
  end
  foreach r f1_{$k} f2_{$k} f3_{$k} f4_{$k}
    if $r > tfmax
      let tfmax = $r
    end
  end
  * skew P against PB at 50 %, every edge
  meas tran s1_{$k} when v(k{$k}p1)=mid rise=1 td=1.4u > /dev/null
  meas tran s2_{$k} when v(k{$k}p1b)=mid fall=1 td=1.4u > /dev/null
  meas tran s3_{$k} when v(k{$k}p1)=mid fall=1 td=1.9u > /dev/null
  meas tran s4_{$k} when v(k{$k}p1b)=mid rise=1 td=1.9u > /dev/null
  meas tran s5_{$k} when v(k{$k}p2)=mid rise=1 td=1.9u > /dev/null
  meas tran s6_{$k} when v(k{$k}p2b)=mid fall=1 td=1.9u > /dev/null
  meas tran s7_{$k} when v(k{$k}p2)=mid fall=1 td=1.4u > /dev/null
  meas tran s8_{$k} when v(k{$k}p2b)=mid rise=1 td=1.4u > /dev/null
  let sk = vector(4)
  let sk[0] = abs(s1_{$k} - s2_{$k})
  let sk[1] = abs(s3_{$k} - s4_{$k})
  let sk[2] = abs(s5_{$k} - s6_{$k})
  let sk[3] = abs(s7_{$k} - s8_{$k})
  if vecmax(sk) > skmax
    let skmax = vecmax(sk)
  end
  echo "group K$k nonoverlap (s): $&n1 $&n2"
end
meas tran iavg avg i(VICK) from=1u to=3u > /dev/null
let nonoverlap_ns = nov*1e9
let t_rise_ns = trmax*1e9
let t_fall_ns = tfmax*1e9
let skew_ns = skmax*1e9
let idd_clkgen_ua = iavg*1e6
print nonoverlap_ns t_rise_ns t_fall_ns skew_ns idd_clkgen_ua
.endc
.end
