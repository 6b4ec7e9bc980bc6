* ============================================================================================
* flagic_caps: integrating capacitors, Q half-arrays, n3/n5 damping pair
* ============================================================================================
* One unit u = cap_cmim 5.7 x 5.7 um; an element of N units is one instance, m = N.
.subckt flagic_caps CAT CAB CBT CBB XAN XAF XBN XBF CDT CET CDEB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B Q4 Q4B AVDD AVSS
* CA (n4 to V2), CB (n5 to V1): 562u each, bottom plates on the outputs
XCA CAT CAB cap_cmim w=5.7u l=5.7u m=562
XCPCA CAB AVSS cparasitic c=225f
XCB CBT CBB cap_cmim w=5.7u l=5.7u m=562
XCPCB CBB AVSS cparasitic c=225f
* CD (n3) and CE (n5) to VCM: CD damps the half-clock pattern; CE = CD + 14u balances n5
* against n3 for the notch (design review R12; the 14u from the notch records, design notes)
XCD CDT CDEB cap_cmim w=5.7u l=5.7u m=30
XCE CET CDEB cap_cmim w=5.7u l=5.7u m=44
XCPCDE CDEB AVSS cparasitic c=29.6f
* CXA: fixed part 48u (CE - CD damps like Cx: Q(16) near 4)
XCXAF XAN XAF cap_cmim w=5.7u l=5.7u m=48
XCPCXAF XAF AVSS cparasitic c=19.2f
* bit Q0: 1u, switched on the far side
XCXA0 XAN XA0 cap_cmim w=5.7u l=5.7u
XCPCXA0 XA0 AVSS cparasitic c=0.4f
XNA0 XA0 Q0 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA0 XA0 Q0B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q1: 2u, switched on the far side
XCXA1 XAN XA1 cap_cmim w=5.7u l=5.7u m=2
XCPCXA1 XA1 AVSS cparasitic c=0.8f
XNA1 XA1 Q1 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA1 XA1 Q1B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q2: 4u, switched on the far side
XCXA2 XAN XA2 cap_cmim w=5.7u l=5.7u m=4
XCPCXA2 XA2 AVSS cparasitic c=1.6f
XNA2 XA2 Q2 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA2 XA2 Q2B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q3: 8u, switched on the far side
XCXA3 XAN XA3 cap_cmim w=5.7u l=5.7u m=8
XCPCXA3 XA3 AVSS cparasitic c=3.2f
XNA3 XA3 Q3 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA3 XA3 Q3B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q4: 16u, switched on the far side
XCXA4 XAN XA4 cap_cmim w=5.7u l=5.7u m=16
XCPCXA4 XA4 AVSS cparasitic c=6.4f
XNA4 XA4 Q4 XAF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA4 XA4 Q4B XAF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CXB: fixed part 48u, equal to CXA's
XCXBF XBN XBF cap_cmim w=5.7u l=5.7u m=48
XCPCXBF XBF AVSS cparasitic c=19.2f
* bit Q0: 1u, switched on the far side
XCXB0 XBN XB0 cap_cmim w=5.7u l=5.7u
XCPCXB0 XB0 AVSS cparasitic c=0.4f
XNB0 XB0 Q0 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB0 XB0 Q0B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q1: 2u, switched on the far side
XCXB1 XBN XB1 cap_cmim w=5.7u l=5.7u m=2
XCPCXB1 XB1 AVSS cparasitic c=0.8f
XNB1 XB1 Q1 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB1 XB1 Q1B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q2: 4u, switched on the far side
XCXB2 XBN XB2 cap_cmim w=5.7u l=5.7u m=4
XCPCXB2 XB2 AVSS cparasitic c=1.6f
XNB2 XB2 Q2 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB2 XB2 Q2B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q3: 8u, switched on the far side
XCXB3 XBN XB3 cap_cmim w=5.7u l=5.7u m=8
XCPCXB3 XB3 AVSS cparasitic c=3.2f
XNB3 XB3 Q3 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB3 XB3 Q3B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit Q4: 16u, switched on the far side
XCXB4 XBN XB4 cap_cmim w=5.7u l=5.7u m=16
XCPCXB4 XB4 AVSS cparasitic c=6.4f
XNB4 XB4 Q4 XBF AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB4 XB4 Q4B XBF AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends flagic_caps
