flagic_opamp row bench: A0 and GBW into 8 pF, open loop through a large L/C, IB from a 5 uA sink
* The op-amp alone (under signoff/flagic_opamp.toml, its extracted netlist). IB sinks 5 uA from a
* bench current source (the real bias is flagic_bias). INP sits at VCM = vdd/2 through 1 kOhm (bench
* source impedance); INN is held at the DC point by 1 GH from OUT and driven by the AC source
* through 1 F, so the loop is open above 1 mHz. CL = 8 pF, the architecture's worst GIC load (A2:
* CB in series with Cx at Q = 31).
* Figures:
*   a0_db       open-loop gain at 1 Hz
*   gbw_hz      open-loop unity-gain frequency
*   pm_ol_deg   180 deg + the open-loop phase at gbw_hz (unity feedback, this load)
*   idd_ua      AVDD current, its reference branch included
*   vout_dc_v   output DC point (INN = OUT through the 1 GH)
.csparam vdd = {vdd}
.param vcm = {vdd/2}

VDD avdd 0 DC {vdd}
IIB ib 0 DC 5u
VCMS vcms 0 DC {vcm}
RCM inp vcms 1k
XOA inp inn out ib avdd 0 flagic_opamp
CL out 0 8p
LF out inn 1G
CF inn acin 1
VAC acin 0 DC 0 AC 1

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let x = -i(vdd)*1e6
set idd_ua = "$&x"
let x = v(out)
set vout_dc_v = "$&x"

ac dec 50 1 1g
let aol = v(out)/(v(inp) - v(inn))
let aoldb = db(aol)
let aolph = 180/pi*cph(aol)
let x = aoldb[0]
set a0_db = "$&x"
meas ac gbw when aoldb=0 fall=1
meas ac phu find aolph at=gbw
let x = 180 + phu
set pm_ol_deg = "$&x"
set gbw_hz = "$&gbw"

echo "a0_db = $a0_db"
echo "gbw_hz = $gbw_hz"
echo "pm_ol_deg = $pm_ol_deg"
echo "idd_ua = $idd_ua"
echo "vout_dc_v = $vout_dc_v"
.endc
.end
