* ============================================================================================
* flagic_ls: 1.2 V to 3.3 V cross-coupled level shifter
* ============================================================================================
.subckt flagic_ls A Y YB DVDD AVDD AVSS
* input inverter on DVDD (thin oxide)
XMPI AB A DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI AB A AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-downs, strong against the loads
XMN1 N1 A AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 N2 AB AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* cross-coupled loads, weak
XMP1 N1 N2 AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 N2 N1 AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverters, equal loads
XMPY Y N1 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNY Y N1 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPYB YB N2 AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNYB YB N2 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends flagic_ls
