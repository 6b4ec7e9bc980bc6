flagic_bias row bench: start-up from the zero state after a 10 us AVDD ramp, the bias alone
* The bias alone (under signoff/flagic_bias.toml, its extracted netlist). Its outputs sink from
* bench PMOS diodes that stand for the loads it has in the filter: IB1 and IB2 each into a
* 10u/2u diode to AVDD (the op-amp's reference diode MB, about 2.4 V at the pin), IB3 into a
* 20u/4u diode (the switch rail's MB); RUN drives 20 fF (the switch rail's MU gate and its wire).
* AVDD ramps 0 -> {vdd} in 10 us from t = 0 through 5 Ohm (bench source resistance). The zero
* state: the mirror gates and the outputs start at 0 V with the supply (.ic) and the run uses
* uic, so no operating point is computed before the ramp. The `op` at full supply first gives
* the DC value of each output current.
* Figures:
*   bias_ua          DC current of IB1 at full supply (op)
*   ib2_dc_ua        DC current of IB2 at full supply (op)
*   ib3_dc_ua        DC current of IB3 at full supply (op)
*   vib1_v           IB1's pin voltage at DC
*   t_start_us       time after the ramp's end (10 us) until IB1 and IB2 are both within 10 % of
*                    their DC values and stay there to the end of the run (0 if before the end)
*   t_band_us        the same time counted from t = 0
*   i_startup_ua     current of the start-up circuit (MS, MPXA, MQ) at the end of the run, from
*                    bench replicas of the three devices held at their end-of-run terminal
*                    voltages (extraction renumbers the cell's devices, so they can't be probed)
*   startup_pct      i_startup_ua against the DC bias, % (design review R8: under 1 %)
*   bias_dc_err_pct  IB1 at the end of the run against its DC value, % (R8: within 2 %)
*   x_v, run_v       the latch's X and RUN at the end of the run (X low, RUN high once running)
.csparam vdd = {vdd}

* supply: 0 -> vdd in 10 us, 5 Ohm source resistance (bench only)
VDDS avdds 0 DC {vdd} PWL(0 0 10u {vdd})
RVDD avdds avdd 5

XBIAS ib1b ib2b ib3b run avdd 0 flagic_bias
* VM1, VM2, VM3 measure the output currents (bench-only ammeters)
VM1 ib1 ib1b DC 0
VM2 ib2 ib2b DC 0
VM3 ib3 ib3b DC 0
* the loads' reference diodes (bench devices, sized as MB of flagic_opamp and of flagic_vsw)
XD1 ib1 ib1 avdd avdd sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XD2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XD3 ib3 ib3 avdd avdd sg13_hv_pmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
CRUN run 0 20f

* replicas of MS, MPXA and MQ (schematic sizes), their terminals set after the transient
XRMS rms_d rms_g rms_s 0 sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
VRMSD rms_d 0 DC 0
VRMSG rms_g 0 DC 0
VRMSS rms_s 0 DC 0
XRMPX rmpx_d rmpx_g rmpx_s rmpx_s sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
VRMPXD rmpx_d 0 DC 0
VRMPXG rmpx_g 0 DC 0
VRMPXS rmpx_s 0 DC 0
XRMQ rmq_d rmq_g rmq_s rmq_s sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
VRMQD rmq_d 0 DC 0
VRMQG rmq_g 0 DC 0
VRMQS rmq_s 0 DC 0

* the zero state: mirror gates and outputs at 0 V (the supply is 0 V at t = 0)
.ic v(xbias.pb)=0 v(xbias.nb)=0 v(ib1)=0 v(ib2)=0 v(ib3)=0

.save i(vm1) i(vm2) i(vm3) v(avdd) v(run) v(ib1) v(xbias.nb) v(xbias.pb) v(xbias.x) v(xbias.xa)
.save i(vrmsd) i(vrmpxd) i(vrmqd)

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let x = i(vm1)*1e6
set bias_ua = "$&x"
let x = i(vm2)*1e6
set ib2_dc_ua = "$&x"
let x = i(vm3)*1e6
set ib3_dc_ua = "$&x"
let x = v(ib1)
set vib1_v = "$&x"
tran 20n 40u 0 50n uic
linearize v(avdd) v(run) v(xbias.x) v(xbias.xa) v(xbias.nb) v(xbias.pb) i(vm1) i(vm2)
let r1 = i(vm1)*1e6/$bias_ua
let r2 = i(vm2)*1e6/$ib2_dc_ua
* grid times at which an output is more than 10 % off its DC value
let off1 = abs(r1 - 1) gt 0.1
let off2 = abs(r2 - 1) gt 0.1
let tl1 = vecmax(off1*time)
let tl2 = vecmax(off2*time)
let tl = tl1
if tl2 gt tl1
  let tl = tl2
end
* the first grid time after the last one off: from t = 0, and from the ramp's end
let x = (tl + 20n)*1e6
set t_band_us = "$&x"
let x = (tl + 20n - 10u)*1e6
if x lt 0
  let x = 0
end
set t_start_us = "$&x"
let n = length(time) - 1
let x = (r1[n] - 1)*100
set bias_dc_err_pct = "$&x"
* end-of-run terminal voltages of MS (PB, X, NB), MPXA (XA, RUN, AVDD) and MQ (RUN, PB, AVDD)
let vend = v(avdd)[n]
set v_avdd = "$&vend"
let vend = v(run)[n]
set v_run = "$&vend"
let vend = v(xbias.x)[n]
set v_x = "$&vend"
let vend = v(xbias.xa)[n]
set v_xa = "$&vend"
let vend = v(xbias.nb)[n]
set v_nb = "$&vend"
let vend = v(xbias.pb)[n]
set v_pb = "$&vend"
alter vrmsd dc = $v_pb
alter vrmsg dc = $v_x
alter vrmss dc = $v_nb
alter vrmpxd dc = $v_xa
alter vrmpxg dc = $v_run
alter vrmpxs dc = $v_avdd
alter vrmqd dc = $v_run
alter vrmqg dc = $v_pb
alter vrmqs dc = $v_avdd
op
let x = (abs(i(vrmsd)) + abs(i(vrmpxd)) + abs(i(vrmqd)))*1e6
set i_startup_ua = "$&x"
let x = $i_startup_ua/$bias_ua*100
set startup_pct = "$&x"
echo "x_v = $v_x"
echo "run_v = $v_run"
echo "bias_ua = $bias_ua"
echo "ib2_dc_ua = $ib2_dc_ua"
echo "ib3_dc_ua = $ib3_dc_ua"
echo "vib1_v = $vib1_v"
echo "t_band_us = $t_band_us"
echo "t_start_us = $t_start_us"
echo "i_startup_ua = $i_startup_ua"
echo "startup_pct = $startup_pct"
echo "bias_dc_err_pct = $bias_dc_err_pct"
.endc
.end
