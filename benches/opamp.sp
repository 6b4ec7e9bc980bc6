flagic_opamp block bench: A0, GBW, unity-feedback phase margin (Tian), PSRR, swing, current, settling
* Each op-amp has the real bias (flagic_bias); each group has its own bias cell and supply source so
* that one analysis serves every measurement. VCM = {vdd/2} through 1 kOhm, clean of AVDD (as the
* system's reference is). Loads: CL = 2 pF and 10 pF, the range the filter puts on either op-amp.
* Figures:
*   a0_db, gbw_hz         open loop with CL = 10 pF, broken by a large L/C (1 GH in the DC feedback,
*                         1 F from the AC source): valid since the L holds the DC point and opens
*                         the loop above 1 mHz
*   pm_2p_deg, pm_10p_deg unity feedback, Tian's probe at the op-amp output (voltage and current
*                         injection in two copies of the same circuit), also ugf_*_hz
*   psrr_db               AVDD (bias and op-amp) to OUT at 20 kHz, unity feedback, CL = 10 pF
*   idd_opamp_ua          AVDD current of one op-amp, its reference branch included
*   ib_ua                 the reference current that the bias sinks from the op-amp's IB
*   idd_bias_ua           AVDD current of the bias core plus its two outputs
*   swing_lo_v, swing_hi_v  output excursion below and above VCM at which A0 is 6 dB below its
*                         value at VCM (open loop, DC output moved by a source in the L/C break)
*   a0_cmlo_db, a0_cmhi_db  A0 with the input common mode at VCM - 0.3 V and VCM + 0.3 V
*   cin_dm_ff             input capacitance of INN open loop (INP at AC ground), at 100 kHz
*   cin_follower_ff       input capacitance of INP in a follower (INN = OUT), at 100 kHz
*   settle_2p_ns, settle_10p_ns  unity feedback, 100 mV input step (5 ns edges, 1 kOhm source):
*                         time from the step's midpoint until OUT stays within 0.1 % of the step
.csparam vdd = {vdd}
.param vcm = {vdd/2}

* the mid-rail reference: DC source; each op-amp's INP has its own 1 kOhm source impedance to it
* (bench only), so that no group's AC signal reaches another through a shared node
VCMS vcms 0 DC {vcm}

* --- group A: Tian's probe, CL = 2 pF ---
VDDA avdda 0 DC {vdd}
XBA iba1 iba2 XBA_ib3 XBA_run avdda 0 flagic_bias
* A1: voltage injection (VZA1 between the load side fa1 and the output ra1)
XA1 vcma1 fa1 ra1 iba1 avdda 0 flagic_opamp
RA1 vcma1 vcms 1k
VZA1 fa1 ra1 DC 0 AC 1
CLA1 fa1 0 2p
* A2: current injection into the output ra2 (VZA2 only measures)
XA2 vcma2 fa2 ra2 iba2 avdda 0 flagic_opamp
RA2 vcma2 vcms 1k
VZA2 fa2 ra2 DC 0 AC 0
IZA2 0 ra2 DC 0 AC 1
CLA2 fa2 0 2p

* --- group B: Tian's probe, CL = 10 pF ---
VDDB avddb 0 DC {vdd}
XBB ibb1 ibb2 XBB_ib3 XBB_run avddb 0 flagic_bias
XB1 vcmb1 fb1 rb1 ibb1 avddb 0 flagic_opamp
RB1 vcmb1 vcms 1k
VZB1 fb1 rb1 DC 0 AC 1
CLB1 fb1 0 10p
XB2 vcmb2 fb2 rb2 ibb2 avddb 0 flagic_opamp
RB2 vcmb2 vcms 1k
VZB2 fb2 rb2 DC 0 AC 0
IZB2 0 rb2 DC 0 AC 1
CLB2 fb2 0 10p

