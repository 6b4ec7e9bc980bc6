* The filter with its clock held (pm, noise): flagic_core, whose op-amp outputs O1 and O2 come
* out apart from the nets V1 and V2 (= VOUT) that they drive, with Tian's probe (a voltage source
* VTn in series and a current source ITn into the driven net) at each op-amp output, transparent
* while both AC values are 0; and bench-only resistors across each held FBR, in the ratio of its
* C_R, that set the running filter's DC point (design review R2): runit for one C_Ru, so the full
* FBRs (C_R = (F + 1) C_Ru) get runit/(F + 1) and the half FBRs 2 runit/(F + 1).
XDUT vin vcm clk mode0 mode1 f0 f1 f2 q0 q1 q2 q3 q4 avdd dvdd 0 o2 vout o1 v1 n3 n4 n5 e3 e4 e5
+ flagic_core
VT1 o1 v1 dc 0 ac 0
IT1 0 v1 dc 0 ac 0
VT2 o2 vout dc 0 ac 0
IT2 0 vout dc 0 ac 0
RH1 v1 n4 {runit/(fcode + 1)}
RH2 vout n3 {runit/(fcode + 1)}
RH4 n3 e4 {runit/(fcode + 1)}
RH3 n5 e3 {2*runit/(fcode + 1)}
RH5 n5 e5 {2*runit/(fcode + 1)}
* The DC point's start: every GIC node at VCM, and the logic states from the codes
* (below). The plates of the bit groups that are off (held open) reach DC only
* through the configuration's rshunt (1e13 Ohm). itl1 = 1000: more Newton iterations before gmin
* and source stepping, whose failure falls back to a transient op that can stop short of the DC
* point (up to 460 mV off; with pm's start nodesets, 232 mV at tt, low-pass, F = 7, Q code 31,
* phase 1, which converged directly with it; doc/design-notes.md, "The held-clock DC point").
.options itl1=1000
.nodeset v(v1)={vcm} v(vout)={vcm} v(n3)={vcm} v(n4)={vcm} v(n5)={vcm} v(e3)={vcm} v(e4)={vcm}
+ v(e5)={vcm} v(o1)={vcm} v(o2)={vcm}
* The held-clock filter's logic states as nodesets (pm, noise): each level shifter, the clock
* generator's latch and phase lines, the mode decode and the unclocked plates, from the codes and
* clkhold. Without them an .op can settle a latch between its states (a wrong DC point that
* converges, doc/design-notes.md) or fall back to a transient op.
* VSW at its DC level: VCM + 1.06 to 1.10 V at the four corners (pm_start.raw); the older
* VCM + 1.0 V left every held-clock .op at slow_hot, F = 7, Q code 31, phase 2 without a solution
.param vswn = {vdd/2 + 1.08}
.nodeset v(xdut.xlck.ab)={dvdd*(1 - clkhold)} v(xdut.xlck.n1)={vdd*(1 - clkhold)} v(xdut.xlck.n2)={vdd*clkhold}
.nodeset v(xdut.ck)={vdd*clkhold} v(xdut.ckb)={vdd*(1 - clkhold)} v(xdut.xlm0.ab)={dvdd*(1 - bit(mode, 0))}
.nodeset v(xdut.xlm0.n1)={vdd*(1 - bit(mode, 0))} v(xdut.xlm0.n2)={vdd*bit(mode, 0)} v(xdut.m0)={vdd*bit(mode, 0)}
.nodeset v(xdut.m0b)={vdd*(1 - bit(mode, 0))} v(xdut.xlm1.ab)={dvdd*(1 - bit(mode, 1))} v(xdut.xlm1.n1)={vdd*(1 - bit(mode, 1))}
.nodeset v(xdut.xlm1.n2)={vdd*bit(mode, 1)} v(xdut.m1)={vdd*bit(mode, 1)} v(xdut.m1b)={vdd*(1 - bit(mode, 1))}
.nodeset v(xdut.xlf0.ab)={dvdd*(1 - bit(fcode, 0))} v(xdut.xlf0.n1)={vdd*(1 - bit(fcode, 0))} v(xdut.xlf0.n2)={vdd*bit(fcode, 0)}
.nodeset v(xdut.fa0)={vdd*bit(fcode, 0)} v(xdut.fa0b)={vdd*(1 - bit(fcode, 0))} v(xdut.xlf1.ab)={dvdd*(1 - bit(fcode, 1))}
.nodeset v(xdut.xlf1.n1)={vdd*(1 - bit(fcode, 1))} v(xdut.xlf1.n2)={vdd*bit(fcode, 1)} v(xdut.fa1)={vdd*bit(fcode, 1)}
.nodeset v(xdut.fa1b)={vdd*(1 - bit(fcode, 1))} v(xdut.xlf2.ab)={dvdd*(1 - bit(fcode, 2))} v(xdut.xlf2.n1)={vdd*(1 - bit(fcode, 2))}
.nodeset v(xdut.xlf2.n2)={vdd*bit(fcode, 2)} v(xdut.fa2)={vdd*bit(fcode, 2)} v(xdut.fa2b)={vdd*(1 - bit(fcode, 2))}
.nodeset v(xdut.xlq0.ab)={dvdd*(1 - bit(qcode, 0))} v(xdut.xlq0.n1)={vdd*(1 - bit(qcode, 0))} v(xdut.xlq0.n2)={vdd*bit(qcode, 0)}
.nodeset v(xdut.qa0)={vdd*bit(qcode, 0)} v(xdut.qa0b)={vdd*(1 - bit(qcode, 0))} v(xdut.xlq1.ab)={dvdd*(1 - bit(qcode, 1))}
.nodeset v(xdut.xlq1.n1)={vdd*(1 - bit(qcode, 1))} v(xdut.xlq1.n2)={vdd*bit(qcode, 1)} v(xdut.qa1)={vdd*bit(qcode, 1)}
.nodeset v(xdut.qa1b)={vdd*(1 - bit(qcode, 1))} v(xdut.xlq2.ab)={dvdd*(1 - bit(qcode, 2))} v(xdut.xlq2.n1)={vdd*(1 - bit(qcode, 2))}
.nodeset v(xdut.xlq2.n2)={vdd*bit(qcode, 2)} v(xdut.qa2)={vdd*bit(qcode, 2)} v(xdut.qa2b)={vdd*(1 - bit(qcode, 2))}
.nodeset v(xdut.xlq3.ab)={dvdd*(1 - bit(qcode, 3))} v(xdut.xlq3.n1)={vdd*(1 - bit(qcode, 3))} v(xdut.xlq3.n2)={vdd*bit(qcode, 3)}
.nodeset v(xdut.qa3)={vdd*bit(qcode, 3)} v(xdut.qa3b)={vdd*(1 - bit(qcode, 3))} v(xdut.xlq4.ab)={dvdd*(1 - bit(qcode, 4))}
.nodeset v(xdut.xlq4.n1)={vdd*(1 - bit(qcode, 4))} v(xdut.xlq4.n2)={vdd*bit(qcode, 4)} v(xdut.qa4)={vdd*bit(qcode, 4)}
.nodeset v(xdut.qa4b)={vdd*(1 - bit(qcode, 4))} v(xdut.xclk.ckb)={vdd*(1 - clkhold)} v(xdut.xclk.x1)={vdd*(1 - clkhold)}
.nodeset v(xdut.xclk.x1a)={vdd*(clkhold)} v(xdut.xclk.d1)={vdd*(1 - clkhold)} v(xdut.xclk.x2)={vdd*(clkhold)}
.nodeset v(xdut.xclk.x2a)={vdd*(1 - clkhold)} v(xdut.xclk.d2)={vdd*(clkhold)} v(xdut.xclk.ph1)={vdd*(clkhold)}
.nodeset v(xdut.xclk.ph2)={vdd*(1 - clkhold)} v(xdut.xclk.xl01.x)={vdd*(1 - (clkhold)*1)} v(xdut.xclk.xl01.y)={vdd*(clkhold)*1}
.nodeset v(xdut.xclk.xl01.xd)={vdd*(1 - (clkhold)*1)} v(xdut.k0p1)={vswn*(clkhold)*1} v(xdut.k0p1b)={vswn*(1 - (clkhold)*1)}
.nodeset v(xdut.xclk.xl02.x)={vdd*(1 - (1 - clkhold)*1)} v(xdut.xclk.xl02.y)={vdd*(1 - clkhold)*1} v(xdut.xclk.xl02.xd)={vdd*(1 - (1 - clkhold)*1)}
.nodeset v(xdut.k0p2)={vswn*(1 - clkhold)*1} v(xdut.k0p2b)={vswn*(1 - (1 - clkhold)*1)} v(xdut.xclk.xl11.x)={vdd*(1 - (clkhold)*bit(fcode, 0))}
.nodeset v(xdut.xclk.xl11.y)={vdd*(clkhold)*bit(fcode, 0)} v(xdut.xclk.xl11.xd)={vdd*(1 - (clkhold)*bit(fcode, 0))} v(xdut.k1p1)={vswn*(clkhold)*bit(fcode, 0)}
.nodeset v(xdut.k1p1b)={vswn*(1 - (clkhold)*bit(fcode, 0))} v(xdut.xclk.xl12.x)={vdd*(1 - (1 - clkhold)*bit(fcode, 0))} v(xdut.xclk.xl12.y)={vdd*(1 - clkhold)*bit(fcode, 0)}
.nodeset v(xdut.xclk.xl12.xd)={vdd*(1 - (1 - clkhold)*bit(fcode, 0))} v(xdut.k1p2)={vswn*(1 - clkhold)*bit(fcode, 0)} v(xdut.k1p2b)={vswn*(1 - (1 - clkhold)*bit(fcode, 0))}
.nodeset v(xdut.xclk.xl21.x)={vdd*(1 - (clkhold)*bit(fcode, 1))} v(xdut.xclk.xl21.y)={vdd*(clkhold)*bit(fcode, 1)} v(xdut.xclk.xl21.xd)={vdd*(1 - (clkhold)*bit(fcode, 1))}
.nodeset v(xdut.k2p1)={vswn*(clkhold)*bit(fcode, 1)} v(xdut.k2p1b)={vswn*(1 - (clkhold)*bit(fcode, 1))} v(xdut.xclk.xl22.x)={vdd*(1 - (1 - clkhold)*bit(fcode, 1))}
.nodeset v(xdut.xclk.xl22.y)={vdd*(1 - clkhold)*bit(fcode, 1)} v(xdut.xclk.xl22.xd)={vdd*(1 - (1 - clkhold)*bit(fcode, 1))} v(xdut.k2p2)={vswn*(1 - clkhold)*bit(fcode, 1)}
.nodeset v(xdut.k2p2b)={vswn*(1 - (1 - clkhold)*bit(fcode, 1))} v(xdut.xclk.xl31.x)={vdd*(1 - (clkhold)*bit(fcode, 2))} v(xdut.xclk.xl31.y)={vdd*(clkhold)*bit(fcode, 2)}
.nodeset v(xdut.xclk.xl31.xd)={vdd*(1 - (clkhold)*bit(fcode, 2))} v(xdut.k3p1)={vswn*(clkhold)*bit(fcode, 2)} v(xdut.k3p1b)={vswn*(1 - (clkhold)*bit(fcode, 2))}
.nodeset v(xdut.xclk.xl32.x)={vdd*(1 - (1 - clkhold)*bit(fcode, 2))} v(xdut.xclk.xl32.y)={vdd*(1 - clkhold)*bit(fcode, 2)} v(xdut.xclk.xl32.xd)={vdd*(1 - (1 - clkhold)*bit(fcode, 2))}
.nodeset v(xdut.k3p2)={vswn*(1 - clkhold)*bit(fcode, 2)} v(xdut.k3p2b)={vswn*(1 - (1 - clkhold)*bit(fcode, 2))} v(xdut.xmode.s3b)={vdd*((1 - bit(mode, 0))*(1 - bit(mode, 1)))}
.nodeset v(xdut.xmode.s3)={vdd*(1 - (1 - bit(mode, 0))*(1 - bit(mode, 1)))} v(xdut.xmode.s5b)={vdd*(1 - bit(mode, 0)*bit(mode, 1))} v(xdut.xmode.s5)={vdd*(bit(mode, 0)*bit(mode, 1))}
.nodeset v(xdut.xmode.s4)={vdd*(bit(mode, 1))} v(xdut.xmode.s4b)={vdd*(1 - bit(mode, 1))} v(xdut.xmode.sxab)={vdd*(bit(mode, 0)*(1 - bit(mode, 1)))}
.nodeset v(xdut.xmode.sxa)={vdd*(1 - bit(mode, 0)*(1 - bit(mode, 1)))} v(xdut.vsw)={vswn} v(xdut.xfbr1.t0)={vcm}
.nodeset v(xdut.xfbr1.b0)={vcm} v(xdut.xfbr1.t1)={vcm} v(xdut.xfbr1.b1)={vcm}
.nodeset v(xdut.xfbr1.t2)={vcm} v(xdut.xfbr1.b2)={vcm} v(xdut.xfbr1.t3)={vcm}
.nodeset v(xdut.xfbr1.b3)={vcm} v(xdut.xfbr2.t0)={vcm} v(xdut.xfbr2.b0)={vcm}
.nodeset v(xdut.xfbr2.t1)={vcm} v(xdut.xfbr2.b1)={vcm} v(xdut.xfbr2.t2)={vcm}
.nodeset v(xdut.xfbr2.b2)={vcm} v(xdut.xfbr2.t3)={vcm} v(xdut.xfbr2.b3)={vcm}
.nodeset v(xdut.xfbr4.t0)={vcm} v(xdut.xfbr4.b0)={vcm} v(xdut.xfbr4.t1)={vcm}
.nodeset v(xdut.xfbr4.b1)={vcm} v(xdut.xfbr4.t2)={vcm} v(xdut.xfbr4.b2)={vcm}
.nodeset v(xdut.xfbr4.t3)={vcm} v(xdut.xfbr4.b3)={vcm} v(xdut.xfbr3.t0)={vcm}
.nodeset v(xdut.xfbr3.b0)={vcm} v(xdut.xfbr3.t1)={vcm} v(xdut.xfbr3.b1)={vcm}
.nodeset v(xdut.xfbr3.t2)={vcm} v(xdut.xfbr3.b2)={vcm} v(xdut.xfbr3.t3)={vcm}
.nodeset v(xdut.xfbr3.b3)={vcm} v(xdut.xfbr5.t0)={vcm} v(xdut.xfbr5.b0)={vcm}
.nodeset v(xdut.xfbr5.t1)={vcm} v(xdut.xfbr5.b1)={vcm} v(xdut.xfbr5.t2)={vcm}
.nodeset v(xdut.xfbr5.b2)={vcm} v(xdut.xfbr5.t3)={vcm} v(xdut.xfbr5.b3)={vcm}
.nodeset v(xdut.xcaps.xa0)={vcm} v(xdut.xcaps.xa1)={vcm} v(xdut.xcaps.xa2)={vcm}
.nodeset v(xdut.xcaps.xa3)={vcm} v(xdut.xcaps.xa4)={vcm} v(xdut.xcaps.xb0)={vcm}
.nodeset v(xdut.xcaps.xb1)={vcm} v(xdut.xcaps.xb2)={vcm} v(xdut.xcaps.xb3)={vcm}
.nodeset v(xdut.xcaps.xb4)={vcm}
.nodeset v(xdut.run)={vdd}
