* ============================================================================================
* flagic_clkgen: two-phase non-overlapping clock, gated per FBR bit group
* ============================================================================================
* two-input NAND
.subckt flagic_clkgen_nand A B Y AVDD AVSS
XN1 Y A m1 AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN2 m1 B AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP1 Y A AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2 Y B AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends flagic_clkgen_nand
* small inverter
.subckt flagic_clkgen_inv A Y AVDD AVSS
XN Y A AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP Y A AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends flagic_clkgen_inv
* delay stage: long-L inverter into a MIM load
.subckt flagic_clkgen_dly A Y AVDD AVSS
XN Y A AVSS AVSS sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP Y A AVDD AVDD sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* load 3u, bottom plate on AVSS
XC Y AVSS cap_cmim w=5.7u l=5.7u m=3
XCPC AVSS AVSS cparasitic c=1.2f
.ends flagic_clkgen_dly
* one gated phase line pair (P, PB); drivers on VSW
.subckt flagic_clkgen_line PH F P PB AVDD VSW AVSS
* gate: x = NAND(PH, F)
XNA1 x PH m1 AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA2 m1 F AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPA1 x PH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPA2 x F AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* PB path pre-inverter
XNI y x AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPI y x AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* P path always-on gate, matches the pre-inverter
XNT xd AVDD x AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPT xd AVSS x AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* line drivers, equal for P and PB, swing AVSS to VSW
XND1 P xd AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XPD1 P xd VSW VSW sg13_hv_pmos w=6u l=0.4u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
XND2 PB y AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XPD2 PB y VSW VSW sg13_hv_pmos w=6u l=0.4u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
.ends flagic_clkgen_line
.subckt flagic_clkgen CK F0 F0B F1 F1B F2 F2B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B AVDD VSW AVSS
* F0B, F1B, F2B: unused (gating uses F)
* cross-coupled NANDs through two delay stages each
XICK CK CKB AVDD AVSS flagic_clkgen_inv
XNC1 CK D2 X1 AVDD AVSS flagic_clkgen_nand
XNC2 CKB D1 X2 AVDD AVSS flagic_clkgen_nand
XD1A X1 X1A AVDD AVSS flagic_clkgen_dly
XD1B X1A D1 AVDD AVSS flagic_clkgen_dly
XD2A X2 X2A AVDD AVSS flagic_clkgen_dly
XD2B X2A D2 AVDD AVSS flagic_clkgen_dly
* phase taps: PH1 = NOT D1, PH2 = NOT D2
XIP1 D1 PH1 AVDD AVSS flagic_clkgen_inv
XIP2 D2 PH2 AVDD AVSS flagic_clkgen_inv
* K0 gated by AVDD (same delay as K1..K3)
XL01 PH1 AVDD K0P1 K0P1B AVDD VSW AVSS flagic_clkgen_line
XL02 PH2 AVDD K0P2 K0P2B AVDD VSW AVSS flagic_clkgen_line
XL11 PH1 F0 K1P1 K1P1B AVDD VSW AVSS flagic_clkgen_line
XL12 PH2 F0 K1P2 K1P2B AVDD VSW AVSS flagic_clkgen_line
XL21 PH1 F1 K2P1 K2P1B AVDD VSW AVSS flagic_clkgen_line
XL22 PH2 F1 K2P2 K2P2B AVDD VSW AVSS flagic_clkgen_line
XL31 PH1 F2 K3P1 K3P1B AVDD VSW AVSS flagic_clkgen_line
XL32 PH2 F2 K3P2 K3P2B AVDD VSW AVSS flagic_clkgen_line
.ends flagic_clkgen
