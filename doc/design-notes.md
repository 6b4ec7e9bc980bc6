# flagic design notes

Each design failure met while building flagic, with its cause and its fix, and the figures the
sizes were taken from. Figures name the run that made them; all are from the schematic (no block
is drawn yet) unless they say otherwise.

## Level shifter and mode selectors (first cut)

- mode bench, first run: `mode_errors = 8`. Cause: ngspice's `vector(4)` is 0, 1, 2, 3, not zeros,
  so the bench's expected table was wrong. Fix: `vector(n)*0`.
- mode bench: Ron at the low and mid levels almost equal. Cause: after the first operating point
  `$&vcm` in `.control` read the node v(vcm), not the parameter. Fix: the parameter is `vcm0`.
- mode bench: "no such variable". Cause: `$mlab_` reads as one longer name and `$e[k]` indexes a
  list. Fix: `{$e}` inside names, index by number.
- ls bench: YB's duty cycle read -99.7 %. Cause: the bench paired the wrong edges (YB starts
  high). Fix: YB's rise is paired with A's fall.
- Y and YB of flagic_ls are not simultaneous complements (0.5 ns apart): the clock generator
  builds its phases from Y alone.

## Op-amp and bias (first cut)

Block figures (benches opamp and startup, schematic, `signoff sim ... --corner tt`): A0 80.7 dB,
GBW 8.7 MHz, unity-feedback phase margin 98.7 deg at 2 pF and 78.3 deg at 10 pF, PSRR from AVDD
86 dB at 20 kHz, 78.8 uA an op-amp, bias 18.9 uA, reference current 4.91 uA; input capacitance
about 0.25 pF (INN, open loop). At fast: 105 uA an op-amp and 25.1 uA for the bias (the bias
current rises with temperature, 3.7 uA at -40 C to 6.5 uA at 85 C); the supply row is at tt alone.

- Start-up latch powered up in its running state, and the core started by itself 13 us after the
  ramp: the case of design review R8, where the bench would have passed with a dead start-up.
  Cause: RI was coupled to AVDD through MPX's gate capacitance and pulled up by MQ while PB lagged
  AVDD; the nA that M3/M4 passed to charge PB's parasitics seeded the core (loop gain K = 4 at low
  current). Fix: CPB and CNB (0.49 pF each) hold the mirror gates at their rails during the ramp,
  and CX (55 fF) and CRI (97 fF) make the latch power up in its start state. With the start-up
  removed (a scratch copy) the startup bench fails at every corner: the bias stays off.
- Reference current 5.48 uA put an op-amp at 87.9 uA, near its 90 uA budget. Cause: the output
  sinks sit at VDS about 2.4 V against M1's 0.71 V (channel-length modulation, +10 %). Fix: RB
  from 62 to 67 squares: 4.91 uA and 78.8 uA.
- opamp bench: GBW read 96 MHz and the margin 21 deg. Cause: one VCM node shared by the bench's
  copies coupled AC between them through the input pairs. Fix: each copy's INP has its own 1 kOhm
  to the VCM source.
- In ngspice's control language `<` and `>` are file redirections: an `if a > b` wrote a file and
  tested nothing. Fix: `gt` and `lt` (the pm bench had the same slip, mended before it ran).
- Known limit: the start-up acts from the power-up state only. A bias core stopped while AVDD
  stays up is not restarted; an always-on restart element tried (four 0.3u/10u PMOS in series)
  drew 0.76 uA, 15 % of the bias, against the start-up branch budget of 1 %.

## FBR, capacitor arrays and clock generator (first cut)

