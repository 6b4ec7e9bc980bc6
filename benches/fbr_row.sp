flagic FBR row bench: effective conductance of one drawn FBR at one code F
* The block bench of the rows of signoff/flagic_fbr.toml and signoff/flagic_fbrh.toml: one FBR
* alone, flagic_fbr (half = 0, C_Ru = 2 units) or flagic_fbrh (half = 1, set by its row's `at`,
* C_Ru = 1 unit), between A = VCM + dV and B = VCM held by bench sources through 50 Ohm (the
* op-amp's closed-loop output impedance, bench-only). The code fc (0..7, set by each row's `at`,
* default 7) clocks K0 and the groups of its bits (K1 on bit 0, K2 on bit 1, K3 on bit 2); an off
* group's lines sit at P = 0, PB = VSW (every switch open), as the clock generator leaves them. The
* cell is the extracted layout in signoff run, the schematic with --schematic.
* Phase lines from bench sources (the clock generator's outputs): 0 / VSW levels, 2 ns edges,
* 17 ns of non-overlap between one phase's end and the other's start (the clock generator's
* measured 16 to 18 ns), each line through 1 kOhm (a line driver's on-resistance, bench-only) with
* 100 fF of wire between the blocks (the estimate of benches/fbr.sp). PB is P's complement.
* VSW (switch gates' high level and the PMOS n-wells) = vdd - 0.6 V: 2.7 V at 3.3 V.
* G_eff: the charge through A over three whole clock periods at +dV and three at -dV (A steps
* from VCM + dV to VCM - dV inside phase 1, between the windows), G = (I+ - I-) / (2 dV), so the
* offset of injected charge cancels. Prints:
*   ratio          G_eff / (4 fclk (fc + 1) C_Ru), C_Ru from this corner's own unit capacitor
*                  (cunit_ff, a bench-only kit cap_cmim 5.7 x 5.7 um measured by the same charge
*                  meter): the excess conductance of switches and plate parasitics
*   ratio_nominal  the same against the typical unit 49.65 fF (as the fbr bench's ratio_F)
*   g_eff, ioffset (A, mean current into A at dV = 0: injected charge), cunit_ff
*   ratio_f7       ratio at F = 7 (a second transient when fc < 7, the same run when fc = 7)
*   ratio_to_f7    ratio / ratio_f7: the step of G_eff at code fc against F = 7's, 1 when equal
.param half = 0
.param fc = 7
.param fb0 = {fc - 2*floor(fc/2)}
.param fb1 = {floor(fc/2) - 2*floor(fc/4)}
.param fb2 = {floor(fc/4)}
.param vcm = {vdd/2}
.param vsw = {vdd - 0.6}
.param dv = 0.1
.param va1 = {vcm + dv}
.param va2 = {vcm - dv}
.param fclk = 1meg
.param ishalf = {half}
.param nru = {2 - ishalf}
.param cunom = {1.5e-15*5.7*5.7 + 40e-18*4*5.7}
.param tr = 2n
.csparam dv = {dv}
.csparam fclk = {fclk}
.csparam nru = {nru}
.csparam fcode = {fc}
.csparam cunom = {cunom}

VVSW vsw 0 {vsw}

* Phase sources (period 1 us). P2 high at t = 0 (phase 2), falls at 0.5 us; P1 rises 17 ns after
* P2 is fully low and falls at 1.0 us; P2 rises again 17 ns after P1 is fully low. K0's (always
* clocked), then K1..K3's, each clocked when its bit b is 1 and held open (P = 0, PB = VSW) when 0.
VP1 p1s 0 PULSE(0 {vsw} 519n {tr} {tr} 479n 1u)
VP1B p1bs 0 PULSE({vsw} 0 519n {tr} {tr} 479n 1u)
VP2 p2s 0 PULSE({vsw} 0 500n {tr} {tr} 517n 1u)
VP2B p2bs 0 PULSE(0 {vsw} 500n {tr} {tr} 517n 1u)
VP1G1 p1s1 0 PULSE(0 {vsw*fb0} 519n {tr} {tr} 479n 1u)
VP1BG1 p1bs1 0 PULSE({vsw} {vsw*(1-fb0)} 519n {tr} {tr} 479n 1u)
VP2G1 p2s1 0 PULSE({vsw*fb0} 0 500n {tr} {tr} 517n 1u)
VP2BG1 p2bs1 0 PULSE({vsw*(1-fb0)} {vsw} 500n {tr} {tr} 517n 1u)
VP1G2 p1s2 0 PULSE(0 {vsw*fb1} 519n {tr} {tr} 479n 1u)
VP1BG2 p1bs2 0 PULSE({vsw} {vsw*(1-fb1)} 519n {tr} {tr} 479n 1u)
VP2G2 p2s2 0 PULSE({vsw*fb1} 0 500n {tr} {tr} 517n 1u)
VP2BG2 p2bs2 0 PULSE({vsw*(1-fb1)} {vsw} 500n {tr} {tr} 517n 1u)
VP1G3 p1s3 0 PULSE(0 {vsw*fb2} 519n {tr} {tr} 479n 1u)
VP1BG3 p1bs3 0 PULSE({vsw} {vsw*(1-fb2)} 519n {tr} {tr} 479n 1u)
VP2G3 p2s3 0 PULSE({vsw*fb2} 0 500n {tr} {tr} 517n 1u)
VP2BG3 p2bs3 0 PULSE({vsw*(1-fb2)} {vsw} 500n {tr} {tr} 517n 1u)
* each group's four lines through its own driver resistance and wire (bench-only)
RK0A p1s k0p1 1k
RK0B p1bs k0p1b 1k
RK0C p2s k0p2 1k
RK0D p2bs k0p2b 1k
RK1A p1s1 k1p1 1k
RK1B p1bs1 k1p1b 1k
RK1C p2s1 k1p2 1k
RK1D p2bs1 k1p2b 1k
RK2A p1s2 k2p1 1k
RK2B p1bs2 k2p1b 1k
RK2C p2s2 k2p2 1k
RK2D p2bs2 k2p2b 1k
RK3A p1s3 k3p1 1k
RK3B p1bs3 k3p1b 1k
RK3C p2s3 k3p2 1k
RK3D p2bs3 k3p2b 1k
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

* A: VCM + dV, stepping to VCM - dV at 4.75 us (inside phase 1, between the windows); B: VCM
VA as 0 PWL(0 {va1} 4.74u {va1} 4.76u {va2})
VB bs 0 {vcm}
* 0 V meter of the A current
VMA as am 0
RA am a 50
RB bs b 50
* Stubs of both cells, never instantiated: ngspice expands every X line, the one that .if leaves
* out too, before it reads .if. signoff drops the deck's copy of the cell that it supplies, so the
* stub that stays is the cell that the configuration does not hold.
.subckt flagic_fbr A B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B VSW AVSS
R1 A B 1g
.ends flagic_fbr
.subckt flagic_fbrh A B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B VSW AVSS
R1 A B 1g
.ends flagic_fbrh
.if (ishalf == 1)
XDUT a b k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b
+ vsw 0 flagic_fbrh
.else
XDUT a b k0p1 k0p1b k0p2 k0p2b k1p1 k1p1b k1p2 k1p2b k2p1 k2p1b k2p2 k2p2b k3p1 k3p1b k3p2 k3p2b
+ vsw 0 flagic_fbr
.endif

* charge meter (bench-only): the A current into 1 pF, integrated by the simulator's own method,
* so v(q) x 1 pF is the charge through A; 1e12 Ohm only gives the node a DC path (tau 1 s)
FQ 0 q VMA 1
CQ q 0 1p
RQ q 0 1e12

* reference unit (bench-only, the kit's cap_cmim at this corner): 0 to 1 V at 0.2 us through
* 50 Ohm; its charge through the same kind of meter gives the unit capacitance
VR rs 0 PWL(0 0 0.2u 0 0.21u 1)
VMR rs rm 0
RR rm r 50
XCREF r 0 cap_cmim w=5.7u l=5.7u
FQR 0 qr VMR 1
CQR qr 0 1p
RQR qr 0 1e12

.options method=gear reltol=1e-4
* DC aids (bench-only): an off group's plates reach the rest only through open switches; 1e12 Ohm
* on every node (2 pA against >= 40 nA of signal current) and nodesets at VCM give them a DC point
.options rshunt=1e12
.nodeset v(xdut.t0)={vcm} v(xdut.t1)={vcm} v(xdut.t2)={vcm} v(xdut.t3)={vcm}
+ v(xdut.b0)={vcm} v(xdut.b1)={vcm} v(xdut.b2)={vcm} v(xdut.b3)={vcm}
.ic v(q)=0 v(qr)=0
.save v(q) v(qr) v(a) v(b) i(VMA)
.tran 10n 8.5u 0 20n

.control
* the code fc, then (when fc < 7) F = 7, each from its own transient; each measure has its own
* name, so that one that fails leaves no value of the other run behind; the results kept in the
* const plot (res: ratio, cunit, ratio_f7), which every analysis's plot sees
let nf = $&fcode + 1
let res = vector(3)
run
meas tran q1 find v(q) at=1.5u
meas tran q2 find v(q) at=4.5u
meas tran q3 find v(q) at=5.5u
meas tran q4 find v(q) at=8.5u
meas tran qr0 find v(qr) at=0.1u
meas tran qr1 find v(qr) at=1.0u
let ip = (q2 - q1)*1p/3u
let im = (q4 - q3)*1p/3u
let g_eff = abs(ip - im)/(2*$&dv)
let ioffset = (ip + im)/2
let cunit = (qr1 - qr0)*1p
let cunit_ff = cunit*1e15
let ratio = g_eff/(4*$&fclk*nf*$&nru*cunit)
let ratio_nominal = g_eff/(4*$&fclk*nf*$&nru*$&cunom)
print ratio ratio_nominal g_eff ioffset cunit_ff
let res[0] = ratio
let res[1] = cunit
let res[2] = ratio
if $&fcode < 7
  alterparam fc = 7
  reset
  run
  meas tran s1 find v(q) at=1.5u
  meas tran s2 find v(q) at=4.5u
  meas tran s3 find v(q) at=5.5u
  meas tran s4 find v(q) at=8.5u
  let ip7 = (s2 - s1)*1p/3u
  let im7 = (s4 - s3)*1p/3u
  let res[2] = abs(ip7 - im7)/(2*$&dv)/(4*$&fclk*8*$&nru*res[1])
end
let ratio_f7 = res[2]
let ratio_to_f7 = res[0]/res[2]
print ratio_f7 ratio_to_f7
.endc
.end
