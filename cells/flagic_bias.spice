* ============================================================================================
* flagic_bias: beta-multiplier current reference, latch start-up, three sinks
* ============================================================================================
* X is the start-up's "off" flag, RUN its "running" flag (low until the core runs).
.subckt flagic_bias IB1 IB2 IB3 RUN AVDD AVSS
* M1: core diode, moderate inversion
XM1  NB NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* M2: 4 x M1, source on RB
XM2  PB NB NS AVSS sg13_hv_nmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* RB: sets the core current
XRB  NS AVSS AVSS rppd w=1u l=67u
* M3, M4: PMOS mirror, M4 the diode
XM3  NB PB AVDD AVDD sg13_hv_pmos w=10u l=2u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XM4  PB PB AVDD AVDD sg13_hv_pmos w=10u l=2u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
* CPB, CNB: hold the mirror gates through a ramp
XCPB  PB AVDD cap_cmim w=18u l=18u
XCNB  NB AVSS cap_cmim w=18u l=18u
* MO1, MO2: op-amp reference sinks, M1 copies
XMO1 IB1 NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMO2 IB2 NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* MO3: switch-rail sink, M1's W/L at 2 L
XMO3 IB3 NB AVSS AVSS sg13_hv_nmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* MPXA, MPXB: weak pull-up of X
XMPXA XA RUN AVDD AVDD sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPXB X  RUN XA   AVDD sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MNX: M1 copy, pulls X down once running
XMNX X  NB AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* MR: holds RUN low while X is high
XMR  RUN X  AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MQ: PB mirror, pulls RUN up once running
XMQ  RUN PB AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* CX, CRI: latch powers up in its start state
XCX   X AVDD cap_cmim w=6u l=6u
XCRI  RUN AVSS cap_cmim w=8u l=8u
* MS: start-up injector, PB into NB while X is high
XMS  PB X  NB AVSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends flagic_bias
