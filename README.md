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
far ends of FBR3, FBR5, FBR4, CXA and CXB go to VIN or VCM.

## Block diagram

```
 CLK ──[ls]──► flagic_clkgen ──► P1/P2 and complements, one gated set per FBR bit group
 F[2:0] ──[ls x3]──────────────► flagic_clkgen (gates each bit group's phases)
 Q[4:0] ──[ls x5]──────────────► flagic_caps: CXA, CXB (the two Q half-arrays)
 MODE[1:0] ──[ls x2]───────────► flagic_mode: decode, five VIN/VCM selectors
 flagic_bias ──► IB1 ► A1, IB2 ► A2

   V1 ──FBR1── n4 ──CA── V2 (= VOUT)   A1 (flagic_opamp): + n5, - n4, output V2
   V2 ──FBR2── n3                      A2 (flagic_opamp): + n3, - n4, output V1
   V1 ──CB──── n5
   n5 ──FBR3 (C_R/2)──┐
   n5 ──FBR5 (C_R/2)──┤
   n5 ──CXA───────────┼── each end to VIN or VCM through its selector in flagic_mode
   n5 ──CXB───────────┤
   n3 ──FBR4──────────┘
```

w0 = G/C with G = 4 fclk C_R and C_R = (F + 1) C_Ru; 1/Q = Cx/C with Cx = 98u + 2u x code.

## Results

Every figure is from the schematic (no block is drawn yet; estimated wire loads and bottom
plates), from the first whole run of `.ci/run` (`signoff run signoff/flagic.toml`, fixed seeds,
72 minutes on 8 cores), unless the line says otherwise. In that run the half-clock pattern's
post-processing stopped on too short a window, which voided typical_f0, f0_mismatch and the
alternation rows; the f0 and Q figures of those records come from `flagic ring` on the same run's
raw files, and the patterns from the mended benches/post.py on them; a second clean run, with the
mended post, repeated those records digit for digit. Nothing here comes from an extracted layout or from the model,
which are not built yet. signoff/pending lists every row not met, with its reason.

| row | figure | limit | result | run |
|---|---|---|---|---|
| typical_f0 | f0, band-pass, F = 7, Q code 16, tt | 19.4 to 20.6 kHz | **19950 Hz**, Q = 3.994 (within the row; voided in that run by the post, see above) | bench typical, tt |
| f0_mismatch | f0 over 5 mismatch samples | 19.4 to 20.6 kHz | 19939 to 19982 Hz | typical, tt, samples 1 to 5 |
| f0 | trimmed f0 | 19.4 to 20.6 kHz | 19950 (tt), 19880 (slow), 20016 (fast) Hz; slow_hot not measured | trim |
| q_trimmed | Q after trim (code found at 3.3 V, 27 C) | 3.8 to 4.2 | 3.994 (tt), 3.993 (slow), 3.998 (fast), code 16; slow_hot not measured | trim |
| q_untrimmed | Q at code 16 (stretch, printed) | - | 3.994 (tt), 3.994 (slow), 3.996 (fast) | trim |
| phase_margin | worst loop margin, 64 loops | >= 55 deg | 61.4 (tt), 65.0 (slow), 62.6 (slow_hot); fast: 58.0 over the 43 loops run, one loop without a crossover, then the 40-minute limit | pm |
| bias_startup | bias within 10 % after the 10 us ramp | <= 20 us | 0 us at every corner (within 10 % before the ramp ends) | startup |
| psr | gain at f0 over gain from AVDD | >= 40 dB | **29.0 dB (tt), 30.2 dB (slow), 27.8 dB (fast): missed**, attempt 1; slow_hot not measured | psrr |
| supply_current | mean AVDD current, tt | <= 300 uA | 173.7 uA | idd, tt |
| noise (stretch) | 100 Hz to 50 kHz, an ESTIMATE from .noise | < 200 uVrms | 103.6 uVrms (estimate) | noise, tt |
| thd (stretch) | 500 mVpp, band-pass, 20 kHz | < -50 dBc | -34.2 dBc (not met; fundamental 505 mV) | thd, tt |
| model_f0, logic_*, flow_* | | | not built yet | - |

Project rows (design reviews): the half-clock pattern at VOUT (second review, case 1) is
0.096 mV at tt in `typical` (limit 0.5 mV on the nominal run; 0.14 to 0.66 mV over the five mismatch samples, which the row does not hold); in `modes` 0.20 mV (band-pass) and 0.068 mV (notch), but 0.96 mV (low-pass) and 1.05 mV (high-pass), over the limit (pending); every mode has the shape of the mode table (gains at DC and at the step's edge); the pm
bench's DC points are within 0.5 mV of VCM but for the cases whose .op fell back to a transient
op (up to 244 mV: row pm_dc_point missed, pending).

![band-pass step at typical](doc/typical_step.png)

## Using it

Two commands set up and run everything on a fresh machine (Debian with the machine's EDA tools,
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`):

    make typical      # installs the flagic tool, simulates the whole filter at typical
                      # (band-pass, 20 kHz, Q = 4, a step), prints f0 and Q
    make test         # pytest on the flagic tool, then `signoff run` on every configuration

Other targets: `make trim CORNER=slow` (the production trim at a corner's process, 3.3 V, 27 C,
then the verify run at the corner), `make thd`, `make noise`, and `make pm | psrr | idd | modes |
startup` (one bench at `CORNER`, default tt).

The tool: `flagic ring out.raw --fs 1e6` fits the ringing of a band-pass step response and prints
`f0_hz` (the undamped natural frequency) and `q`; `flagic trim a.raw b.raw --codes 3 12 --target
4` solves 1/Q as linear in the code from two records and prints `q_code` and `q_predicted`.

## Sign-off

The project needs `signoff` (on PATH), its sign-off tool: `signoff run signoff/flagic.toml` runs
every bench of the configuration at the corners of the locked limits (signoff/flagic.limits.toml,
an unchanged copy of the specification's) and holds each figure to its row. Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not yet met and every part not yet built. `.ci/run` runs
`make test` and prints signoff/pending and each configuration's wall time.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE (doc/conventions.md has the ports and rules);
  `cells/flagic.spice` is the top, which only connects the blocks and carries the estimated wire
  loads.
- `benches/`: plain ngspice decks (and `trim.py`, `post.py`) for signoff/flagic.toml.
- `flagic/`: the Python tool (numpy and scipy); `tests/`: its tests, with their inputs in
  `tests/cases/`.
- `doc/`: design notes (each failure with cause and fix, the sizing of C), the review table,
  the conventions, and the helpers' briefs.
