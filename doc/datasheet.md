# flagic: programmable switched-capacitor GIC biquad, IHP SG13G2

Datasheet of the hard macro. Every figure names the run that made it and whether it comes from
the extracted layout (the drawn op-amps, bias and FBRs extracted, the other blocks as schematics
with estimated wire loads), the schematic, or the model. "CI run 4" is the clean-clone `.ci/run`
recorded in the README; "sim" is `signoff sim signoff/flagic.toml BENCH --corner C` of the
committed circuit.

## 1. Function

flagic filters one single-ended signal referred to VCM with a second-order response: band-pass,
low-pass, high-pass or notch (MODE[1:0]). It is a switched-capacitor form of Antoniou's
generalized immittance converter with two op-amps, every resistor a floating bilinear resistor
(FBR) clocked at 1 MHz. The centre or cutoff frequency f0 is 2.5 kHz x (F + 1), F[2:0] = 0 to 7,
set by the FBRs' binary-weighted bit groups; Q is a capacitor ratio (1/Q = Cx/C), trimmed to 4 at
production through Q[4:0], linear in 1/Q. The analog runs on AVDD = 3.3 V; the control pins are
1.2 V logic, level-shifted inside.

## 2. Pins

The macro's pins, with their levels:

| pin | dir | level | meaning |
|---|---|---|---|
| AVDD, AVSS | supply | 3.3 V, 0 | analog supply and the one ground (substrate) |
| DVDD | supply | 1.2 V | input side of the level shifters only |
| VCM | in | AVDD/2 | mid-rail reference, clean of AVDD ripple; the filter's AC ground; the supply-rejection figures hold with VCM driven from 50 Ohm with 1 nF at the pin, and a higher source impedance lowers the supply rejection |
| VIN | in | see the mode table | from the sensor pins |
| VOUT | out | VCM +/- 0.6 V | to the ADC (about 5 pF); op-amp A1's output |
| CLK | in | DVDD | 1 MHz, 50 %; phase 1 while high |
| MODE[1:0] | in | DVDD | 00 band-pass, 01 low-pass, 10 high-pass, 11 notch |
| F[2:0] | in | DVDD | f0 = 2.5 kHz x (F + 1) |
| Q[4:0] | in | DVDD | Q trim, 1/Q linear in the code; nominal code 16 gives Q = 4 |

## 3. Modes

The mode selects whether the far ends of FBR3, FBR5, FBR4, CXA and CXB go to VIN or VCM; CA and CB
are fixed in every mode. Ideal responses (w0 = G/C, 1/Q = Cx/C) and the input range at Q = 4:

| MODE | response | gain | input range at Q = 4 |
|---|---|---|---|
| 00 | band-pass, 2 Cx G s / (C^2 s^2 + Cx G s + G^2) | 2 at f0 | VCM +/- 0.25 V |
| 01 | low-pass, G^2 / (...) | 1 at DC | VCM +/- 0.125 V near f0 |
| 10 | high-pass, C^2 s^2 / (...) | 1 at fclk/4 | VCM +/- 0.125 V near f0 |
| 11 | notch, (C^2 s^2 + G^2) / (...) | 1, zero at w0 | VCM +/- 0.25 V |

In low-pass and high-pass the output peaks at about 4 x VIN near f0; in notch VIN reaches the
op-amps' inputs (design review R7).

## 4. Trim procedure

At production, at the part's process, 3.3 V and 27 C: record the band-pass step response
(F = 7) at Q code 16 and at one other code (6), fit each ringing for Q (`flagic ring`), solve
1/Q as linear in the code for Q = 4 (`flagic trim`), and hold that code. The trim bench
(benches/trim.py) does this at each corner's process and verifies at the corner's own supply and
temperature.
