* flagic_bias: beta-multiplier current reference with a latch start-up, two current sinks.
*
* Core: NMOS M1 (diode) and M2 (4 x M1, source on RB) carry the same current through the PMOS
* mirror M3/M4, so I*RB = VGS1 - VGS2: about 5 uA at tt, with gm of an M1-like device set by RB
* (constant gm), so the op-amps' gm tracks 1/RB and their GBW 1/(RB*Cc).
* Outputs: MO1, MO2 copy M1 (1:1) and sink each op-amp's reference current (5 uA) from its IB pin,
* where the op-amp holds a diode-connected PMOS to AVDD.
*
* Start-up (off once running, no static current then): X is the "off" flag, RI the "running" flag.
*   off (zero state): NB = 0 so MNX is off; RI starts low, so MPX (weak) pulls X to AVDD, MR holds
*   RI low: X high turns MS on, which pulls PB down and pushes NB up (current from M4 into M1).
*   running: MNX (an M1 copy, 5 uA) beats MPX (about 1 uA), X falls, MR turns off, MQ (a PB
*   mirror) pulls RI to AVDD and MPX off. Then X = 0 and RI = AVDD: MS, MPX, MR carry no current,
*   MQ and MNX sit in triode at VDS = 0. What is left is leakage (under 2 pA at every corner).
*   Limit: the latch is set to its start state by the supply ramp (CX, CRI) and at power-up. If the
*   core is stopped while AVDD stays up, the latch stays in its running state and nothing restarts
*   the core until AVDD is cycled: a restart from any state needs an always-on element, about
*   1 uA with these devices (over the 1 % the start-up may draw once running).
* Supply current: 2 x 4.9 uA core + 2 x 4.9 uA outputs = 18.9 uA at tt (budget 25 uA); the core
* current rises with temperature: 3.7 uA at slow (-40 C), 6.5 uA at fast (85 C, bcs).
* The outputs (drains at the op-amps' IB, about 2.4 V) copy M1 (0.71 V) with channel-length
* modulation: IB = 4.91 uA at tt.
*
* Ports: IB1 IB2 AVDD AVSS
.subckt flagic_bias IB1 IB2 AVDD AVSS
* --- core ---
* M1: W/L 10u/2u (2 x 5u), about 0.5 uA/um: moderate inversion, VGS about 0.71 V at tt
XM1  NB NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* M2: K = 4 copies of M1 (8 x 5u), source on RB
XM2  PB NB NS AVSS sg13_hv_nmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* RB: 67 squares of rppd (about 17.4 kOhm with contacts): sets 4.9 uA at tt
XRB  NS AVSS AVSS rppd w=1u l=67u
* M3, M4: PMOS mirror 10u/2u each, about 0.5 uA/um; M4 is the diode on the M2 side
XM3  NB PB AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM4  PB PB AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* CPB: 0.49 pF (cap_cmim 18u x 18u) from PB to AVDD, CNB: 0.49 pF from NB to AVSS. PB then follows
* AVDD through a supply ramp without M4 conducting, and NB stays at AVSS: a ramp's displacement
* current does not seed the core (at parasitic caps alone it started the core by itself about
* 13 us after a 10 us ramp), so the start-up is what starts it. They also hold the mirror gates
* against AVDD ripple and noise. Bottom plates on AVDD and AVSS; estimated parasitic 0.8 % = 4 fF.
XCPB  PB AVDD cap_cmim w=18u l=18u
XCPCPB AVDD AVSS cparasitic c=4f
XCNB  NB AVSS cap_cmim w=18u l=18u
XCPCNB AVSS AVSS cparasitic c=4f
* --- outputs: copies of M1, 5 uA each into the op-amps' IB diodes ---
XMO1 IB1 NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMO2 IB2 NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* --- start-up latch ---
* MPX: weak pull-up of X, 0.3u/10u twice in series (about 1 uA when on), off once RI is high
XMPXA XA RI AVDD AVDD sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPXB X  RI XA   AVDD sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MNX: M1 copy (5 uA when running) pulls X down, several times stronger than MPX
XMNX X  NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* MR: holds RI low while X is high (small; MQ takes over once X falls)
XMR  RI X  AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MQ: PB mirror 1u/2u (0.5 uA capacity) pulls RI to AVDD when running
XMQ  RI PB AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* CX: 55 fF (cap_cmim 6u x 6u) from X to AVDD, CRI: 97 fF (8u x 8u) from RI to AVSS: through a
* supply ramp X follows AVDD and RI stays at AVSS (against MPX's gate capacitance to AVDD), so the
* latch powers up in its start state; statically MPX then holds X up and MR holds RI down.
* Bottom plates on AVDD and AVSS; estimated parasitics 0.8 %: under 1 fF, AVDD to AVSS.
XCX   X AVDD cap_cmim w=6u l=6u
XCPCX AVDD AVSS cparasitic c=0.4f
XCRI  RI AVSS cap_cmim w=8u l=8u
XCPCRI AVSS AVSS cparasitic c=0.8f
* MS: start-up device, from PB (M4's diode) into NB (M1's diode) while X is high
XMS  PB X  NB AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends flagic_bias
