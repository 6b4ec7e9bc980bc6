flagic: the project's review table
==================================

Each finding of the plan's design reviews (R1 to R15), the case of the second review of the
plan, and each repair that the review of the first circuit asked for, with the test or run that
shows it handled and that run's result. "Extracted" means the whole filter simulated with the
drawn cells' extracted netlists (flagic_opamp, flagic_bias, flagic_fbr, flagic_fbrh) and the
other blocks as schematics; every figure names its run. Runs named "sim" are
``signoff sim signoff/flagic.toml BENCH --corner tt`` of the committed circuit of the line;
"CI run" is the clean-clone ``.ci/run`` recorded in README.md.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - finding
     - test or run
     - result
   * - R1
     - high-pass undamped half-clock mode
     - CA and CB fixed in every mode (cells/flagic.spice); ``modes`` bench (benches/modes.py,
       flagic modes): each mode's step response, gains against the mode table, half-clock and
       fclk/2 patterns early and late; project rows alternation_bp, _lp, _hp, _notch
     - extracted, sim at tt (C = 535u, CD = CE = 30u): mode_shape_errors 0; half-clock pattern
       0.25 / 0.41 / 0.16 / 0.28 mV (band-pass, low-pass, high-pass, notch), fclk/2 under
       0.003 mV; every corner in the CI run (README)
   * - R2
     - held-clock pm bench has no DC path
     - benches/held.inc: bench resistors across each held FBR (5 MOhm a unit), the logic
       states as nodesets, itl1 = 1000; benches/pm.sp: every FBR plate to VCM through
       10 MOhm; pm prints dc_max_mv; project row pm_dc_point (50 mV)
     - three causes found and each checked by removing it (doc/design-notes.md, "The held-clock
       DC point" and "Phase margin at fast"): a latch settling between its states (the logic
       nodesets), the fallback transient op stopping short, and at fast the floating plates of
       the bit groups that are off (the plate resistors). At 3.0 V (slow, slow_hot) the direct
       solve failed on every .op: pm is now a command bench (benches/pm.py) whose DC start's
       levels of the bias, the rail and the op-amps are nodesets for every case, and a case
       left more than 5 mV off VCM runs again from a neighbour mode's DC point (doc/design-notes.md,
       "The held-clock DC point at 3.0 V"). Extracted, sim: dc_max_mv 0.54 / 0.32 / 0.40 /
       0.83 at tt / slow / slow_hot / fast, one rerun at slow and at slow_hot, every case's
       .op direct; CI run 4 (README)
   * - R3
     - phase margin worst at the smallest arrays
     - pm (benches/pm.sp): the smallest (F = 0, Q code 0) and largest (F = 7, Q code 31)
       arrays x four modes x both held phases, both loops, 32 loops; pm_min_deg the worst,
       pm_unmeasured counted. The mixed arrays too (64 loops) at tt and fast: the least of
       every mode is loop A2's at the smallest arrays
     - extracted, sim: 56.43 deg at tt and 52.84 deg at fast (mode 1, F = 0, Q code 0, loop
       A2) with CC = 2.4 pF; CC to 2.9 pF (48.4u x 40u, doc/design-notes.md): all 32 loops,
       sim: 62.51 / 63.89 / 61.84 / 59.88 deg at tt / slow / slow_hot / fast; CI run 4
       (README)
   * - R4
     - F = 0 off: switches shared by the whole array
     - own switches per bit group, phases gated per group; fbr block bench; drawn FBR row
       (signoff/flagic_fbr.toml)
     - schematic: G_eff flat over F within 0.01 %; drawn: 1.0804 at F = 0 to 1.0388 at F = 7
       (4 %, doc/crossings.md): the case is back through the drawing's fixed strays; make codes
       not built (pending make-codes)
   * - R5
     - f0 budget over 3 %
     - C sized from the measured blocks: the drawn FBR (+2.9 % over the schematic) and the
       extracted whole filter at tt; no GBW predistortion (doc/design-notes.md)
     - C = 535u, Cx0 = 104u; extracted, sim at tt: f0 20025 Hz, Q 3.995 at code 16; every
       corner and the mismatch samples in the CI run (README)
   * - R6
     - model on F(s) disagrees
     - model/flagic_model.sv, the half-clock charge equations with each op-amp's A0 and
       settling residual, each FBR's effective capacitance and the node strays, its parameters
       from block runs at the corner (benches/model.py, row model_f0)
     - model's f0 within 0.100 % of the transistors' at tt (sim, 35 us records); Q 1.27 %
       under the transistors' and the notch not predicted (pending model-notch)
   * - R7
     - input overload in low-pass, high-pass, notch
     - pin table's input ranges; opamp bench (A0 at VCM +/- 0.3 V, swing), thd bench (fit of
       harmonics beside the start-up pair)
     - opamp at the crossings (doc/crossings.md): A0 >= 80.7 dB, swing >= 1.3 V where the bench
       ran. benches/overload.sp and flagic overload at slow: the full-scale notch step holds
       the op-amp inputs at +539 mV (as the mode table says), outputs within +/- 0.6 V; the
       1 V low-pass step (reltol 1e-4) drives VOUT to the rail and the inputs to +1209 mV for
       as long as VIN stays up (DC gain 1); the 1 V high-pass step (reltol 1e-4, sim) takes
       the outputs out of VCM +/- 0.6 V for 58 us, back for good 112.6 us after the step,
       the inputs to +924 mV and then towards VCM + 0.5 V (VIN/2 at DC) while VIN stays up.
       THD -71.91 / -73.08 / -72.87 dBc at
       slow / slow_hot / fast (doc/design-notes.md, "Review runs R7 and R14")
   * - R8
     - start-up row passes with a dead start-up
     - startup bench from the zero state; bias row (signoff/flagic_bias.toml) with the
       start-up branch through bench replicas; planted fault tests/faults/bias_no_startup.patch
       (MS left out of schematic and layout), [[fault]] on bias_startup
     - bias starts within the ramp at every corner (t_start_us 0); the fault run reads
       30.02 us (tt, a copy of the project with the patch): caught; in the CI run at every
       corner
   * - R9
     - CI too long
     - the drawn cells' fingers merged for the whole-filter benches (2.3 times less CPU); the
       ringing fit from 2.5 clocks after the step, so records of 45 us (f0 within 0.005 %, Q
       0.05 % of 65 us); psrr ripple and quiet 90 us (0.01 dB); the mode checks in psrr's
       records; pm 32 loops; KLU; records that start only while fewer ngspice runs than
       cores run, the longest first, with signoff starting four times as many bench runs as
       cores; trim on 35 us fit records; the model fault caught by the capacitor block's AC
       row; one simulation for every record of the same content (model, typical and idd on
       psrr's records, the trim pair at slow and slow_hot); the tests and the drawn blocks'
       configurations beside flagic.toml; .ci/run prints each bench run's wall time and its
       records' CPU (doc/design-notes.md, "CI time" and "CI time: the load, the queue and the
       fit records")
     - CI run 10 (README): 2291 s, 38.2 minutes on 8 cores, 252.4 CPU-minutes of records;
       CI run 9 of the state before the shared records: 3098 s, 366.2 CPU-minutes

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - case
     - finding
     - test or run
     - result
   * - 1
     - the undamped half-clock pattern at n3, looked for at the wrong frequency
     - flagic pattern (half-clock samples through (-1 4 -6 4 -1)/16); rows alternation_typical
       (tt, now over the five mismatch samples) and alternation_bp/_lp/_hp/_notch (every
       corner); CD and CE (30u each) from n3 and n5 to VCM
     - low-pass 0.96 mV and high-pass 1.05 mV on the first circuit; with CD = CE = 6u 0.63 /
       0.65 mV (schematic), 20u 0.24 / 0.25 mV (schematic), then the drawn FBRs' unequal plate
       strays raised it (0.56 mV low-pass, extracted, 20u); 30u: 0.41 / 0.16 mV (extracted, sim
       at tt); corners and samples in the CI run

Review of the changes after the first circuit
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - finding
     - test or run
     - result
   * - R10
     - psr 28 dB: the input pairs' gate-to-well capacitance; the switches' gate level
     - input pairs in own n-wells on TAIL; switch rail flagic_vsw for the phase-line drivers
       and the switch n-wells; psrr bench; op-amp row bench of the drawn op-amp
     - psr 61.99 dB at tt (first repaired circuit, op-amp drawn, sim); all drawn cells
       extracted: 56.76 dB at tt with the first rail, 55.73 dB with the second (sim; 55.81 dB
       with an ideal rail); every corner in CI run 3 (README)
   * - R11
     - with switch gates at VSW the charge balance and the FBR's conductance move
     - fbr bench and the drawn FBR row at every corner; C resized from the extracted filter
     - drawn G_eff 1.0333 to 1.0427 over the corners (row band 1.028 to 1.049); patterns above
   * - R12
     - a capacitor at n3 alone fills the notch
     - equal CD and CE; modes prints notch_depth_db from the notch record minus its quiet
       twin, fitted with the band-pass poles
     - -23.2 dB at tt with CD = CE (extracted, sim). Cause (doc/design-notes.md, "Notch
       depth"): the first-order term was 0.09, of which the strays on n3 and n5 account for
       about 1.4u and the op-amps' finite GBW for the rest; CE = CD + 14u cancels it at tt
       (the notch records); every corner in CI run 3 (README)
   * - R13
     - VSW low at power-up forward-biases switch wells
     - rail referenced to VCM by a follower in its own well; pull-up from AVDD released by the
       bias's RUN flag; startup prints vsw_margin_min_v
     - -0.40 V at tt, at AVDD 0.85 V (below the pull-up's threshold), -0.46 V worst at the
       crossings; the rail leads from AVDD = 1 V on (doc/design-notes.md). Second cut of the
       rail (a current-mirror loop, 50 pF): -0.389 / -0.449 / -0.378 / -0.324 V at tt / slow /
       slow_hot / fast (sim). CD moved to AVDD, so that VSW ramps with AVDD below the pull-up's
       threshold: -9.4e-07 / -9.1e-07 / -9.2e-07 / -9.5e-07 V (the ramp's first point; sim).
       Ramps of 1 ms reached -0.66 V at slow once RUN released the pull-up, while AVDD could
       not yet carry the loop's two diodes; a second pull-up, held on by a supply sense until
       it can, and a 1 ms ramp in the startup bench (row vsw_slow_ramp): 0.456 / 0.201 /
       0.446 / 0.467 V where AVDD is above 1 V (sim; doc/design-notes.md, "Switch rail,
       start-up coupling")
   * - R14
     - records that differ in more than the quantity measured
     - psrr: step, ripple and quiet records; flagic psr (difference, poles from the step minus
       quiet); thd: harmonics fitted beside the damped pair; tests of known answer
     - tests: psr within 0.03 dB of planted gains; thd of an ideal biquad -155.9 dBc, planted
       -60 dBc reads -60.0. The 40 mV linearity run at tt: +5.18 dB, missed (6.0 +/- 0.3):
       19.4 uV of the 20 mV response does not scale with the ripple, so psr reads 1.6 dB
       under its linear part (pending psr-linearity; doc/design-notes.md, "Review runs R7
       and R14")
   * - R15
     - CI over its budget
     - as R9
     - as R9

Repairs asked by the review of the first circuit
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 65

   * - item
     - repair
     - test or run and result
   * - 1
     - supply rejection
     - as R10; the design notes' first-attempt analysis corrected ("Supply rejection")
   * - 2
     - psr record pair with VIN quiet
     - benches/psrr.py and flagic psr (R14)
   * - 3
     - THD measurement
     - flagic thd; -67.0 dBc on a tt schematic record where the old DFT read -31.2; the
       circuit's figure at tt in the CI run (stretch row)
   * - 4
     - measurements as product code
     - flagic pattern, psr, psr-scale, thd, overload, modes, and flagic.pmlog for pm's log;
       tests of known answer in tests/
   * - 5
     - briefs out, one document folder
     - docs/ removed; this file is the review table
   * - 6
     - alternation over the samples; low-pass and high-pass under 0.5 mV
     - second review case 1
   * - 7
     - pm: every loop measured, no fallback op, CI time
     - R2, R3: every loop measured and no .op left off VCM at every corner (sim, 1.5 to 9.1
       minutes a corner); CI run 4 (README)
   * - 8
     - slow_hot stop at 25.5585 us
     - the repaired circuit's band-pass record at slow_hot ran to its end (sim of typical at
       slow_hot, schematic: f0 19819 Hz, Q 4.015). The same stop came back at reltol 3e-4 in
       the thd record at tt and psrr's high-pass step at fast, each 45 to 60 ns after the
       clock's fall, after the largest step of the phase-2 edge (D2 falling), down to ngspice's
       least step; not Newton's limit, the solver, the supply bypass or the cap_cmim series
       resistance (each removed in a copy, the stop unchanged); the device behind it is not
       found. Every such record ran at 1e-4: a command bench's stopped record runs again at
       1e-4 (a notch record with its twin), the typical and idd decks run at 1e-4
       (doc/design-notes.md, "The stops at the phase-2 edge"); psrr at fast ran so (sim)
   * - 9
     - style
     - every source file has one ruled banner; labels beside the devices; sizes' reasons in
       doc/design-notes.md ("Sizes and their reasons, by block")

Repairs asked by the review of the drawn core and the model's first cut
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 65

   * - item
     - repair
     - test or run and result
   * - 1
     - equal frequency steps (R16)
     - FBRs drawn again, one unit a column between AVSS fences (doc/design-notes.md, "The
       FBRs drawn again for equal steps"): factors over F = 0 to 7 within 0.264 % (full) and
       0.292 % (half) at tt, F = 0 against F = 7 within 0.1 % at every corner (rows
       fbr_step_f0, fbrh_step_f0); C from 535u to 562u; the model's row over the codes and
       make codes on the new drawing: open (signoff/pending, fbr-equal-steps)
   * - 2
     - capacitor strays guessed
     - open (signoff/pending, layout-flagic_caps)
   * - 3
     - notch below F = 7 (R17, R18)
     - open (signoff/pending, notch-lower-codes)
   * - 4
     - the model's op-amp part unchecked (R19)
     - open (signoff/pending, model-notch)
   * - 5
     - control logic's reset release
     - rtl/flagic_ctrl.sv: the CLK synchroniser resets to 111, so a CLK high at release is no
       rising edge. The logic bench releases reset at 22 points of CLK's period (11 with CLK
       high), each followed by two writes: the old RTL read failures 1 (47 code-bit changes
       388 to 686 ns after CLK rose, 23 of them in phase 2), the mended one 0 (sim of logic:
       325 checks, pin changes 203.0 to 310.5 ns into phase 1). The old reset value is a
       planted fault (tests/faults/logic_clk_sync_reset_low.patch, caught by logic_bench). The
       reset test checks all 21 output bits ($bits of the concatenation); a scratch RTL with
       rdata[9] unknown reads 5 unknowns with it, 2 with the old 20-bit check. Flow: setup
       79.181 ns, hold 0.1241 ns, 0 violations (sim)
   * - 6
     - switches sized for gates at AVDD
     - scratch low-pass steps at fast (doc/design-notes.md, "Low-pass pattern and the
       switches"): NMOS 3 times wider 0.524 mV, PMOS 3 times 0.586 mV, gates at AVDD 0.470 mV,
       against 0.537 mV; the growth after the step (1.48 to 1.65) stays in every variant, so it
       is not the NMOS's cut-off. With the FBRs drawn again for equal steps (item 1) the
       pattern fell in every mode: low-pass 0.262 / 0.207 / 0.216 / 0.313 mV (CI run 11),
       alternation_lp met
   * - 7
     - Makefile's layout dependencies; port table; one step finder; one SPICE number parser;
       flagic overload on a truncated file; documents
     - doc/conventions.md's port table agrees with every .subckt line, and
       tests/test_conventions.py compares them (6 mismatches on the old table); the step is
       found in flagic.step alone (a test checks that no other module searches for it);
       flagic.spice.value parses SPICE numbers for flagic.fingers and the model bench
       (tests/test_spice.py; 5.7um is 5.7u); flagic overload refuses a truncated file and a
       backward time (tests/test_overload.py); the pending row bench-opamp-crossings restored;
       the README lists the tools make test needs. The Makefile's layout dependencies: open
   * - 6a
     - the op-amp's n-well on TAIL left out of the extraction
     - 100 fF from TAIL to AVSS in each op-amp (estimate from the kit's well-junction model),
       psr at fast 47.49 dB against 47.91 dB (scratch records; doc/design-notes.md, "The
       op-amp's n-well on TAIL")
   * - 6b
     - noise estimate without the folded wideband noise
     - benches/noise.sp adds the held-clock noise above fclk/2 (to 200 MHz), folded into the
       band by its share of fclk/2: vn_fold_uvrms 35.1, vn_uvrms_estimate 109.0 uVrms against
       103.2 (sim at tt; doc/design-notes.md, "The noise estimate's folded part")
   * - 8
     - when VOUT is valid for the ADC
     - flagic valid (tests/test_valid.py, settling records of known answer), printed by psrr
       from its band-pass step at every corner with the sampling instant 400 ns into the
       phase. On CI run 9's records (the same circuit): VOUT within 0.1 mV of its end-of-phase
       value from 421.4 / 380.7 / 374.1 / 409.7 ns into the phase at tt / slow / slow_hot /
       fast, the error at 400 ns +184.7 / +81.6 / +36.9 / +133.2 uV; the largest jump after an
       edge -8.29 to +5.84 mV at tt with the step's first ringing, -4.13 to +2.60 mV from 25 us
   * - R20
     - CI CPU
     - records of one content simulated once for every bench (benches/records.py); typical,
       idd and model on psrr's records; the trim pair at slow and slow_hot one record each;
       the tests and the drawn blocks' configurations beside flagic.toml (doc/design-notes.md,
       "CI time: the load, the queue and the fit records"); the table of CPU a record from
       CI run 10 in doc/ci_cpu.md: 252.4 CPU-minutes, about 268 with flagic_caps' estimate and
       the second model fault; CI run 10 38.2 minutes, about 49 at CI run 9's slower speed
       (packing 6.7 of 8 cores)
   * - 9
     - supply rejection's VCM source unstated
     - the datasheet's VCM pin row and the README's psr row name the fixture's source
       (benches/fixture.inc): 50 Ohm with 1 nF at the pin; a higher source impedance lowers
       the supply rejection
