* flagic_caps: the fixed integrating capacitors CA, CB and the two equal Q half-arrays CXA, CXB.
* One unit u = cap_cmim 5.7 x 5.7 um (about 50 fF); an element of N units is one instance, m = N.
* CA: CAT (top, n4) to CAB (bottom, V2); CB: CBT (top, n5) to CBB (bottom, V1). Bottom plates on
* the op-amp outputs, the low-impedance side. C = 521u = 25.9 pF, sized from the measured FBR
* conductance and the whole filter's f0 at typical (doc/design-notes.md, "Sizing C"; the first
* cut was 509u): change m of XCA and XCB, and c of XCPCA and XCPCB (0.4f x m).
* CXA: top plates on XAN (n5), a fixed 49u to XAF plus bits 1u, 2u, 4u, 8u, 16u whose bottom
* plates go to XAF through a transmission gate when Qn is high (left open when low: the bit then
* loads n5 only through its bottom-plate and switch capacitance, about 0.8 fF a unit). CXB alike
* on XBN, XBF with the same Q bits. Cx = CXA + CXB = 98u + 2u x code; Cx(16) = 130u = C/4 (C = 521u).
* Bit switches: one NMOS 0.3/0.45 and one PMOS 0.3/0.45 per unit (m = units), as in the FBRs: at
* most 30 kOhm a unit at slow, so every bit has tau = R C <= 1.5 ns; static in operation.
* Bottom-plate estimates 0.4 fF a unit (0.8 %). Single-finger devices: as = ad = 0.102p,
* ps = pd = 1.28u.
.subckt flagic_caps CAT CAB CBT CBB XAN XAF XBN XBF Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B Q4 Q4B AVDD AVSS

* CA, CB: 521u each
XCA CAT CAB cap_cmim w=5.7u l=5.7u m=521
XCPCA CAB AVSS cparasitic c=208.4f
XCB CBT CBB cap_cmim w=5.7u l=5.7u m=521
XCPCB CBB AVSS cparasitic c=208.4f

* CXA: fixed part 49u (Cx0 = 98u: Cx(16) = 130u = C/4 within a unit)
XCXAF XAN XAF cap_cmim w=5.7u l=5.7u m=49
XCPCXAF XAF AVSS cparasitic c=19.6f
* bit Q0: 1u, bottom plate XA0 to XAF when Q0 is high
XCXA0 XAN XA0 cap_cmim w=5.7u l=5.7u
XCPCXA0 XA0 AVSS cparasitic c=0.4f
XNA0 XA0 Q0 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA0 XA0 Q0B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q1: 2u, bottom plate XA1 to XAF when Q1 is high
XCXA1 XAN XA1 cap_cmim w=5.7u l=5.7u m=2
XCPCXA1 XA1 AVSS cparasitic c=0.8f
XNA1 XA1 Q1 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA1 XA1 Q1B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q2: 4u, bottom plate XA2 to XAF when Q2 is high
XCXA2 XAN XA2 cap_cmim w=5.7u l=5.7u m=4
XCPCXA2 XA2 AVSS cparasitic c=1.6f
XNA2 XA2 Q2 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA2 XA2 Q2B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q3: 8u, bottom plate XA3 to XAF when Q3 is high
XCXA3 XAN XA3 cap_cmim w=5.7u l=5.7u m=8
XCPCXA3 XA3 AVSS cparasitic c=3.2f
XNA3 XA3 Q3 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA3 XA3 Q3B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q4: 16u, bottom plate XA4 to XAF when Q4 is high
XCXA4 XAN XA4 cap_cmim w=5.7u l=5.7u m=16
XCPCXA4 XA4 AVSS cparasitic c=6.4f
XNA4 XA4 Q4 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA4 XA4 Q4B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CXB: fixed part 49u
XCXBF XBN XBF cap_cmim w=5.7u l=5.7u m=49
XCPCXBF XBF AVSS cparasitic c=19.6f
* bit Q0: 1u, bottom plate XB0 to XBF when Q0 is high
XCXB0 XBN XB0 cap_cmim w=5.7u l=5.7u
XCPCXB0 XB0 AVSS cparasitic c=0.4f
XNB0 XB0 Q0 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB0 XB0 Q0B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q1: 2u, bottom plate XB1 to XBF when Q1 is high
XCXB1 XBN XB1 cap_cmim w=5.7u l=5.7u m=2
XCPCXB1 XB1 AVSS cparasitic c=0.8f
XNB1 XB1 Q1 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB1 XB1 Q1B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q2: 4u, bottom plate XB2 to XBF when Q2 is high
XCXB2 XBN XB2 cap_cmim w=5.7u l=5.7u m=4
XCPCXB2 XB2 AVSS cparasitic c=1.6f
XNB2 XB2 Q2 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB2 XB2 Q2B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q3: 8u, bottom plate XB3 to XBF when Q3 is high
XCXB3 XBN XB3 cap_cmim w=5.7u l=5.7u m=8
XCPCXB3 XB3 AVSS cparasitic c=3.2f
XNB3 XB3 Q3 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB3 XB3 Q3B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q4: 16u, bottom plate XB4 to XBF when Q4 is high
XCXB4 XBN XB4 cap_cmim w=5.7u l=5.7u m=16
XCPCXB4 XB4 AVSS cparasitic c=6.4f
XNB4 XB4 Q4 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB4 XB4 Q4B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends flagic_caps
