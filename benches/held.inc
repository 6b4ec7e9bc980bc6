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
* (benches/held_logic.inc). The plates of the bit groups that are off (held open) reach DC only
* through the configuration's rshunt (1e13 Ohm). itl1 = 5000: more Newton iterations before gmin
* and source stepping, whose failure falls back to a transient op that can stop short of the DC
* point (up to 300 mV off; doc/design-notes.md, "The held-clock DC point").
.nodeset v(v1)={vcm} v(vout)={vcm} v(n3)={vcm} v(n4)={vcm} v(n5)={vcm} v(e3)={vcm} v(e4)={vcm}
+ v(e5)={vcm} v(o1)={vcm} v(o2)={vcm}
.options itl1=5000
.include benches/held_logic.inc
