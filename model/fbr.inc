* flagic model bench, FBR block (benches/model.py): the circuit of benches/fbr.sp, one flagic_fbr
* and one flagic_fbrh clocked by the real flagic_clkgen, each between A = VCM + dV and B = VCM held
* by bench sources through 50 Ohm, with the kit's unit capacitor at this corner beside them.
* model.py sets fc per code (alterparam) and writes the .control part:
*   G_eff: the charge through A over three clock periods at +dV and three at -dV (A steps to
*   VCM - dV inside phase 1 at 4.75 us), G = (I+ - I-) / (2 dV): injected charge cancels
*   cunit: the kit's cap_cmim 5.7 x 5.7 um at this corner, from its charge at a 1 V step
*   node capacitance at 1 MHz, AC from the DC point with CK low, A and B driven together (the
*   FBR's own capacitor carries nothing): at F = 0 and F = 7, the open switch terminals as in
*   benches/fbr.sp, C_open = C(7) - (C(7) - C(0)) x 16/14
.param vcm = {vdd/2}
.param dv = 0.1
.param va1 = {vcm + dv}
.param va2 = {vcm - dv}
.param fclk = 1meg
.param fc = 7
.param fb0 = {fc - 2*floor(fc/2)}
.param fb1 = {floor(fc/2) - 2*floor(fc/4)}
.param fb2 = {floor(fc/4)}
.param tr = 2n
.csparam vdd = {vdd}
.csparam dv = {dv}
.csparam fclk = {fclk}
.csparam vcm = {vcm}

VAVDD avdd 0 {vdd}
* CK: 3.3 V, 1 MHz, 50 %, 2 ns edges through 1 kOhm; low at t = 0, rising at 0.5 us + k us
VCK cks 0 PULSE(0 {vdd} 0.5u {tr} {tr} {0.5u-tr} 1u)
RCK cks ck 1k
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
* the switch rail: VCM + 1.0 V through 100 Ohm with 50 pF (flagic_vsw's level within 85 mV)
VVSW vsws 0 {vcm + 1.0}
RVSW vsws vsw 100
CVSW vsw 0 50p
* each phase line's wire between the blocks (the estimate of benches/fbr.sp)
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

VAF asf 0 PWL(0 {va1} 4.74u {va1} 4.76u {va2}) AC 1
VAH ash 0 PWL(0 {va1} 4.74u {va1} 4.76u {va2}) AC 1
VBF bsf 0 {vcm} AC 1
VBH bsh 0 {vcm} AC 1
VMF asf amf 0
VMH ash amh 0
RAF amf af 50
RAH amh ah 50
RBF bsf bf 50
RBH bsh bh 50
XF af bf k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbr
XH ah bh k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b vsw 0 flagic_fbrh

* charge meters (bench-only): each A current into 1 pF; 1e12 Ohm only gives the node a DC path
FQF 0 qf VMF 1
CQF qf 0 1p
RQF qf 0 1e12
FQH 0 qh VMH 1
CQH qh 0 1p
RQH qh 0 1e12

* the kit's unit at this corner (bench-only): 0 to 1 V at 0.2 us through 50 Ohm, its charge metered
VR rs 0 PWL(0 0 0.2u 0 0.21u 1)
VMR rs rm 0
RR rm r 50
XCREF r 0 cap_cmim w=5.7u l=5.7u
FQR 0 qr VMR 1
CQR qr 0 1p
RQR qr 0 1e12

.options method=gear reltol=1e-4 rshunt=1e12
* an off bit group's plates are reached only through off switches: the transients start from
* initial conditions (plates at VCM), the AC runs from nodesets (benches/fbr.sp, "DC aids")
.nodeset v(xf.t0)={vcm} v(xf.t1)={vcm} v(xf.t2)={vcm} v(xf.t3)={vcm}
+ v(xf.b0)={vcm} v(xf.b1)={vcm} v(xf.b2)={vcm} v(xf.b3)={vcm}
+ v(xh.t0)={vcm} v(xh.t1)={vcm} v(xh.t2)={vcm} v(xh.t3)={vcm}
+ v(xh.b0)={vcm} v(xh.b1)={vcm} v(xh.b2)={vcm} v(xh.b3)={vcm}
.ic v(xf.t0)={vcm} v(xf.t1)={vcm} v(xf.t2)={vcm} v(xf.t3)={vcm}
+ v(xf.b0)={vcm} v(xf.b1)={vcm} v(xf.b2)={vcm} v(xf.b3)={vcm}
+ v(xh.t0)={vcm} v(xh.t1)={vcm} v(xh.t2)={vcm} v(xh.t3)={vcm}
+ v(xh.b0)={vcm} v(xh.b1)={vcm} v(xh.b2)={vcm} v(xh.b3)={vcm}
+ v(qf)=0 v(qh)=0 v(qr)=0
.save v(qf) v(qh) v(qr) i(VMF) i(VMH) i(VBF) i(VBH)
.tran 10n 8.5u 0 20n uic