* --- group C: open loop through a large L/C break, CL = 10 pF ---
VDDC avddc 0 DC {vdd}
XBC ibc1 ibc2 XBC_ib3 XBC_run avddc 0 flagic_bias
VAC acin 0 DC 0 AC 1
* C1: output DC point moved by VSH1 (OUT = INN + VSH1, INN held at VCM by the loop)
XC1 vcmc1 nc1 oc1 ibc1 avddc 0 flagic_opamp
RC1 vcmc1 vcms 1k
COC1 oc1 0 10p
VSH1 oc1 sc1 DC 0
LC1 sc1 nc1 1G
CC1 nc1 acm1 1
* VMC1 measures the AC current into INN (open-loop input capacitance)
VMC1 acin acm1 DC 0
* C2: input common mode moved by VCM2 (bench source, 1 kOhm like VCM)
VCM2 vcm2s 0 DC {vcm}
RCM2 vcm2s vcm2 1k
XC2 vcm2 nc2 oc2 ibc2 avddc 0 flagic_opamp
COC2 oc2 0 10p
LC2 oc2 nc2 1G
CC2 nc2 acin 1

* --- group D: PSRR in unity feedback, AC on AVDD of bias and op-amps; currents ---
VDDDB avdddb 0 DC {vdd} AC 1
VDDD1 avddd1 0 DC {vdd} AC 1
VDDD2 avddd2 0 DC {vdd} AC 1
XBD ibd1b ibd2 XBD_ib3 XBD_run avdddb 0 flagic_bias
* VMIB measures the reference current of D1
VMIB ibd1 ibd1b DC 0
XD1 vcmd1 od1 od1 ibd1 avddd1 0 flagic_opamp
RD1 vcmd1 vcms 1k
COD1 od1 0 10p
XD2 vcmd2 od2 od2 ibd2 avddd2 0 flagic_opamp
RD2 vcmd2 vcms 1k
COD2 od2 0 2p

* --- group F: input capacitance of a follower (AC current into INP, INN = OUT) ---
VDDF avddf 0 DC {vdd}
XBF ibf1 ibf2 XBF_ib3 XBF_run avddf 0 flagic_bias
VINF vinf 0 DC {vcm} AC 1
VMF vinf inpf DC 0
XF1 inpf of1 of1 ibf1 avddf 0 flagic_opamp
COF1 of1 0 10p
XF2 vcmf2 of2 of2 ibf2 avddf 0 flagic_opamp
RF2 vcmf2 vcms 1k
COF2 of2 0 2p

* --- group E: settling in unity feedback, 100 mV step ---
VDDE avdde 0 DC {vdd}
XBE ibe1 ibe2 XBE_ib3 XBE_run avdde 0 flagic_bias
VSTEP vsts 0 DC {vcm-0.05} PULSE({vcm-0.05} {vcm+0.05} 200n 5n 5n 2u 4u)
RSTEP vsts vst 1k
XE1 vst oe1 oe1 ibe1 avdde 0 flagic_opamp
COE1 oe1 0 2p
XE2 vst oe2 oe2 ibe2 avdde 0 flagic_opamp
COE2 oe2 0 10p

.options method=gear reltol=1e-4

.control
set num_threads=1
let vddv = $&vdd
let vcmv = vddv/2
set vcmv = "$&vcmv"
* every figure is kept in a shell variable at once: each analysis starts a new plot

