# Block benches at the crossings of the specification's ranges

The binding rows hold over AVDD 3.0 to 3.6 V and -40 to 85 C; the locked corners (tt, slow,
slow_hot, fast) take four points of that box. Before those corners count as closed, each block's
own bench ran once, outside CI, at the crossings below: vsw, clkgen, ls, mode, opamp, fbr and
startup (benches/*.sp, unchanged), each with `signoff sim` at one corner, on a scratch copy of
signoff/flagic.toml whose limits file carried these corners in place of the locked ones (the
locked file and the repository's configuration are unchanged). signoff set the kit's corner
libraries (MOS lv and hv and diodes at the process, res, cap and hbt at the passives given),
`.temp`, `vdd` and `dvdd`; one ngspice thread a run. What was simulated: the extracted netlists
(Magic) of flagic_opamp, flagic_bias, flagic_fbr and flagic_fbrh, from their GDS under
build/layout/ as drawn on 2026-12-24 (signoff reported "Configured netlists" for those), and the
schematics of flagic_vsw, flagic_clkgen, flagic_ls and flagic_mode. So vsw and startup run the
extracted bias with the schematic rail; clkgen the schematic clock generator with the extracted
FBRs. The locked tt is the reference column. A run whose ngspice analysis stopped is void
(signoff voided it); its figures are shown with "(v)" and are not a measurement. Bold: outside
the budget of the architecture's block table ("Blocks, ports and budgets"), judged as the
budget column says.

| column | process | AVDD | temp | res, cap, hbt | DVDD |
|---|---|---|---|---|---|
| S3.0c | ss | 3.0 V | -40 C | wcs | 1.08 V (the locked slow) |
| F3.0h | ff | 3.0 V | 85 C | bcs | 1.08 V |
| F3.6c | ff | 3.6 V | -40 C | bcs | 1.32 V |
| Fw3.3 | ff | 3.3 V | 27 C | wcs | 1.2 V |
| Sb3.3 | ss | 3.3 V | 27 C | bcs | 1.2 V |
| S3.6h | ss | 3.6 V | 85 C | wcs | 1.32 V |
| T3.0c | tt | 3.0 V | -40 C | typical | 1.08 V |
| T3.6h | tt | 3.6 V | 85 C | typical | 1.32 V |
| tt (ref) | tt | 3.3 V | 27 C | typical | 1.2 V (the locked tt) |
| LF-c, LF-h | ff | 3.6 V | -40 C, 85 C | bcs | 1.08 V (level shifter only) |
| LS-c, LS-h | ss | 3.6 V | -40 C, 85 C | wcs | 1.08 V (level shifter only) |

## vsw: the switch rail

The rail with the bias, a 15 uA bench sink for the drivers, VCM through 50 Ohm. idd_bias_vsw_ua
is the AVDD current of the bias (both outputs included) and the rail together.

| figure | S3.0c | F3.0h | F3.6c | Fw3.3 | Sb3.3 | S3.6h | T3.0c | T3.6h | tt (ref) | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| vsw_v | 2.533 | 2.599 | 2.833 | 2.609 | 2.842 | 2.921 | 2.523 | 2.917 | 2.720 |  |
| run_v | 3.000 | 3.000 | 3.600 | 3.300 | 3.300 | 3.600 | 3.000 | 3.600 | 3.300 |  |
| ib3_v | 2.018 | 2.130 | 2.690 | 2.448 | 2.297 | 2.658 | 2.058 | 2.692 | 2.375 |  |
| vsw_above_swing_v | 0.433 | 0.499 | 0.433 | 0.359 | 0.592 | 0.521 | 0.423 | 0.517 | 0.47 | >= 0.2 V (VSW above VCM + 0.6 V) |
| vsw_below_avdd_v | 0.467 | 0.401 | 0.767 | 0.691 | 0.458 | 0.679 | 0.477 | 0.683 | 0.58 | >= 0.2 V (VSW below AVDD) |
| idd_bias_vsw_ua | 41.76 | **71.76** | **57.75** | 49.51 | **64.97** | **57.43** | 47.53 | **65.04** | **56.20** | <= 55 uA (bias 25 uA with outputs + rail 30 uA) |
| vsw_avdd_db | **-28.99** | **-29.24** | **-28.75** | **-29.75** | **-29.63** | **-28.29** | **-29.72** | **-28.23** | **-29.89** | <= -30 dB (AVDD to VSW at 20 kHz) |

The window holds everywhere (least margin 0.36 V above, 0.40 V below). The AVDD rejection misses
30 dB by 0.1 to 1.8 dB at every crossing and at tt. Scratch decks copied from the S3.0c run
(-29.0 dB as built) place the path: with IB3 from an ideal 3.67 uA sink and RUN at AVDD, the
same rail reads -49.5 dB; with the bias on a clean supply of its own, -38.1 dB. So the ripple is
the bias's IB3 current moving with AVDD (its supply sensitivity, then the IB3 output's own
conductance), copied six times by MC into the follower MF, whose small gm turns it into VSW
ripple; MU (off, RUN = AVDD) adds nothing. The current: the rail alone (idd_bias_vsw_ua less the
opamp bench's idd_bias_ua at the same crossing) is 27.6 uA (S3.0c) to 47.6 uA (F3.0h), 37.3 uA
at tt, against its 30 uA: MC is six times a 5 uA reference plus the reference itself.

## clkgen: the clock generator with five extracted FBRs, F = 7

| figure | S3.0c | F3.0h | F3.6c | Fw3.3 | Sb3.3 | S3.6h | T3.0c | T3.6h | tt (ref) | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| vsw_v | 2.416 | 2.519 | 2.714 | 2.497 | 2.729 | 2.775 | 2.423 | 2.788 | 2.607 | VCM + 0.8 V to AVDD - 0.2 V, drivers running |
| nonoverlap_ns | 13.64 | 16.22 | **7.232** | 13.90 | 12.95 | 17.91 | 11.38 | 15.20 | 13.58 | >= 10 ns |
| t_rise_ns | **8.407** | **9.481** | **6.579** | **6.740** | **10.61** | **9.674** | **7.563** | **8.633** | **8.157** | <= 5 ns |
| t_fall_ns | 3.387 | 3.734 | 2.368 | 2.979 | 3.698 | 4.006 | 2.987 | 3.597 | 3.304 | <= 5 ns |
| skew_ns | 1.530 | 0.981 | 0.847 | 1.111 | 1.399 | 1.638 | 1.204 | 1.239 | 1.227 |  |
| idd_clkgen_ua | 2.826 | 3.385 | 4.041 | 4.261 | 3.103 | 4.411 | 2.889 | 4.486 | 3.629 |  |

The rise time misses 5 ns at every crossing and at tt; the fall time holds. A scratch copy of the
Sb3.3 run that prints each line's edge: the P lines (the NMOS switch gates) rise in 5.6 to
10.6 ns, the PB lines in 3.8 to 5.6 ns, every fall within 3.7 ns. The rise is the line driver's
PMOS (2 um / 0.4 um, source at VSW, so 2.4 to 2.9 V of gate drive) into a line that now carries
the drawn FBRs' straps (about 350 fF, design notes) and, on P, the switches' channel charge as they
turn on. The non-overlap misses at ff, 3.6 V, -40 C alone (7.2 ns; 13.6 ns at tt): the long-L
delay stages are fastest cold, not at the locked fast corner (ff, 3.6 V, 85 C). The least
non-overlap is group K3's phase-1-off to phase-2-on edge at every crossing. skew_ns (0.85 to
1.64 ns) has no number in the budget; the design notes' first cut read 0.15 ns.

## ls: the level shifter

At the crossings, X1 at the corner's DVDD and X2 (figures ending in _lo) at DVDD 1.08 V, both at
the corner's AVDD. The raw measurement times (ta1r, ty1r, tr1, iah1, ...) from which these are
computed are left out.

| figure | S3.0c | F3.0h | F3.6c | Fw3.3 | Sb3.3 | S3.6h | T3.0c | T3.6h | tt (ref) | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| delay_y_rise_ns | 0.749 | 0.609 | 0.409 | 0.507 | 0.673 | 0.618 | 0.634 | 0.54 | 0.584 |  |
| delay_y_fall_ns | 1.293 | 1.165 | 0.68 | 0.895 | 1.211 | 1.167 | 1.069 | 1.014 | 1.035 |  |
| delay_yb_fall_ns | 1.298 | 1.286 | 0.78 | 1.015 | 1.277 | 1.263 | 1.131 | 1.131 | 1.134 |  |
| delay_yb_rise_ns | 0.746 | 0.495 | 0.308 | 0.391 | 0.611 | 0.527 | 0.575 | 0.43 | 0.487 |  |
| edge_y_rise_ns | 0.338 | 0.284 | 0.193 | 0.231 | 0.338 | 0.349 | 0.264 | 0.282 | 0.27 |  |
| edge_y_fall_ns | 0.354 | 0.415 | 0.261 | 0.329 | 0.392 | 0.427 | 0.317 | 0.391 | 0.357 |  |
| duty_a_pct | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 |  |
| duty_y_pct | 50.05 | 50.06 | 50.03 | 50.04 | 50.05 | 50.05 | 50.04 | 50.05 | 50.05 |  |
| duty_yb_pct | 50.06 | 50.08 | 50.05 | 50.06 | 50.07 | 50.07 | 50.06 | 50.07 | 50.06 |  |
| duty_err_y_pct | 0.0544 | 0.0556 | 0.0271 | 0.0388 | 0.0538 | 0.0549 | 0.0435 | 0.0474 | 0.0451 |  |
| duty_err_yb_pct | 0.0552 | 0.0791 | 0.0472 | 0.0624 | 0.0666 | 0.0736 | 0.0556 | 0.0701 | 0.0647 |  |
| iavdd_static_pa | 6.613 | 171.0 | 12.37 | 19.78 | 7.431 | 18.04 | 6.637 | 54.04 | 8.590 |  |
| idvdd_static_pa | 2.628 | 3544.7 | 49.56 | 446.8 | 5.807 | 70.19 | 7.866 | 640.3 | 45.56 |  |
| iavdd_clocked_ua | 0.328 | 0.349 | 0.425 | 0.385 | 0.365 | 0.406 | 0.333 | 0.417 | 0.374 |  |
| delay_y_rise_lo_ns | 0.749 | 0.609 | 0.568 | 0.595 | 0.829 | 0.898 | 0.634 | 0.744 | 0.693 |  |
| delay_y_fall_lo_ns | 1.293 | 1.165 | 0.848 | 0.996 | 1.436 | 1.552 | 1.069 | 1.274 | 1.180 |  |
| delay_yb_fall_lo_ns | 1.298 | 1.286 | 0.943 | 1.105 | 1.443 | 1.568 | 1.131 | 1.349 | 1.248 |  |
| delay_yb_rise_lo_ns | 0.746 | 0.495 | 0.467 | 0.486 | 0.823 | 0.883 | 0.575 | 0.669 | 0.626 |  |
| edge_y_rise_lo_ns | 0.338 | 0.284 | 0.202 | 0.242 | 0.389 | 0.441 | 0.264 | 0.331 | 0.293 |  |
| edge_y_fall_lo_ns | 0.354 | 0.415 | 0.261 | 0.329 | 0.392 | 0.427 | 0.317 | 0.391 | 0.354 |  |
| duty_y_lo_pct | 50.05 | 50.06 | 50.03 | 50.04 | 50.06 | 50.07 | 50.04 | 50.05 | 50.05 |  |
| duty_yb_lo_pct | 50.06 | 50.08 | 50.05 | 50.06 | 50.06 | 50.07 | 50.06 | 50.07 | 50.06 |  |
| duty_err_y_lo_pct | 0.0544 | 0.0556 | 0.028 | 0.0401 | 0.0607 | 0.0654 | 0.0435 | 0.053 | 0.0487 |  |
| duty_err_yb_lo_pct | 0.0552 | 0.0791 | 0.0476 | 0.0619 | 0.062 | 0.0685 | 0.0556 | 0.068 | 0.0622 |  |
| iavdd_static_lo_pa | 6.613 | 171.0 | 12.37 | 19.78 | 7.431 | 18.04 | 6.637 | 54.04 | 8.590 |  |
| idvdd_static_lo_pa | 2.628 | 3544.7 | 25.80 | 402.1 | 4.141 | 56.31 | 7.866 | 527.7 | 40.69 |  |

DVDD 1.08 V with AVDD 3.6 V (both shifters at 1.08 V, so the _lo figures repeat these):

| figure | LF-c | LF-h | LS-c | LS-h | budget |
|---|---|---|---|---|---|
| delay_y_rise_ns | 0.568 | 0.636 | 0.795 | 0.898 |  |
| delay_y_fall_ns | 0.848 | 1.073 | 1.258 | 1.552 |  |
| delay_yb_fall_ns | 0.944 | 1.194 | 1.255 | 1.570 |  |
| delay_yb_rise_ns | 0.467 | 0.518 | 0.799 | 0.883 |  |
| edge_y_rise_ns | 0.203 | 0.264 | 0.339 | 0.439 |  |
| edge_y_fall_ns | 0.263 | 0.366 | 0.32 | 0.43 |  |
| duty_a_pct | 50.00 | 50.00 | 50.00 | 50.00 |  |
| duty_y_pct | 50.03 | 50.04 | 50.05 | 50.07 |  |
| duty_yb_pct | 50.05 | 50.07 | 50.05 | 50.07 |  |
| duty_err_y_pct | 0.028 | 0.0437 | 0.0463 | 0.0654 |  |
| duty_err_yb_pct | 0.0477 | 0.0676 | 0.0456 | 0.0687 |  |
| iavdd_static_pa | 12.37 | 229.5 | 7.938 | 18.04 |  |
| idvdd_static_pa | 25.80 | 3544.7 | 2.628 | 56.31 |  |
| iavdd_clocked_ua | 0.44 | 0.447 | 0.431 | 0.438 |  |

The shifter works at every crossing and at DVDD 1.08 V with AVDD 3.6 V at ff and ss, both
temperature ends: every edge passed, delays 0.31 to 1.57 ns, duty cycle within 0.08 % of the
input's. Static current is leakage only: at most 3.5 nA from DVDD and 0.23 nA from AVDD (ff,
85 C).

## mode: the selectors

The bench prints Ron for each mode (bp, lp, hp, nt), each end and each level (VCM - 0.6 V, VCM,
VCM + 0.6 V); the table gives the largest of the four modes, which differ by at most
0.03 % at any crossing. No block budget gives a number for Ron; the settling figures
(0.1 % of the selector alone) sit far inside a 500 ns half clock.

| figure | S3.0c | F3.0h | F3.6c | Fw3.3 | Sb3.3 | S3.6h | T3.0c | T3.6h | tt (ref) | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| ron_{mode}_e3_lo | 1848.2 | 2654.5 | 1425.7 | 1999.2 | 2361.8 | 2796.4 | 1707.8 | 2571.4 | 2176.9 |  |
| ron_{mode}_e3_mid | 2746.0 | 2784.7 | 1373.5 | 2000.2 | 2800.2 | 2788.2 | 2234.1 | 2395.1 | 2353.5 |  |
| ron_{mode}_e3_hi | 2994.7 | 2564.6 | 1489.5 | 2031.2 | 3126.1 | 2987.0 | 2523.5 | 2414.3 | 2521.3 |  |
| ron_{mode}_e5_lo | 1848.2 | 2654.5 | 1425.7 | 1999.2 | 2361.8 | 2796.4 | 1707.8 | 2571.4 | 2176.9 |  |
| ron_{mode}_e5_mid | 2746.0 | 2784.6 | 1373.5 | 2000.2 | 2800.2 | 2788.2 | 2234.1 | 2395.1 | 2353.5 |  |
| ron_{mode}_e5_hi | 2994.4 | 2564.5 | 1489.5 | 2031.2 | 3126.1 | 2987.0 | 2523.2 | 2414.3 | 2521.3 |  |
| ron_{mode}_e4_lo | 886.1 | 1280.7 | 688.3 | 963.9 | 1135.6 | 1349.1 | 820.4 | 1242.0 | 1048.2 |  |
| ron_{mode}_e4_mid | 1312.7 | 1359.8 | 666.4 | 973.2 | 1355.6 | 1359.7 | 1073.7 | 1170.0 | 1142.6 |  |
| ron_{mode}_e4_hi | 1498.1 | 1281.7 | 734.1 | 1010.1 | 1560.5 | 1485.7 | 1262.0 | 1199.9 | 1256.0 |  |
| ron_{mode}_exa_lo | 223.1 | 314.1 | 171.3 | 237.5 | 280.6 | 331.1 | 205.6 | 304.6 | 258.6 |  |
| ron_{mode}_exa_mid | 356.2 | 342.8 | 171.5 | 246.7 | 346.8 | 341.8 | 286.2 | 293.6 | 290.8 |  |
| ron_{mode}_exa_hi | 380.5 | 326.5 | 195.2 | 260.4 | 396.9 | 379.3 | 320.9 | 306.7 | 321.8 |  |
| ron_{mode}_exb_lo | 223.1 | 314.1 | 171.3 | 237.5 | 280.6 | 331.1 | 205.6 | 304.6 | 258.6 |  |
| ron_{mode}_exb_mid | 356.2 | 342.8 | 171.5 | 246.7 | 346.8 | 341.8 | 286.2 | 293.6 | 290.8 |  |
| ron_{mode}_exb_hi | 380.5 | 326.5 | 195.2 | 260.4 | 396.9 | 379.3 | 320.9 | 306.7 | 321.8 |  |
| ron_max_e3 | 2994.7 | 2784.7 | 1489.5 | 2031.2 | 3126.1 | 2987.0 | 2523.5 | 2571.4 | 2521.3 |  |
| ron_max_e5 | 2994.4 | 2784.6 | 1489.5 | 2031.2 | 3126.1 | 2987.0 | 2523.2 | 2571.4 | 2521.3 |  |
| ron_max_e4 | 1498.1 | 1359.8 | 734.1 | 1010.1 | 1560.5 | 1485.7 | 1262.0 | 1242.0 | 1256.0 |  |
| ron_max_exa | 380.5 | 342.8 | 195.2 | 260.4 | 396.9 | 379.3 | 320.9 | 306.7 | 321.8 |  |
| ron_max_exb | 380.5 | 342.8 | 195.2 | 260.4 | 396.9 | 379.3 | 320.9 | 306.7 | 321.8 |  |
| settle_cx_ns | 12.35 | 11.13 | 6.336 | 8.453 | 12.89 | 12.31 | 10.42 | 9.959 | 10.45 |  |
| settle_fbr4_ns | 8.279 | 7.515 | 4.057 | 5.582 | 8.624 | 8.211 | 6.974 | 6.864 | 6.941 |  |
| settle_fbrh_ns | 8.275 | 7.695 | 4.116 | 5.613 | 8.638 | 8.254 | 6.973 | 7.105 | 6.967 |  |
| mode_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | = 0 (each end on its pin in every mode) |

## opamp

| figure | S3.0c | F3.0h | F3.6c | Fw3.3 | Sb3.3 | S3.6h | T3.0c | T3.6h | tt (ref) | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| a0_db | 82.02 | 79.76 (v) | 81.18 | 80.66 | 81.41 (v) | 81.05 (v) | 81.61 | 80.51 (v) | 81.08 | >= 70 dB |
| gbw_hz | 7.471e6 | 9.466e6 (v) | 1.197e7 | 7.099e6 | 1.010e7 (v) | 6.626e6 (v) | 9.099e6 | 8.054e6 (v) | 8.397e6 | >= 5 MHz |
| ugf_2p_hz | 8.133e6 | 1.054e7 (v) | 1.356e7 | 7.702e6 | 1.127e7 (v) | 7.161e6 (v) | 1.006e7 | 8.830e6 (v) | 9.224e6 |  |
| pm_2p_deg | 100.7 | 95.40 (v) | 99.20 | 100.1 | 96.63 (v) | 99.18 (v) | 99.46 | 98.03 (v) | 98.52 | >= 55 deg (the phase_margin row) |
| ugf_10p_hz | 7.435e6 | 9.413e6 (v) | 1.190e7 | 7.065e6 | 1.004e7 (v) | 6.597e6 (v) | 9.050e6 | 8.013e6 (v) | 8.353e6 |  |
| pm_10p_deg | 81.52 | 74.08 (v) | 76.40 | 81.29 | 75.13 (v) | 80.86 (v) | 78.75 | 78.17 (v) | 78.45 | >= 55 deg (the phase_margin row) |
| psrr_db | 94.78 | 93.70 (v) | 93.48 | 93.74 | 94.61 (v) | 92.37 (v) | 94.93 | 92.24 (v) | 94.32 |  |
| psrr_2p_db | 94.78 | 93.70 (v) | 93.48 | 93.74 | 94.61 (v) | 92.37 (v) | 94.93 | 92.24 (v) | 94.32 |  |
| cin_dm_ff | 151.0 | 159.0 (v) | 164.2 | 153.4 | 153.0 (v) | 149.3 (v) | 156.4 | 153.0 (v) | 153.6 |  |
| cin_follower_ff | 14.57 | 15.11 (v) | 15.03 | 15.06 | 14.57 (v) | 14.56 (v) | 14.81 | 14.80 (v) | 14.80 |  |
| idd_opamp_ua | 58.82 | **99.92** (v) | 83.19 | 68.96 | **91.89** (v) | 80.35 (v) | 67.17 | **91.30** (v) | 78.88 | <= 90 uA |
| ib_ua | 3.670 | 6.228 (v) | 5.182 | 4.296 | 5.731 (v) | 5.006 (v) | 4.190 | 5.686 (v) | 4.916 |  |
| idd_bias_ua | 14.14 | 24.12 (v) | 19.63 | 16.41 | 22.14 (v) | 19.24 (v) | 16.11 | 21.83 (v) | 18.89 | <= 25 uA |
| vout_dc_mv | -0.197 | -0.491 (v) | -0.433 | -0.407 | -0.274 (v) | -0.27 (v) | -0.295 | -0.393 (v) | -0.337 |  |
| swing_lo_v | 1.350 | 1.300 (v) | 1.650 | 1.450 | 1.450 (v) | 1.600 (v) | 1.350 | 1.600 (v) | 1.450 | >= 0.6 V |
| swing_hi_v | 1.300 | 1.200 (v) | 1.600 | 1.400 | 1.400 (v) | 1.500 (v) | 1.300 | 1.500 (v) | 1.400 | >= 0.6 V |
| a0_cmlo_db | 81.87 | 79.60 (v) | 81.10 | 80.57 | 81.27 (v) | 80.94 (v) | 81.46 | 80.41 (v) | 80.96 | >= 70 dB at VCM - 0.3 V |
| a0_cmhi_db | 82.10 | 79.82 (v) | 81.20 | 80.70 | 81.48 (v) | 81.07 (v) | 81.69 | 80.52 (v) | 81.13 | >= 70 dB at VCM + 0.3 V |
| settle_2p_ns | 257.5 | 997.5 (v) | 157.5 | 257.5 | 997.5 (v) | 997.5 (v) | 207.5 | 997.5 (v) | 217.5 |  |
| settle_10p_ns | 237.5 | 997.5 (v) | 167.5 | 217.5 | 997.5 (v) | 997.5 (v) | 217.5 | 997.5 (v) | 217.5 |  |

Four of the nine runs are void: F3.0h, Sb3.3, S3.6h and T3.6h each stopped in the settling
transient (the bench's last analysis) with "timestep too small" at 0.2 to 200.6 ns, at node
xbc.x (the open-loop group's bias) or oc1 (that group's output). Their settle_*_ns (997.5) are
not measurements, and signoff voids the run's other figures with them. Scratch copies of the
F3.0h and S3.6h decks reduced to `op` and that transient stop the same way; with group C (the
open-loop group and its 1 GH / 1 F break) removed, or with its two 1 GH inductors replaced by
1 Ohm, the same transient runs to the end. So the L/C break, which serves the AC analyses only,
stops the transient; the op-amp itself settles (tt: 217.5 ns). A0, GBW, margin, swing and input
common mode hold with margin wherever measured. idd_opamp_ua passes 90 uA at F3.0h (99.9),
Sb3.3 (91.9) and T3.6h (91.3), all void runs, read from the operating point before the stop:
the op-amp's current follows the bias (6.2 uA at F3.0h against 4.9 uA at tt).

The bench is also heavy: each `ac lin 1 1 1` of the swing search holds about 130 MB that is not
given back, and each operating point takes about 7 s (scratch decks: ten such AC runs 1.55 GB,
ten `op` 126 MB), so one run grows to about 10.5 GB and 6 to 10 minutes.

## fbr: the FBRs, clocked by the clock generator

ratio_F is against the typical unit capacitor, so it follows the corner's cap (wcs high, bcs
low). There is no block budget on the ratio; the settling budget (0.1 % in 400 ns at slow) is
judged at every crossing.

| figure | S3.0c | F3.0h | F3.6c | Fw3.3 | Sb3.3 | S3.6h | T3.0c | T3.6h | tt (ref) | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| g_eff_F0 | 4.678e-7 | 3.902e-7 | 3.899e-7 | 4.681e-7 | 3.899e-7 | 4.681e-7 | 4.290e-7 | 4.292e-7 | 4.291e-7 |  |
| ratio_F0 | 1.178 | 0.983 | 0.982 | 1.179 | 0.982 | 1.179 | 1.080 | 1.081 | 1.080 |  |
| gh_eff_F0 | 2.327e-7 | 1.940e-7 | 1.938e-7 | 2.329e-7 | 1.938e-7 | 2.329e-7 | 2.133e-7 | 2.134e-7 | 2.134e-7 |  |
| ratioh_F0 | 1.172 | 0.977 | 0.976 | 1.173 | 0.976 | 1.173 | 1.074 | 1.075 | 1.074 |  |
| ioffset_F0 | -4.953e-11 | -2.717e-11 | -2.417e-11 | -2.617e-11 | -4.650e-11 | -4.567e-11 | -3.822e-11 | -3.550e-11 | -3.650e-11 |  |
| g_eff_F1 | 9.153e-7 | 7.602e-7 | 7.597e-7 | 9.160e-7 | 7.597e-7 | 9.161e-7 | 8.377e-7 | 8.382e-7 | 8.380e-7 |  |
| ratio_F1 | 1.152 | 0.957 | 0.956 | 1.153 | 0.956 | 1.153 | 1.055 | 1.055 | 1.055 |  |
| gh_eff_F1 | 4.652e-7 | 3.876e-7 | 3.874e-7 | 4.656e-7 | 3.874e-7 | 4.656e-7 | 4.264e-7 | 4.267e-7 | 4.266e-7 |  |
| ratioh_F1 | 1.171 | 0.976 | 0.975 | 1.172 | 0.975 | 1.172 | 1.073 | 1.074 | 1.074 |  |
| ioffset_F1 | -8.322e-11 | -3.533e-11 | -2.467e-11 | -3.100e-11 | -7.650e-11 | -6.950e-11 | -5.602e-11 | -4.817e-11 | -5.217e-11 |  |
| g_eff_F2 | 1.384e-6 | 1.152e-6 | 1.151e-6 | 1.385e-6 | 1.151e-6 | 1.385e-6 | 1.268e-6 | 1.268e-6 | 1.268e-6 |  |
| ratio_F2 | 1.162 | 0.966 | 0.966 | 1.163 | 0.966 | 1.163 | 1.064 | 1.065 | 1.064 |  |
| gh_eff_F2 | 6.894e-7 | 5.732e-7 | 5.727e-7 | 6.900e-7 | 5.728e-7 | 6.900e-7 | 6.312e-7 | 6.316e-7 | 6.315e-7 |  |
| ratioh_F2 | 1.157 | 0.962 | 0.961 | 1.158 | 0.961 | 1.158 | 1.060 | 1.060 | 1.060 |  |
| ioffset_F2 | -1.058e-10 | -3.500e-11 | -1.283e-11 | -2.650e-11 | -9.233e-11 | -7.833e-11 | -6.668e-11 | -4.750e-11 | -5.767e-11 |  |
| g_eff_F3 | 1.819e-6 | 1.508e-6 | 1.507e-6 | 1.820e-6 | 1.508e-6 | 1.820e-6 | 1.663e-6 | 1.665e-6 | 1.664e-6 |  |
| ratio_F3 | 1.145 | 0.949 | 0.949 | 1.146 | 0.949 | 1.146 | 1.047 | 1.048 | 1.047 |  |
| gh_eff_F3 | 9.152e-7 | 7.601e-7 | 7.597e-7 | 9.160e-7 | 7.598e-7 | 9.162e-7 | 8.376e-7 | 8.383e-7 | 8.380e-7 |  |
| ratioh_F3 | 1.152 | 0.957 | 0.956 | 1.153 | 0.956 | 1.153 | 1.054 | 1.055 | 1.055 |  |
| ioffset_F3 | -1.460e-10 | -4.650e-11 | -1.300e-11 | -3.183e-11 | -1.295e-10 | -1.083e-10 | -8.617e-11 | -6.233e-11 | -7.550e-11 |  |
| g_eff_F4 | 2.289e-6 | 1.901e-6 | 1.899e-6 | 2.290e-6 | 1.900e-6 | 2.290e-6 | 2.095e-6 | 2.096e-6 | 2.095e-6 |  |
| ratio_F4 | 1.153 | 0.957 | 0.956 | 1.153 | 0.957 | 1.153 | 1.055 | 1.055 | 1.055 |  |
| gh_eff_F4 | 1.147e-6 | 9.534e-7 | 9.525e-7 | 1.148e-6 | 9.527e-7 | 1.148e-6 | 1.050e-6 | 1.051e-6 | 1.050e-6 |  |
| ratioh_F4 | 1.155 | 0.96 | 0.959 | 1.156 | 0.959 | 1.156 | 1.058 | 1.058 | 1.058 |  |
| ioffset_F4 | -3.052e-10 | -1.885e-10 | -1.452e-10 | -1.725e-10 | -2.850e-10 | -2.618e-10 | -2.405e-10 | -2.088e-10 | -2.258e-10 |  |
| g_eff_F5 | 2.737e-6 | 2.271e-6 | 2.269e-6 | 2.738e-6 | 2.270e-6 | 2.739e-6 | 2.503e-6 | 2.505e-6 | 2.504e-6 |  |
| ratio_F5 | 1.148 | 0.953 | 0.952 | 1.149 | 0.952 | 1.149 | 1.051 | 1.051 | 1.051 |  |
| gh_eff_F5 | 1.374e-6 | 1.142e-6 | 1.141e-6 | 1.375e-6 | 1.141e-6 | 1.375e-6 | 1.258e-6 | 1.259e-6 | 1.258e-6 |  |
| ratioh_F5 | 1.153 | 0.958 | 0.957 | 1.154 | 0.958 | 1.154 | 1.056 | 1.056 | 1.056 |  |
| ioffset_F5 | -3.622e-10 | -2.140e-10 | -1.653e-10 | -1.948e-10 | -3.407e-10 | -3.123e-10 | -2.758e-10 | -2.450e-10 | -2.615e-10 |  |
| g_eff_F6 | 3.176e-6 | 2.633e-6 | 2.630e-6 | 3.178e-6 | 2.631e-6 | 3.178e-6 | 2.904e-6 | 2.905e-6 | 2.905e-6 |  |
| ratio_F6 | 1.142 | 0.947 | 0.946 | 1.143 | 0.946 | 1.143 | 1.044 | 1.045 | 1.045 |  |
| gh_eff_F6 | 1.591e-6 | 1.319e-6 | 1.318e-6 | 1.592e-6 | 1.318e-6 | 1.592e-6 | 1.455e-6 | 1.455e-6 | 1.455e-6 |  |
| ratioh_F6 | 1.144 | 0.949 | 0.948 | 1.145 | 0.948 | 1.145 | 1.046 | 1.047 | 1.047 |  |
| ioffset_F6 | -4.088e-10 | -2.377e-10 | -1.628e-10 | -2.048e-10 | -3.772e-10 | -3.365e-10 | -3.055e-10 | -2.565e-10 | -2.827e-10 |  |
| g_eff_F7 | 3.610e-6 | 2.989e-6 | 2.987e-6 | 3.612e-6 | 2.988e-6 | 3.613e-6 | 3.299e-6 | 3.302e-6 | 3.301e-6 |  |
| ratio_F7 | 1.136 | 0.941 | 0.94 | 1.137 | 0.94 | 1.137 | 1.038 | 1.039 | 1.039 |  |
| gh_eff_F7 | 1.811e-6 | 1.501e-6 | 1.500e-6 | 1.812e-6 | 1.500e-6 | 1.813e-6 | 1.656e-6 | 1.657e-6 | 1.656e-6 |  |
| ratioh_F7 | 1.140 | 0.945 | 0.944 | 1.141 | 0.944 | 1.141 | 1.042 | 1.043 | 1.043 |  |
| ioffset_F7 | -4.743e-10 | -2.682e-10 | -1.790e-10 | -2.282e-10 | -4.407e-10 | -3.928e-10 | -3.440e-10 | -2.950e-10 | -3.218e-10 |  |
| settle_residual | 2.418e-8 | 2.460e-8 | 1.606e-8 | 2.023e-8 | 2.791e-8 | 3.340e-8 | 1.993e-8 | 2.847e-8 | 2.401e-8 |  |
| settle_residual_400ns | 2.352e-8 | 2.484e-8 | 1.611e-8 | 1.999e-8 | 2.876e-8 | 3.337e-8 | 2.015e-8 | 2.858e-8 | 2.362e-8 | <= 1e-3 (0.1 % in 400 ns) |
| settle_time_ns | 15.21 | 12.53 | 7.497 | 12.12 | 14.33 | 19.06 | 11.55 | 14.40 | 13.20 | <= 400 ns |
| cnode_a_held_ff | 99.23 | 103.9 | 103.3 | 103.6 | 100.1 | 100.8 | 102.5 | 102.6 | 102.5 |  |
| cnode_b_held_ff | 118.4 | 123.4 | 123.0 | 123.2 | 119.3 | 119.9 | 121.9 | 122.0 | 121.9 |  |
| cnode_a_open_ff | 58.43 | 57.67 | 57.40 | 57.55 | 58.46 | 58.47 | 57.99 | 57.98 | 58.01 |  |
| cnode_b_open_ff | 82.45 | 82.08 | 81.91 | 82.01 | 82.45 | 82.44 | 82.24 | 82.19 | 82.23 |  |
| cnodeh_a_held_ff | 56.67 | 58.98 | 58.72 | 58.86 | 57.12 | 57.43 | 58.28 | 58.35 | 58.30 |  |
| cnodeh_b_held_ff | 67.66 | 70.15 | 69.95 | 70.07 | 68.09 | 68.40 | 69.39 | 69.43 | 69.39 |  |
| cnodeh_a_open_ff | 33.88 | 33.50 | 33.37 | 33.44 | 33.89 | 33.90 | 33.66 | 33.66 | 33.67 |  |
| cnodeh_b_open_ff | 45.82 | 45.64 | 45.55 | 45.60 | 45.82 | 45.82 | 45.71 | 45.69 | 45.71 |  |

Settling holds everywhere (at most 19.1 ns to 0.1 %). Not a budget of the block table, but seen
at every crossing and at tt alike: the drawn FBR's ratio falls with the code, 1.0804 at F = 0 to
1.0388 at F = 7 at tt (4.0 %; the half FBR 3.05 %), where the schematic read equal steps within
+/- 0.01 % (design notes); the f0 budget asks for 3 % at every F code (design review R4). At
F3.0h the AC runs' DC point at F = 0 fell back to a transient operating point (gmin and source
stepping failed), so cnode_*_open at that crossing rests on a transient op; the values agree with
the other ff crossings within 0.5 %.

## startup: the bias from the zero state

| figure | S3.0c | F3.0h | F3.6c | Fw3.3 | Sb3.3 | S3.6h | T3.0c | T3.6h | tt (ref) | budget |
|---|---|---|---|---|---|---|---|---|---|---|
| vsw_margin_min_v | **-0.455** | -0.327 | **-0.402** | -0.364 | **-0.433** | **-0.405** | **-0.426** | -0.37 | -0.398 | >= -0.4 V (the bench's forward-bias guide) |
| vsw_v | 2.530 | 2.593 | 2.812 | 2.600 | 2.819 | 2.886 | 2.521 | 2.887 | 2.703 |  |
| bias_ua | 3.670 | 6.228 | 5.181 | 4.295 | 5.730 | 5.006 | 4.189 | 5.686 | 4.916 |  |
| ib2_dc_ua | 3.670 | 6.228 | 5.181 | 4.295 | 5.730 | 5.006 | 4.189 | 5.686 | 4.916 |  |
| t_band_us | 6.880 | 5.780 | 7.120 | 6.440 | 6.380 | 6.180 | 6.840 | 6.180 | 6.400 |  |
| t_start_us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | <= 20 us |
| bias_dc_err_pct | -7.921e-5 | 5.921e-5 | 6.422e-5 | -2.447e-5 | -3.628e-5 | 2.318e-5 | 3.672e-5 | 2.246e-7 | 2.958e-6 |  |

The bias starts before the ramp ends at every crossing (t_band_us 5.8 to 7.1 us from the ramp's
start). vsw_margin_min_v goes beyond the bench's -0.4 V guide (its header: below about -0.4 V
the switches' n-wells would forward-bias) at five crossings, by at most 55 mV at ss, 3.0 V,
-40 C, where a junction needs more forward voltage than at 27 C; at tt it is -0.398 V. The
guide is the bench's words, not a number in the block table.

## Outside the budget

Every figure above outside its budget, with the crossing (tt, the reference, included):

- vsw `idd_bias_vsw_ua` = 71.76 at F3.0h (ff, 3.0 V, 85 C, passives bcs): budget <= 55 uA (bias 25 uA with outputs + rail 30 uA)
- vsw `idd_bias_vsw_ua` = 57.75 at F3.6c (ff, 3.6 V, -40 C, passives bcs): budget <= 55 uA (bias 25 uA with outputs + rail 30 uA)
- vsw `idd_bias_vsw_ua` = 64.97 at Sb3.3 (ss, 3.3 V, 27 C, passives bcs): budget <= 55 uA (bias 25 uA with outputs + rail 30 uA)
- vsw `idd_bias_vsw_ua` = 57.43 at S3.6h (ss, 3.6 V, 85 C, passives wcs): budget <= 55 uA (bias 25 uA with outputs + rail 30 uA)
- vsw `idd_bias_vsw_ua` = 65.04 at T3.6h (tt, 3.6 V, 85 C, passives typical): budget <= 55 uA (bias 25 uA with outputs + rail 30 uA)
- vsw `idd_bias_vsw_ua` = 56.20 at tt, the reference (tt, 3.3 V, 27 C, passives typical): budget <= 55 uA (bias 25 uA with outputs + rail 30 uA)
- vsw `vsw_avdd_db` = -28.99 at S3.0c (ss, 3.0 V, -40 C, passives wcs): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -29.24 at F3.0h (ff, 3.0 V, 85 C, passives bcs): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -28.75 at F3.6c (ff, 3.6 V, -40 C, passives bcs): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -29.75 at Fw3.3 (ff, 3.3 V, 27 C, passives wcs): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -29.63 at Sb3.3 (ss, 3.3 V, 27 C, passives bcs): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -28.29 at S3.6h (ss, 3.6 V, 85 C, passives wcs): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -29.72 at T3.0c (tt, 3.0 V, -40 C, passives typical): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -28.23 at T3.6h (tt, 3.6 V, 85 C, passives typical): budget <= -30 dB (AVDD to VSW at 20 kHz)
- vsw `vsw_avdd_db` = -29.89 at tt, the reference (tt, 3.3 V, 27 C, passives typical): budget <= -30 dB (AVDD to VSW at 20 kHz)
- clkgen `nonoverlap_ns` = 7.232 at F3.6c (ff, 3.6 V, -40 C, passives bcs): budget >= 10 ns
- clkgen `t_rise_ns` = 8.407 at S3.0c (ss, 3.0 V, -40 C, passives wcs): budget <= 5 ns
- clkgen `t_rise_ns` = 9.481 at F3.0h (ff, 3.0 V, 85 C, passives bcs): budget <= 5 ns
- clkgen `t_rise_ns` = 6.579 at F3.6c (ff, 3.6 V, -40 C, passives bcs): budget <= 5 ns
- clkgen `t_rise_ns` = 6.740 at Fw3.3 (ff, 3.3 V, 27 C, passives wcs): budget <= 5 ns
- clkgen `t_rise_ns` = 10.61 at Sb3.3 (ss, 3.3 V, 27 C, passives bcs): budget <= 5 ns
- clkgen `t_rise_ns` = 9.674 at S3.6h (ss, 3.6 V, 85 C, passives wcs): budget <= 5 ns
- clkgen `t_rise_ns` = 7.563 at T3.0c (tt, 3.0 V, -40 C, passives typical): budget <= 5 ns
- clkgen `t_rise_ns` = 8.633 at T3.6h (tt, 3.6 V, 85 C, passives typical): budget <= 5 ns
- clkgen `t_rise_ns` = 8.157 at tt, the reference (tt, 3.3 V, 27 C, passives typical): budget <= 5 ns
- opamp `idd_opamp_ua` = 99.92 at F3.0h (ff, 3.0 V, 85 C, passives bcs): budget <= 90 uA (read from the void run)
- opamp `idd_opamp_ua` = 91.89 at Sb3.3 (ss, 3.3 V, 27 C, passives bcs): budget <= 90 uA (read from the void run)
- opamp `idd_opamp_ua` = 91.30 at T3.6h (tt, 3.6 V, 85 C, passives typical): budget <= 90 uA (read from the void run)
- startup `vsw_margin_min_v` = -0.455 at S3.0c (ss, 3.0 V, -40 C, passives wcs): budget >= -0.4 V (the bench's forward-bias guide)
- startup `vsw_margin_min_v` = -0.402 at F3.6c (ff, 3.6 V, -40 C, passives bcs): budget >= -0.4 V (the bench's forward-bias guide)
- startup `vsw_margin_min_v` = -0.433 at Sb3.3 (ss, 3.3 V, 27 C, passives bcs): budget >= -0.4 V (the bench's forward-bias guide)
- startup `vsw_margin_min_v` = -0.405 at S3.6h (ss, 3.6 V, 85 C, passives wcs): budget >= -0.4 V (the bench's forward-bias guide)
- startup `vsw_margin_min_v` = -0.426 at T3.0c (tt, 3.0 V, -40 C, passives typical): budget >= -0.4 V (the bench's forward-bias guide)
- opamp: runs void at F3.0h, Sb3.3, S3.6h, T3.6h (settling transient stopped: timestep too small,
  the open-loop group's 1 GH / 1 F break), so no op-amp figure is measured at those crossings

## After the table: what was changed, and what stays open

- Clock line rise time and non-overlap: the line drivers widened three times (PMOS 6/0.4 um,
  NMOS 2/0.45 um) and the delay stages' load from 2u to 3u (cells/flagic_clkgen.spice). Rerun of
  the clkgen bench (`signoff sim` on the same scratch configuration) at the two worst crossings:
  ff 3.6 V -40 C non-overlap 14.16 ns, rise 2.40 ns; ss bcs 3.3 V rise 3.87 ns, non-overlap
  25.0 ns; at the locked tt 25.2 ns and 2.89 ns, fast 22.9 ns and 3.30 ns. Both budgets met at
  those four; the other crossings were not rerun.
- The op-amp bench's memory (10.5 GB a run): each `ac` of the swing search kept its plot. Fix:
  `destroy all` after each; 0.42 GB at tt. Its settling transient still stops at four
  crossings (ff 3.0 V 85 C, ss bcs 3.3 V, ss 3.6 V 85 C, tt 3.6 V 85 C) in the open-loop group's
  1 GH / 1 F break; shorting the break's inductors for the transient (1 nH) made the tt run stop
  as well, so it was left as it is: open (signoff/pending, bench-opamp-crossings).
- The switch rail's AVDD rejection (28.2 to 29.9 dB against 30 dB) and its current (27.6 to
  47.6 uA, 37.3 uA at tt, against 30 uA; the drivers of the drawn FBRs need about 15 uA, hence
  the 6 x mirror) stayed open here; the rail's second cut (a current-mirror loop) met both:
  -34.3 to -38.7 dB and 18.8 to 21.9 uA at the locked corners, -35.5 to -38.6 dB at seven
  crossings (doc/design-notes.md, "Switch rail, second cut").
- The drawn FBR's conductance ratio falls with the code, 1.0804 at F = 0 to 1.0388 at F = 7 at
  tt (4.0 %; 3.05 % for the half cell): fixed strays of each group's switches and wiring weigh
  more against a smaller group. The schematic had equal steps within 0.01 %. This is design
  review R4's case come back through the drawing: `make codes` (pending) must show f0 at
  F = 0, 3, 7; the cure is strays in proportion to each group's units (the same switch and wire
  layout per unit), not yet drawn.
