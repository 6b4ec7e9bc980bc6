* flagic_ls: 1.2 V to 3.3 V cross-coupled level shifter, first cut.
*
* A (DVDD logic) -> Y (follows A) and YB (its complement), both 0 to AVDD.
* The input inverter alone runs on DVDD (sg13_lv). Two sg13_hv NMOS, one gated by A and one by
* AB, pull down one side each of a cross-coupled sg13_hv PMOS pair; either state holds with no
* static current (one NMOS and the opposite PMOS are off). N1 is low while A is high, N2 the other
* way. Y = not N1 and YB = not N2 are buffered by equal inverters, so both sides carry the same load.
*
* Sizing: the NMOS, with only DVDD = 1.08 V on its gate (ss, -40 C: Vth about 0.73 V, about
* 32 uA/um at Vds = 1.5 V), must overcome a PMOS that has the whole AVDD on its gate (about
* 160 uA/um at L = 0.4 um). PMOS 0.5/1.0 um (about 35 uA) against NMOS 4/0.45 um (about 130 uA):
* four to one at the slow corner, more at AVDD 3.6 V with ff. The long PMOS also keeps the pull-up
* of the rising side (the second half of each edge) a few ns, so the duty cycle stays near 50 %.
* Output inverters 2/0.4 um PMOS, 1/0.45 um NMOS: 10-90 % edges of 0.25 to 0.5 ns into 30 fF.
* benches/ls.sp, every corner, DVDD 1.08 V too: delays 0.35 to 1.65 ns, duty cycle within
* 0.1 % of the input's at 1 MHz, static current below 5 nA (fast, 85 C). Y switches about 0.5 ns
* before YB on A's rise and after it on A's fall (each output's fast edge comes from its own
* pull-down): Y and YB are not simultaneous complements.
*
* Junction areas (conventions: z1 = 0.34 um, z2 = 0.38 um):
*   one finger W:         as = ad = W*0.34u, ps = pd = 2*(W + 0.34u)
*   ng = 2, Wf = 2 um:    as = 2u*0.68u = 1.36p, ad = 2u*0.38u = 0.76p,
*                         ps = 2*(2*2u + 0.68u) = 9.36u, pd = (2u + 0.38u)*2 = 4.76u

.subckt flagic_ls A Y YB DVDD AVDD AVSS

* Input inverter on DVDD. The lv PMOS n-well sits on DVDD, not AVDD: a 1.2 V device takes no
* 3.3 V across its thin gate oxide or junctions.
XMPI AB A DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI AB A AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Pull-downs: thick-oxide NMOS driven from the 1.2 V side (gate A, gate AB); 4 um in two fingers.
XMN1 N1 A AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 N2 AB AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Cross-coupled PMOS loads: weak (0.5/1.0 um) so the 1.08 V-driven NMOS wins.
XMP1 N1 N2 AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 N2 N1 AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output inverters: Y = not N1 (high while A is high), YB = not N2.
XMPY Y N1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNY Y N1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPYB YB N2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNYB YB N2 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends flagic_ls
