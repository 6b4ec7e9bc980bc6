flagic_mode bench: each selector's Ron in each mode at VCM - 0.6, VCM, VCM + 0.6 V; mode check
* For each MODE (M1 M0 = 00 bp, 01 lp, 10 hp, 11 nt) and each level VCM + {-0.6, 0, +0.6} V,
* VIN and VCM are both set to the level, a 1 uA test current is pushed into each element end, and
* Ron = (v(end) - v(pin it should be on)) / 1 uA: the voltage across the selector alone. Then VIN
* is moved 0.4 V above VCM with no test current, and each end must sit within 10 mV of the pin
* that the mode table names and more than 0.3 V from the other (mode_errors counts the misses).
* settle_*_ns: ln(1000) * worst Ron * the largest capacitance that the end passes (CXA, CXB
* 4.7 pF; FBR4 0.8 pF; FBR3, FBR5 0.4 pF), the 0.1 % settling of the selector alone.

.param vcm = {vdd/2}
.csparam vdd = {vdd}
.csparam vcm0 = {vcm}

VAVDD avdd 0 {vdd}
* bench-only: the sensor's and the reference's source impedance, 100 ohm each
VVIN vins 0 {vcm}
RVIN vins vin 100
VVCM vcms 0 {vcm}
RVCM vcms vcm 100

* MODE lines at 3.3 V levels (the level shifters' outputs), bench-only 1 kohm output resistance
VM0 m0s 0 0
VM0B m0bs 0 {vdd}
VM1 m1s 0 0
VM1B m1bs 0 {vdd}
RM0 m0s m0 1k
RM0B m0bs m0b 1k
RM1 m1s m1 1k
RM1B m1bs m1b 1k

XDUT m0 m0b m1 m1b e3 e5 e4 exa exb vin vcm avdd 0 flagic_mode

* bench-only: Ron test currents into each end
IE3 0 e3 1u
IE5 0 e5 1u
IE4 0 e4 1u
IEXA 0 exa 1u
IEXB 0 exb 1u

.options method=gear reltol=1e-4

.control
let itest = 1u
* mode index k = 2*M1 + M0; the select of each end (1: VIN, 0: VCM) by mode, from the table
let m0v = vector(4)*0
let m1v = vector(4)*0
let m0v[1] = 1
let m0v[3] = 1
let m1v[2] = 1
let m1v[3] = 1
* sel[5*k + i], i = 0..4 for E3 E5 E4 EXA EXB
let sel = vector(20)*0
* 00 bp: VCM VCM VCM VIN VIN
let sel[3] = 1
let sel[4] = 1
* 01 lp: VIN VCM VCM VCM VCM
let sel[5] = 1
* 10 hp: VIN VCM VIN VIN VCM
let sel[10] = 1
let sel[12] = 1
let sel[13] = 1
* 11 nt: VIN VIN VIN VIN VCM
let sel[15] = 1
let sel[16] = 1
let sel[17] = 1
let sel[18] = 1

let offs = vector(3)*0
let offs[0] = -0.6
let offs[1] = 0
let offs[2] = 0.6
let rmax = vector(5)*0
let errors = 0

set ends = ( e3 e5 e4 exa exb )
let k = 0
foreach mlab bp lp hp nt
  let vm0 = $&vdd*m0v[k]
  let vm0b = $&vdd - vm0
  let vm1 = $&vdd*m1v[k]
  let vm1b = $&vdd - vm1
  alter VM0 dc = $&vm0
  alter VM0B dc = $&vm0b
  alter VM1 dc = $&vm1
  alter VM1B dc = $&vm1b
  foreach e $ends
    alter I$e dc = $&itest
  end
  let j = 0
  foreach lab lo mid hi
    let lev = $&vcm0 + offs[j]
    alter VVIN dc = $&lev
    alter VVCM dc = $&lev
    op
    let i = 0
    foreach e $ends
      let s = sel[5*k + i]
      let ron = (v($e) - s*v(vin) - (1 - s)*v(vcm))/itest
      echo "ron_{$mlab}_{$e}_{$lab} = $&ron"
      if ron > rmax[i]
        let rmax[$&i] = ron
      end
      let i = i + 1
    end
    let j = j + 1
  end
  * the check: VIN 0.4 V above VCM, no test current
  foreach e $ends
    alter I$e dc = 0
  end
  let lin = $&vcm0 + 0.4
  alter VVIN dc = $&lin
  alter VVCM dc = $&vcm0
  op
  let i = 0
  foreach e $ends
    let s = sel[5*k + i]
    let i = i + 1
    let vright = s*v(vin) + (1 - s)*v(vcm)
    let vwrong = (1 - s)*v(vin) + s*v(vcm)
    if abs(v($e) - vright) > 0.01
      let errors = errors + 1
      echo "mode $mlab: $e is not on its pin"
    end
    if abs(v($e) - vwrong) < 0.3
      let errors = errors + 1
      echo "mode $mlab: $e is near the wrong pin"
    end
  end
  let k = k + 1
end

let i = 0
foreach e $ends
  let r = rmax[i]
  echo "ron_max_{$e} = $&r"
  let i = i + 1
end
let tcx = 6.908*4.7p*max(rmax[3], rmax[4])*1e9
let tfbr4 = 6.908*0.8p*rmax[2]*1e9
let tfbrh = 6.908*0.4p*max(rmax[0], rmax[1])*1e9
echo "settle_cx_ns = $&tcx"
echo "settle_fbr4_ns = $&tfbr4"
echo "settle_fbrh_ns = $&tfbrh"
echo "mode_errors = $&errors"
.endc
.end
