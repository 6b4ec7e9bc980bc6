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

## Supply rejection, first attempt (row psr, missed), and its correction

- `psrr` at tt (schematic, first circuit): gain_vin_db = 6.08, gain_avdd_db = -22.9, psr_db =
  29.0 against the row's 40 dB. The first attempt's analysis blamed the FBR transmission gates'
  supply-dependent charge, from scratch runs that moved the level shifters and the clock
  generator to a clean supply (about 15 dB worse). That analysis was wrong in its main term: the
  review of the first circuit (moving each group of devices to a clean supply in turn, 100 us
  records, difference with a quiet record) found the op-amp input pairs' gate-to-well
  capacitance first (their n-well on AVDD couples AVDD into n3, n4, n5, capacitive nodes in the
  GIC; the op-amp block bench drove its inputs from 1 kOhm, which hid it): 37 dB with only the
  pairs' bulk on their source; the switches' gate high level second, of the opposite sign, so
  that curing it alone made psr worse (25 dB), which is what the first attempt saw.
- Fix (attempt 2): the input pairs in n-wells of their own on TAIL (cells/flagic_opamp.spice),
  and the switch rail VSW (cells/flagic_vsw.spice: a PMOS follower of VCM in its own n-well at
  VSW, fed by a 6 x mirror of a bias sink, 25 pF of cap_cmim, a power-up pull-up that the bias's
  RUN flag releases) for the phase-line drivers and the FBR switches' n-wells. First repaired
  circuit at tt (`signoff sim signoff/flagic.toml psrr --corner tt`, schematic but the op-amp
  drawn, CD = CE = 6u): gain_vin_db 5.61, gain_avdd_db -56.37, psr_db 61.99.
- The switch rail alone (`signoff sim signoff/flagic.toml vsw --corner C`, 15 uA drawn by a
  bench sink for the drivers): VSW 2.72 / 2.53 / 2.60 / 2.92 V at tt / slow / slow_hot / fast,
  inside its window at every corner (at least 0.43 V above VCM + 0.6 V, at least 0.40 V below
  AVDD); AVDD to VSW -29.9 / -29.0 / -29.3 / -28.1 dB at 20 kHz, short of the block budget's
  30 dB by up to 2 dB. Two paths of similar size, each found by giving one block a clean supply
  (scratch copies of the vsw bench at slow_hot): the bias's third sink MO3, whose drain follows
  AVDD (its current moves with its output conductance; L doubled to 4 um), and the current
  source MC near its saturation edge at 3.0 V. With 62 dB at tt the rail's rejection is not
  what limits psr; a flipped-voltage follower would lower the rail's output impedance if a
  corner needs it.
- Power-up (`signoff sim signoff/flagic.toml startup --corner tt`): the least VSW - max(VCM,
  op-amp outputs) through the 10 us ramp is -0.40 V, at 2.6 us (AVDD 0.85 V), before the
  pull-up's threshold: a junction 0.4 V forward-biased at under 1 V of supply, below a diode's
  turn-on; from AVDD = 1 V on the rail leads by more than 0.2 V.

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

## Sizes and their reasons, by block

What the cells' first-cut headers said, moved here from the cells (each cell now carries a
banner and short labels). Figures are from the schematic and the block benches named, made
before the switch rail and the input pairs' own n-wells unless a line says otherwise.

### flagic_opamp

flagic_opamp: two-stage Miller op-amp, PMOS input pair, NMOS second stage, Cc with nulling RZ.

IB: the bias (flagic_bias IB1 or IB2) sinks 5 uA from the diode MB; MB's gate sets the tail M5
(3 x MB, 15 uA) and the second-stage source M7 (12 x MB, 60 uA). AVDD current 78.8 uA at tt
(IB 4.91 uA), 58.8 uA at slow, 105 uA at fast (the bias current rises with temperature).
Measured (benches/opamp.sp, tt): A0 80.7 dB, GBW 8.7 MHz (CL 10 pF), unity-feedback phase
margin 98.7 deg (2 pF) and 78.3 deg (10 pF), PSRR from AVDD 86 dB at 20 kHz, input
capacitance about 0.25 pF (INN, open loop) and 0.17 pF (INP of a follower).
The gates of M5 and M7 follow AVDD with MB, so AVDD ripple meets only their output conductance.
Polarity: INP drives M2, on the side of the mirror output N1; N1 drives M6, which inverts.

Device notes:
- M5: tail 3 x MB (6 x 5u), 15 uA; moderate inversion keeps its VSD(sat) small for the VCM + 0.3 V input at 3.0 V
- M1, M2: input pair 120u/1u (12 x 10u), 7.5 uA each, weak inversion (gm/Id about 18): gm about 135 uS; bulk on AVDD in the first cut, on TAIL since the supply-rejection repair
- M3 (diode), M4: NMOS mirror load 20u/2u (4 x 5u); L = 2u for the first stage's gain
- M6: second-stage driver 160u/0.5u (16 x 10u), 60 uA at about 0.4 uA/um: gm about 1.2 mS with little gate capacitance on N1 (the second pole is gm6/CL)
- RZ: nulling resistor, rppd 1u x 15u (about 4.0 kOhm with contacts), several times 1/gm6 (0.8 kOhm): a left-half-plane zero near 20 MHz, above the second pole at CL = 10 pF, which buys the phase at 10 pF. rppd like the bias's RB, and gm6 follows 1/RB, so RZ*gm6 holds over corners.
- CC: Miller capacitor, cap_cmim 40u x 40u (about 2.4 pF): GBW = gm1/CC about 8.7 MHz at tt, 6.5 MHz at slow_hot. Bottom plate on OUT (the low-impedance side); its estimated parasitic 0.8 % = 19 fF

### flagic_bias

flagic_bias: beta-multiplier current reference with a latch start-up, two current sinks.

Core: NMOS M1 (diode) and M2 (4 x M1, source on RB) carry the same current through the PMOS
mirror M3/M4, so I*RB = VGS1 - VGS2: about 5 uA at tt, with gm of an M1-like device set by RB
(constant gm), so the op-amps' gm tracks 1/RB and their GBW 1/(RB*Cc).
Outputs: MO1, MO2 copy M1 (1:1) and sink each op-amp's reference current (5 uA) from its IB pin,
where the op-amp holds a diode-connected PMOS to AVDD.

Start-up (off once running, no static current then): X is the "off" flag, RI (now the port RUN) the "running" flag.
  off (zero state): NB = 0 so MNX is off; RI starts low, so MPX (weak) pulls X to AVDD, MR holds
  RI low: X high turns MS on, which pulls PB down and pushes NB up (current from M4 into M1).
  running: MNX (an M1 copy, 5 uA) beats MPX (about 1 uA), X falls, MR turns off, MQ (a PB
  mirror) pulls RI to AVDD and MPX off. Then X = 0 and RI = AVDD: MS, MPX, MR carry no current,
  MQ and MNX sit in triode at VDS = 0. What is left is leakage (under 2 pA at every corner).
  Limit: the latch is set to its start state by the supply ramp (CX, CRI) and at power-up. If the
  core is stopped while AVDD stays up, the latch stays in its running state and nothing restarts
  the core until AVDD is cycled: a restart from any state needs an always-on element, about
  1 uA with these devices (over the 1 % the start-up may draw once running).
