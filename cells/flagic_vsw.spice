* ============================================================================================
* flagic_vsw: switch rail VSW, a PMOS follower of VCM
* ============================================================================================
* VSW = VCM + |VGS(MF)|; MF's n-well is its source (VSW). MC feeds it from AVDD; the drivers
* take their edge charge from CD. MU holds VSW at AVDD until the bias runs (RUN high).
.subckt flagic_vsw VCM VSW IB RUN AVDD AVSS
* MB: reference diode, takes IB (5 uA)
XMB  IB IB AVDD AVDD sg13_hv_pmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* MC: current source, 6 x MB (30 uA): drivers take about 15 uA
XMC  VSW IB AVDD AVDD sg13_hv_pmos w=120u l=4u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
* MF: follower, strong inversion; bulk on VSW
XMF  AVSS VCM VSW VSW sg13_hv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* MU: power-up pull-up, off once RUN is high
XMU  VSW RUN AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* CD: rail decoupling, 16 x 32u x 32u (about 25 pF)
XCD  VSW AVSS cap_cmim w=32u l=32u m=16
XCPCD AVSS AVSS cparasitic c=200f
.ends flagic_vsw
