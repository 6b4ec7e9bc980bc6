* flagic: the top of the macro. It only connects the blocks (doc/conventions.md) and carries
* the estimated wire loads between them (the kit's cparasitic, to AVSS), until the core is drawn.
*
* flagic_core brings each op-amp's output out apart from the net it drives (O1 -> V1, O2 -> V2)
* and brings out the high-impedance nodes n3, n4, n5 and the far ends, so that the loop-gain bench
* can break each loop with Tian's probe; flagic joins them and is the macro as the pins give it.
*
* Node names follow the thesis figure of the GIC filter: A1 drives V2 from (n5 - n4), A2 drives V1
* from (n3 - n4); FBR1 V1-n4, FBR2 V2-n3, FBR4 n3-E4, FBR3 and FBR5 n5-E3 and n5-E5, CA n4-V2,
* CB n5-V1, CXA and CXB n5-EXA and n5-EXB; flagic_mode sets E3, E5, E4, EXA, EXB to VIN or VCM.

.subckt flagic VIN VOUT VCM CLK MODE0 MODE1 F0 F1 F2 Q0 Q1 Q2 Q3 Q4 AVDD DVDD AVSS
XCORE VIN VCM CLK MODE0 MODE1 F0 F1 F2 Q0 Q1 Q2 Q3 Q4 AVDD DVDD AVSS
+ VOUT VOUT V1 V1 N3 N4 N5 E3 E4 E5 flagic_core
.ends flagic

.subckt flagic_core VIN VCM CLK MODE0 MODE1 F0 F1 F2 Q0 Q1 Q2 Q3 Q4 AVDD DVDD AVSS
+ O2 V2 O1 V1 N3 N4 N5 E3 E4 E5

* Level shifters: every control pin from the 1.2 V logic.
XLCK CLK CK CKB DVDD AVDD AVSS flagic_ls
XLM0 MODE0 M0 M0B DVDD AVDD AVSS flagic_ls
XLM1 MODE1 M1 M1B DVDD AVDD AVSS flagic_ls
XLF0 F0 FA0 FA0B DVDD AVDD AVSS flagic_ls
XLF1 F1 FA1 FA1B DVDD AVDD AVSS flagic_ls
XLF2 F2 FA2 FA2B DVDD AVDD AVSS flagic_ls
XLQ0 Q0 QA0 QA0B DVDD AVDD AVSS flagic_ls
XLQ1 Q1 QA1 QA1B DVDD AVDD AVSS flagic_ls
XLQ2 Q2 QA2 QA2B DVDD AVDD AVSS flagic_ls
XLQ3 Q3 QA3 QA3B DVDD AVDD AVSS flagic_ls
XLQ4 Q4 QA4 QA4B DVDD AVDD AVSS flagic_ls

* Clock generator: one gated, buffered phase set per FBR bit group.
XCLK CK FA0 FA0B FA1 FA1B FA2 FA2B
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ AVDD AVSS flagic_clkgen

* Bias and the two op-amps.
XBIAS IB1 IB2 AVDD AVSS flagic_bias
XA1 N5 N4 O2 IB1 AVDD AVSS flagic_opamp
XA2 N3 N4 O1 IB2 AVDD AVSS flagic_opamp

* The five floating bilinear resistors, every one on the same phase lines.
XFBR1 V1 N4
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ AVDD AVSS flagic_fbr
XFBR2 V2 N3
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ AVDD AVSS flagic_fbr
XFBR4 N3 E4
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ AVDD AVSS flagic_fbr
XFBR3 N5 E3
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ AVDD AVSS flagic_fbrh
XFBR5 N5 E5
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ AVDD AVSS flagic_fbrh

* CA, CB and the two Q half-arrays.
XCAPS N4 V2 N5 V1 N5 EXA N5 EXB QA0 QA0B QA1 QA1B QA2 QA2B QA3 QA3B QA4 QA4B AVDD AVSS flagic_caps

* Mode: each far end to VIN or VCM.
XMODE M0 M0B M1 M1B E3 E5 E4 EXA EXB VIN VCM AVDD AVSS flagic_mode

* Estimated wire loads (to be replaced by extraction once drawn). The high-impedance nodes run
* between the FBR and capacitor arrays and both op-amp inputs: about 30 fF each; the op-amp outputs
* reach every array: about 80 fF; far ends about 20 fF; VIN and VCM are spread over five
* selectors: about 100 fF; each phase line crosses all five FBRs: about 40 fF; each level-shifter
* output about 20 fF; the bias lines about 20 fF.
XWN3 N3 AVSS cparasitic c=30f
XWN4 N4 AVSS cparasitic c=30f
XWN5 N5 AVSS cparasitic c=30f
XWV1 V1 AVSS cparasitic c=80f
XWV2 V2 AVSS cparasitic c=80f
XWE3 E3 AVSS cparasitic c=20f
XWE4 E4 AVSS cparasitic c=20f
XWE5 E5 AVSS cparasitic c=20f
XWXA EXA AVSS cparasitic c=20f
XWXB EXB AVSS cparasitic c=20f
XWVI VIN AVSS cparasitic c=100f
XWVC VCM AVSS cparasitic c=100f
XWI1 IB1 AVSS cparasitic c=20f
XWI2 IB2 AVSS cparasitic c=20f
XWK01 K0P1 AVSS cparasitic c=40f
XWK02 K0P1B AVSS cparasitic c=40f
XWK03 K0P2 AVSS cparasitic c=40f
XWK04 K0P2B AVSS cparasitic c=40f
XWK11 K1P1 AVSS cparasitic c=40f
XWK12 K1P1B AVSS cparasitic c=40f
XWK13 K1P2 AVSS cparasitic c=40f
XWK14 K1P2B AVSS cparasitic c=40f
XWK21 K2P1 AVSS cparasitic c=40f
XWK22 K2P1B AVSS cparasitic c=40f
XWK23 K2P2 AVSS cparasitic c=40f
XWK24 K2P2B AVSS cparasitic c=40f
XWK31 K3P1 AVSS cparasitic c=40f
XWK32 K3P1B AVSS cparasitic c=40f
XWK33 K3P2 AVSS cparasitic c=40f
XWK34 K3P2B AVSS cparasitic c=40f
XWCK CK AVSS cparasitic c=20f
XWM0 M0 AVSS cparasitic c=20f
XWM0B M0B AVSS cparasitic c=20f
XWM1 M1 AVSS cparasitic c=20f
XWM1B M1B AVSS cparasitic c=20f
XWF0 FA0 AVSS cparasitic c=20f
XWF0B FA0B AVSS cparasitic c=20f
XWF1 FA1 AVSS cparasitic c=20f
XWF1B FA1B AVSS cparasitic c=20f
XWF2 FA2 AVSS cparasitic c=20f
XWF2B FA2B AVSS cparasitic c=20f
XWQ0 QA0 AVSS cparasitic c=20f
XWQ0B QA0B AVSS cparasitic c=20f
XWQ1 QA1 AVSS cparasitic c=20f
XWQ1B QA1B AVSS cparasitic c=20f
XWQ2 QA2 AVSS cparasitic c=20f
XWQ2B QA2B AVSS cparasitic c=20f
XWQ3 QA3 AVSS cparasitic c=20f
XWQ3B QA3B AVSS cparasitic c=20f
XWQ4 QA4 AVSS cparasitic c=20f
XWQ4B QA4B AVSS cparasitic c=20f
.ends flagic_core
