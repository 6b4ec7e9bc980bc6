flagic FBR block bench: effective conductance per code, settling, node capacitance
* One flagic_fbr (as FBR1, 2, 4) and one flagic_fbrh (as FBR3, 5), clocked by the real
* flagic_clkgen, each between A = VCM + dV and B = VCM held by bench sources through 50 Ohm (the
* op-amp's closed-loop output impedance, bench-only). Plate parasitics are in the cells (bottom
* plate estimate, switch junctions, n-wells at AVDD).
* G_eff(F): the charge through A over three whole clock periods at +dV and three at -dV (A steps
* from VCM + dV to VCM - dV inside a phase, between the windows), G = (I+ - I-) / (2 dV): the
* offset of injected charge cancels. ratio_F = G_eff / (4 fclk (F + 1) C_Ru_nominal),
* C_Ru_nominal = 2 units of the kit's typical cap_cmim 5.7 x 5.7 um (1.5 fF/um^2, 40 aF/um) =
* 99.29 fF; the half FBR (ratioh_F, gh_eff_F) against 1 unit = 49.65 fF. ioffset_F (A): the mean
* current into A at dV = 0 (injected charge); its DC offset on the op-amp is ioffset / G_eff.
* Each code's transient starts from initial conditions (see the DC aids below).
* settle_residual: a worst-case step across the FBR (A at VCM + 0.6 V, B at VCM - 0.5 V, F = 7:
* the 8u group's plates flip by 2.2 V), the group capacitor's error against VA - VB over 2.2 V at
* the end of the half period (CK falling, before P1 falls), and 400 ns after P1 rose
* (settle_residual_400ns); settle_time_ns: from P1 rising to the error's last fall through 0.1 %.
* Node capacitance at 1 MHz, AC from the DC point with CK low (phase 2 held), A and B driven
* together (C itself carries no current): cnode_a_held_ff, cnode_b_held_ff at F = 7 are A's (B's)
* switch terminals plus the plate cluster held on it (bottom plates on A, top plates on B).
* cnode_a_open_ff, cnode_b_open_ff: the switch terminals alone (every switch open), from F = 0 and
* F = 7, where the held cluster is 2/16 and 16/16 of the whole (groups 2u 2u 4u 8u):
* C_open = C(7) - (C(7) - C(0)) x 16/14. The half FBR likewise (cnodeh_*).
.param vcm = {vdd/2}
.param dv = 0.1
.param va1 = {vcm + dv}
.param va2 = {vcm - dv}
.param vbb = {vcm}
.param fclk = 1meg
.param cu = {1.5e-15*5.7*5.7 + 40e-18*4*5.7}
.param fc = 7
.param fb0 = {fc - 2*floor(fc/2)}
.param fb1 = {floor(fc/2) - 2*floor(fc/4)}
.param fb2 = {floor(fc/4)}
.param tr = 2n
.csparam vdd = {vdd}
.csparam dv = {dv}
.csparam fclk = {fclk}
.csparam cu = {cu}

VAVDD avdd 0 {vdd}
* CK: the level shifter's 3.3 V clock, 1 MHz, 50 %, 2 ns edges through 1 kOhm (bench-only source
* impedance). Low at t = 0 (phase 2), rising at 0.5 us + k us.
VCK cks 0 PULSE(0 {vdd} 0.5u {tr} {tr} {0.5u-tr} 1u)
RCK cks ck 1k
* F bits from the code fc, through 1 kOhm (level shifter outputs, bench-only)
VF0 f0s 0 {vdd*fb0}
VF1 f1s 0 {vdd*fb1}
VF2 f2s 0 {vdd*fb2}
VF0B f0bs 0 {vdd*(1-fb0)}
VF1B f1bs 0 {vdd*(1-fb1)}
VF2B f2bs 0 {vdd*(1-fb2)}
RF0 f0s f0 1k
RF1 f1s f1 1k
RF2 f2s f2 1k
RF0B f0bs f0b 1k
RF1B f1bs f1b 1k
RF2B f2bs f2b 1k
XCLK ck f0 f0b f1 f1b f2 f2b k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b
+ k3p1 k3p1b k3p2 k3p2b avdd vsw 0 flagic_clkgen
* the switch rail: VCM + 1.0 V through 100 Ohm with 50 pF, the level flagic_vsw holds within
* about 85 mV at every corner (vsw bench: VCM + 1.035 to 1.084 V); a bench source, since these
* transients start from .ic (uic)
VVSW vsws 0 {vcm + 1.0}
RVSW vsws vsw 100
CVSW vsw 0 50p
* estimated wire of each phase line (bench-only here; the same estimate belongs in cells/flagic.spice)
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

