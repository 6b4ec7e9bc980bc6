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
   n3 ──CD── VCM,  n5 ──CE── VCM   (equal: damp the half-clock pattern, keep the notch)
```

w0 = G/C with G = 4 fclk C_R and C_R = (F + 1) C_Ru; 1/Q = Cx/C with Cx = 104u + 2u x code and
C = 535u (u = one 5.7 x 5.7 um cap_cmim unit, C_Ru = 2u).

## Results

What each figure comes from: "extracted" is the whole filter with the drawn op-amps, bias and
FBRs as Magic extracted them (capacitance only) and the other blocks as schematics with
estimated wire loads; "sim" is `signoff sim signoff/flagic.toml BENCH --corner tt` of the
committed circuit; "CI run 1" is the one clean-clone run of `.ci/run` of this state (112 minutes
on 8 cores, slowed by a pm bench that then ran 16 simulations side by side and has since been
cut back; trim at slow, slow_hot and fast, psrr, modes and thd timed out there, so those figures
are not yet shown at every corner). Nothing here comes from the model, which is not built yet.
signoff/pending lists every row not met or not shown, with its reason.

| row | figure | limit | result | run |
|---|---|---|---|---|
| typical_f0 | f0, band-pass, F = 7, Q code 16, tt | 19.4 to 20.6 kHz | **20014.6 Hz**, Q = 3.994 | typical, tt, extracted, CI run 1 |
| f0_mismatch | f0 over 5 mismatch samples | 19.4 to 20.6 kHz | 20013.8 to 20087.3 Hz | typical, samples 1 to 5, extracted, CI run 1 |
| f0 | trimmed f0 | 19.4 to 20.6 kHz | 20014.6 Hz at tt (code 16); other corners not yet shown | trim, extracted, CI run 1 |
| q_trimmed | Q after trim | 3.8 to 4.2 | 3.994 at tt (code 16); other corners not yet shown | trim, extracted, CI run 1 |
| phase_margin | worst loop margin, 64 loops | >= 55 deg | not measured: the bench does not finish (about 30 loops a corner in 40 minutes: 56.6 / 60.1 / 57.4 / 52.8 deg at tt / slow / slow_hot / fast, the last at a DC point 403 mV off) | pm, extracted, CI run 1 |
| bias_startup | bias within 10 % after the 10 us ramp | <= 20 us | 0 us at every corner; the planted fault (no start-up device) reads 30 us | startup, extracted bias, CI run 1 |
| psr | gain at f0 over gain from AVDD | >= 40 dB | **61.99 dB at tt** (first repaired circuit, op-amp drawn); was 29.0 dB | psrr, sim |
| supply_current | mean AVDD current, tt | <= 300 uA | 209.7 uA | idd, tt, extracted, CI run 1 |
| noise (stretch) | 100 Hz to 50 kHz, an ESTIMATE from .noise | < 200 uVrms | 103.3 uVrms (estimate) | noise, tt, extracted, CI run 1 |
| thd (stretch) | 500 mVpp, band-pass, 20 kHz | < -50 dBc | -67.0 dBc on a tt schematic record of the first repaired circuit (the old -34.2 dBc was the measurement's floor) | thd record, schematic |
| model_f0, logic_*, flow_* | | | not built yet | - |

Project rows (design reviews): the half-clock pattern at VOUT is 0.26 mV at tt and 0.24 to
0.30 mV over the five mismatch samples (typical, CI run 1), 0.25 / 0.41 / 0.16 / 0.28 mV in
band-pass, low-pass, high-pass and notch (modes, sim), under the 0.5 mV rows (low-pass and
high-pass were 0.96 and 1.05 mV on the first circuit); every mode has the shape of the mode
table; the notch is -23.2 dB deep at f0 (open). The drawn blocks pass DRC, LVS and their rows in
their own configurations (CI run 1): op-amp 86.1 x 51.4 um, GBW 8.8 MHz into 8 pF and A0 81 dB at tt (opamp_row);
bias 84.9 x 43.6 um; FBR 89.8 x 76.0 um and half FBR 59.8 x 76.0 um, effective conductance
1.033 to 1.047 of the ideal. doc/crossings.md holds the block benches at the crossings of the
supply and temperature ranges.

![band-pass step at typical](doc/typical_step.png)

Layout of the drawn core (doc/layout_flagic_opamp.png, layout_flagic_bias.png,
layout_flagic_fbr.png, layout_flagic_fbrh.png).

## Using it

Two commands set up and run everything on a fresh machine (Debian with the machine's EDA tools:
ngspice 45, Magic, Netgen, KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`):

    make typical      # installs the flagic tool, simulates the whole filter at typical
                      # (band-pass, 20 kHz, Q = 4, a step), prints f0 and Q (about 10 minutes)
    make test         # pytest on the flagic tool, draws the core (make layout), then
                      # `signoff run` on every configuration in signoff/

Other targets: `make trim CORNER=slow` (the production trim at a corner's process, 3.3 V, 27 C,
then the verify run at the corner), `make layout lvs pex` (draw the core in Magic, check DRC and
LVS, extract and re-run each drawn block's row), `make thd`, `make noise`, and `make pm | psrr |
idd | modes | startup` (one bench at `CORNER`, default tt).

The tool (Python, numpy and scipy), each command printing `name = number` lines:

    flagic ring out.raw --fs 1e6                      f0_hz (undamped natural frequency), q
    flagic trim a.raw b.raw --codes 3 12 --target 4   q_code, q_predicted
    flagic pattern typical.raw                        the half-clock and fclk/2 patterns
    flagic psr step.raw ripple.raw quiet.raw          gain_vin_db, gain_avdd_db, psr_db
    flagic psr-scale ripple.raw ripple2.raw quiet.raw psr_scale_db (linearity check)
    flagic thd thd.raw                                thd_dbc, fundamental_mv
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
- `benches/`: plain ngspice decks and the command benches (trim, psrr, modes, pm) with their
  shared record runner (records.py).
- `flagic/`: the Python tool; `tests/`: its tests, with their generators in `tests/cases/` and
  the planted faults in `tests/faults/`.
- `doc/`: design notes (each failure with cause and fix, the sizes and their reasons), the review
  table (design_review.rst), the crossings table, the conventions, layout pictures.
