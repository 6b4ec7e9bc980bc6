* ============================================================================================
* flagic_opamp: two-stage Miller op-amp, PMOS input pair
* ============================================================================================
.subckt flagic_opamp INP INN OUT IB AVDD AVSS
* MB: reference diode, takes IB
XMB  IB IB AVDD AVDD sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* M5: tail, 3 x MB
XM5  TAIL IB AVDD AVDD sg13_hv_pmos w=30u l=2u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
* M1, M2: input pair, weak inversion; own n-well on TAIL
XM1  N0 INN TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XM2  N1 INP TAIL TAIL sg13_hv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
* M3, M4: mirror load, long L for gain
XM3  N0 N0 AVSS AVSS sg13_hv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XM4  N1 N0 AVSS AVSS sg13_hv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* M6: second stage, short L (low gate load)
XM6  OUT N1 AVSS AVSS sg13_hv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u
* M7: second-stage source, 12 x MB
XM7  OUT IB AVDD AVDD sg13_hv_pmos w=120u l=2u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
* RZ: nulling resistor, several times 1/gm6
XRZ  N1 NZ AVSS rppd w=1u l=15u
* CC: Miller capacitor, bottom plate on OUT
XCC  NZ OUT cap_cmim w=48.4u l=40u
.ends flagic_opamp
