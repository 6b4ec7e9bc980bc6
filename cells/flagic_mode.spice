* flagic_mode: 3.3 V decode of MODE[1:0] and five 2:1 VIN/VCM selectors, first cut.
*
* Each element end (E3, E5, E4: far ends of FBR3, FBR5, FBR4; EXA, EXB: far sides of CXA, CXB)
* goes to VIN through one transmission gate or to VCM through another, as the mode table says:
*
*   MODE (M1 M0)     E3   E5   E4   EXA  EXB      end to VIN when
*   00 band-pass     VCM  VCM  VCM  VIN  VIN      E3:  M0 | M1        EXA: M0B | M1
*   01 low-pass      VIN  VCM  VCM  VCM  VCM      E5:  M0 & M1        EXB: not (M0 | M1)
*   10 high-pass     VIN  VCM  VIN  VIN  VCM      E4:  M1
*   11 notch         VIN  VIN  VIN  VIN  VCM
*
* No break-before-make: the mode is static during a run (it is set before the filter runs), so the
* brief overlap of both gates of a selector while MODE changes is harmless; the two gates of a
* selector are driven by a signal and its complement from the same decode gate.
*
* Ron (ss, 3.0 V, -40 C, per um of width, passing 0.9 to 2.1 V: VCM +/- 0.6 V): NMOS 1.9 kohm.um at
* 0.9 V, 84 kohm.um at 1.8 V, off near 2.1 V; PMOS 75 kohm.um at 0.9 V, 8.2 kohm.um at 2.1 V, so
* Wp = 3 Wn. Sizes, with the worst Ron that benches/mode.sp measured over VCM +/- 0.6 V (slow;
* slow_hot, the highest) and the largest capacitance each end passes:
*   CXA, CXB (3 to 4.7 pF, carry the input step): NMOS 8 um, PMOS 24 um: 0.38 (0.50) kohm,
*     tau 1.8 (2.4) ns with 4.7 pF, 0.1 % in 12 (16) ns.
*   FBR4 end (C_R up to 0.8 pF): NMOS 2 um, PMOS 6 um: 1.5 (2.0) kohm, 0.1 % in 8 (11) ns.
*   FBR3, FBR5 ends (half FBRs, up to 0.4 pF): NMOS 1 um, PMOS 3 um: 3.0 (4.1) kohm, 0.1 % in
*     8 (11) ns. All far below the 400 ns that a half clock leaves.
* The mode never switches during a run, so the gates' charge injection does not matter; their
* junction capacitance sits on VIN, VCM and the element ends, all driven nodes, not on n3, n4, n5.
*
* Junction areas (conventions: z1 = 0.34 um, z2 = 0.38 um), drain = the element end:
*   W one finger:              as = ad = W*0.34u, ps = pd = 2*(W + 0.34u)
*   8u,  ng = 2, Wf = 4 um:    as = 2.72p, ad = 1.52p, ps = 17.36u, pd = 8.76u
*   24u, ng = 6, Wf = 4 um:    as = 4u*(0.68u + 2*0.38u) = 5.76p, ad = 4u*0.38u*3 = 4.56p,
*                              ps = 2*(4u*4 + 0.68u + 0.76u) = 34.88u, pd = (4u + 0.38u)*6 = 26.28u
*   6u,  ng = 2, Wf = 3 um:    as = 2.04p, ad = 1.14p, ps = 13.36u, pd = 6.76u

.subckt flagic_mode M0 M0B M1 M1B E3 E5 E4 EXA EXB VIN VCM AVDD AVSS

* ---- decode (3.3 V static CMOS; NMOS 1/0.45 um, PMOS 2/0.4 um, series PMOS of a NOR 4 um) ----
* S3B = NOR(M0, M1): high in band-pass only. E3 to VIN on S3; EXB to VIN on S3B.
XMD1P1 D1 M0 AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1P2 S3B M1 D1 AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1N1 S3B M0 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1N2 S3B M1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2P S3 S3B AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2N S3 S3B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S5B = NAND(M0, M1): low in notch only. E5 to VIN on S5.
XMD3P1 S5B M0 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3P2 S5B M1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3N1 S5B M0 D3 AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3N2 D3 M1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4P S5 S5B AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4N S5 S5B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S4 = M1 (high-pass and notch), rebuffered: S4 = not M1B, S4B = not M1 (one gate load each pin).
XMD5P S4 M1B AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5N S4 M1B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6P S4B M1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD6N S4B M1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SXAB = NOR(M0B, M1): high in low-pass only. EXA to VIN on SXA.
XMD7P1 D7 M0B AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD7P2 SXAB M1 D7 AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD7N1 SXAB M0B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD7N2 SXAB M1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD8P SXA SXAB AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD8N SXA SXAB AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- selectors: for each end a VIN gate (on when its select is high) and a VCM gate ----
* E3 (half FBR): VIN on S3, VCM on S3B. NMOS 1 um, PMOS 3 um.
XM3VN E3 S3 VIN AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3VP E3 S3B VIN AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3CN E3 S3B VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3CP E3 S3 VCM AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* E5 (half FBR): VIN on S5, VCM on S5B.
XM5VN E5 S5 VIN AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5VP E5 S5B VIN AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM5CN E5 S5B VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5CP E5 S5 VCM AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* E4 (full FBR, C_R up to 0.8 pF): VIN on S4, VCM on S4B. NMOS 2 um, PMOS 6 um (two fingers).
XM4VN E4 S4 VIN AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4VP E4 S4B VIN AVDD sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM4CN E4 S4B VCM AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4CP E4 S4 VCM AVDD sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* EXA (CXA, 3 to 4.7 pF): VIN on SXA, VCM on SXAB. NMOS 8 um, PMOS 24 um.
XMAVN EXA SXA VIN AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMAVP EXA SXAB VIN AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMACN EXA SXAB VCM AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMACP EXA SXA VCM AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* EXB (CXB): VIN on S3B (band-pass only), VCM on S3.
XMBVN EXB S3B VIN AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMBVP EXB S3 VIN AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMBCN EXB S3 VCM AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMBCP EXB S3B VCM AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

.ends flagic_mode