* A sources: VCM + dV, stepping to VCM - dV at 4.75 us (inside phase 1, between the windows)
VAF asf 0 PWL(0 {va1} 4.74u {va1} 4.76u {va2}) AC 1
VAH ash 0 PWL(0 {va1} 4.74u {va1} 4.76u {va2}) AC 1
VBF bsf 0 {vbb} AC 1
VBH bsh 0 {vbb} AC 1
* 0 V meters of the A currents
VMF asf amf 0
VMH ash amh 0
RAF amf af 50
RAH amh ah 50
RBF bsf bf 50
RBH bsh bh 50
XF af bf k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbr
XH ah bh k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbrh

* charge meters (bench-only): the A current into 1 pF, integrated by the simulator's own method,
* so v(qf) x 1 pF is the charge through A; 1e12 Ohm only gives the node a DC path (tau 1 s)
FQF 0 qf VMF 1
CQF qf 0 1p
RQF qf 0 1e12
FQH 0 qh VMH 1
CQH qh 0 1p
RQH qh 0 1e12

.options method=gear reltol=1e-4
* DC aids (bench-only): the plates of a bit group that is off reach the rest only through off
* switches, and the DC point (gmin and source stepping, then the transient op) then fails now and
* then, voiding the run. So the transients start from initial conditions (uic): plates at VCM, the
* charge meters at 0, the rest from 0 V; by the first window (1.5 us) everything is periodic.
* The AC runs take a DC point, helped by the nodesets and by rshunt = 1e12 Ohm on every node
* (moves G_eff by < 1e-5: 2 pA against >= 40 nA of signal current).
.options rshunt=1e12
.nodeset v(xf.t0)={vcm} v(xf.t1)={vcm} v(xf.t2)={vcm} v(xf.t3)={vcm}
+ v(xf.b0)={vcm} v(xf.b1)={vcm} v(xf.b2)={vcm} v(xf.b3)={vcm}
+ v(xh.t0)={vcm} v(xh.t1)={vcm} v(xh.t2)={vcm} v(xh.t3)={vcm}
+ v(xh.b0)={vcm} v(xh.b1)={vcm} v(xh.b2)={vcm} v(xh.b3)={vcm}
.ic v(xf.t0)={vcm} v(xf.t1)={vcm} v(xf.t2)={vcm} v(xf.t3)={vcm}
+ v(xf.b0)={vcm} v(xf.b1)={vcm} v(xf.b2)={vcm} v(xf.b3)={vcm}
+ v(xh.t0)={vcm} v(xh.t1)={vcm} v(xh.t2)={vcm} v(xh.t3)={vcm}
+ v(xh.b0)={vcm} v(xh.b1)={vcm} v(xh.b2)={vcm} v(xh.b3)={vcm}
+ v(qf)=0 v(qh)=0
.save v(ck) v(qf) v(qh) v(af) v(bf) v(xf.t3) v(xf.b3) v(k3p1) i(VMF) i(VMH) i(VBF) i(VBH)
.tran 10n 8.5u 0 20n uic

