## Task: flagic_opamp and flagic_bias, first cut, with their benches

Files you own: cells/flagic_opamp.spice, cells/flagic_bias.spice, benches/opamp.sp,
benches/startup.sp.

Read the architecture's block table (rows flagic_opamp, flagic_bias), its budgets ("Supply
rejection", "Headroom"), and design-review findings R2, R3, R7, R8.

flagic_opamp (ports INP INN OUT IB AVDD AVSS): two-stage Miller, PMOS input pair (own n-well at
its source if headroom needs it), NMOS second stage, Cc (cap_cmim) with a nulling resistor (rppd,
or an MOS in triode if you say why). IB: the op-amp holds IB with a diode-connected PMOS to AVDD;
the bias sinks the op-amp's reference current from it. Budget: <= 90 uA from AVDD (including the
reference branch); GBW >= 5 MHz into its GIC load; A0 >= 70 dB; PSRR from AVDD >= 60 dB at 20 kHz
(the row psr depends on it: each op-amp's AVDD error reaches VOUT with a gain of 13 to 16);
input CM VCM +/- 0.3 V and output VCM +/- 0.6 V at every corner (VCM = AVDD/2; slow corner is
3.0 V, -40 C, ss). Loads in the filter: A1 drives VOUT (5 pF ADC load) and CA = 25.5 pF to its own
inverting input n4 (near unity feedback) plus FBR2 (up to 0.8 pF switched); A2 drives CB = 25.5 pF
to n5 (the + input of A1), whose other side sees Cx = 6.4 to 9.5 pF to a low impedance: about
8 pF in series worst case, plus FBR1. Loop phase margin in the GIC >= 55 deg at every corner with
the smallest and largest arrays (row phase_margin; the lead's pm bench measures it in the whole
filter with Tian's probe), so design for about 65 deg in unity feedback with CL from 2 pF to 10 pF.
Settling to 0.1 % within about 400 ns after a half-clock step (the FBRs dump charge each 500 ns).

flagic_bias (ports IB1 IB2 AVDD AVSS): beta multiplier with the kit's rppd, start-up that is off
once running (start-up branch < 1 % of the bias after start), two current outputs sinking each
op-amp's reference current. <= 25 uA from AVDD including the two outputs. Starts from the zero
state within 20 us of the end of a 10 us AVDD ramp at every corner.

benches/opamp.sp (block bench, recorded): the op-amp with a bias (the real flagic_bias), VCM from
{vdd/2}; print open-loop A0 (dB), GBW (Hz) and the unity-feedback phase margin with CL 2 pF and
10 pF (a loop-breaking method valid for a feedback amplifier: Tian's or Middlebrook's probe, or a
large L/C break, say which), PSRR from AVDD at 20 kHz (dB) in unity feedback, supply current (uA),
and the output swing at which A0 drops 6 dB, as `name = number`.

benches/startup.sp (the row bench of bias_startup): the bias and both op-amps as its loads, AVDD
ramped 0 -> {vdd} in 10 us from t = 0 (a PWL source with a series resistance of a few ohms), VCM
ramped with AVDD through its source impedance (say 1 kOhm from {vdd/2} scaled by the ramp), all
mirror gates started at their supply by .ic, `uic`. In .control, first an `op` at full supply
gives the DC bias current, then the transient. Print: t_start_us (time after the ramp's end until
the bias current is within 10 % of its DC value, and stays there), i_startup_ua (start-up branch
current at the end of the run), bias_dc_err_pct (final bias against the DC value, %), and
bias_ua. Watch design review R8: a ramp's displacement current or gmin can start a beta multiplier
in ngspice without the start-up; check by removing the start-up in a scratch copy (under /tmp,
not in the repo) that the bench then fails, and say so in your report. Aim for a record of 40 us.

Run opamp and startup at tt, and startup also at slow and fast. Report the figures.