* ---- DC point and currents ----
op
let x = -i(vddd1)*1e6
set idd_opamp_ua = "$&x"
let x = i(vmib)*1e6
set ib_ua = "$&x"
* bias: its own AVDD current plus its two outputs (equal by design; D1's is measured)
let x = (-i(vdddb) + 2*i(vmib))*1e6
set idd_bias_ua = "$&x"
let x = (v(od1) - v(vcmd1))*1e3
set vout_dc_mv = "$&x"

* ---- AC: open loop, Tian, PSRR ----
ac dec 50 1 1g
* open loop (C1 at VCM)
let aoldb = db(v(oc1)/(v(vcmc1)-v(nc1)))
let x = aoldb[0]
set a0_db = "$&x"
meas ac gbw when aoldb=0 fall=1
set gbw_hz = "$&gbw"
* Tian: Tv = -v(r)/v(f) under voltage injection, Ti = i_r/i_f under current injection,
* T = (Tv Ti - 1)/(Tv + Ti + 2)
let tva = -v(ra1)/v(fa1)
let tia = -(1 + i(vza2))/i(vza2)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tadb = db(ta)
let taph = 180/pi*cph(ta)
let tvb = -v(rb1)/v(fb1)
let tib = -(1 + i(vzb2))/i(vzb2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac ugfa when tadb=0 fall=1
meas ac pha find taph at=ugfa
meas ac ugfb when tbdb=0 fall=1
meas ac phb find tbph at=ugfb
let x = 180 + pha
set pm_2p_deg = "$&x"
set ugf_2p_hz = "$&ugfa"
let x = 180 + phb
set pm_10p_deg = "$&x"
set ugf_10p_hz = "$&ugfb"
let psr = db(v(od1))
meas ac psr1 find psr at=20k
let x = -psr1
set psrr_db = "$&x"
let psr2 = db(v(od2))
meas ac psr2k find psr2 at=20k
let x = -psr2k
set psrr_2p_db = "$&x"
* input capacitance at 100 kHz: INN open loop (INP at AC ground), and INP of a follower
let cdm = imag(i(vmc1)/v(nc1))/(2*pi*frequency)*1e15
meas ac cdm100k find cdm at=100k
set cin_dm_ff = "$&cdm100k"
let ccm = imag(i(vmf))/(2*pi*frequency)*1e15
meas ac ccm100k find ccm at=100k
set cin_follower_ff = "$&ccm100k"

* ---- output swing: A0 against the output's DC point (VSH1 moves OUT, INN stays at VCM) ----
let x = $a0_db - 6
set a0lim = "$&x"
set swing_hi_v = 0
set stop = 0
foreach s 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7
  alter vsh1 dc = $s
  ac lin 1 1 1
  let a0x = db(v(oc1)/(v(vcmc1)-v(nc1)))
  let ok = (a0x gt $a0lim) & ($stop lt 0.5)
  if ok
    set swing_hi_v = $s
  else
    set stop = 1
  end
  destroy all
end
set swing_lo_v = 0
set stop = 0
foreach s 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7
  alter vsh1 dc = -$s
  ac lin 1 1 1
  let a0x = db(v(oc1)/(v(vcmc1)-v(nc1)))
  let ok = (a0x gt $a0lim) & ($stop lt 0.5)
  if ok
    set swing_lo_v = $s
  else
    set stop = 1
  end
  destroy all
end
alter vsh1 dc = 0

* ---- input common mode: A0 at VCM -/+ 0.3 V ----
let x = $vcmv - 0.3
alter vcm2 dc = $&x
ac lin 1 1 1
let x = db(v(oc2)/(v(vcm2)-v(nc2)))
set a0_cmlo_db = "$&x"
let x = $vcmv + 0.3
alter vcm2 dc = $&x
ac lin 1 1 1
let x = db(v(oc2)/(v(vcm2)-v(nc2)))
set a0_cmhi_db = "$&x"
alter vcm2 dc = $vcmv

* ---- settling: 100 mV step at 200 ns (midpoint 202.5 ns), 0.1 % band, on a 10 ns grid ----
tran 10n 1.2u 0 50n
linearize v(oe1) v(oe2)
let fin1 = v(oe1)[length(v(oe1))-1]
let fin2 = v(oe2)[length(v(oe2))-1]
let tol = 0.1e-3
* the last grid time at which OUT is outside the band
let out1 = abs(v(oe1) - fin1) gt tol
let out2 = abs(v(oe2) - fin2) gt tol
let x = (vecmax(out1*time) + 10n - 202.5n)*1e9
set settle_2p_ns = "$&x"
let x = (vecmax(out2*time) + 10n - 202.5n)*1e9
set settle_10p_ns = "$&x"

echo "a0_db = $a0_db"
echo "gbw_hz = $gbw_hz"
echo "ugf_2p_hz = $ugf_2p_hz"
echo "pm_2p_deg = $pm_2p_deg"
echo "ugf_10p_hz = $ugf_10p_hz"
echo "pm_10p_deg = $pm_10p_deg"
echo "psrr_db = $psrr_db"
echo "psrr_2p_db = $psrr_2p_db"
echo "cin_dm_ff = $cin_dm_ff"
echo "cin_follower_ff = $cin_follower_ff"
echo "idd_opamp_ua = $idd_opamp_ua"
echo "ib_ua = $ib_ua"
echo "idd_bias_ua = $idd_bias_ua"
echo "vout_dc_mv = $vout_dc_mv"
echo "swing_lo_v = $swing_lo_v"
echo "swing_hi_v = $swing_hi_v"
echo "a0_cmlo_db = $a0_cmlo_db"
echo "a0_cmhi_db = $a0_cmhi_db"
echo "settle_2p_ns = $settle_2p_ns"
echo "settle_10p_ns = $settle_10p_ns"
.endc
.end