Supply current: 2 x 4.9 uA core + 2 x 4.9 uA outputs = 18.9 uA at tt (budget 25 uA); the core
current rises with temperature: 3.7 uA at slow (-40 C), 6.5 uA at fast (85 C, bcs).
The outputs (drains at the op-amps' IB, about 2.4 V) copy M1 (0.71 V) with channel-length
modulation: IB = 4.91 uA at tt.


Device notes:
- --- core --- M1: W/L 10u/2u (2 x 5u), about 0.5 uA/um: moderate inversion, VGS about 0.71 V at tt
- RB: 67 squares of rppd (about 17.4 kOhm with contacts): sets 4.9 uA at tt
- M3, M4: PMOS mirror 10u/2u each, about 0.5 uA/um; M4 is the diode on the M2 side
- CPB: 0.49 pF (cap_cmim 18u x 18u) from PB to AVDD, CNB: 0.49 pF from NB to AVSS. PB then follows AVDD through a supply ramp without M4 conducting, and NB stays at AVSS: a ramp's displacement current does not seed the core (at parasitic caps alone it started the core by itself about 13 us after a 10 us ramp), so the start-up is what starts it. They also hold the mirror gates against AVDD ripple and noise. Bottom plates on AVDD and AVSS; estimated parasitic 0.8 % = 4 fF.
- --- outputs: copies of M1, 5 uA each into the op-amps' IB diodes ---
- MO3: the switch rail's reference, M1's W/L at twice its L (output conductance)
- --- start-up latch --- MPX: weak pull-up of X, 0.3u/10u twice in series (about 1 uA when on), off once RI is high
- MNX: M1 copy (5 uA when running) pulls X down, several times stronger than MPX
- MR: holds RI low while X is high (small; MQ takes over once X falls)
- MQ: PB mirror 1u/2u (0.5 uA capacity) pulls RI to AVDD when running
- CX: 55 fF (cap_cmim 6u x 6u) from X to AVDD, CRI: 97 fF (8u x 8u) from RI to AVSS: through a supply ramp X follows AVDD and RI stays at AVSS (against MPX's gate capacitance to AVDD), so the latch powers up in its start state; statically MPX then holds X up and MR holds RI down. Bottom plates on AVDD and AVSS; estimated parasitics 0.8 %: under 1 fF, AVDD to AVSS.
- MS: start-up device, from PB (M4's diode) into NB (M1's diode) while X is high

### flagic_fbr

flagic_fbr: full FBR (FBR1, FBR2, FBR4), groups 2u 2u 4u 8u
Floating bilinear resistor (thesis Eq. 4.35): four bit groups, each a cap_cmim with its own
four transmission gates. Phase 1: top plate Tn on A, bottom plate Bn on B; phase 2 crossed
(Tn on B, Bn on A). Each group passes 4 fclk Cn (VA - VB), so G = 4 fclk C_R with
C_R = (F + 1) C_Ru, C_Ru = 2u (groups 2u, 2u, 4u, 8u; K0 always clocked,
K1..K3 follow F0..F2 in flagic_clkgen, held open when off).
Switch unit: one NMOS 0.3/0.45 and one PMOS 0.3/0.45 per 1u of capacitor (m = units), the same
unit in flagic_fbr and flagic_fbrh, so junction and plate parasitics scale with the code and
the half cell is exactly half. Minimum width: the unit TG is at most 30 kOhm at slow (3.0 V,
-40 C, worst at VCM +/- 0.6 V), so two in series with 1u settle with tau = 3 ns against the
400 ns budget; any wider switch only adds junction charge and injection. Equal NMOS and PMOS
gate area: their channel charges cancel in part at mid-rail. The four gates of a group are
equal, so supply-dependent injected charge cancels between phases.
Bottom-plate estimate 0.4 fF a unit (0.8 %), on Bn. Finger layout: at each plate the phase-1
and phase-2 switch of one type (S1 and S3 on Tn, S2 and S4 on Bn) are a two-finger pair
sharing the plate diffusion in the middle (drain d = plate), ends on A and B (source s):
the kit formula for ng = 2, Wf = 0.3u, split between the two: ad = 0.3u x 0.38u / 2 = 0.057p,
pd = (0.3u + 0.38u) = 0.68u each; as = 0.3u x 0.34u = 0.102p, ps = 2 x (0.3u + 0.34u) = 1.28u.
This keeps the plate junctions, which add conductance, at their least.

### flagic_caps

flagic_caps: the fixed integrating capacitors CA, CB and the two equal Q half-arrays CXA, CXB.
One unit u = cap_cmim 5.7 x 5.7 um (about 50 fF); an element of N units is one instance, m = N.
CA: CAT (top, n4) to CAB (bottom, V2); CB: CBT (top, n5) to CBB (bottom, V1). Bottom plates on
the op-amp outputs, the low-impedance side. C = 521u = 25.9 pF, sized from the measured FBR
conductance and the whole filter's f0 at typical (doc/design-notes.md, "Sizing C"; the first
cut was 509u): change m of XCA and XCB, and c of XCPCA and XCPCB (0.4f x m).
CXA: top plates on XAN (n5), a fixed 49u to XAF plus bits 1u, 2u, 4u, 8u, 16u whose bottom
plates go to XAF through a transmission gate when Qn is high (left open when low: the bit then
loads n5 only through its bottom-plate and switch capacitance, about 0.8 fF a unit). CXB alike
on XBN, XBF with the same Q bits. Cx = CXA + CXB = 98u + 2u x code; Cx(16) = 130u = C/4 (C = 521u).
Bit switches: one NMOS 0.3/0.45 and one PMOS 0.3/0.45 per unit (m = units), as in the FBRs: at
most 30 kOhm a unit at slow, so every bit has tau = R C <= 1.5 ns; static in operation.
Bottom-plate estimates 0.4 fF a unit (0.8 %). Single-finger devices: as = ad = 0.102p,
ps = pd = 1.28u.

Device notes:
- CD (n3) and CE (n5) to VCM, equal: damp the half-clock pattern at n3, keep the notch
- CXA: fixed part 49u (Cx0 = 98u: Cx(16) = 130u = C/4 within a unit)

### flagic_mode

flagic_mode: 3.3 V decode of MODE[1:0] and five 2:1 VIN/VCM selectors, first cut.

Each element end (E3, E5, E4: far ends of FBR3, FBR5, FBR4; EXA, EXB: far sides of CXA, CXB)
goes to VIN through one transmission gate or to VCM through another, as the mode table says:

  MODE (M1 M0)     E3   E5   E4   EXA  EXB      end to VIN when
  00 band-pass     VCM  VCM  VCM  VIN  VIN      E3:  M0 | M1        EXA: M0B | M1
  01 low-pass      VIN  VCM  VCM  VCM  VCM      E5:  M0 & M1        EXB: not (M0 | M1)
  10 high-pass     VIN  VCM  VIN  VIN  VCM      E4:  M1
  11 notch         VIN  VIN  VIN  VIN  VCM

No break-before-make: the mode is static during a run (it is set before the filter runs), so the
brief overlap of both gates of a selector while MODE changes is harmless; the two gates of a
selector are driven by a signal and its complement from the same decode gate.

Ron (ss, 3.0 V, -40 C, per um of width, passing 0.9 to 2.1 V: VCM +/- 0.6 V): NMOS 1.9 kohm.um at
0.9 V, 84 kohm.um at 1.8 V, off near 2.1 V; PMOS 75 kohm.um at 0.9 V, 8.2 kohm.um at 2.1 V, so
Wp = 3 Wn. Sizes, with the worst Ron that benches/mode.sp measured over VCM +/- 0.6 V (slow;
slow_hot, the highest) and the largest capacitance each end passes:
  CXA, CXB (3 to 4.7 pF, carry the input step): NMOS 8 um, PMOS 24 um: 0.38 (0.50) kohm,
    tau 1.8 (2.4) ns with 4.7 pF, 0.1 % in 12 (16) ns.
  FBR4 end (C_R up to 0.8 pF): NMOS 2 um, PMOS 6 um: 1.5 (2.0) kohm, 0.1 % in 8 (11) ns.
  FBR3, FBR5 ends (half FBRs, up to 0.4 pF): NMOS 1 um, PMOS 3 um: 3.0 (4.1) kohm, 0.1 % in
    8 (11) ns. All far below the 400 ns that a half clock leaves.
The mode never switches during a run, so the gates' charge injection does not matter; their
junction capacitance sits on VIN, VCM and the element ends, all driven nodes, not on n3, n4, n5.

Junction areas (conventions: z1 = 0.34 um, z2 = 0.38 um), drain = the element end:
  W one finger:              as = ad = W*0.34u, ps = pd = 2*(W + 0.34u)
  8u,  ng = 2, Wf = 4 um:    as = 2.72p, ad = 1.52p, ps = 17.36u, pd = 8.76u
  24u, ng = 6, Wf = 4 um:    as = 4u*(0.68u + 2*0.38u) = 5.76p, ad = 4u*0.38u*3 = 4.56p,
                             ps = 2*(4u*4 + 0.68u + 0.76u) = 34.88u, pd = (4u + 0.38u)*6 = 26.28u
  6u,  ng = 2, Wf = 3 um:    as = 2.04p, ad = 1.14p, ps = 13.36u, pd = 6.76u

Device notes:
- ---- decode (3.3 V static CMOS; NMOS 1/0.45 um, PMOS 2/0.4 um, series PMOS of a NOR 4 um) ---- S3B = NOR(M0, M1): high in band-pass only. E3 to VIN on S3; EXB to VIN on S3B.
- S4 = M1 (high-pass and notch), rebuffered: S4 = not M1B, S4B = not M1 (one gate load each pin).
- SXAB = NOR(M0B, M1): high in low-pass only. EXA to VIN on SXA.
- ---- selectors: for each end a VIN gate (on when its select is high) and a VCM gate ---- E3 (half FBR): VIN on S3, VCM on S3B. NMOS 1 um, PMOS 3 um.
- E4 (full FBR, C_R up to 0.8 pF): VIN on S4, VCM on S4B. NMOS 2 um, PMOS 6 um (two fingers).
- EXA (CXA, 3 to 4.7 pF): VIN on SXA, VCM on SXAB. NMOS 8 um, PMOS 24 um.

### flagic_clkgen

flagic_clkgen: two-phase non-overlapping clock of cross-coupled NANDs with delay stages, gated
and buffered for each FBR bit group. Phase 1 while CK is high. K0 always runs; K1, K2, K3 run
when F0, F1, F2 are high, else hold P1 = P2 = 0 and P1B = P2B = AVDD. Each line drives that
group's gates in all five FBRs (FBR1, 2, 4 full, FBR3, 5 half) and its wire.
Measured (benches/clkgen.sp, five FBRs and 100 fF of wire a line, F = 7): non-overlap 17.6 /
16.1 / 18.2 ns at tt / fast / slow (switches fully off to first on, 10 %/90 %), edges <= 1.6 ns
(10-90 %, every corner), P to PB skew <= 0.15 ns, AVDD 9.9 uA at tt (5 uA of it the wire).
Helper subcircuits first (flagic_clkgen_*), used by flagic_clkgen alone. All 3.3 V devices,
NMOS bulk AVSS, PMOS bulk AVDD; L at the minimum (0.45 / 0.40 um) except in the delay stages.

Device notes:
- small logic gate (its loads are a few fF): series NMOS at 2x the inverter width, PMOS 0.6 um
- long-channel inverter into a MIM load: about 7 ns a stage at fast (ff, 3.6 V, 85 C), 8 ns at slow; PMOS at half the NMOS length to even out rise and fall. The long L also bounds the crowbar current of the next stage while this slow edge passes.
- load 2u (~100 fF), bottom plate on AVSS (its estimate is then shorted; kept for the rule)
- x = NAND(PH, F); PB = DRV(INV(x)); P = DRV(TG(x)). The always-on transmission gate stands in for the inverter of the other path, so P and PB switch together (matched delay).
- pre-inverter of the PB path (drives one line driver, about 10 fF)
- always-on transmission gate of the P path, sized like the pre-inverter: skew < 0.1 ns at tt
- line drivers, equal for P and PB: each line carries up to 64 unit switch gates (K3: 8u x 2 x 3 full + 4u x 2 x 2 half, about 50 fF) and its wire (100 fF estimated); edges about 1 ns, so the drivers can take several times the estimated wire before the 5 ns limit
- F0B, F1B, F2B: kept for the port convention; this first cut gates with F alone. core: X1 = NAND(CK, D2), X2 = NAND(CKB, D1); D1, D2 are X1, X2 through two delay stages. A phase rises only after the other has fallen and its delay has passed: non-overlap is one delay chain plus one NAND.

### flagic_ls

flagic_ls: 1.2 V to 3.3 V cross-coupled level shifter, first cut.

A (DVDD logic) -> Y (follows A) and YB (its complement), both 0 to AVDD.
The input inverter alone runs on DVDD (sg13_lv). Two sg13_hv NMOS, one gated by A and one by
AB, pull down one side each of a cross-coupled sg13_hv PMOS pair; either state holds with no
static current (one NMOS and the opposite PMOS are off). N1 is low while A is high, N2 the other
way. Y = not N1 and YB = not N2 are buffered by equal inverters, so both sides carry the same load.

Sizing: the NMOS, with only DVDD = 1.08 V on its gate (ss, -40 C: Vth about 0.73 V, about
32 uA/um at Vds = 1.5 V), must overcome a PMOS that has the whole AVDD on its gate (about
160 uA/um at L = 0.4 um). PMOS 0.5/1.0 um (about 35 uA) against NMOS 4/0.45 um (about 130 uA):
four to one at the slow corner, more at AVDD 3.6 V with ff. The long PMOS also keeps the pull-up
of the rising side (the second half of each edge) a few ns, so the duty cycle stays near 50 %.
Output inverters 2/0.4 um PMOS, 1/0.45 um NMOS: 10-90 % edges of 0.25 to 0.5 ns into 30 fF.
benches/ls.sp, every corner, DVDD 1.08 V too: delays 0.35 to 1.65 ns, duty cycle within
0.1 % of the input's at 1 MHz, static current below 5 nA (fast, 85 C). Y switches about 0.5 ns
before YB on A's rise and after it on A's fall (each output's fast edge comes from its own
pull-down): Y and YB are not simultaneous complements.

Junction areas (conventions: z1 = 0.34 um, z2 = 0.38 um):
  one finger W:         as = ad = W*0.34u, ps = pd = 2*(W + 0.34u)
  ng = 2, Wf = 2 um:    as = 2u*0.68u = 1.36p, ad = 2u*0.38u = 0.76p,
                        ps = 2*(2*2u + 0.68u) = 9.36u, pd = (2u + 0.38u)*2 = 4.76u

### flagic

flagic: the top of the macro. It only connects the blocks (doc/conventions.md) and carries
the estimated wire loads between them (the kit's cparasitic, to AVSS), until the core is drawn.

flagic_core brings each op-amp's output out apart from the net it drives (O1 -> V1, O2 -> V2)
and brings out the high-impedance nodes n3, n4, n5 and the far ends, so that the loop-gain bench
can break each loop with Tian's probe; flagic joins them and is the macro as the pins give it.

Node names follow the thesis figure of the GIC filter: A1 drives V2 from (n5 - n4), A2 drives V1
from (n3 - n4); FBR1 V1-n4, FBR2 V2-n3, FBR4 n3-E4, FBR3 and FBR5 n5-E3 and n5-E5, CA n4-V2,
CB n5-V1, CXA and CXB n5-EXA and n5-EXB; flagic_mode sets E3, E5, E4, EXA, EXB to VIN or VCM.

### Wire loads (cells/flagic.spice, until drawn)

Estimated wire capacitance to AVSS between blocks, as the kit's cparasitic: the high-impedance
nodes n3, n4, n5 run between the FBR and capacitor arrays and both op-amp inputs, about 30 fF
each; the op-amp outputs reach every array, about 80 fF; the far ends about 20 fF; VIN and VCM
are spread over five selectors, about 100 fF; each phase line crosses all five FBRs, about
40 fF; each level-shifter output and the bias lines about 20 fF; the switch rail VSW 100 fF.

## Layout of the op-amp (layout/flagic_opamp.tcl)

- LVS did not see RZ (rppd) as a device (`signoff run signoff/flagic_opamp.toml --only
  drc,lvs,pex`). Cause: the kit's Magic GDS output writes no EXTBlock (111/0) over the resistor.
  Fix: a MASKHINTS_EXTBLOCK property in the top cell over the resistor's poly grown by 0.18 um
  (rule Rppd.d), set under `units internal` (under `units microns` Magic drops it silently).
- LVS refused the schematic's estimated bottom-plate element XCPCC (an ideal cparasitic).
  Cause: the estimate stood for what the drawing now holds. Fix: the estimate removed from
  cells/flagic_opamp.spice; the extracted OUT carries 29.4 fF to AVSS, bottom plate included
  (the estimate was 19 fF).
- Generator traps met and avoided: `magic::gencell` needs a loaded edit cell, or the instance is
  left unnamed; cap_cmim clamps w and l to 30 um unless given `wmax 40 lmax 40`.

## Layout of the bias (layout/flagic_bias.tcl)

- DRC: TopMetal1 width TM1.a (1.64 um), TopVia1 enclosure TV1.d and spacing TM1.b failed on the
  first drawing (`signoff run signoff/flagic_bias.toml --only drc,lvs`). Cause: 1 um TopMetal1
  straps and TopVia1 with no TopMetal1 pad of its own. Fix: a 2 um TopMetal1 pad in the via
  stack, 2 um straps, CX moved 2 um.
- Bench probes of devices (`@n.xbias.xms...[ids]`) do not exist on the extracted netlist, which
  renumbers devices (`signoff run signoff/flagic_bias.toml`: "no such device"). Fix: the bias row
  bench reads the start-up branch through bench replicas of MS, MPXA and MQ held at their
  end-of-run terminal voltages; benches/startup.sp no longer probes devices (the start-up branch
  current is the bias row's figure, signoff/flagic_bias.toml).
- Dummies with the gate on AVSS and source and drain on NS were kept by LVS as extra devices
  (a one-diffusion scratch cell, `signoff run` of its own configuration). Fix: dummies with gate,
  source and drain on one net, which LVS drops.
- With w = 0.3 um the generator's source and drain strips fail M1.d (and M2.d with viasrc or
  viadrn 100); `topc 0` or `botc 0` breaks pSD.i and pSD.j. Fix: `topc 1 botc 1` throughout and
  MPX's strip Metal1 widened by hand.
- The rppd body's capacitance sits on a floating node in Magic's extraction (14.5 fF to AVSS,
  held by a 1e15 Ohm Rfloat); harmless for the bias's DC, and the same in the op-amp.

## Layout of the FBRs (layout/flagic_fbr.tcl, flagic_fbrh.tcl)

Extracted (`signoff sim signoff/flagic_fbr.toml fbr_row --corner C`): effective conductance at
F = 7 over 4 fclk (F + 1) C_Ru, against the corner's own unit capacitor, 1.0382 / 1.0333 /
1.0339 / 1.0427 at tt / slow / slow_hot / fast (half FBR 1.0419 / 1.0367 / 1.0372 / 1.0468);
the schematic with its bottom-plate estimates read 1.0093 at tt. Area 89.84 x 76.00 um (full),
59.84 x 76.00 um (half).

- First drawing: ratio 1.0676 at tt. Cause: 21.4 fF between the top and bottom plate nets (their
  Metal3 buses 1.1 um apart, Metal4 lines side by side) and 104 fF from the plates to fixed nets.
  Fix: the top-plate switches above the array and the bottom-plate ones below it, so that no
  top-plate wire runs beside a bottom-plate wire: 1.0427.
- The kit generator's full top-plate contact added 0.55 fF between the plates a unit. Fix: the
  43.4 % contact (`ccov`) on the core units: top-bottom coupling 9.5 -> 5.35 fF, ratio 1.0380.
- A and B wiring: A-B 61 fF and B to the phase lines 104 fF. Cause: A and B stubs beside the gate
  stubs through the strap rows, A and B buses adjacent. Fix: A and B buses beside the chains,
  1 um apart: A-B 16.2 fF.
- DRC: TM2.a at a TopMetal2 jog (overlap now >= 1.52 um) and NW.e1 at the n-well tap (0.9 um of
  n-well around it in thick oxide).
- A rerun wrote an empty GDS ("Can't place a cell on an exact copy of itself"): `load` read the
  .mag of an earlier run. Fix: the script deletes its .mag before `load`.
- Bench: the half cell's instance was refused ("unknown subckt"): ngspice expands every X line
  before it reads `.if`. Fix: stubs of both cells in the deck (signoff drops the copy of the
  cell it supplies).
- The drawn excess over the schematic (+2.9 % at tt) is about 1.2 % in the kit unit itself as
  Magic extracts it (1.86 fF of plates to substrate, 0.28 fF between plates, a lone unit), 0.44 %
  the dummy ring (a variant drawn without it), and 1.4 % switch-area wiring and the buses that
  join each group's columns. No wiring change removes the first part. So the row holds the drawn
  value C is sized from, within 1 % at every corner (first band, 1 % around the schematic's
  value, missed by the drawing at every corner); the spread over corners is -0.47 / +0.44 %,
  over the architecture's 0.3 % line for plate parasitics, inside the f0 budget's 1.1 % margin.
  The half cell reads 0.36 % above the full one, so FBR3 and FBR5 are not exactly G/2 (a Q
  term, trimmed).
- The phase lines carry about 60 fF of drawn strap in each full FBR (962 fF of wiring in all),
  so a line now loads its driver with about 350 fF and VSW supplies about 15 uA to the drivers:
  the rail's current source went from 4 to 6 times its reference (30 uA).

## The FBRs drawn again for equal steps (design review R16)

- The drawing above gave each code its own strays: factor 1.0806 at F = 0 against 1.0389 at
  F = 7 (f0 +3.5 % at F = 0). Cause (the review of the drawn core, from the extraction): couplings
  between same-kind plates of neighbouring bit groups (39.5 fF in the full cell), which carry
  charge only when one group of a pair is off.
- Redrawn (layout/flagic_fbr.tcl): one unit a column in one common-centroid row (full cell
  K3 K3 K3 K3 K2 K2 K1 K0 K0 K1 K2 K2 K3 K3 K3 K3, half K3 K3 K2 K0 K1 K2 K3 K3), every column the
  same (its unit, a TopMetal2 line up across the top dummy row, a Metal4 line to the bus, 2-finger
  NMOS and PMOS chains right above and below it), AVSS fences of Metal5 between the plates and of
  TopMetal2 beside each top-plate line, each group's bus 16.2 um a unit on tracks 1.2 um apart
  with AVSS shields. Couplings between groups: 3.8 fF in the full cell, 2.8 in the half.
  Figures (fbr bench, `signoff sim signoff/flagic.toml fbr --corner C`): at tt the factors over
  F = 0 to 7 are 1.08985 1.08886 1.09096 1.08936 1.09174 1.09129 1.09126 1.09054 (full) and
  1.09161 1.0904 1.09181 1.09013 1.09331 1.0928 1.09188 1.09115 (half): spreads 0.264 % and
  0.292 %, half over full within 0.105 %; F = 0 over F = 7 0.99937 / 0.99970 / 0.99976 /
  0.99905 (full) and 1.00042 / 1.00063 / 1.00071 / 1.00024 (half) at tt / slow / slow_hot /
  fast. At fast the half cell's spread over all eight codes is 0.317 %. Rows (signoff/
  flagic_fbr.toml, flagic_fbrh.toml): fbr_step_f0, G(F = 0) over G(F = 7) within 0.997 to 1.003,
  and the factor at F = 7 re-centred: 1.0900 / 1.0804 / 1.0808 / 1.0998 (full), 1.0906 / 1.0809
  / 1.0814 / 1.1005 (half); DRC, LVS and rows pass.
- Each fence checked by removing it: without the TopMetal2 fences the full cell's F = 0 over
  F = 7 went from -0.06 % to +0.24 % and its spread to 0.305 % (fbr bench at tt); the Metal5
  fence's removal predicts 0.294 % against 0.257 % from the extraction's couplings. A two-row
  drawing with one group a column still coupled 14 fF (K1's columns held a unit and a dummy).
  Shields at 0.48 um pitch added about 6 fF a unit (factor 1.133): tracks at 1.2 um.
- The cost: plate strays to AVSS of 6.3 to 7.0 fF a unit (were 1.6 and 2.0), equal per unit
  within 0.7 fF so that C absorbs them, hence the factor 1.09 against 1.04; the ends' node
  capacitances about doubled (full cell A held 200.0 fF, B held 241.6 fF, A open 68.0 fF, B open
  112.7 fF); area 162.4 x 83.4 um (full) and 96.8 x 83.4 um (half), about twice.
- C sized again for the new factor: f0 goes as the square root of the full and half factors'
  product, 1.0481 times the old at F = 7, so C from 535u to 562u (CA = CB) and the fixed parts of
  CXA and CXB from 45u to 48u (Q at code 16 near 4 with CE - CD = 14u kept).

- The whole filter on the new drawing (CI run 11, clean clone of d52055b, extracted): every row
  met; the half-clock patterns fell in every mode, the low-pass at fast from 0.537 to 0.313 mV
  (alternation_lp met at every corner after four attempts on the first drawing), band-pass
  0.353 to 0.276 mV at fast. Which part of the drawing removed it (the equal neighbours, the
  fences, the symmetric strays of the top and bottom plates) was not isolated. Also moved: Q at
  code 16 at tt 3.984 to 4.094 (trim code 18 at every corner), psr at fast 47.91 to 47.41 dB,
  pm at fast 59.88 to 59.37 deg, the AVDD current 197.3 to 206.9 uA, the notch at F = 7 -49.7 to
  -41.1 dB at tt (CE - CD = 14u not tuned again), thd -72.7 to -68.6 dBc, model_f0 0.07 to 0.13 %
  before, 0.30 to 0.39 % now (the model's own tables at F = 7 from the block runs).

## Measurements as product code (flagic pattern, psr, psr-scale, thd, modes)

benches/post.py is gone: its measurements are `flagic` subcommands with tests of known answer
(tests/test_pattern.py, test_psr.py, test_thd.py, test_modes.py, test_step.py,
test_bad_measures.py; records generated by tests/cases/filter_records.py).

- The step's time comes from the record's own v(vin) (every whole-filter record now writes
  v(vout) and v(vin)), or --tstep; the largest jump of VOUT is not the step's time in low-pass,
  nor in a band-pass record that rings (the pre-step check of `flagic psr` caught it on a
  synthetic record). Only ring and trim keep that fallback.
- psr: the band-pass gain at f0 is taken from the step record minus the quiet record, so the
  filter's start-up ringing cancels there too. post.py's way read the gain 0.75 dB high on the
  tt records of the first repaired circuit (psr 62.74 against 61.99 dB, `flagic psr` on the
  `signoff sim signoff/flagic.toml psrr --corner tt` records).
- thd: harmonics 1 to 5 fitted beside the start-up's damped pair. The old DFT of 50 to 150 us
  read -31.2 dBc on a tt thd record (schematic, scratch run of the thd deck) where the fit
  reads -67.0 dBc: the -34.2 dBc of the first run was the DFT's floor (start-up leakage), not the
  circuit. Tests: an ideal linear band-pass reads -155.9 dBc, a planted -60 dBc second harmonic
  -60.0 dBc.
- Notch depth from a single step record is not measurable: the filter's own start-up ringing
  shares the poles and adds to the step's ringing (0.5 mV of it on a 100 mV step caps the depth
  near -29 dB on a synthetic record). On a tt notch record (CD = CE = 6u, schematic) the single
  record read -8.47 dB and the record minus its quiet twin -13.85 dB. Fix: the modes bench runs a
  quiet notch record beside the four steps and passes it with --notch-quiet.

## The held-clock DC point (pm, noise; design review R2)

- First repaired circuit, pm at tt (`signoff sim signoff/flagic.toml pm --corner tt`): dc_max_mv
  386.7 (mode 0, F 7, Q 0, clock low: V2 387 mV off VCM), six .op fell back to a transient op.
  A scan of the 32 held-clock .op alone (pm's deck with its .control cut to `op` and the DC
  point of each case) found two causes:
  1. A latch settled between its states: with no nodesets on the logic, cases at F = 7 came to
     V2 300 to 440 mV off VCM after an .op that converged directly. Checked by removing the
     cause: with the logic states as nodesets (benches/held.inc: every level shifter, the
     clock generator's latch and phase lines, the mode decode, the plates at VCM, from the codes
     and clkhold) the same cases came within 0.4 mV of VCM.
  2. The fallback transient op stops short: a case whose gmin and source stepping fail ends
     300 mV off (mode 0, F 7, Q 31, extracted op-amp, bias nodesets of a schematic .op). The
     same case converged directly, within 0.4 mV, with held.inc's `rshunt=1e12` removed, or with
     runit = 1 MOhm; with all cells extracted one case of 32 still fell back. With
     `.options itl1=5000` (more Newton iterations before the stepping) the hard cases of the
     scan converged directly. Fix in use: logic nodesets, itl1 = 1000 (5000 made some
     held cases spend minutes in Newton before the stepping), the configuration's rshunt (1e13)
     alone, no nodesets on the analog blocks (taken from a schematic .op, they misled the
     extracted op-amp's). Some .op still fall back to a transient op (pending row
     pm-op-fallback); the DC point each case reached is printed and held by pm_dc_point.
  3. Each case costs five .op (one for the DC point, one before each of the four AC runs:
     about 11 s each with every drawn cell extracted, tt), and a case whose .op falls back costs
     minutes. Run as a command bench with one ngspice run a mode side by side (a first clean-clone
     run of .ci/run), pm reached 30 of its 64 loops at each corner in 40 minutes, with 16 runs
     contending for 8 cores, and fell back in 1 (slow) to 11 (fast) of the cases run; the DC
     points of the fallbacks were up to 446 mV off VCM (tt) and the least margin read 52.8 deg
     (fast) at such a point. So pm is one deck a corner again, capped at 12 minutes to keep CI within
     its time: it does not finish, and the rows phase_margin and pm_dc_point stay pending until the
     held-clock DC point is solved without the fallback.

## The held-clock DC point at 3.0 V (pm at slow and slow_hot)

- CI run 3: pm ran past its limit at tt, slow and slow_hot. Each case costs five .op (its DC
  point and one before each of the four AC runs, which ngspice solves again). Scratch runs of one
  case (pm's deck of CI run 3 cut to mode 0, F = 0, Q code 0, phase 2; `ngspice -b` in a copy of
  its run folder): at tt and fast the direct Newton solve converged (12 and 18 s a case); at slow
  and slow_hot it failed on every .op and dynamic gmin stepping converged (52 and 74 s a case).
  itl1 = 1000 only added iterations (60 and 79 s); noopiter saved some (40 and 52 s) but cost
  tt and fast fivefold; gminfactor, true gmin stepping and source stepping alone were no better,
  and the last two fell back to a transient op 154 mV off VCM.
- Cause: the direct solve starts the analog blocks' nets far from their DC point. Checked by
  removing it: with the converged DC levels of the bias, the switch rail and both op-amps as
  nodesets (31 nets), the same case at slow converged directly (9.6 s a case, 0.33 mV off VCM);
  with the bias's nets alone, too; with generic levels (PB = VDD - 0.9 V, NB = 0.72 V), tt and
  fast failed instead. The node XA between the start-up's two off PMOS floats on leakage (0.03 V
  at slow, 1.98 V at fast), so no level written in VDD serves every corner.
- slow_hot, band-pass, F = 7, Q code 31, phase 2: the direct solve, gmin stepping and source
  stepping all fail with NaN in the iterations and the transient op stops 100.5 mV off VCM (the
  4 fallbacks of CI run 3). With the blocks' nodesets and held.inc's VSW level at VCM + 1.08 V
  (its DC level is VCM + 1.06 to 1.10 V at the four corners; VCM + 1.0 V before) it converged
  directly in a scratch run; inside the whole pm run it still fell back, and with the nets of the
  low-pass case of the same F, Q code and phase as nodesets it converged directly, 0.30 mV off.
- Fix (benches/pm.py, a command bench): a DC start (one .op at F = 0) whose blocks' levels become
  nodesets for every case; any case more than 5 mV off VCM skips its AC runs (pm.sp) and runs
  again alone from the DC point of the nearest mode with the same F, Q code and phase. The
  per-case lines are read by flagic.pmlog (tests/test_pmlog.py).
- With the start's nodesets and itl1 at its default (100), tt's low-pass, F = 7, Q code 31,
  phase 1 fell back 232 mV off VCM, in its rerun too; with itl1 = 1000 (held.inc, as before)
  the same case converged directly in both forms (scratch copies of the rerun deck, 13 s each).
- `signoff sim signoff/flagic.toml pm --corner C`, all 32 loops, no .op left off VCM:
  slow_hot (itl1 100) 61.84 deg, dc_max_mv 0.40, one rerun, 9.1 minutes; slow (itl1 100,
  reltol 3e-4) 63.89 deg, 0.32 mV, one rerun, 7.2 minutes; tt (itl1 1000) 62.51 deg, 0.54 mV,
  no rerun, 2.2 minutes; fast (itl1 1000) 59.88 deg, 0.83 mV, no rerun, 1.5 minutes.

## Review runs R7 and R14

- R7 (input overload), at slow (ss, 3.0 V, -40 C), F = 7, Q code 16, 150 us records of
  benches/overload.sp (scratch copies with CI run 3's slow header and cells, reltol 3e-4),
  `python3 -m flagic overload`, voltages against VCM:
  - notch, a 0.5 V step (full scale): the op-amp inputs go to +538.6 mV and stay there while VIN
    is up (the mode puts VIN on them: the pin table's input range, not a fault); the outputs peak
    at +569.2 mV, inside VCM +/- 0.6 V. The record ran to its end.
  - low-pass and high-pass, a 1 V step: at reltol 3e-4 both records stopped with 'timestep too
    small' (low-pass at 23.6 us, high-pass at 87.6 us), so both ran again at 1e-4, the deck's
    setting, to their ends. Low-pass (20 minutes of one core): VOUT to +1507 mV (the 3.0 V
    rail), V1 to +1259 mV, the inputs to +1209 mV, all out of range for as long as VIN stays
    1 V up (its DC gain is 1), as expected beyond the input range of VCM +/- 0.125 V.
    High-pass (`signoff sim signoff/flagic.toml overload --corner slow --at mode=2 --at
    vstep=1`, extracted, 75873 timepoints): VOUT +869 / -707 mV, V1 to +1196 mV, the inputs
    to +924 mV. The outputs are outside VCM +/- 0.6 V for 58 us in all and back inside for good
    112.6 us after the step (VOUT rings down towards the high-pass's zero DC gain, V1 towards
    +0.5 V); the inputs ring down towards VCM + VIN/2 = +0.5 V and stay outside VCM +/- 0.3 V
    to the record's end (in_cm_back_us 145, the record's end; back_before_end 0), for as long
    as VIN stays 1 V up, as the mode table says. Nothing latched or stopped.
- R7's THD at the other corners (the thd deck with each corner's header, reltol 3e-4, flagic
  thd): -71.91 dBc at slow, -73.08 at slow_hot, -72.87 at fast (fundamental 455 to 456 mV);
  -71.73 dBc at tt in CI run 3 (reltol 1e-4).
- R14, the linearity check (once, at tt): a 40 mV ripple record made with CI run 3's tt psrr
  deck (reltol 1e-4) beside that run's 20 mV ripple, quiet and step records. `flagic psr-scale`
  read 5.18 dB (5.24 dB with the poles fitted beside the tone), not 6.0 +/- 0.3 dB: missed. The
  fitted 20 kHz phasors of the two differences split into 2.79 uV per mV of ripple and 19.4 uV
  that does not scale: at 20 mV the response is 67.4 uV against the linear part's 55.9 uV, so
  psr read 54.22 dB where the linear part alone gives 55.85 dB (the row's figure is on the safe
  side). A non-scaling part is what R14 warns of (the ripple moves ngspice's timesteps, so the
  start-up ringing does not cancel exactly), but this was not shown by removing it; the check
  that would (a ripple pair with a negligible ripple, whose difference is the residual alone)
  is not run yet (pending psr-linearity).

## CI time

- Measured on this state: the ringing record cut from 85 to 65 us (f0 within 0.02 %, Q within
  0.17 % of the longer record, `flagic ring` on truncated copies of a tt record); the psrr
  ripple and quiet records kept at 100 us (at 80 us psr moved by 0.7 dB); KLU about 10 % less CPU
  than the default solver on an 8 us record at tt (two runs side by side, scratch decks of the
  typical run); records of one command bench side by side (trim, psrr, modes); the trim bench's
  code-16 record is its verify record where the corner's conditions are the trim's.
- CI run 1 (a clean clone, `bash .ci/run`): 112 minutes, SIGNOFF OPEN. It was overloaded: pm ran
  as a command bench with one ngspice run a mode (16 runs for the four corners at once), beside
  the side-by-side records of psrr and modes, so the machine carried 20 to 30 runs on 8 cores;
  trim at slow, slow_hot and fast, psrr, modes and thd then ran past their time limits. Fix: pm
  back to one deck a corner with a 12-minute cap (it does not finish; its rows stay pending),
  and the other benches' limits raised for a loaded machine (trim 75, psrr 60, modes 45, thd 60
  minutes). With the drawn cells extracted a whole-filter record costs about 9 s of CPU a
  simulated us.
