* ============================================================================================
* flagic_mode: MODE decode and five VIN/VCM selectors
* ============================================================================================
.subckt flagic_mode M0 M0B M1 M1B E3 E5 E4 EXA EXB VIN VCM AVDD AVSS
* S3B = NOR(M0, M1): band-pass
XMD1P1 D1 M0 AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1P2 S3B M1 D1 AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1N1 S3B M0 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1N2 S3B M1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2P S3 S3B AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2N S3 S3B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* S5B = NAND(M0, M1): low in notch
XMD3P1 S5B M0 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3P2 S5B M1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3N1 S5B M0 D3 AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3N2 D3 M1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4P S5 S5B AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4N S5 S5B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* S4 = M1, rebuffered: high-pass, notch
XMD5P S4 M1B AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5N S4 M1B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6P S4B M1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD6N S4B M1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* SXAB = NOR(M0B, M1): low-pass
XMD7P1 D7 M0B AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD7P2 SXAB M1 D7 AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD7N1 SXAB M0B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD7N2 SXAB M1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD8P SXA SXAB AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD8N SXA SXAB AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* E3 selector (half FBR): VIN on S3
XM3VN E3 S3 VIN AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3VP E3 S3B VIN AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3CN E3 S3B VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3CP E3 S3 VCM AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* E5 selector (half FBR): VIN on S5
XM5VN E5 S5 VIN AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5VP E5 S5B VIN AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM5CN E5 S5B VCM AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5CP E5 S5 VCM AVDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* E4 selector (full FBR): VIN on S4
XM4VN E4 S4 VIN AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4VP E4 S4B VIN AVDD sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM4CN E4 S4B VCM AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4CP E4 S4 VCM AVDD sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* EXA selector (CXA): VIN on SXA
XMAVN EXA SXA VIN AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMAVP EXA SXAB VIN AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMACN EXA SXAB VCM AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMACP EXA SXA VCM AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* EXB selector (CXB): VIN on S3B
XMBVN EXB S3B VIN AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMBVP EXB S3 VIN AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMBCN EXB S3 VCM AVSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMBCP EXB S3B VCM AVDD sg13_hv_pmos w=24u l=0.4u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
.ends flagic_mode
