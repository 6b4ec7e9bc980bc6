* ============================================================================================
* flagic_fbr: floating bilinear resistor, four bit groups
* ============================================================================================
* Phase 1: top plate Tn on A, bottom Bn on B; phase 2 crossed. Unit switch: NMOS and PMOS
* 0.3/0.45 a unit (m = units); PMOS n-wells on VSW.
.subckt flagic_fbr A B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B VSW AVSS
* group K0: 2u
XC0 T0 B0 cap_cmim w=5.7u l=5.7u m=2
* S1: phase 1, Tn to A
XN01 T0 K0P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP01 T0 K0P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2: phase 1, Bn to B
XN02 B0 K0P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP02 B0 K0P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3: phase 2, Tn to B
XN03 T0 K0P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP03 T0 K0P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4: phase 2, Bn to A
XN04 B0 K0P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP04 B0 K0P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* group K1: 2u
XC1 T1 B1 cap_cmim w=5.7u l=5.7u m=2
* S1: phase 1, Tn to A
XN11 T1 K1P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP11 T1 K1P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2: phase 1, Bn to B
XN12 B1 K1P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP12 B1 K1P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3: phase 2, Tn to B
XN13 T1 K1P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP13 T1 K1P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4: phase 2, Bn to A
XN14 B1 K1P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP14 B1 K1P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* group K2: 4u
XC2 T2 B2 cap_cmim w=5.7u l=5.7u m=4
* S1: phase 1, Tn to A
XN21 T2 K2P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP21 T2 K2P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2: phase 1, Bn to B
XN22 B2 K2P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP22 B2 K2P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3: phase 2, Tn to B
XN23 T2 K2P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP23 T2 K2P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4: phase 2, Bn to A
XN24 B2 K2P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP24 B2 K2P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* group K3: 8u
XC3 T3 B3 cap_cmim w=5.7u l=5.7u m=8
* S1: phase 1, Tn to A
XN31 T3 K3P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP31 T3 K3P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2: phase 1, Bn to B
XN32 B3 K3P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP32 B3 K3P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3: phase 2, Tn to B
XN33 T3 K3P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP33 T3 K3P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4: phase 2, Bn to A
XN34 B3 K3P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP34 B3 K3P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
.ends flagic_fbr