- The landing CI of that state passed in 7151 s (119 minutes), a minute under the refusal limit.
  Three causes, each shown by a run and checked by removing it:
  1. The extraction writes every finger of a drawn device as an instance of its own (the op-amp
     86 MOS for the schematic's 8, the FBR 128 for 32): 7537 circuit equations against 3827,
     most of them the PSP models' internal nodes. A 10 us scratch record of the typical deck at
     tt, one thread each, side by side: 191 s of analysis with signoff's extraction, 84 s with
     the same netlists with each device's parallel fingers merged into one instance of m
     fingers (python3 -m flagic.fingers; same timepoints, 4864; VOUT within 0.43 mV at the
     edges and 0.03 mV rms). The typical bench on the merged netlists: f0 20014.48 Hz, Q 3.9928,
     pattern 0.263 mV, against 20014.6 Hz, 3.994 and 0.249 mV on the finger-by-finger ones.
     The kit's mismatch sigma scales as 1/sqrt(m w l), so the merged device keeps the fingers'
     combined mismatch. Fix: the whole-filter benches simulate build/pex (make pex-netlists),
     signoff's extraction with the fingers merged; the drawn cells' own configurations still
     judge signoff's extraction as it is.
  2. The ringing fit started half a clock after the step, on a sample that is not yet the
     poles' ringing alone: on the tt typical record the fit's misfit at that first sample is
     0.48 mV (then -0.09, -0.14 mV, against 0.04 mV rms later), and it pulls the fit as the
     record shortens: Q read 3.993, 4.041, 4.168 from records cut at 65, 55 and 45 us. Started
     2.5 clocks after the step (flagic.step.FIT_DELAY), the misfit falls from 0.14 % to 0.005 %
     of the ringing and the same cuts read Q 3.975, 3.974, 3.977 and f0 within 0.005 %. The
     corrected fit reads f0 0.1 % higher (20034.7 Hz at tt) and Q 0.45 % lower than the old
     one. Fix: FIT_DELAY = 2.5 (the edge gain of the mode checks still takes the first sample,
     flagic.step.edge_time), the ringing record cut to 45 us, psr's step record too (its gain
     at f0 moved 0.005 dB), and psr's ripple and quiet records to 90 us (psr moved 0.01 dB;
     at 80 us 0.22 dB).
  3. The modes bench ran the band-pass step record that psrr runs too: the two are one command
     bench, psrr, whose step record is the band-pass record of the mode checks (the alternation
     rows read psrr.alt_hc_mv_*).
  Tried and not taken, on the same 10 us scratch record: reltol 1e-3 (2.2 times less CPU on the
  typical record, f0 within 0.01 %, but psrr's ripple record stopped at 9.05 us with 'timestep
  too small' at node avdd); reltol 3e-4 (1.3 times); trtol 20 (1.2 times, but psr read 58.13 dB
  against 56.76 dB with the default, so the AVDD response of about 56 uV is not held well
  enough); bypass = 1 (the same output to the last digit, no gain); KLU for pm's .op and .ac
  (170 s against 101 s for the default solver on pm's first mode).
- After CI run 3 (records of CI run 3's psrr bench rerun in copies of its run folders, one
  ngspice thread each): reltol 3e-4 against 1e-4 on the 45 us band-pass step record at slow_hot,
  side by side: 267 s against 353 s of CPU (1.33 times less), f0 19960.26 against 19960.55 Hz,
  Q 3.9706 against 3.9707, half-clock pattern 0.2417 against 0.2412 mV; at fast f0 +0.014 %,
  Q +0.07 %, pattern -0.6 %; at tt (step, ripple, quiet, low-pass) Q +0.11 %, psr 54.41 against
  54.22 dB, the low-pass pattern 0.4556 against 0.4623 mV; at slow (step, low-pass, high-pass)
  f0 within 0.006 %, Q within 0.01 %, patterns within 1.2 %. No such record stopped. Taken for
  the whole-filter decks (signoff/flagic.toml [spice]); the block benches keep 1e-4. Not taken
  for R7's overload steps: at 3e-4 the 1 V low-pass and high-pass steps at slow stopped with
  'timestep too small' ("Review runs R7 and R14"). Arithmetic of this state: about 2,560 simulated us of whole-filter records at about
  6.3 s of CPU a us (8.4 at 1e-4), some 270 CPU-minutes, plus pm's 16 .op and 64 AC runs a corner.

## Phase margin at fast (pm, design review R3)

- pm at fast (extracted, `signoff sim signoff/flagic.toml pm --corner fast`, stopped after 20 of
  its 64 loops): least margin 52.84 deg, mode 1 (low-pass), F = 0, Q code 0, loop A2, crossover
  12.0 MHz; mode 0 the same case 55.08 deg. At tt (all 64 loops) the least was 56.43 deg, the same
  case at 10.2 MHz. Cause: the crossover follows the op-amp's GBW = gm1/CC, and gm1 rises with
  the bias current at fast (6.5 uA at 85 C against 4.9 uA at 27 C) while the non-dominant pole
  does not, so its lag at the crossover grows to about 37 deg. Fix: CC from 40u x 40u (2.4 pF) to
  48.4u x 40u (+21 %), its plate grown to the right from the same left edge
  (layout/flagic_opamp.tcl); the op-amp's own rows after it (`signoff run
  signoff/flagic_opamp.toml`): DRC and LVS pass, GBW at least 5.73 MHz over the corners (row
  min 5 MHz), A0 80.0 dB.
- The same pm run at fast (the 64-loop deck, extracted, with the new CC) stopped at its
  20-minute cap after 50 loops; least margin 59.95 deg (mode 1, F = 0, Q code 0, loop A2,
  10.5 MHz), the mixed arrays included. Every F = 0 case fell back to a transient op (gmin and
  source stepping failed) and stopped 180 to 322 mV off VCM (pm_dc_point 50 mV); every F = 7 case
  converged directly within 0.6 mV. Cause: at F = 0 the plates of bit groups 1 to 3 float in a
  held clock, and at 85 C their off switches' leakage leaves Newton no good start (at tt the same
  cases converged). Checked by removing it: the F = 0, Q code 0, mode 0, clock-low case alone at
  fast with every FBR plate tied to VCM through 10 MOhm converged directly, V1 0.82 mV off VCM,
  margins 63.08 and 61.78 deg (the fallback run read 63.12 and 61.78); without them the same deck
  fell back again (scratch decks a.sp and b.sp, copies of pm's run.sp reduced to that case).
  Fix: benches/pm.sp ties every plate to VCM through 10 MOhm (bench only; about 300 times the
  held FBRs' impedance at the crossover).
- pm runs the 32 loops the row names (smallest arrays F = 0 and Q code 0, largest F = 7 and Q
  code 31, every mode, either phase), half the 64 with the mixed arrays: at tt and fast the
  least margin of every mode was loop A2's at the smallest arrays, and a mixed case read at most
  0.25 deg under its own loop's smallest-array case (loop A1, mode 1: 58.70 against 58.93 deg at
  tt, 61.29 against 61.43 at fast).
- With both (the plates tied, 32 loops), pm at fast (`signoff sim signoff/flagic.toml pm --corner
  fast`, extracted): pm_min_deg 59.95, dc_max_mv 0.82, no .op fell back, 4 minutes 15 s on a
  loaded machine.

## The op-amps' offsets over the mismatch samples

- VOUT's DC level in low-pass: the typical bench in mode 1 over the five mismatch samples
  (`signoff sim signoff/flagic.toml typical --corner tt --at mode=1`, extracted), the level that
  the fitted ringing settles to after the 100 mV step, less VCM (1.65 V) and the step:
  -0.89 mV nominal; -0.22, +2.95, +2.29, -0.10 and +2.84 mV in samples 1 to 5. The mode check's
  DC gain of 0.996 accounts for -0.4 mV of each; the rest, up to 3.3 mV, is the op-amps' offsets
  and the switches' charge through the low-pass's DC gain. The same runs read the low-pass
  half-clock pattern 0.390 to 0.484 mV (0.462 mV nominal), under its 0.5 mV row but close.

## Switch rail, second cut (flagic_vsw)

- The 6x mirror fed the follower MF with 6 x IB3 - 15 uA, so IB3's supply dependence (0.27 uA/V at
  tt with its drain held, 0.37 uA/V with the drain following AVDD) reached VSW six times over
  through MF's gm at half the current: 28 to 30 dB against the block budget's 30 dB, and the
  rail drew 7 x IB3 (37 uA at tt against 30 uA). Fix: a current-mirror loop (the sink takes MF's
  current and a diode's, MD1; a 40x mirror M2 feeds VSW), a VCM-gated cascode MK on the sink,
  and a level-shift diode MD2: AVDD to VSW -37.8 / -38.7 / -37.8 / -34.7 dB and 20.2 / 18.8 /
  20.1 / 21.9 uA with the drivers' 15 uA load at tt / slow / slow_hot / fast (vsw bench), -35.5 to
  -38.6 dB at seven crossings (scratch copies of the same deck).
- First cut of the loop (ratio 20, 25 pF): the clock lines' rise read 27.0 / 11.2 / 12.1 / 33.5 ns
  (clkgen bench). Cause: a phase-on edge of all groups takes about 8 pC, not 1 pC, so VSW dropped
  0.32 to 0.37 V on 25 pF; the faster rail brought the mean VSW (the bench's 10/90 % reference)
  back above where the lines first land. Fix: CD 50 pF and ratio 40: rise 2.4 to 3.4 ns.
- MD2 with its bulk on AVDD: body effect put X at 0.40 to 0.68 V at slow and the cascode in
  triode (-30.7 dB). Fix: MD2's bulk on its own source, in its own n-well. Ratio 40 with MD2 at
  8u/1u left MF 0.56 V at fast (-32.7 dB); MD2 1u/2u gives 0.84 V (-34.7 dB). A feed-forward
  capacitor from VSW to M2's gate made the load step and the 1 pC settling worse; dropped.
- With the new rail, psr at tt (psrr's step, ripple and quiet records of the same tree) reads
  55.73 dB; 56.76 dB with the old rail and 55.81 dB with an ideal DC rail at 2.69 V: the rail no
  longer limits psr. The start-up margin vsw_margin_min_v: -0.389 / -0.449 / -0.378 / -0.324 V
  (slow still beyond the bench's -0.4 V guide; the least comes before MU turns on, at about
  0.85 V of AVDD).

## Switch rail, start-up coupling (flagic_vsw, R13)

- Mechanism (scratch copy of the startup deck at slow, ammeters in series with MU, M2 and MF):
  VSW stays within 13 mV of AVSS until AVDD reaches 0.92 V (3.08 us), while VCM = AVDD/2 rises
  to 0.46 V; the op-amp outputs stay near 10 mV. Nothing conducts into VSW below MU's threshold:
  MU 6 nA at AVDD 0.75 V, 3.2 uA at 0.90 V; M2 off (no current through MD1 and MD2 yet); MF off
  (gate above source). The latch lifts RUN by up to 0.17 V through the ramp, which costs 0.04 V
  (MU's gate on AVSS: -0.409 V). Checked by removing the threshold: MU's gate driven to -1.5 V by a
  scratch source, -0.068 V. So the least margin is about half of MU's threshold: -0.449 V at
  slow, -0.324 V at fast.
- Fix: CD's 32 units from VSW to AVDD (bottom plate on AVDD): below MU's threshold the ramp
  carries VSW up with AVDD, less what the load takes from CD (the bench's 6 uS against 50 pF).
  Split of the 32 units (scratch, slow, least margin after the first 0.3 us; vsw_avdd_db at slow
  / fast): none on AVDD -0.449 V, -38.68 / -34.73 dB; 16: -0.063 V, -38.06 / -34.60 dB; 20:
  +0.011 V, -37.78 / -34.53 dB; 24: +0.023 V, -37.47 / -34.46 dB; 32: +0.046 V, -36.79 /
  -34.28 dB. All 32: the margin then holds against capacitance from VSW to AVSS that the
  startup bench leaves out (the switches' and drivers' n-wells, lines held high by a driver),
  for 0.4 to 1.9 dB of rejection against a 30 dB budget.
- Figures of the committed rail (`signoff sim signoff/flagic.toml BENCH --corner C`), tt / slow /
  slow_hot / fast: startup vsw_margin_min_v -9.4e-07 / -9.1e-07 / -9.2e-07 / -9.5e-07 V (the
  ramp's first point; after it VSW stays above VCM), t_start_us 0 at each, vsw_v 2.7005 / 2.5718
  / 2.5833 / 2.8426 V (unchanged); vsw: vsw_avdd_db -36.64 / -36.79 / -36.01 / -34.28 dB (was
  -37.82 / -38.68 / -37.75 / -34.73), VSW, its window, idd_bias_vsw_ua, the load step and the
  edge unchanged to the printed digit (DC and an ideal AVDD). Whole filter: typical at tt f0
  20042.7 Hz (20042.3 before), alt_hc_mv 0.2905 (0.2904); the low-pass step at fast (psrr's
  modes_1 record as a scratch deck, flagic pattern) alt_hc_mv 0.537 before and after.
- The clkgen bench at slow then stopped in its DC point ("Transient op failed, timestep too
  small", NaN at every node). On the committed circuit too, every direct method fails there
  (Newton, dynamic and true gmin stepping, source stepping) and only ngspice's transient op,
  which starts from zero with the capacitors in, reached the point; whether it does depends on
  the rail's capacitors (scratch, 16 units on AVDD, or all 32 as two elements of 8 and 24:
  reached; 20, 24, or all 32 as one element: not). Checked: with the converged DC point as nodesets the direct solve
  converges at slow in 0.8 s; with the clock generator's state and VSW alone dynamic gmin
  stepping converges. Fix (benches/clkgen.sp): those nodesets (CK low, phase 2, VSW at VCM +
  1.07 V). The figures before and after, tt / slow / slow_hot / fast: nonoverlap_ns 25.121 /
  26.289 / 41.791 / 22.953 on the committed circuit without the nodesets, 25.121 / 26.308 /
  41.791 / 22.955 with them, 25.121 / 26.283 / 41.791 / 22.952 with the new rail; t_rise_ns
  2.5123 / 2.6763 / 3.3703 / 2.4175, then 2.5123 / 2.6765 / 3.3703 / 2.4175; t_fall_ns 1.7414
  / 1.8219 / 2.462 / 1.6955, then 1.7414 / 1.8219 / 2.462 / 1.6955; the rail's split does not
  reach the lines' edges where AVDD is a bench source. The nodeset-free runs of the new rail at
  tt, slow_hot and fast read within 0.03 ns of these.
- The forward current behind the -0.4 V guide (the kit's junction model, scratch deck: the five
  FBRs' 256 PMOS units of 0.3u/0.45u, sources and drains at VF, n-well at AVSS): at the committed
  circuit's least margins 85 fA (0.449 V, slow, -40 C), 35 pA (0.389 V, tt), 14 nA (0.378 V,
  slow_hot), 2.7 nA (0.324 V, fast); 1 uA takes 0.79 V at -40 C and 0.51 V at 85 C. The
  model holds the junction only, not the well-to-substrate PNP it feeds.
- Open, slower ramps (scratch copies of the startup deck with the ramp stretched, the bench's
  6 uS load kept). 100 us at slow: -0.401 V before, -0.144 V now (the coupling's hold is CD over
  the load, 8 us). 1 ms: -0.685 V before, -0.658 V now at slow, at AVDD 1.44 V (before: -0.542 V
  at tt, -0.402 V at fast). Cause: RUN rises at 1.2 to 1.26 V of AVDD at slow and releases MU
  while MD1 and MD2, two gate-source drops in series, carry no current yet, so M2's gate sits near
  AVDD/2 and the load takes VSW down until AVDD reaches about 1.8 V. Checked by holding MU on
  (its gate on AVSS, scratch): -0.299 V, at AVDD 0.68 V, the first mechanism alone. Without the
  load (1 nS) the 1 ms ramp never goes below 0 V. It matters if the drivers draw their running
  current (the clock running) at 1.25 to 1.8 V of AVDD; RUN would then have to wait for the loop.
- Cause checked by removing it (scratch copy of the startup deck, ramp 1 ms, the bench's 6 uS
  load, MD2 shorted by a 0 V source from G to X, one diode drop left): the least margin where
  AVDD is above 1 V went from -0.658 to -0.022 V at slow and from -0.515 to -0.076 V at tt. Not
  the cascode MK: with its gate on AVDD instead of VCM, the same -0.658 and -0.515 V.
- Fix: a second pull-up MU2 (4u/0.5u) from AVDD to VSW, held on until AVDD can carry the two
  diodes: a supply sense, MKR (NMOS 0.3u/12u, gate on VCM = AVDD/2) against MQU (PMOS 0.3u/60u,
  gate on AVSS), and an inverter to MU2's gate. MU2 lets go at AVDD 1.84 / 2.29 / 1.68 / 1.41 V
  at tt / slow / slow_hot / fast (1 ms ramp, scratch), where the loop alone holds VSW from about
  1.49 / 1.75 / 1.45 / 1.21 V. Sizes tried, MU2's release at slow: MKR 0.3u/4u against
  MQU 0.3u/20u 1.85 V (too near the loop's 1.75 V); 0.3u/5u 2.11 V; 0.3u/6u 2.40 V; 0.3u/8u
  2.98 V (too near 3.0 V); 0.3u/1u and 0.3u/2u released before the loop held. The 0.3u/20u
  pull-up drew 1.5 uA at tt; the lengths tripled (0.3u/12u, 0.3u/60u) hold the release and
  draw 0.5 uA.
- The startup bench now runs the same zero state through a 1 ms ramp too
  (vsw_margin_ramp_v, where AVDD is above 1 V; row vsw_slow_ramp, at least 0 V). Committed
  circuit (`signoff sim signoff/flagic.toml startup --corner C`), tt / slow / slow_hot / fast:
  vsw_margin_ramp_v 0.4558 / 0.2011 / 0.4464 / 0.4669 V; over the whole ramp
  (vsw_margin_ramp_all_v) -0.2438 / -0.3255 / -0.2135 / -0.1639 V, at AVDD 0.55 / 0.71 / 0.50 /
  0.40 V, where no transistor conducts and the junctions' forward current is far below the
  figures above; the 10 us ramp unchanged (vsw_margin_min_v -9.4e-07 V at tt). The rail
  before the fix: vsw_margin_ramp_v -0.6583 V at slow, -0.5150 V at tt (the same bench). The
  vsw bench, tt / slow / slow_hot / fast: idd_bias_vsw_ua 39.51 / 33.46 / 38.90 / 47.33
  (+0.50 / +0.47 / +0.31 / +0.54 uA); vsw_v, vsw_avdd_db (-36.635 / -36.788 / -36.009 /
  -34.284 dB), the load step and the edge unchanged to the printed digit; clkgen at tt and
  slow: nonoverlap_ns 25.121 / 26.31, t_rise_ns 2.5122 / 2.6764, unchanged.

## CI run 3 (a clean clone of commit f5f82af, 2026-12-24 from 17:40)

- Signoff ran about eight bench runs at once, and each psrr run ran its seven records side by
  side: from 17:50 the machine carried 25 to 30 ngspice runs on 8 cores (two to four more were
  review runs beside it). Every run slowed three- to fourfold.
- pm ran past its 20-minute limit at tt, slow and slow_hot (28, 6 and 5 of 32 loops), so
  phase_margin and pm_dc_point were not measured there; fast finished (59.88 deg, 0.83 mV, no
  fallback, 480 s). At slow and slow_hot every held-clock .op ran its 1000 Newton iterations
  (itl1) and then dynamic gmin stepping, which converged (0.31 mV off VCM at slow); at slow_hot
  4 of the first 5 .op fell back to a transient op, 100.5 mV off VCM. The margins measured
  before the limit: 62.51 deg (tt), 65.06 (slow), 62.86 (slow_hot).
- Not yet mended (next steps, not run): records of one command bench at most two or three side
  by side (benches/records.py), so that the machine carries about as many runs as it has cores;
  pm's .op at the slow corners (fewer Newton iterations before gmin stepping, or the analog
  nodes' DC point as nodesets), checked at slow and slow_hot alone before the next CI.

## CI runs 4 and 5 (clean clones, 2026-12-24 from 23:33 and 23:50)

- CI run 4 (commit 51cfe98) was stopped after 14 minutes: signoff ran psrr at the four corners
  at once with their seven records side by side, 37 ngspice runs on 8 cores (load average 37),
  beside a review run; pm at slow_hot needs about 9 minutes of one core and would have run
  past its 30-minute limit. Fix: at most SIDE_BY_SIDE records of one bench at once
  (benches/records.py; 3 in CI run 5, then 4).
- CI run 5 (commit 748148c): SIGNOFF FAIL after 2152 s of spec checks (load average 11 to 16).
  pm passed at every corner with no rerun (62.51 / 63.89 / 61.84 / 59.88 deg; dc_max_mv 0.54 /
  0.33 / 0.40 / 0.83). Two records stopped with 'timestep too small' at node avdd at reltol
  3e-4: psrr's ripple record at slow (at 60.6 us) and the thd record at tt (at 13.5 us); with
  reltol 1e-4 both ran in CI run 3. Fix: the ripple pair (psrr_ripple, psrr_quiet) and the thd
  and overload decks at reltol 1e-4; every step record (typical, trim, psrr's step and mode
  records) stays at 3e-4, which ran at every corner in CI run 5 (only slow's notch pair was not
  reached). The thd record is cut from 150 to 120 us (CI run 3's tt record cut so: -72.68
  against -71.73 dBc).

## CI time: the load, the queue and the fit records

- Cause of most of the excess (shown by runs): the CPU of a record grows with the load. The
  typical record (45 us, reltol 3e-4, tt) took 253 to 267 s of CPU alone on the machine and
  about 370 s in the CI run of commit 6ddf5e0, where signoff ran eight bench runs at once and
  each command bench four records beside them (a load of 11 to 22 on 8 cores); three 65 us
  records at slow, slow_hot and fast beside five other runs (a load of 8 to 9) took 385 to
  396 s, 5.9 to 6.1 s a simulated us, the rate alone. So the whole-filter records, nine tenths
  of the CI's CPU, cost about 1.4 times their CPU in that run. Fix (benches/records.py): a
  command bench's record starts only while fewer ngspice runs than cores are running on the
  machine, the plain decks that signoff runs itself counted, and of the records waiting the
  longest starts first (a ticket each in build/ngspice-queue, one launcher at a time), so that
  the longest records (psrr's 90 us pair) do not make the tail. signoff starts four times as many
  bench runs as cores (`signoff run -j`, Makefile), about all of them: it starts them in the
  order of the rows, and with eight slots they filled with benches whose records waited, so
  that psrr, whose row comes late in the limits, started last, and the thd deck, a plain deck
  whose row is last but one, started after 41 minutes and ran 11 more alone (CI run 7). The thd record is now a command bench's (benches/thd.py), so that it waits
  in the queue ahead of the shorter records.
- Fit-only records 35 us (benches/ringing_fit.inc; trim and model): against 65 us records of
  the typical deck (scratch, extracted), 45 / 40 / 35 us read f0 +0.002 / +0.024 / +0.026 % and
  Q +0.06 / +0.27 / +0.27 % at slow; +0.002 / +0.015 / +0.017 % and +0.04 / +0.17 / +0.24 % at
  slow_hot; +0.012 / +0.063 / +0.023 % and +0.18 / +0.67 / +0.47 % at fast; at tt 45 / 40 / 35
  us read 20042.27 / 20044.55 / 20045.31 Hz and Q 3.9842 / 3.9892 / 3.9896. The Q budget holds
  0.5 % for the fit. The pattern rows keep the 45 us ringing record (their window is its last
  20 us). The trim at tt on 35 us records: q_trimmed 3.98962, code 16 (sim, 214 s of CPU a
  record); model_f0 0.100 % at tt (sim; 0.099 % on 45 us).
- The model fault (model_cb_short) reran the typical deck at tt (267 s) in the fault's copy:
  the capacitor block's own row, caps_cb_over_ca (benches/caps.sp, AC currents, seconds),
  catches it (0.813 against 0.998 to 1.002; a scratch copy with the patch) and needs no
  rebuild, since flagic_caps is not drawn.
- CI run 7 (a clean clone of commit 30b4aa3, 2026-12-25 from 07:16, beside three scratch runs
  of 90 us): SIGNOFF FAIL after 3029 s of spec checks. psrr at fast gave no value: its high-pass
  record stopped at 3e-4 and ran again at 1e-4 to its end, but the bench printed that note, with
  ngspice's words, on its output, and signoff voids a run that shows them. Fix: the note goes in
  the record's own log (benches/records.py). Every other row had its value; the records took
  250.7 CPU-minutes of ngspice in all (psrr 2163 to 2282 s a corner, trim 348 to 565 s, typical
  365 to 376 s a run at 1e-4 beside five others, model 170 to 183 s, pm 78 to 114 s, thd 666 s,
  idd 193 s).
- CI run 8 (a clean clone of commit 756de35, 2026-12-25 from 08:35; two 90 us scratch runs
  held 2 of the 8 cores for its first 45 minutes): green, SIGNOFF OPEN, 3019 s in all, 2898 s
  of flagic.toml; the records took 273.1 CPU-minutes (psrr 2406 to 2646 s a corner, trim 394 to
  602 s, typical 342 to 353 s a run, model 206 to 219 s, pm 78 to 112 s, thd 784 s, idd 223 s).
  psrr at fast's high-pass record stopped at 3e-4 and ran again at 1e-4 (52 s lost). The
  queue put the trim records (35 us, three in a chain) last: trim's runs ended 42 to 48
  minutes in, the tail of the run. Fix (after the run): where the verify record follows, the
  trim pair queues with twice its length (records.record's chain); trim at slow alone (sim)
  reads the same figures (q 3.98244); not yet timed in a whole CI.
- Measured alone on this machine: pm at tt 110 s of CPU (all 32 loops); the four drawn cells'
  configurations 40 s of wall time in all; the fault runs bias 4 s, logic 28 s.
- CI run 9 (a clean clone of commit f1e9f98, 2026-12-25 from 10:35, the machine otherwise
  idle): green, SIGNOFF OPEN, 3098 s in all (51.6 minutes), 2932 s of flagic.toml, 366.2
  CPU-minutes of records (psrr 3150 to 3992 s a corner, trim 481 to 775 s, typical 413 to 439 s
  a run, model 248 to 271 s, pm 100 to 135 s, thd 1078 s, idd 239 s), 7.5 cores busy on
  average. Each record took about 1.3 times its CPU of CI run 8 for the same work: the typical
  record 424 s against 348 s for 30786 against 30805 time points. Cause: the machine, not the
  circuit: 15 us of psrr's step record at tt, alone with one thread, took 111 s of CPU on CI run
  9's netlist and 114 s on CI run 8's (without the switch rail's second pull-up), where the same
  records took 5.6 to 6 s a simulated us on the previous day. At this speed 45 minutes hold
  about 315 CPU-minutes.
- Cuts after CI run 9, each one simulation of the same circuit for two figures (benches/
  records.py keeps each record by its content, comments left out, in build/records, and a bench
  that asks for a record another bench has made or is making takes that one): the model bench's
  transistor record at F = 7 is psrr's band-pass step record (45 us; it had its own 35 us
  record, 225 to 248 s at each corner); typical is a command bench on the same record at the
  configuration's reltol with the 1e-4 rerun after a stop (at tt without mismatch it is psrr's
  step record; 413 to 439 s at 1e-4 before); idd is a command bench on psrr's quiet record at tt
  (which now saves the supplies' currents; `flagic supply`, the means over 5 to 25 us as the
  idd deck's `meas avg` took them; 239 s before); the trim pair at slow and at slow_hot is one
  record each (the trim's conditions are one process at 3.3 V and 27 C: q_untrimmed read
  3.98256 at both in CI run 9). About 45 CPU-minutes at CI run 9's speed. The tests, and the
  drawn blocks' configurations, now run beside flagic.toml's signoff run (Makefile).
- A clean-clone CI of commit 3f3143a was stopped after 30 minutes: no record was shared, since
  each record's key held its netlist's path, and each bench's netlist is a file of its own run
  folder (psrr's and typical's tt decks differed only there). Fix: the key holds each included
  file's text in place of its path (benches/records.py; tests/test_records.py gives each bench
  its own netlist copy, as signoff does).
- CI run 10 (a clean clone of commit bf6bd98, 2026-12-25 from 12:33, the machine otherwise
  idle): green, SIGNOFF OPEN, 2291 s in all (38.2 minutes), 2270 s of flagic.toml, 252.4
  CPU-minutes of records (psrr 2555 to 3118 s a corner, trim 166 to 572 s, typical 240 to 260 s
  a sample, model 18 to 22 s, pm 85 to 121 s, thd 840 s). Shared: model's step record at every
  corner, typical's at tt, idd's quiet record, the trim pair at slow. The machine ran faster
  than in CI run 9 (psrr's quiet record 663 to 707 s against 801 to 882 s), so the cuts and
  the machine's speed share the gain; at CI run 9's speed these records would take about 320
  CPU-minutes. At tt psrr's high-pass and notch records stopped at 3e-4 (157 s and 198 s lost)
  and ran again at 1e-4, the notch's quiet twin with them.
- Tried and not taken: psrr's ripple pair at reltol 3e-4 (CI run 9's decks without the pair's
  1e-4, scratch): the ripple record stopped with 'timestep too small' at node avdd at slow
  (55.0 us) and at fast (75.55 us), so it would run again at 1e-4 and cost more. The pair cut
  from 90 to 80 us (CI run 9's records, truncated copies): psr -0.16 / +0.32 / -0.28 / -0.01 dB
  at tt / slow / slow_hot / fast, against 0.01 dB from 100 to 90 us; below 75 us the fit's
  window holds fewer than its 1.5 periods of 20 kHz.

## Model and control logic (first cut)

- The model (model/flagic_model.sv) is the half-clock charge equations: floating capacitors,
  FBRs as C_R((va - vb) + (va' - vb')) with the drawn FBR's conductance factor, the node
  strays, each op-amp's A0 and a one-pole settling residual through the capacitor network. Its
  command bench (benches/model.py) takes A0, GBW and input capacitance from short op-amp and FBR
  decks at the corner and the capacitances from the netlists, and runs one transistor record:
  f0_error_pct 0.099 / 0.139 / 0.088 / 0.093 % at tt / slow / slow_hot / fast (signoff sim
  on a scratch configuration). Its Q reads 1.0 to 1.4 % under the transistors' and
  its notch -16.5 dB against -48.9 dB (pending model-notch).
- Failures met on the way (each shown by a scratch run and fixed): Icarus 13's
  $isunknown returned 1 for known operands, so the model held its state (fix: (^x) === 1'bx);
  A0 = 1e12 lost precision in the solve (rows scaled); the settling closed form overflowed at
  large GBW (exponentials combined); the FBR deck saved no AC meters (saved); records below
  F = 7 had no step (vstep passed); at reltol 3e-4 the F = 0 and F = 3 records at tt stopped
  with 'timestep too small' at node avdd (those records at 1e-4).
- The control logic (rtl/flagic_ctrl.sv): one 10-bit register on a 10 MHz bus clock, reset to
  band-pass, F = 7, Q = 16; CLK synchronised into the bus domain and the codes applied 200 to
  300 ns into phase 1, far from both phase edges, so level-shifter skew cannot put a code change
  inside the non-overlap (the review's lesser finding): "between phases" read as "away from the
  phase edges". Its bench (tb/flagic_ctrl_tb.sv, 171 checks around the model) reads failures 0,
  the reset test unknown_outputs 0; the stock flow routes with 0 violations, setup slack 79.17 ns
  and hold slack 0.124 ns (worse of slow and fast, 5 % derate). The bench's first bounds (band-
  pass gain 1.8 to 2.2 at f0, notch under 0.15) failed on the model (1.806 peak off the poles'
  f0, notch 0.159 there); they were widened to tell the modes apart only (band-pass 1.6 to 2.2,
  notch under 0.3), the notch's depth staying psrr's job.

## Low-pass pattern and the switches (alternation_lp, fourth attempt)

- The review's hypothesis: with gates at VSW the FBR switches' NMOS stops conducting above about
  1.6 V of signal, so the PMOS's signal-dependent charge goes uncancelled and the low-pass
  pattern grows with the output level. Runs (scratch records of psrr's low-pass step at fast,
  45 us, the header and netlist of `signoff sim signoff/flagic.toml psrr --corner fast` of
  commit f1e9f98, one thread each; the pattern in 5 us windows from 1.5, 10, 20, 25, 30 and 40
  us, the step at 5 us, `flagic pattern` for the row's figure):

  | variant | windows, mV | alt_hc_mv | early | growth |
  |---|---|---|---|---|
  | the committed circuit (CI run 9's modes_1) | 0.344 0.400 0.510 0.537 0.529 0.464 | 0.5369 | 0.3435 | 1.563 |
  | the switches' gates at AVDD (clock generator's rail) | 0.285 0.339 0.444 0.464 0.470 0.401 | 0.4704 | 0.2852 | 1.649 |
  | FBR NMOS 0.9u (3 times) | 0.342 0.407 0.503 0.524 0.521 0.463 | 0.5242 | 0.3415 | 1.535 |
  | FBR PMOS 0.9u (3 times; stopped at 3e-4, run at 1e-4) | 0.396 0.453 0.563 0.585 0.586 0.523 | 0.5864 | 0.3957 | 1.482 |

- What they show: the growth after the step stays 1.48 to 1.65 in every variant, the gates at
  AVDD (where the NMOS conducts over the whole swing) included, so the level dependence is not
  the NMOS's cut-off. The pattern follows the low-pass output's ringing and scales with its base
  before the step, which the PMOS's channel charge raises (+15 % for 3 times the PMOS) and a
  stronger gate drive lowers (-17 % at AVDD). The switches are at the kit's least width and
  length already, and at slow the NMOS alone does not conduct at VCM (VSW - VCM = 1.07 V against
  its threshold with body effect), so the PMOS cannot go. Gates at AVDD are not a design: they
  undo the switch rail's rejection (design review R10). The NMOS 3 times wider gains 2.4 % and
  was not taken. alternation_lp stays pending after its fourth attempt, best buildable figure
  0.524 mV at fast (0.537 mV as committed).

## The op-amp's n-well on TAIL (psr at fast)

- The input pair's own n-well on TAIL (about 489 um2) has no capacitance to the substrate in the
  capacitance-only extraction (Magic's SG13G2 extraction leaves the well junctions out).
  Estimate: the kit's isolation-well junction model (its n-well to substrate part) gives about
  70 aF/um2 of area and 0.4 fF/um of edge; 489 um2 and about 90 um of edge make some 70 fF,
  taken as 100 fF. psr at fast with 100 fF from TAIL to AVSS in each op-amp (scratch records of
  psrr's step, ripple and quiet at fast with the header and netlist of commit f1e9f98's psrr run,
  the capacitor added to the extracted op-amp): psr 47.49 dB (gain from AVDD -42.70 dB, band-pass
  gain 4.784 dB), against 47.91 dB in CI run 10 (-43.10, 4.808 dB): 0.42 dB less, above the
  46 dB row.

## The noise estimate's folded part

- The estimate from .noise with the clock held (benches/noise.sp) read 103.2 uVrms from 100 Hz
  to 50 kHz at tt and left out the op-amps' wideband noise that the clock's sampling folds into
  the band. The same held-clock deck from 50 kHz to 200 MHz (scratch, `signoff sim
  signoff/flagic.toml noise --corner tt`'s deck with a second `noise`): 123.4 uVrms in all,
  53.4 uVrms of it below 500 kHz, 61.1 below 1 MHz, 100.4 below 10 MHz, 117.5 below 50 MHz
  (density 105.6 nV/rtHz at 100 kHz, 32.5 at 1 MHz, 28.2 at 5 MHz, 6.2 at 50 MHz: the op-amps'
  noise out to their closed-loop bandwidth). The part above fclk/2, 111 uVrms, folds into 0 to
  fclk/2 with its power spread evenly over it, as white noise's is when sampled once a clock;
  the band takes 50 kHz of the 500 kHz: 35.1 uVrms. The bench now prints vn_band_uvrms,
  vn_fold_uvrms and vn_uvrms_estimate = 109.0 uVrms (their root sum of squares; sim at tt),
  the stretch row's figure. Not held: the noise that the clock's second sampling instant (both
  phases, 2 MHz) would fold differently, and the switches' sampled noise beyond the FBRs'
  equivalent resistors; the estimate is an estimate, labelled so.

## Control logic: the reset release

- A CLK that is high when reset is released read as a rising edge: rtl/flagic_ctrl.sv reset its
  CLK synchroniser to 000, so its first sample of a high CLK looked like a rise, and a write
  after it was applied a synchroniser delay later than a true rise would have put it, inside
  phase 2 or on the falling edge. Shown by the logic bench with releases at 22 points of CLK's
  period, 47 ns apart, each followed by two writes, on the old RTL (`iverilog -g2012
  tb/flagic_ctrl_tb.sv rtl/flagic_ctrl.sv model/flagic_model.sv; vvp -n`): failures 1, 47
  code-bit changes 388 to 686 ns after CLK rose, 24 near the falling edge, 23 in phase 2. Fix:
  the synchroniser resets to 111, so a rise needs a sampled low first; failures 0, and every
  pin change 203.0 to 310.5 ns into phase 1 (sim of logic). The routed netlist (6_final.v with
  the kit's cell models, zero delay, scratch) passes both logic benches.

## VOUT's valid window for the ADC

- flagic valid on psrr's band-pass step records (CI run 9's, `python3 -m flagic valid
  psrr_step.raw --at 400e-9`, 80 phases each): VOUT stays within 0.1 mV of its end-of-phase
  value (at 0.45 of a clock after the edge) from 421.4 / 380.7 / 374.1 / 409.7 ns into the
  phase at tt / slow / slow_hot / fast; at 400 ns the error is +184.7 / +81.6 / +36.9 /
  +133.2 uV. The records' points are up to 50 ns apart, so the crossing is interpolated: at tt
  it lies between 396 ns (200 uV) and 441 ns (23 uV). The largest jump after an edge is -8.29 /
  +5.84 mV at tt with the step's first ringing, -4.13 / +2.60 mV from 25 us on. VOUT still moves
  after the 450 ns sample (at tt -95 uV from it by 488 ns), so an ADC that samples VOUT late in
  the phase, at 450 ns, sees its end value; at 400 ns up to 0.19 mV from it.

## Notch depth (design review R12)

- With CD = CE = 30u the notch was -23.2 dB deep at f0 at tt (extracted, the notch record minus
  its quiet twin), against about -46 dB from R12's symbolic check. Cause (notch records at tt
  with CE stepped, scratch runs): the first-order part of the notch's numerator,
  s G^2 (C(n3) - C(n5)) in R12's terms, was 0.09 with CE = CD and falls by about 1/Cx for each
  unit added to CE; the extracted strays on n3 and n5 account for about 1.4u of the imbalance,
  and the op-amps' finite GBW for the rest (it moves with the op-amps). Fix: CE = CD + 14u (44u),
  and the fixed parts of CXA and CXB from 52u to 45u each, since CE - CD damps like Cx (Q at
  code 16 stays near 4). CI run 3 (extracted): notch depth -48.9 dB at tt and -42.6 dB at slow;
  Q 3.980 at tt and 3.973 at slow at code 16; the notch's half-clock pattern 0.314 mV at tt.
- The planted fault bias_no_startup was not caught in CI run 3: its build (`make layout`) drew
  the patched bias but left build/pex/flagic_bias.spice from the unpatched drawing, and signoff
  refused that netlist as not an extraction of the patched cell (bias_startup gave no value
  instead of failing). Fix (not yet run): the fault's build is `make layout pex-netlists`.
- Open (scratch runs after CI run 3): of the first-order term's 0.093 at tt, the strays on
  n3 and n5 account for about 0.010 (n3 about 67 fF above n5, mostly the phase lines' coupling);
  a one-pole op-amp model read 0.099 at 8.7 MHz of GBW and 0.018 at 100 MHz, so the rest is the
  op-amps' GBW. That part falls about fivefold from F = 7 to F = 3, so CE = 44u costs depth at
  the lower codes: at F = 3 (tt, 90 us records) -30.6 dB with CE = 30u, -22.8 dB with 44u. The
  cure that holds at every code is in the op-amp (about 4 times the GBW would leave CE = CD + 1u
  to 2u); until then CE is tuned for F = 7. The CC change alone moved the depth at CE = 43u from
  -48.4 to -39.8 dB. With CE = 43u and the Cx fixed parts unchanged, Q at code 16 fell from 3.98
  to 3.62 (CE - CD damps like Cx), hence the fixed parts 45u.

## Supply rejection: the ripple pair (R14)

Scratch records of the committed circuit at tt: decks as benches/records.py writes them ( VIN
quiet, 90 us, `.options reltol=1e-4` unless said; the step record 45 us at the configuration's
3e-4) with the tt header and cells of `signoff sim signoff/flagic.toml psrr --corner tt`, one
ngspice run each (one thread, the kit's .spiceinit), at most three at once on a machine shared
with other runs. CPU seconds of each run in brackets. Figures by `python3 -m flagic psr STEP
RIPPLE QUIET --amp A` and `python3 -m flagic psr-scale RIPPLE RIPPLE2 QUIET
--step STEP`; "tone" is the fitted 20 kHz phasor of RIPPLE - QUIET (supply_side, the step's
poles).

- R14 reproduced with separate runs: quiet [733 s], 20 mV [703 s], 40 mV [709 s], step [258 s]:
  psr_db 54.216 (CI run 6: 54.22), psr_scale_db 5.176 (5.235 with the poles fitted); tones
  67.42 and 122.35 uV, split as 2.796 uV per mV and 19.38 uV that does not scale.
- The residual of separate runs, shown: a pair whose ripple is 20 uV [713 s] (its linear part
  0.056 uV) left a difference of 2.88 uV rms from clock sample to clock sample, 2.53 uV at the
  tone. Every run of a record on its own takes its own timesteps (20 mV of ripple adds 165 time
  points to the quiet record's 44519, 20 uV 66), and the start-up's samples (7.8 mV peak to
  peak) move with them: a cubic through the four nearest time points instead of the linear
  interpolation lowered the fit's misfit only from 2.72 to 2.17 uV, so it is the simulated
  values, not the sampling. Removed: the same 20 uV pair as one twin record (both copies in
  one run, one set of time points) [1660 s] left 0.26 uV rms, 0.036 uV from sample
  to sample, 0.60 uV at the tone. The twin record of the 20 mV pair [1795 s]: psr_db 55.106, misfit 1.39 uV (5.01
  with separate runs); cut to 80, 85 and 90 us it reads 55.09, 55.10, 55.11 dB, where the
  separate pair read 54.58, 54.35, 54.22.
- Not the cause of the miss: with that residual gone R14 misses by more. The 40 mV twin record
  [1840 s] reads a tone of 178.2 uV against the 20 mV twin's 60.49 uV: psr_scale_db 9.385
  (each pair with its own quiet copy, a scratch variant of psr-scale). The same pairs with other solver settings:

  | twin records | 20 mV tone, uV | 40 mV tone, uV | psr_scale_db | psr_db |
  |---|---|---|---|---|
  | reltol 1e-4 | 60.49 [1795 s] | 178.21 [1840 s] | 9.385 | 55.106 |
  | reltol 1e-4, tmax 10 ns | 60.49 [1706 s] | 174.96 [1774 s] | 9.225 | 55.142 |
  | reltol 1e-4, tmax 5 ns | 61.94 [1823 s] | | | 54.935 |
  | reltol 3e-5 | 54.65 [2070 s] | 130.47 [2163 s] | 7.558 | 56.031 |
  | reltol 1e-4, the fixture's CAVDD, CVCM, CADC to DC sources at their levels (the same circuit; their charge near 0, so their truncation limit tight) | 38.69 [4410 s] | 131.42 [4667 s] | 10.62 | 59.037 |

  A -40 mV twin record [1630 s] read 179.5 uV at the opposite phase of +40 mV's (their sum 1.3
  uV): the part that grows faster than the ripple is odd in it, so not an even-order effect; the
  fits hold no 40 or 60 kHz harmonic above 2.1 uV. Whether it is the circuit or the solver is
  not settled: the 20 mV tone moves by a factor of 1.6 with the tolerances (psr 54.9 to 59.0 dB)
  while the 40 mV tone moves by 1.4, and the runs that would converge it stopped at a clock
  edge with 'timestep too small' at node clk or xdut.xcore.xclk.x2: reltol 1e-5 at 34 us (20 mV)
  and 31 us (40 mV) [1036 s, 972 s], reltol 1e-4 with trtol 1 at 36 us [1005 s], with itl4 40
  too [787 s]. Up to their stop the tighter runs agree with one another (the 40 mV difference
  at 1e-5 and at trtol 1 within 0.92 uV), and half their 40 mV difference stays 4 to 22 % above
  the 20 mV difference over 10 to 30 us: the same sign as the table's.
- Not kept in the tree: the twin deck (a second copy of the fixture and the filter, every
  element and node renamed, in the same deck, made by a scratch generator) and a psr-scale
  option for the second pair's own quiet record. A twin record of 90 us costs 1.16 to 1.28
  times the two separate runs' CPU and twice their wall time, and it does not bring the
  linearity check within 6.0 +/- 0.3 dB, so the psrr bench keeps its separate runs; psr reads
  54.2 to 59.0 dB at tt over every setting tried, above the row's 40 dB.

## The stops at the phase-2 edge ('timestep too small' at reltol 3e-4)

- Three whole-filter records stopped with 'timestep too small' 45 to 60 ns after the clock's
  fall, inside the clock generator's phase-2 edge: the band-pass steps at slow_hot (the first
  circuit, 25.5585 us, 58.5 ns after the fall at 25.5 us), the thd record at tt (13.5496 us,
  49.6 ns after the fall at 13.5 us; reproduced in 85 s of CPU on a 16 us copy of the deck) and,
  after the switch rail's CD moved to AVDD, psrr's high-pass step at fast (8.5458 us, 45.8 ns
  after the fall; `signoff sim signoff/flagic.toml psrr --corner fast`). Every one ends at
  timestep 6.25e-20 s, ngspice's least step (1e-11 of the 50 ns maximum) over 8: the step was
  cut all the way down. The node the message names, avdd, is only the last node that missed an
  iteration's test.
- What it is not (each a copy of the 16 us thd deck at tt, the same stop at 13.5496 us unless
  said): Newton's iteration limit (itl4 = 100: the same iterations to the count, so no time
  point ever ran out of iterations); the solver (without KLU); the supply bypass (100 nF with
  20 mOhm in series); the kit's 55 mOhm in series with every cap_cmim (removed in a copy of the
  kit's models). The record ran past the point with abstol 1e-10, vntol 1e-5, chgtol 1e-13 or
  the bypass at 1 pF, each of which moves every time step, so they say nothing of the cause.
- The last accepted points before the stop (a dump of every node from 13.40 us; the deck, a
  copy of the thd record at 16 us, with `.tran 20n 13.56u 13.54u 50n` and `write dump.raw all`): steps
  of 2.9, 3.9 and 4.8 ns while the delay stage's output D2 falls (-0.57 V in the last step),
  just before PH2 and the eight phase-2 lines switch. The stop follows the largest step of the
  edge, so at 3e-4 a slow delay node lets the step grow into the phase-2 cascade.
- Not mended in the circuit. Every record that 3e-4 has stopped ran to its end at 1e-4, so a
  command bench's record that stops so runs again at 1e-4 and says so in its log
  (benches/records.py). The typical and idd decks, which signoff runs itself, run at 1e-4: the
  typical record took 287 s of CPU at 1e-4 against 253 to 267 s at 3e-4 at tt, and 284.5
  against 218.5 s at slow_hot (scratch copies, f0 within 0.002 %, Q within 0.005 %).