.control
let t4 = 4*$&fclk
let cru = 2*$&cu
let g = vector(8)
let gh = vector(8)
let ios = vector(8)
let k = 0
dowhile k < 8
  alterparam fc = $&k
  reset
  run
  meas tran q1_$&k find v(qf) at=1.5u > /dev/null
  meas tran q2_$&k find v(qf) at=4.5u > /dev/null
  meas tran q3_$&k find v(qf) at=5.5u > /dev/null
  meas tran q4_$&k find v(qf) at=8.5u > /dev/null
  meas tran h1_$&k find v(qh) at=1.5u > /dev/null
  meas tran h2_$&k find v(qh) at=4.5u > /dev/null
  meas tran h3_$&k find v(qh) at=5.5u > /dev/null
  meas tran h4_$&k find v(qh) at=8.5u > /dev/null
  let ip = (q2_$&k - q1_$&k)*1p/3u
  let im = (q4_$&k - q3_$&k)*1p/3u
  let g[k] = abs(ip - im)/(2*$&dv)
  let ios[k] = (ip + im)/2
  let ip = (h2_$&k - h1_$&k)*1p/3u
  let im = (h4_$&k - h3_$&k)*1p/3u
  let gh[k] = abs(ip - im)/(2*$&dv)
  let k = k + 1
end
let k = 0
dowhile k < 8
  let gk = g[k]
  let rk = g[k]/(t4*(k + 1)*cru)
  let ghk = gh[k]
  let rhk = gh[k]/(t4*(k + 1)*$&cu)
  let iok = ios[k]
  echo "g_eff_F$&k = $&gk"
  echo "ratio_F$&k = $&rk"
  echo "gh_eff_F$&k = $&ghk"
  echo "ratioh_F$&k = $&rhk"
  echo "ioffset_F$&k = $&iok"
  let k = k + 1
end

* settling: worst-case step across the FBR, F = 7
let vx = $&vdd/2 + 0.6
let vy = $&vdd/2 - 0.5
alterparam fc = 7
alterparam va1 = $&vx
alterparam va2 = $&vx
alterparam vbb = $&vy
reset
tran 10n 2.6u 0 20n uic
meas tran tp1 when v(k3p1)=$&vdd*0.5 rise=1 td=1.4u > /dev/null
meas tran te when v(ck)=$&vdd*0.5 fall=1 td=1.9u > /dev/null
let t400 = tp1 + 400n
let err = abs((v(xf.t3) - v(xf.b3)) - (v(af) - v(bf)))/2.2
meas tran e1 find err at=te > /dev/null
meas tran e2 find err at=t400 > /dev/null
meas tran ts when err=1e-3 fall=last from=1.4u to=te > /dev/null
let settle_residual = e1
let settle_residual_400ns = e2
let settle_time_ns = (ts - tp1)*1e9
print settle_residual settle_residual_400ns settle_time_ns

* node capacitance at 1 MHz, phase 2 held (CK low at the DC point), A and B at VCM, F = 0 and 7
let vx = $&vdd/2
alterparam va1 = $&vx
alterparam va2 = $&vx
alterparam vbb = $&vx
* work vectors in the const plot, so that every analysis's plot sees them
setplot const
let ca = vector(2)
let cb = vector(2)
let cha = vector(2)
let chb = vector(2)
let j = 0
foreach c 0 7
  alterparam fc = $c
  reset
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let ca[j] = abs(imag(i(VMF)))/w
  let cb[j] = abs(imag(i(VBF)))/w
  let cha[j] = abs(imag(i(VMH)))/w
  let chb[j] = abs(imag(i(VBH)))/w
  let j = j + 1
end
let cnode_a_held_ff = ca[1]*1e15
let cnode_b_held_ff = cb[1]*1e15
let cnodeh_a_held_ff = cha[1]*1e15
let cnodeh_b_held_ff = chb[1]*1e15
let cnode_a_open_ff = (ca[1] - (ca[1] - ca[0])*16/14)*1e15
let cnode_b_open_ff = (cb[1] - (cb[1] - cb[0])*16/14)*1e15
let cnodeh_a_open_ff = (cha[1] - (cha[1] - cha[0])*16/14)*1e15
let cnodeh_b_open_ff = (chb[1] - (chb[1] - chb[0])*16/14)*1e15
print cnode_a_held_ff cnode_b_held_ff cnode_a_open_ff cnode_b_open_ff
print cnodeh_a_held_ff cnodeh_b_held_ff cnodeh_a_open_ff cnodeh_b_open_ff
.endc
.end
