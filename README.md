# flagic

flagic is a hard analog macro for a mixed-signal microcontroller on IHP SG13G2: a programmable
switched-capacitor biquad built on Antoniou's generalized immittance converter (GIC), with every
resistor a floating bilinear resistor (FBR). Clocked at 1 MHz, its centre or cutoff frequency
runs from 2.5 to 20 kHz in eight equal steps (F[2:0]), Q is trimmed to 4 through a 5-bit code
linear in 1/Q (Q[4:0]), and the response is low-pass, high-pass, band-pass or notch (MODE[1:0]).
It sits between the sensor pins and the ADC, so supply rejection rules its design.

What sets it apart: f0 is set by the FBRs' binary-weighted bit groups, each with its own
switches, clocked only when its bit is on, and Q is a pure capacitor ratio (1/Q = Cx/C) that no
frequency code touches; CA and CB are fixed in every mode, and the mode only chooses whether the
far ends of FBR3, FBR5, FBR4, CXA and CXB go to VIN or VCM. C and the FBR unit are sized from the
drawn FBR's measured conductance and the extracted filter (the predistortion step), not from the
ideal formula. For supply rejection the op-amps' input pairs sit in n-wells of their own and the
switches' gates and n-wells run from a switch rail (VSW) that follows VCM, not AVDD.

## Block diagram

```
 CLK ──[ls]──► flagic_clkgen ──► P1/P2 and complements, one gated set per FBR bit group (on VSW)
 F[2:0] ──[ls x3]──────────────► flagic_clkgen (gates each bit group's phases)
 Q[4:0] ──[ls x5]──────────────► flagic_caps: CXA, CXB (the two Q half-arrays)
 MODE[1:0] ──[ls x2]───────────► flagic_mode: decode, five VIN/VCM selectors
 flagic_bias ──► IB1 ► A1, IB2 ► A2, IB3 and RUN ► flagic_vsw (VCM ► VSW)

   V1 ──FBR1── n4 ──CA── V2 (= VOUT)   A1 (flagic_opamp): + n5, - n4, output V2
   V2 ──FBR2── n3                      A2 (flagic_opamp): + n3, - n4, output V1
   V1 ──CB──── n5
   n5 ──FBR3 (C_R/2)──┐
   n5 ──FBR5 (C_R/2)──┤
   n5 ──CXA───────────┼── each end to VIN or VCM through its selector in flagic_mode
   n5 ──CXB───────────┤
   n3 ──FBR4──────────┘
   n3 ──CD── VCM,  n5 ──CE── VCM   (CD damps the half-clock pattern; CE = CD + 14u balances
                                    n5 against n3 for the notch)
```

w0 = G/C with G = 4 fclk C_R and C_R = (F + 1) C_Ru; 1/Q = Cx/C with Cx = 90u + 2u x code (the
fixed parts of CXA and CXB, 48u each, and the Q bits), CE - CD = 14u damping like 14u more of Cx,
and C = 562u (u = one 5.7 x 5.7 um cap_cmim unit, C_Ru = 2u).

## Results

What each figure comes from: "extracted" is the whole filter with the drawn op-amps, bias and
FBRs as extracted (signoff's capacitance extraction, each device's parallel fingers merged into
one instance for the whole-filter benches) and the other blocks (switch rail, capacitors, mode
selectors, clock generator, level shifters) as schematics with estimated wire loads; signoff's
table calls such a run "met on the schematic", since not every block is drawn. "sim" is `signoff
sim signoff/flagic.toml BENCH --corner C` of the committed circuit. The model's figures are
marked as the model's. signoff/pending lists every row not met and every part not built, with
its reason.

The table is CI run 11: a clean-clone `.ci/run` of commit d52055b (2026-12-25 from 14:00), with
the FBRs drawn again for equal steps and C sized again. Every row was met, the four faults caught
and every drawn cell PASS, but the run ended SIGNOFF FAIL (exit 2) on one item: the pending row
alternation_lp, which the run found met. The row was removed in the next commit, and `make
signoff` run again on CI run 11's tree with its records kept (build/records: the command
benches took their records from the first run, the plain decks ran again): SIGNOFF PASS for
flagic.toml and every drawn cell. flagic.toml took 2594 s in CI run 11, beside three scratch
ngspice runs of another piece of work; its CPU table was lost to the second run (its folder is
emptied first). A clean-clone CI of the fixed commit has not run. CI run 10 (commit bf6bd98,
the FBRs of the first drawing, the machine otherwise idle): green in 2291 s, 38.2 minutes,
252.4 CPU-minutes of records (doc/ci_cpu.md).

