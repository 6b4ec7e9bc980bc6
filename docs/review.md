# flagic review table

Each finding of the plan's design review (R1 to R9) and each case of the second review of the
plan, with the test or run that shows it handled and that run's result. Results are from the
schematic (no block is drawn yet), from the runs named; "not yet" names the part that comes in a
later issue.

## Design review of the plan

| # | finding | test or run | result |
|---|---|---|---|
| R1 | high-pass undamped half-clock mode (an op-amp output tied only to FBRs) | CA (V2-n4) and CB (V1-n5) fixed in every mode in cells/flagic.spice; `modes` bench: each mode's step response, poles, gains and half-clock and fclk/2 patterns early and late | RESULT_R1 |
| R2 | pm bench with held FBRs has no DC path: `.op` puts the op-amps at a rail | benches/held.inc: bench-only resistors across each held FBR in the ratio of its C_R (1 GOhm a unit); `pm` prints dc_max_mv, the largest V1 - VCM or V2 - VCM over its 32 cases; project row pm_dc_point (max 50 mV) | RESULT_R2 |
| R3 | phase margin worst at the smallest arrays | `pm`: F in {0, 7} x Q code in {0, 31} x four modes x clock held high and low, both loops (64), pm_min_deg the worst | RESULT_R3 |
| R4 | F = 0 off by 5 to 20 %: switches shared by the whole array | each bit group has its own four transmission gates sized in proportion (cells/flagic_fbr.spice) and phases gated per group (cells/flagic_clkgen.spice); `fbr` block bench: G_eff per code against (F + 1) | RESULT_R4 |
| R5 | f0 budget over 3 %: plate parasitics and node capacitance | C sized from the `fbr` bench's G_eff and the whole-filter `typical` run (docs/design-notes.md, "Sizing C"); no GBW predistortion | RESULT_R5 |
| R6 | model on F(s) disagrees by 1.4 to 2 % | not yet: the model (model/flagic_model.sv) comes in a later issue; pending row `flagic:spec:model_f0` | not yet |
| R7 | input at VCM +/- 0.5 V overloads low-pass, high-pass and notch | input range per mode in the pin table; `opamp` block bench: A0 at VCM +/- 0.3 V input and output swing at every corner; `thd` at 500 mVpp band-pass (tt, stretch row) | RESULT_R7 |
| R8 | start-up row passes with no working start-up, or one that never turns off | `startup` bench from the zero state (.ic on the mirror gates, uic), VCM ramped with AVDD: t_start_us, i_startup_ua, bias_dc_err_pct; with the start-up removed (a scratch copy) it fails at every corner. The planted fault is not yet built (pending `fault-bias-startup`) | RESULT_R8 |
| R9 | CI about 54 minutes | records of 150 to 300 us; code 16 among the trim records (q_untrimmed is a record); psr from the last period of a 300 us record; .ci/run prints each configuration's wall time | RESULT_R9 |

## Second review of the plan (cases by number)

| case | finding | test or run | result |
|---|---|---|---|
| 1 | the undamped half-clock pattern stays at n3 (FBR2 and FBR4 pass no charge for a voltage that reverses every half clock) and shows at fclk, which a once-a-clock look reads as DC | benches/post.py samples VOUT at the end of every half clock and filters it with (-1 4 -6 4 -1)/16, which passes that pattern with gain 1 (alt_hc_mv, early and late), beside the fclk/2 pattern (alt_c2_mv); project rows on alt_hc_mv in `typical` and `modes` | RESULT_C1 |