Block figures (benches fbr and clkgen, schematic): the FBR's effective conductance over the ideal
4 fclk (F + 1) C_Ru, with C_Ru two typical units (99.29 fF), is 1.0125 at tt for every code F = 0
to 7 within +/- 0.01 % (design review R4: equal steps), the half FBR the same; 1.109 at slow,
1.111 at slow_hot, 0.915 at fast, which follow the corner's unit capacitance (cap_wcs, cap_bcs):
against its own corner's unit the excess is +1.25 % (tt), +1.03 % (slow), +1.13 % (slow_hot),
+1.49 % (fast). Each full FBR adds 10.9 fF of switch terminals to A and B with its groups open,
45.6 fF (A) and 39.2 fF (B) with a phase held at F = 7. Switches settle to 0.1 % in 9.4 ns (tt)
to 17.2 ns (slow_hot). Clock generator with five FBRs and 100 fF a line: non-overlap 17.6 ns
(tt), 16.2 ns (fast), 18.3 ns (slow), 28.9 ns (slow_hot); edges <= 1.6 ns; P to PB skew
<= 0.15 ns; 9.9 uA at tt.

- Non-overlap too short (10.5 ns at fast). Cause: delay stages of L 2/1 um. Fix: L 3/1.5 um,
  16.1 ns at fast.
- The FBR bench's DC point failed now and then at F < 7 ("Transient op failed"). Cause: an off
  bit group's plates are reached only through off switches. Fix: the transients start from
  initial conditions (uic, .ic on the plates at VCM); AC runs use nodesets and rshunt = 1e12.
- The current integral read 2.2 % low. Cause: `meas integ` of a spiky current. Fix: a bench-only
  charge meter (a current source into 1 pF), which agrees within 2e-5 with a 1 ns, reltol 1e-6
  check run.
- Plate conductance +1.44 % over the ideal. Cause: single-finger switch geometry (each plate
  carried the diffusion of two separate switches). Fix: the two switches that meet at a plate
  share its diffusion: +1.25 %.

## Sizing C (design review R5)

The first cut had C = 509u (254.6 C_Ru, the ideal formula) and Cx0 = 96u. The whole filter at tt
(`typical`, schematic, gear, reltol 1e-4, 200 us record) gave f0 = 20465 Hz and Q = 3.964 at
Q code 16: 2.3 % high, of which the FBR's measured conductance gives 1.25 % (`fbr` bench) and
the node capacitances at n3, n4, n5 and the op-amps the remaining 1.06 %. C is resized by
both factors, 509u x 1.0125 x 1.0106 = 520.8u, so C = 521u (the quantisation is 0.04 %), and
Cx0 = 98u so that Cx(16) = 130u = C/4 within a unit.

## Simulating the whole filter

- The whole filter's transient stopped with "timestep too small ... trouble with node avdd" at
  switch edges (19 and 38 ns after a clock edge, where the clock generator's phase lines fall
  and rise) in most runs with loose tolerances: trapezoidal or gear integration at reltol 1e-3
  or 3e-4, with or without trtol = 20, gmin = 1e-10, rshunt, cshunt, KLU, a 100 nF bypass on
  AVDD, an ideal AVDD. The node named is only the first in the matrix: with AVDD ideal the same
  stop named VCM. Bisection showed no single block: with ideal op-amps the run went through,
  but not with ideal bias, symmetric junctions or m in place of ng; passing and failing moved
  with any change of the trajectory. Each SG13G2 MOS carries seven internal PSP nodes (gate,
  source, drain, the bulk network, noise): 3,300 of the run's nodes. Cause not found.
  Fix in use: gear at reltol 1e-4 (the setting tools.md names), which ran 200 us at tt and 40 us
  at fast without a stop; it costs 7 to 8 s of CPU a simulated us (about 480 timepoints a us),
  so the records are kept short: 85 us for a ringing record (80 us after the step, within
  0.03 % in f0 and Q of a 100 us window), 60 us for each mode, 25 us for idd. At reltol 1e-3
  (trapezoidal) the same 100 us gave f0 0.19 % above the reltol 1e-4 run.
