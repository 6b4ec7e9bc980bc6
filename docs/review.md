# flagic review table

Each finding of the plan's design review (R1 to R9) and each case of the second review of the
plan, with the test or run that shows it handled and that run's result. Results are from the
schematic (no block is drawn yet), from the runs named; "not yet" names the part that comes in a
later issue.

## Design review of the plan

| # | finding | test or run | result |
|---|---|---|---|
| R1 | high-pass undamped half-clock mode (an op-amp output tied only to FBRs) | CA (V2-n4) and CB (V1-n5) fixed in every mode in cells/flagic.spice; `modes` bench: each mode's step response, poles, gains and half-clock and fclk/2 patterns early and late | each mode has the shape of the mode table at tt and slow: gain at DC and at the step's edge 0.0 and 0.10 (band-pass), 0.97 and 0.03 (low-pass), -0.04 and 0.98 (high-pass), 0.97 and 1.00 (notch); fitted poles 19968, 19967, 19867 Hz in band-pass, low-pass, high-pass (19750 Hz, Q 3.44 in notch, whose ringing is small beside its zero: the fit is rough there); the fclk/2 pattern under 0.01 mV and the half-clock pattern shrinking from the start (growth under 1); slow_hot's modes run stopped in its band-pass record (timestep too small, pending) |
| R2 | pm bench with held FBRs has no DC path: `.op` puts the op-amps at a rail | benches/held.inc: bench-only resistors across each held FBR in the ratio of its C_R (1 GOhm a unit); `pm` prints dc_max_mv, the largest V1 - VCM or V2 - VCM over its 32 cases; project row pm_dc_point (max 50 mV) | 10 MOhm a unit (the plan's 1 GOhm let the switches' nA of leakage move V1 by 112 mV); within 0.5 mV of VCM in every case whose .op converged, up to 244 mV where the .op fell back to a transient op: row pm_dc_point missed (pending) |
| R3 | phase margin worst at the smallest arrays | `pm`: F in {0, 7} x Q code in {0, 31} x four modes x clock held high and low, both loops (64), pm_min_deg the worst | pm_min_deg 61.4 (tt), 65.0 (slow), 62.6 (slow_hot), 58.0 over the 43 loops run at fast before the 40-minute limit, one of them without a crossover (pending); the worst loops are A2's at F = 0, Q code 0 and in high-pass (mode 2) |
| R4 | F = 0 off by 5 to 20 %: switches shared by the whole array | each bit group has its own four transmission gates sized in proportion (cells/flagic_fbr.spice) and phases gated per group (cells/flagic_clkgen.spice); `fbr` block bench: G_eff per code against (F + 1) | G_eff over the ideal 1.0125 at tt for every code F = 0 to 7 within +/- 0.01 % (fbr bench); `make codes` not built yet (pending make-codes) |
| R5 | f0 budget over 3 %: plate parasitics and node capacitance | C sized from the `fbr` bench's G_eff and the whole-filter `typical` run (docs/design-notes.md, "Sizing C"); no GBW predistortion | C = 521u, Cx0 = 98u; typical_f0 19950 Hz at tt (0.25 % low), f0 after trim 19880 to 20016 Hz at tt, slow, fast |
| R6 | model on F(s) disagrees by 1.4 to 2 % | not yet: the model (model/flagic_model.sv) comes in a later issue; pending row `flagic:spec:model_f0` | not yet |
| R7 | input at VCM +/- 0.5 V overloads low-pass, high-pass and notch | input range per mode in the pin table; `opamp` block bench: A0 at VCM +/- 0.3 V input and output swing at every corner; `thd` at 500 mVpp band-pass (tt, stretch row) | op-amp bench: A0 79 to 82 dB at VCM +/- 0.3 V input, A0 down 6 dB only beyond +/- 1.25 V output, every corner; thd -34.2 dBc at tt (the stretch row, -50 dBc, not met); the overload steps at slow are not run yet (pending review-r7-overload) |
| R8 | start-up row passes with no working start-up, or one that never turns off | `startup` bench from the zero state (.ic on the mirror gates, uic), VCM ramped with AVDD: t_start_us, i_startup_ua, bias_dc_err_pct; with the start-up removed (a scratch copy) it fails at every corner. The planted fault is not yet built (pending `fault-bias-startup`) | t_start_us = 0 at every corner (the bias is within 10 % before the ramp ends), start-up branch 1.4 to 2.8 pA after start, bias within 1e-4 % of its DC value; without the start-up (scratch copy) the bias stays off at every corner |
| R9 | CI about 54 minutes | records of 150 to 300 us; code 16 among the trim records (q_untrimmed is a record); psr from the last period of a 300 us record; .ci/run prints each configuration's wall time | records of 85 us (ringing), 85 + 100 us (psrr), 4 x 45 us (modes), 25 us (idd); still 72 minutes on 8 cores (first whole run), over the 30-minute aim (pending ci-time) |

## Second review of the plan (cases by number)

| case | finding | test or run | result |
|---|---|---|---|
| 1 | the undamped half-clock pattern stays at n3 (FBR2 and FBR4 pass no charge for a voltage that reverses every half clock) and shows at fclk, which a once-a-clock look reads as DC | benches/post.py samples VOUT at the end of every half clock and filters it with (-1 4 -6 4 -1)/16, which passes that pattern with gain 1 (alt_hc_mv, early and late), beside the fclk/2 pattern (alt_c2_mv); project rows on alt_hc_mv in `typical` and `modes` | held: 0.096 mV at tt in typical (row alternation_typical, max 0.5 mV), 0.14 to 0.66 mV over the five mismatch samples (the row holds the nominal run); in modes 0.20 mV (band-pass), 0.068 mV (notch), but 0.96 mV (low-pass) and 1.05 mV (high-pass) at tt, over the 0.5 mV rows: still open in low-pass and high-pass (pending alternation_lp, alternation_hp). n3's stray capacitance alone holds it in band-pass and notch; the suggested capacitor at n3 is the next attempt |
