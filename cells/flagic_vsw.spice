* ============================================================================================
* flagic_vsw: switch rail VSW, a VCM follower in a mirror loop
* ============================================================================================
* VSW = VCM + |VGS(MF)|; MF's n-well is its source (VSW). The bias's sink IB takes the current
* of MF and of the diodes MD1, MD2 at X, so MD1 carries IB - I(MF) and M2 returns K = 40 times
* that to VSW: a falling VSW turns MF down and M2 up. The rail draws IB plus what its load
* takes, and VSW moves with IB's supply dependence through MF's gm alone. The drivers take
* their edge charge from CD. MU holds VSW at AVDD until the bias runs (RUN high), MU2 until
* AVDD carries the loop's two diodes MD1, MD2: MKR, on VCM (AVDD/2), then outpulls MQU, on
* AVDD, and the inverter MIP, MIN turns MU2 off. Below MU's threshold nothing conducts: CD, on
* AVDD, then carries VSW up with AVDD from 0 V.
.subckt flagic_vsw VCM VSW IB RUN AVDD AVSS
* MK: cascode of the bias sink, gate at the clean VCM: IB's drain no longer follows AVDD
XMK  X VCM IB AVSS sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* MF: follower, moderate inversion: its gm/ID sets the rejection, its VGS the level;
* bulk on VSW, drain at X
XMF  X VCM VSW VSW sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MD2: level shift, holds X a VGS below G so MF stays saturated at 3.6 V;
* bulk on its source G (own n-well), no body effect, so MK keeps its headroom at 3.0 V
XMD2 X X G G sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MD1: diode of the loop's mirror, carries IB - I(MF)
XMD1 G G AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* M2: 40 x MD1 (W/L), feeds VSW, up to 40 x IB when MF is off; wide for headroom at 3.0 V,
* short for a small gate load on G
XM2  VSW G AVDD AVDD sg13_hv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* MU: power-up pull-up, off once RUN is high; wide, so VSW leaves AVSS early in the ramp
XMU  VSW RUN AVDD AVDD sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* MKR: supply sense on VCM; its W/L against MQU's sets MU2's release
XMKR Q VCM AVSS AVSS sg13_hv_nmos w=0.3u l=12u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MQU: weak pull-up of Q, gate on AVSS
XMQU Q AVSS AVDD AVDD sg13_hv_pmos w=0.3u l=60u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MIP, MIN: inverter, Q2 at AVDD once AVDD is up
XMIP Q2 Q AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN Q2 Q AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MU2: power-up pull-up until the loop carries; holds the load at low AVDD
XMU2 VSW Q2 AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* CD: rail decoupling, 32 x 32u x 32u (about 50 pF): holds the phase-on edges, which take
* several pC at once, within a tenth of VSW; to AVDD, bottom plate there, so that VSW ramps
* with AVDD while MU is below its threshold
XCD  VSW AVDD cap_cmim w=32u l=32u m=32
XCPCD AVDD AVSS cparasitic c=400f
.ends flagic_vsw
