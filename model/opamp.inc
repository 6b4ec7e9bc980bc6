* flagic model bench, op-amp block (benches/model.py): one flagic_opamp with its flagic_bias, the
* two measurements of benches/opamp.sp that the model takes:
*   a0_db, gbw_hz  open loop with CL = 10 pF, broken by a large L/C (1 GH in the DC feedback, 1 F
*                  from the AC source): the L holds the DC point and opens the loop above 1 mHz
*   cin_ff         the input capacitance of INP in a follower (INN = OUT), at 100 kHz: an input
*                  at a virtual short, as each of n3, n4, n5 is in the GIC
* VCM = {vdd/2} through 1 kOhm for each copy (a shared node couples the copies' AC).
.csparam vdd = {vdd}
.param vcm = {vdd/2}
VCMS vcms 0 DC {vcm}

* open loop through the L/C break
VDDC avddc 0 DC {vdd}
XBC ibc1 ibc2 XBC_ib3 XBC_run avddc 0 flagic_bias
VAC acin 0 DC 0 AC 1
XC1 vcmc1 nc1 oc1 ibc1 avddc 0 flagic_opamp
RC1 vcmc1 vcms 1k
COC1 oc1 0 10p
LC1 oc1 nc1 1G
CC1 nc1 acin 1
* the bias's second output loads a copy, as in the filter
XC2 vcmc2 oc2 oc2 ibc2 avddc 0 flagic_opamp
RC2 vcmc2 vcms 1k
COC2 oc2 0 10p

* follower: AC current into INP
VDDF avddf 0 DC {vdd}
XBF ibf1 ibf2 XBF_ib3 XBF_run avddf 0 flagic_bias
VINF vinf 0 DC {vcm} AC 1
VMF vinf inpf DC 0
XF1 inpf of1 of1 ibf1 avddf 0 flagic_opamp
COF1 of1 0 10p
XF2 vcmf2 of2 of2 ibf2 avddf 0 flagic_opamp
RF2 vcmf2 vcms 1k
COF2 of2 0 10p

.options method=gear reltol=1e-4

.control
ac dec 20 1 100meg
let aoldb = db(v(oc1)/(v(vcmc1)-v(nc1)))
let a0_db = aoldb[0]
meas ac gbw_hz when aoldb=0 fall=1
let ccm = imag(i(vmf))/(2*pi*frequency)*1e15
meas ac cin_ff find ccm at=100k
print a0_db
.endc
