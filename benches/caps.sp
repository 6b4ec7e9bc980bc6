flagic caps: CA, CB, CD, CE and the Q half-arrays of flagic_caps in units, from AC currents
* flagic_caps alone, Q code 16 (Q4 on), every plate at VCM in DC. Each top plate (CA's and CB's
* n4 and n5 sides, CXA's and CXB's n5 side, CD's and CE's) is driven with 1 V AC at 100 kHz
* through its own source, every far plate held at AC ground by its own; the current into a far
* plate's source over 2 pi f is the capacitance between the two. One lone 5.7 x 5.7 um cap_cmim,
* driven alike, is the unit u.
* Figures:
*   ca_u, cb_u        CA (n4 to V2) and CB (n5 to V1) in units (562 drawn)
*   cb_over_ca        CB / CA: the mode table's C = CA = CB
*   cxa_u, cxb_u      each Q half-array at code 16, near side to far side (45 + 16 units)
*   cd_u, ce_u        CD and CE, each top plate to the common far plate (30 and 44 units)
.csparam vdd = {vdd}
.param vcm = {vdd/2}

* drives: 1 V AC on the near plates, the far plates at AC ground
VAT cat 0 DC {vcm} AC 1
VBT cbt 0 DC {vcm} AC 1
VXAN xan 0 DC {vcm} AC 1
VXBN xbn 0 DC {vcm} AC 1
VDT cdt 0 DC {vcm} AC 1
VET cet 0 DC {vcm} AC 1
VAB cab 0 DC {vcm}
VBB cbb 0 DC {vcm}
VXAF xaf 0 DC {vcm}
VXBF xbf 0 DC {vcm}
VDEB cdeb 0 DC {vcm}
* Q code 16: Q4 on, Q0 to Q3 off, at the level shifters' AVDD levels
VDD avdd 0 DC {vdd}
VQON qon 0 DC {vdd}
XC cat cab cbt cbb xan xaf xbn xbf cdt cet cdeb 0 avdd 0 avdd 0 avdd 0 avdd qon 0 avdd 0
+ flagic_caps
* the unit
VUT ut 0 DC {vcm} AC 1
VUB ub 0 DC {vcm}
XU ut ub cap_cmim w=5.7u l=5.7u

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*100e3
let cu = mag(i(vub))/w
let ca = mag(i(vab))/w/cu
let cb = mag(i(vbb))/w/cu
let cba = cb/ca
let cxa = mag(i(vxaf))/w/cu
let cxb = mag(i(vxbf))/w/cu
echo "ca_u = $&ca"
echo "cb_u = $&cb"
echo "cb_over_ca = $&cba"
echo "cxa_u = $&cxa"
echo "cxb_u = $&cxb"
* CD and CE share their far plate: one at a time
alter vet acmag = 0
ac lin 1 100k 100k
let cd = mag(i(vdeb))/ac1.w/ac1.cu
echo "cd_u = $&cd"
alter vet acmag = 1
alter vdt acmag = 0
ac lin 1 100k 100k
let ce = mag(i(vdeb))/ac1.w/ac1.cu
echo "ce_u = $&ce"
.endc
.end
