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
fixed parts of CXA and CXB, 45u each, and the Q bits), CE - CD = 14u damping like 14u more of Cx,
and C = 535u (u = one 5.7 x 5.7 um cap_cmim unit, C_Ru = 2u).

## Results

What each figure comes from: "extracted" is the whole filter with the drawn op-amps, bias and
FBRs as extracted (signoff's capacitance extraction, each device's parallel fingers merged into
one instance for the whole-filter benches) and the other blocks as schematics with estimated
wire loads; "sim" is `signoff sim signoff/flagic.toml BENCH --corner C` of the committed circuit;
"CI run 3" is the clean-clone `.ci/run` of commit f5f82af (2026-12-24). That run was overloaded
(25 to 30 simulations on 8 cores: each psrr bench ran its seven records side by side beside
about eight other bench runs), pm ran past its time limit at tt, slow and slow_hot, and its
verdict and time were not recorded (doc/design-notes.md, "CI run 3"). The
previous landing run (of commit 88aab98) passed in 7151 s. Nothing here comes from the model,
which is not built yet. signoff/pending lists every row not met or not shown, with its reason.

Latest: CI run 6, a clean clone of 5f79903 (2026-12-25), was green (SIGNOFF OPEN, every drawn
cell PASS, the bias fault caught) in 2772 s, 1.2 minutes over the 45-minute budget. Its figures:
trimmed f0 20042.3 / 19971.6 / 19960.3 / 20129.1 Hz and Q 3.984 / 3.973 / 3.971 / 3.992 at tt /
slow / slow_hot / fast; psr 54.22 / 59.76 / 58.26 / 47.84 dB; low-pass pattern 0.456 / 0.382 /
0.391 / 0.537 mV (missed at fast, pending). In CI run 5, pm read every one of its 32 loops at
every corner: 62.51 / 63.89 / 61.84 / 59.88 deg, no .op off VCM by more than 0.83 mV. The table
below is CI run 3's, kept for the rows those runs did not change.

| row | figure | limit | result | run |
|---|---|---|---|---|
| typical_f0 | f0, band-pass, F = 7, Q code 16, tt | 19.4 to 20.6 kHz | **20042.3 Hz**, Q = 3.980 | typical, tt, extracted, CI run 3 |
| f0_mismatch | f0 over 5 mismatch samples | 19.4 to 20.6 kHz | 20005.5 to 20082.9 Hz | typical, samples 1 to 5, extracted, CI run 3 |
| f0 | trimmed f0 | 19.4 to 20.6 kHz | 20042.3 / 19972.2 / 19960.6 / 20126.4 Hz at tt / slow / slow_hot / fast (code 16 at each) | trim, extracted, CI run 3 |
| q_trimmed | Q after trim | 3.8 to 4.2 | 3.980 / 3.973 / 3.971 / 3.990 | trim, extracted, CI run 3 |
| phase_margin | worst loop margin, 32 loops | >= 55 deg | 59.88 deg at fast (all 32 loops); 62.51 / 65.06 / 62.86 deg at tt / slow / slow_hot over the 28 / 6 / 5 loops run before pm's time limit | pm, extracted, CI run 3 |
| bias_startup | bias within 10 % after the 10 us ramp | <= 20 us | 0 us at every corner | startup, extracted bias, CI run 3 |
| psr | gain at f0 over gain from AVDD | >= 40 dB | 54.2 / 59.8 / 58.3 / 47.9 dB at tt / slow / slow_hot / fast (fast under the 46 dB budget) | psrr, extracted, CI run 3 |
| supply_current | mean AVDD current, tt | <= 300 uA | 197.1 uA | idd, tt, extracted, CI run 3 |
| noise (stretch) | 100 Hz to 50 kHz, an ESTIMATE from .noise | < 200 uVrms | 103.3 uVrms (estimate, an earlier state) | noise, tt, extracted, CI run 1 |
| thd (stretch) | 500 mVpp, band-pass, 20 kHz | < -50 dBc | -67.0 dBc on a tt schematic record of the first repaired circuit | thd record, schematic |
| model_f0, logic_*, flow_* | | | not built yet | - |

Project rows (design reviews): the half-clock pattern at VOUT, band-pass, is 0.296 mV at tt and
0.221 to 0.313 mV over the five mismatch samples (typical, CI run 3); in band-pass, low-pass,
high-pass and notch 0.298 / 0.462 / 0.190 / 0.311 mV at tt (psrr, sim), under the 0.5 mV rows
except low-pass at fast (0.534 mV; pending); slow 0.232 / 0.383 / 0.133 / 0.242, slow_hot
0.241 / 0.389 / 0.136 / 0.244, fast 0.354 / 0.534 / 0.256 / 0.392 mV (psrr, CI run 3). Every mode has the shape of the mode table. The notch is
-48.9 / -42.6 / -46.0 / -51.4 dB deep at f0 at tt / slow / slow_hot / fast (psrr, CI run 3), -23.2 dB
before CE was balanced against the strays and the op-amps' GBW (R12). The drawn blocks pass DRC, LVS and their rows in their own configurations: op-amp
94.5 x 51.4 um with CC 48.4u x 40u, GBW at least 5.73 MHz over the corners, A0 80.0 dB
(`signoff run signoff/flagic_opamp.toml`); bias 84.9 x 43.6 um; FBR 89.8 x 76.0 um and half
FBR 59.8 x 76.0 um, effective conductance 1.033 to 1.047 of the ideal. The switch rail rejects
AVDD by 34.3 to 36.8 dB and draws 18.8 to 21.9 uA over the corners (vsw bench, sim); through
the 10 us power-up ramp VSW stays above VCM and the op-amp outputs at every corner (startup, sim).
doc/crossings.md holds the block benches at the crossings of the supply and temperature ranges.

![band-pass step at typical](doc/typical_step.png)

Layout of the drawn core (doc/layout_flagic_opamp.png, layout_flagic_bias.png,
layout_flagic_fbr.png, layout_flagic_fbrh.png).

## Using it

Two commands set up and run everything on a fresh machine (Debian with the machine's EDA tools:
ngspice 45, Magic, Netgen, KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`):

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
  in every mode; pm, the held-clock loops with their DC start) with their shared record runner
  (records.py).
- `flagic/`: the Python tool (with flagic.fingers, which merges the parallel fingers of an
  extracted netlist for the whole-filter benches); `tests/`: its tests, with their generators in `tests/cases/` and
  the planted faults in `tests/faults/`.
- `doc/`: design notes (each failure with cause and fix, the sizes and their reasons), the review
  table (design_review.rst), the crossings table, the conventions, layout pictures.