| row | figure | limit | result (tt / slow / slow_hot / fast) | bench |
|---|---|---|---|---|
| typical_f0 | f0, band-pass, F = 7, Q code 16 | 19.4 to 20.6 kHz | **20052.1 Hz** (Q 4.094), tt only | typical, extracted |
| f0_mismatch | f0 over 5 mismatch samples, tt | 19.4 to 20.6 kHz | 20020.5 to 20071.0 Hz | typical, extracted |
| f0 | trimmed f0 | 19.4 to 20.6 kHz | 20066.2 / 19897.5 / 19893.5 / 20239.3 Hz (code 18 / 18 / 18 / 18) | trim, 35 us records, extracted |
| q_trimmed | Q after trim | 3.8 to 4.2 | 3.988 / 3.975 / 3.974 / 3.959 | trim, extracted |
| q_untrimmed (printed) | Q at code 16 at the trim's conditions | - | 4.102 / 4.098 / 4.098 / 4.136 | trim, extracted |
| phase_margin | worst of 32 held-clock loops | >= 55 deg | 62.10 / 63.49 / 61.46 / 59.37 deg (DC points within 0.83 mV of VCM) | pm, extracted |
| bias_startup | bias within 10 % after the 10 us ramp | <= 20 us | 0 / 0 / 0 / 0 us | startup, extracted bias |
| psr | gain at f0 over gain from AVDD, VCM from 50 Ohm with 1 nF at the pin | >= 40 dB | 55.41 / 59.15 / 58.68 / 47.41 dB | psrr, extracted |
| supply_current | mean AVDD current, tt | <= 300 uA | 206.9 uA | idd (psrr's quiet record), extracted |
| model_f0 | model's f0 against the transistors' | <= 1.5 % | 0.350 / 0.354 / 0.297 / 0.394 % (the model's f0 19981.9 / 19812.3 / 19815.8 / 20178.5 Hz) | model, psrr's step records |
| logic_bench, logic_reset | failures; unknown outputs after reset | 0 | 0; 0 | logic (Icarus) |
| flow_setup_slack, flow_hold_slack, flow_violations | slow and fast, 5 % derate | >= 0 ns; 0 | 79.18 ns, 0.124 ns; 0 | flow (OpenROAD) |
| thd (stretch) | 500 mVpp, band-pass, 20 kHz, tt | < -50 dBc | -68.6 dBc (fundamental 469.1 mV) | thd, extracted |
| noise (stretch) | 100 Hz to 50 kHz with the noise above fclk/2 folded in, an ESTIMATE from .noise, tt | < 200 uVrms | 108.8 uVrms (estimate) | noise, extracted |

Project rows (design reviews), CI run 11, extracted: the half-clock pattern at VOUT in band-pass,
low-pass, high-pass and notch, tt / slow / slow_hot / fast: 0.223 / 0.262 / 0.211 / 0.243, 0.170 /
0.207 / 0.155 / 0.183, 0.174 / 0.216 / 0.153 / 0.180, 0.276 / 0.313 / 0.278 / 0.306 mV (row
0.5 mV; with the first drawing the low-pass read 0.537 mV at fast); in band-pass over the five
mismatch samples at tt 0.185 to 0.264 mV (typical). Every mode has the shape of the mode table.
The notch is -41.1 / -42.9 / -48.6 / -41.1 dB deep at f0 at F = 7 (psrr; CE - CD not tuned
again for the new drawing). pm's DC points within 0.83 mV of VCM (row 50 mV). CB over CA 1.000
(caps, schematic). Through a 1 ms supply ramp VSW stays 0.20 to 0.47 V above the switched
signals once AVDD passes 1 V (row vsw_slow_ramp, startup). VOUT is within 0.1 mV of its
end-of-phase value from 418.5 / 351.1 / 396.2 / 413.1 ns into each 500 ns phase, and 158.7 /
58.0 / -80.7 / 144.4 uV from it at 400 ns (flagic valid on psrr's band-pass step).

The drawn blocks pass DRC, LVS and their rows in their own configurations: op-amp 94.5 x 51.4 um
with CC 48.4u x 40u, GBW at least 5.73 MHz over the corners, A0 80.0 dB
(`signoff run signoff/flagic_opamp.toml`); bias 84.9 x 43.6 um; FBR 162.4 x 83.4 um and half FBR
96.8 x 83.4 um, drawn one unit a column between AVSS fences so that every unit sees the same
neighbours in every code: effective conductance 1.080 to 1.100 of the ideal over the corners at
F = 7, and at F = 0 within 0.1 % of F = 7 (fbr_row; over all eight codes within 0.29 % at tt,
fbr bench, sim). The switch rail rejects AVDD
by 34.3 to 36.8 dB and draws 18.8 to 21.9 uA over the corners (vsw bench, sim); through the
10 us power-up ramp VSW stays above VCM and the op-amp outputs at every corner (startup, CI run
11). doc/crossings.md holds the block benches at the crossings of the supply and temperature
ranges.

![band-pass step at typical](doc/typical_step.png)

Layout of the drawn core (doc/layout_flagic_opamp.png, layout_flagic_bias.png,
layout_flagic_fbr.png, layout_flagic_fbrh.png).

## Using it

Two commands set up and run everything on a fresh machine. They need, on PATH: `signoff` (the
sign-off tool), ngspice 45, Magic, Netgen and KLayout (drawing, DRC, LVS, extraction), Icarus
Verilog (`iverilog`, `vvp`: the model and the control logic's benches), Yosys and OpenROAD with
OpenROAD-flow-scripts at `$FLOW_HOME` (the logic's flow, flow/run.sh), python3 with pip (the
flagic tool's numpy and scipy, and pytest, come from PyPI), GNU make and patch; the IHP SG13G2
kit under `$PDK_ROOT`. `make model` draws its plots with matplotlib where it is installed and
otherwise prints its figures and says that the plots were not drawn.

    make typical      # installs the flagic tool, draws and extracts the core, simulates the
                      # whole filter at typical (band-pass, 20 kHz, Q = 4, a step), prints f0
                      # and Q (about 6 minutes; its elapsed time every 30 s)
    make test         # pytest on the flagic tool, draws the core (make layout), then
                      # `signoff run` on every configuration in signoff/

Other targets: `make trim CORNER=slow` (the production trim at a corner's process, 3.3 V, 27 C,
then the verify run at the corner), `make layout lvs pex` (draw the core in Magic, check DRC and
LVS, extract and re-run each drawn block's row), `make thd`, `make noise`, and `make pm | psrr |
idd | startup` (one bench at `CORNER`, default tt; psrr holds the step in every mode too).

The tool (Python, numpy and scipy), each command printing `name = number` lines:

    flagic ring out.raw --fs 1e6                      f0_hz (undamped natural frequency), q
    flagic trim a.raw b.raw --codes 3 12 --target 4   q_code, q_predicted
    flagic pattern typical.raw                        the half-clock and fclk/2 patterns
    flagic psr step.raw ripple.raw quiet.raw          gain_vin_db, gain_avdd_db, psr_db
    flagic psr-scale ripple.raw ripple2.raw quiet.raw psr_scale_db (linearity check)
    flagic thd thd.raw                                thd_dbc, fundamental_mv
    flagic overload overload.raw                      node swings of an overload step (R7)
    flagic modes bp.raw lp.raw hp.raw notch.raw [--notch-quiet q.raw]
                                                      each mode's poles, gains, patterns; notch depth
    flagic supply quiet.raw                           iavdd_ua, idvdd_ua: mean supply currents
    flagic valid step.raw --at 400e-9                 valid_ns (VOUT within 0.1 mV of its phase's end
                                                      value), edge jumps, sample_error_uv at --at

## Sign-off

The project needs `signoff` (on PATH), its sign-off tool: `signoff run signoff/flagic.toml` runs
every bench of the configuration at the corners of the locked limits (signoff/flagic.limits.toml,
an unchanged copy of the specification's) and holds each figure to its row; the drawn cells each
have a configuration of kind analog (signoff/flagic_opamp.toml, flagic_bias, flagic_fbr,
flagic_fbrh) where DRC, LVS, extraction and one block row are judged. Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not yet met and every part not yet built. `.ci/run` runs
`make test`, then prints each bench run's wall time, signoff/pending and its own wall time.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE (doc/conventions.md has the ports and rules);
  `cells/flagic.spice` is the top, which only connects the blocks and carries the estimated wire
  loads between them.
- `layout/`: one Magic Tcl script a drawn cell (op-amp, bias, FBR, half FBR), their shared
  drawing helpers (procs.tcl) and the PNG script.
- `benches/`: plain ngspice decks and the command benches (trim; psrr, which also runs the step
  in every mode; typical, idd and model, which take psrr's records; pm, the held-clock loops
  with their DC start) with their shared record runner (records.py, which simulates a record of
  the same content once for every bench of the tree).
- `flagic/`: the Python tool (with flagic.fingers, which merges the parallel fingers of an
  extracted netlist for the whole-filter benches); `tests/`: its tests, with their generators in `tests/cases/` and
  the planted faults in `tests/faults/`.
- `doc/`: design notes (each failure with cause and fix, the sizes and their reasons), the review
  table (design_review.rst), the crossings table, the conventions, layout pictures.