- The pm bench's DC point put V1 112 mV below VCM, past design review R2's 50 mV, and every .op
  fell back to a transient op (30 s each, five a case). Cause: the bench resistors of the plan,
  1 GOhm a unit (62.5 MOhm across FBR1 at F = 7), against the switches' leakage of about 1.6 nA
  into n4. Fix: 10 MOhm a unit (0.6 MOhm at F = 7, still 15 times the held FBR's impedance at the
  loops' crossover): V1 - VCM = -0.36 mV, and the .op converges directly (8 s).
- The first psrr plan (300 us records, the last period compared) and thd (300 us) were too long
  for CI at 8 s a us. The filter rings at f0 = 20 kHz, the frequency of both tests, so the steady
  state takes five time constants to reach. Fix: fit the once-a-clock samples with the forced
  20 kHz response plus a damped pole pair and a constant. Trying to take the VIN gain from a
  step in the same record failed: the step's ringing is 40 dB above the ripple, and a 0.1 % error
  in the fitted poles moved the ripple's amplitude by 4 dB; so the VIN step (its ringing gives
  the poles and the band-pass gain at f0) and the AVDD sine are two records.

## Supply rejection, first attempt (row psr, missed)

- `psrr` at tt (schematic, run w_psrr, `signoff sim ... psrr --corner tt`): gain_vin_db = 6.08,
  gain_avdd_db = -22.9, psr_db = 29.0 against the row's 40 dB. The op-amps are not the path:
  their block PSRR is 86 dB at 20 kHz, and with the bias made ideal the AVDD response was the
  same. Moving the level shifters and the clock generator to a clean supply, while the switches'
  n-wells and the op-amps stay on the rippled AVDD, made it about 15 dB worse (60 us scratch
  runs, not a bench): so the path is the FBR transmission gates. An NMOS switch's channel
  charge follows its gate high level (AVDD), a PMOS switch's follows its n-well (AVDD) through
  the body effect, with the opposite sign and about a quarter of the weight; with equal NMOS and
  PMOS (0.3/0.45 um, chosen so that the overlap charges cancel) the two only partly cancel, and
  what is left is a charge at n3, n4, n5 every half clock in step with the ripple. Not yet fixed;
  candidates for the next attempt: PMOS switch area sized so that the two supply terms cancel
  (against the overlap balance), the switch n-wells on a filtered well bias, or the phase
  lines' high level from a filtered rail. Recorded as attempt 1 in signoff/pending.

## Findings of the first whole run (schematic, .ci/run)

- The half-clock pattern at VOUT (second review, case 1) is 0.10 mV in band-pass and 0.07 mV in
  notch at tt, but 0.96 mV in low-pass and 1.05 mV in high-pass, over the project's 0.5 mV rows;
  the five mismatch samples put band-pass at 0.14 to 0.66 mV. Cause, as the case predicts: the phases' injected
  charge differs and only n3's stray capacitance damps the pattern; low-pass and high-pass put
  VIN on FBR3 (and FBR4), whose far-end charge differs between phases. Not fixed yet: the next
  attempt is a fixed capacitor from n3 to VCM, its Q effect in Cx0.
- At slow_hot every band-pass step record (trim's verify, psrr's VIN record, modes' band-pass)
  stops at the same instant, 25.5585 us, with 'timestep too small': deterministic, so a place to
  start looking for the cause (see "Simulating the whole filter").
- pm: one loop at fast had no crossover in 100 kHz to 100 MHz (mode 2, F 0, Q 31, clock high),
  counted as 0 deg; the cases whose .op fell back to a transient op have DC points up to 244 mV
  off VCM. Both come from the held-clock .op, which fails its gmin and source stepping in a few
  cases: the next attempt is nodesets on every node of a converged case.
- thd: -34.2 dBc at 500 mVpp (a 1.0 Vpp output) against the stretch row's -50 dBc; not studied
  yet.
- pm at fast ran past its 40-minute limit in this run (each .op that falls back costs 30 s):
  minutes raised to 90.
- The first whole run of .ci/run ended SIGNOFF FAIL: benches/post.py's early window for the
  fclk/2 pattern (1.5 to 4.8 us, before the step at 5 us) held three once-a-clock samples, fewer
  than its five-tap kernel, so the posts of typical and modes exited 1 and voided typical_f0,
  f0_mismatch and the alternation rows. Cause: the step moved from 10 us to 5 us to shorten the
  records. Fix: the fclk/2 pattern is taken in the late window only; the posts were rerun on that
  run's raw files (figures in README and doc/design_review.rst).
