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

RESULTS_TABLE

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

- `cells/`: one block a file, hand-written SPICE (docs/conventions.md has the ports and rules);
  `cells/flagic.spice` is the top, which only connects the blocks and carries the estimated wire
  loads.
- `benches/`: plain ngspice decks (and `trim.py`, `post.py`) for signoff/flagic.toml.
- `flagic/`: the Python tool (numpy and scipy); `tests/`: its tests, with their inputs in
  `tests/cases/`.
- `docs/`: design notes (each failure with cause and fix, the sizing of C), the review table,
  the conventions, and the helpers' briefs.
