* ============================================================================================
* flagic: top of the macro; connects the blocks only
* ============================================================================================
* flagic_core brings out the op-amp outputs (O1, O2) apart from V1, V2 and the GIC nodes, so
* that the pm bench can break each loop. Node names follow the thesis figure of the GIC filter.
.subckt flagic VIN VOUT VCM CLK MODE0 MODE1 F0 F1 F2 Q0 Q1 Q2 Q3 Q4 AVDD DVDD AVSS
XCORE VIN VCM CLK MODE0 MODE1 F0 F1 F2 Q0 Q1 Q2 Q3 Q4 AVDD DVDD AVSS
+ VOUT VOUT V1 V1 N3 N4 N5 E3 E4 E5 flagic_core
.ends flagic

.subckt flagic_core VIN VCM CLK MODE0 MODE1 F0 F1 F2 Q0 Q1 Q2 Q3 Q4 AVDD DVDD AVSS
+ O2 V2 O1 V1 N3 N4 N5 E3 E4 E5

* level shifters, every control pin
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

* clock generator, one phase set per FBR bit group
XCLK CK FA0 FA0B FA1 FA1B FA2 FA2B
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ AVDD VSW AVSS flagic_clkgen

* bias, switch rail, op-amps
XBIAS IB1 IB2 IB3 RUN AVDD AVSS flagic_bias
XVSW VCM VSW IB3 RUN AVDD AVSS flagic_vsw
XA1 N5 N4 O2 IB1 AVDD AVSS flagic_opamp
XA2 N3 N4 O1 IB2 AVDD AVSS flagic_opamp

* the five FBRs, on the same phase lines
XFBR1 V1 N4
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ VSW AVSS flagic_fbr
XFBR2 V2 N3
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ VSW AVSS flagic_fbr
XFBR4 N3 E4
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ VSW AVSS flagic_fbr
XFBR3 N5 E3
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ VSW AVSS flagic_fbrh
XFBR5 N5 E5
+ K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B
+ VSW AVSS flagic_fbrh

* CA, CB, the Q half-arrays, CD and CE
XCAPS N4 V2 N5 V1 N5 EXA N5 EXB N3 N5 VCM QA0 QA0B QA1 QA1B QA2 QA2B QA3 QA3B QA4 QA4B AVDD AVSS flagic_caps

* mode: each far end to VIN or VCM
XMODE M0 M0B M1 M1B E3 E5 E4 EXA EXB VIN VCM AVDD AVSS flagic_mode

* Estimated wire loads, until drawn (doc/design-notes.md, "Wire loads")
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
XWI3 IB3 AVSS cparasitic c=20f
XWRN RUN AVSS cparasitic c=20f
XWSW VSW AVSS cparasitic c=100f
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
