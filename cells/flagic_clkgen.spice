* flagic_clkgen: two-phase non-overlapping clock of cross-coupled NANDs with delay stages, gated
* and buffered for each FBR bit group. Phase 1 while CK is high. K0 always runs; K1, K2, K3 run
* when F0, F1, F2 are high, else hold P1 = P2 = 0 and P1B = P2B = AVDD. Each line drives that
* group's gates in all five FBRs (FBR1, 2, 4 full, FBR3, 5 half) and its wire.
* Measured (benches/clkgen.sp, five FBRs and 100 fF of wire a line, F = 7): non-overlap 17.6 /
* 16.1 / 18.2 ns at tt / fast / slow (switches fully off to first on, 10 %/90 %), edges <= 1.6 ns
* (10-90 %, every corner), P to PB skew <= 0.15 ns, AVDD 9.9 uA at tt (5 uA of it the wire).
* Helper subcircuits first (flagic_clkgen_*), used by flagic_clkgen alone. All 3.3 V devices,
* NMOS bulk AVSS, PMOS bulk AVDD; L at the minimum (0.45 / 0.40 um) except in the delay stages.

* two-input NAND, 3.3 V logic
.subckt flagic_clkgen_nand A B Y AVDD AVSS
* small logic gate (its loads are a few fF): series NMOS at 2x the inverter width, PMOS 0.6 um
XN1 Y A m1 AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN2 m1 B AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP1 Y A AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2 Y B AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends flagic_clkgen_nand

* small inverter: clock input and phase taps
.subckt flagic_clkgen_inv A Y AVDD AVSS
XN Y A AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP Y A AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends flagic_clkgen_inv

* delay stage
.subckt flagic_clkgen_dly A Y AVDD AVSS
* long-channel inverter into a MIM load: about 7 ns a stage at fast (ff, 3.6 V, 85 C), 8 ns at
* slow; PMOS at half the NMOS length to even out rise and fall. The long L also bounds the
* crowbar current of the next stage while this slow edge passes.
XN Y A AVSS AVSS sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP Y A AVDD AVDD sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* load 2u (~100 fF), bottom plate on AVSS (its estimate is then shorted; kept for the rule)
XC Y AVSS cap_cmim w=5.7u l=5.7u m=2
XCPC AVSS AVSS cparasitic c=0.8f
.ends flagic_clkgen_dly

* one gated, buffered phase line pair (P, PB) of one bit group
.subckt flagic_clkgen_line PH F P PB AVDD AVSS
* x = NAND(PH, F); PB = DRV(INV(x)); P = DRV(TG(x)). The always-on transmission gate stands in
* for the inverter of the other path, so P and PB switch together (matched delay).
XNA1 x PH m1 AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA2 m1 F AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPA1 x PH AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPA2 x F AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pre-inverter of the PB path (drives one line driver, about 10 fF)
XNI y x AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPI y x AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* always-on transmission gate of the P path, sized like the pre-inverter: skew < 0.1 ns at tt
XNT xd AVDD x AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPT xd AVSS x AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* line drivers, equal for P and PB: each line carries up to 64 unit switch gates (K3: 8u x 2 x 3
* full + 4u x 2 x 2 half, about 50 fF) and its wire (100 fF estimated); edges about 1 ns, so the
* drivers can take several times the estimated wire before the 5 ns limit
XND1 P xd AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD1 P xd AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XND2 PB y AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD2 PB y AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends flagic_clkgen_line

* flagic_clkgen
.subckt flagic_clkgen CK F0 F0B F1 F1B F2 F2B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B AVDD AVSS
* F0B, F1B, F2B: kept for the port convention; this first cut gates with F alone.
* core: X1 = NAND(CK, D2), X2 = NAND(CKB, D1); D1, D2 are X1, X2 through two delay stages.
* A phase rises only after the other has fallen and its delay has passed: non-overlap is
* one delay chain plus one NAND.
XICK CK CKB AVDD AVSS flagic_clkgen_inv
XNC1 CK D2 X1 AVDD AVSS flagic_clkgen_nand
XNC2 CKB D1 X2 AVDD AVSS flagic_clkgen_nand
XD1A X1 X1A AVDD AVSS flagic_clkgen_dly
XD1B X1A D1 AVDD AVSS flagic_clkgen_dly
XD2A X2 X2A AVDD AVSS flagic_clkgen_dly
XD2B X2A D2 AVDD AVSS flagic_clkgen_dly
* phase taps: PH1 = NOT D1 (high in phase 1), PH2 = NOT D2
XIP1 D1 PH1 AVDD AVSS flagic_clkgen_inv
XIP2 D2 PH2 AVDD AVSS flagic_clkgen_inv
* K0 gated by AVDD, so that it has the same delay as K1..K3
XL01 PH1 AVDD K0P1 K0P1B AVDD AVSS flagic_clkgen_line
XL02 PH2 AVDD K0P2 K0P2B AVDD AVSS flagic_clkgen_line
XL11 PH1 F0 K1P1 K1P1B AVDD AVSS flagic_clkgen_line
XL12 PH2 F0 K1P2 K1P2B AVDD AVSS flagic_clkgen_line
XL21 PH1 F1 K2P1 K2P1B AVDD AVSS flagic_clkgen_line
XL22 PH2 F1 K2P2 K2P2B AVDD AVSS flagic_clkgen_line
XL31 PH1 F2 K3P1 K3P1B AVDD AVSS flagic_clkgen_line
XL32 PH2 F2 K3P2 K3P2B AVDD AVSS flagic_clkgen_line
.ends flagic_clkgen
