* flagic_opamp: two-stage Miller op-amp, PMOS input pair, NMOS second stage, Cc with nulling RZ.
*
* IB: the bias (flagic_bias IB1 or IB2) sinks 5 uA from the diode MB; MB's gate sets the tail M5
* (3 x MB, 15 uA) and the second-stage source M7 (12 x MB, 60 uA). AVDD current 78.8 uA at tt
* (IB 4.91 uA), 58.8 uA at slow, 105 uA at fast (the bias current rises with temperature).
* Measured (benches/opamp.sp, tt): A0 80.7 dB, GBW 8.7 MHz (CL 10 pF), unity-feedback phase
* margin 98.7 deg (2 pF) and 78.3 deg (10 pF), PSRR from AVDD 86 dB at 20 kHz, input
* capacitance about 0.25 pF (INN, open loop) and 0.17 pF (INP of a follower).
* The gates of M5 and M7 follow AVDD with MB, so AVDD ripple meets only their output conductance.
* Polarity: INP drives M2, on the side of the mirror output N1; N1 drives M6, which inverts.
* Port order: INP INN OUT IB AVDD AVSS
.subckt flagic_opamp INP INN OUT IB AVDD AVSS
* MB: reference diode 10u/2u (2 x 5u), 5 uA, about 0.5 uA/um
XMB  IB IB AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* M5: tail 3 x MB (6 x 5u), 15 uA; moderate inversion keeps its VSD(sat) small for the
* VCM + 0.3 V input at 3.0 V
XM5  TAIL IB AVDD AVDD sg13_hv_pmos w=30u l=2u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
* M1, M2: input pair 120u/1u (12 x 10u), 7.5 uA each, weak inversion (gm/Id about 18): gm about
* 135 uS; bulk on AVDD (the headroom at 3.0 V, -40 C allows it)
XM1  N0 INN TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XM2  N1 INP TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
* M3 (diode), M4: NMOS mirror load 20u/2u (4 x 5u); L = 2u for the first stage's gain
XM3  N0 N0 AVSS AVSS sg13_hv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XM4  N1 N0 AVSS AVSS sg13_hv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* M6: second-stage driver 160u/0.5u (16 x 10u), 60 uA at about 0.4 uA/um: gm about 1.2 mS with
* little gate capacitance on N1 (the second pole is gm6/CL)
XM6  OUT N1 AVSS AVSS sg13_hv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u
* M7: second-stage current source 12 x MB (24 x 5u), 60 uA
XM7  OUT IB AVDD AVDD sg13_hv_pmos w=120u l=2u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
* RZ: nulling resistor, rppd 1u x 15u (about 4.0 kOhm with contacts), several times 1/gm6 (0.8 kOhm):
* a left-half-plane zero near 20 MHz, above the second pole at CL = 10 pF, which buys the phase at
* 10 pF. rppd like the bias's RB, and gm6 follows 1/RB, so RZ*gm6 holds over corners.
XRZ  N1 NZ AVSS rppd w=1u l=15u
* CC: Miller capacitor, cap_cmim 40u x 40u (about 2.4 pF): GBW = gm1/CC about 8.7 MHz at tt,
* 6.5 MHz at slow_hot. Bottom plate on OUT (the low-impedance side); its estimated parasitic
* 0.8 % = 19 fF
XCC  NZ OUT cap_cmim w=40u l=40u
XCPCC OUT AVSS cparasitic c=19f
.ends flagic_opamp
