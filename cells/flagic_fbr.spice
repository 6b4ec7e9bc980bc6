* flagic_fbr: full FBR (FBR1, FBR2, FBR4), groups 2u 2u 4u 8u
* Floating bilinear resistor (thesis Eq. 4.35): four bit groups, each a cap_cmim with its own
* four transmission gates. Phase 1: top plate Tn on A, bottom plate Bn on B; phase 2 crossed
* (Tn on B, Bn on A). Each group passes 4 fclk Cn (VA - VB), so G = 4 fclk C_R with
* C_R = (F + 1) C_Ru, C_Ru = 2u (groups 2u, 2u, 4u, 8u; K0 always clocked,
* K1..K3 follow F0..F2 in flagic_clkgen, held open when off).
* Switch unit: one NMOS 0.3/0.45 and one PMOS 0.3/0.45 per 1u of capacitor (m = units), the same
* unit in flagic_fbr and flagic_fbrh, so junction and plate parasitics scale with the code and
* the half cell is exactly half. Minimum width: the unit TG is at most 30 kOhm at slow (3.0 V,
* -40 C, worst at VCM +/- 0.6 V), so two in series with 1u settle with tau = 3 ns against the
* 400 ns budget; any wider switch only adds junction charge and injection. Equal NMOS and PMOS
* gate area: their channel charges cancel in part at mid-rail. The four gates of a group are
* equal, so supply-dependent injected charge cancels between phases.
* Bottom-plate estimate 0.4 fF a unit (0.8 %), on Bn. Finger layout: at each plate the phase-1
* and phase-2 switch of one type (S1 and S3 on Tn, S2 and S4 on Bn) are a two-finger pair
* sharing the plate diffusion in the middle (drain d = plate), ends on A and B (source s):
* the kit formula for ng = 2, Wf = 0.3u, split between the two: ad = 0.3u x 0.38u / 2 = 0.057p,
* pd = (0.3u + 0.38u) = 0.68u each; as = 0.3u x 0.34u = 0.102p, ps = 2 x (0.3u + 0.34u) = 1.28u.
* This keeps the plate junctions, which add conductance, at their least.
.subckt flagic_fbr A B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B VSW AVSS

* group K0: 2u (2 units), switches m=2
XC0 T0 B0 cap_cmim w=5.7u l=5.7u m=2
XCPC0 B0 AVSS cparasitic c=0.8f
* S1 phase 1, top plate to A
XN01 T0 K0P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP01 T0 K0P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2 phase 1, bottom plate to B
XN02 B0 K0P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP02 B0 K0P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3 phase 2, top plate to B
XN03 T0 K0P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP03 T0 K0P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4 phase 2, bottom plate to A
XN04 B0 K0P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP04 B0 K0P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u

* group K1: 2u (2 units), switches m=2
XC1 T1 B1 cap_cmim w=5.7u l=5.7u m=2
XCPC1 B1 AVSS cparasitic c=0.8f
* S1 phase 1, top plate to A
XN11 T1 K1P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP11 T1 K1P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2 phase 1, bottom plate to B
XN12 B1 K1P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP12 B1 K1P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3 phase 2, top plate to B
XN13 T1 K1P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP13 T1 K1P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4 phase 2, bottom plate to A
XN14 B1 K1P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP14 B1 K1P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.057p ps=1.28u pd=0.68u

* group K2: 4u (4 units), switches m=4
XC2 T2 B2 cap_cmim w=5.7u l=5.7u m=4
XCPC2 B2 AVSS cparasitic c=1.6f
* S1 phase 1, top plate to A
XN21 T2 K2P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP21 T2 K2P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2 phase 1, bottom plate to B
XN22 B2 K2P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP22 B2 K2P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3 phase 2, top plate to B
XN23 T2 K2P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP23 T2 K2P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4 phase 2, bottom plate to A
XN24 B2 K2P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP24 B2 K2P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.057p ps=1.28u pd=0.68u

* group K3: 8u (8 units), switches m=8
XC3 T3 B3 cap_cmim w=5.7u l=5.7u m=8
XCPC3 B3 AVSS cparasitic c=3.2f
* S1 phase 1, top plate to A
XN31 T3 K3P1 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP31 T3 K3P1B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S2 phase 1, bottom plate to B
XN32 B3 K3P1 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP32 B3 K3P1B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S3 phase 2, top plate to B
XN33 T3 K3P2 B AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP33 T3 K3P2B B VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* S4 phase 2, bottom plate to A
XN34 B3 K3P2 A AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
XP34 B3 K3P2B A VSW sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.057p ps=1.28u pd=0.68u
.ends flagic_fbr
