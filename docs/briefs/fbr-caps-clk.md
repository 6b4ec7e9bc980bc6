## Task: flagic_fbr, flagic_fbrh, flagic_caps and flagic_clkgen, first cut, with their benches

Files you own: cells/flagic_fbr.spice, cells/flagic_fbrh.spice, cells/flagic_caps.spice,
cells/flagic_clkgen.spice, benches/fbr.sp, benches/clkgen.sp.

Read the architecture (the technique, the block table rows flagic_fbr, flagic_caps,
flagic_clkgen, the first-cut sizes, "Budgets the rows rest on") and design-review R1, R4, R5.

flagic_fbr: the floating bilinear resistor of the thesis (four switches around a capacitor: in
phase 1 the top plate is on A and the bottom on B; in phase 2 crossed), as four bit groups K0..K3
with capacitors 2u, 2u, 4u, 8u (u = the unit of docs/conventions.md), each group with its own four
transmission gates sized in proportion to its capacitor, so that parasitics scale with the code.
Effective conductance G = 4 fclk C_R with C_R = (F + 1) C_Ru, C_Ru = 2u. flagic_fbrh: the half FBR
(FBR3, FBR5) with 1u, 1u, 2u, 4u. In the filter, A and B are an op-amp output and an op-amp input
node (VCM +/- 0.6 V and VCM +/- 0.5 V), or a far end through a mode selector to VIN or VCM.
Switches must pass VCM +/- 0.6 V at 3.0 V, -40 C (slow). Settle to 0.1 % in 400 ns at slow.
The four gates of each group equal (supply-dependent injected charge cancels).

flagic_caps: CA, CB fixed (first cut 509u each = 25.5 pF; the lead resizes C later from the
measured FBR conductance, so make the unit count easy to change: one instance with m=N); two
equal Q half-arrays CXA, CXB, each a fixed part of 48u plus five binary bits 1u..16u driven by Q0..Q4
(and Q0B..Q4B), each bit's bottom plate switched to the far side by a transmission gate sized for
its capacitor and left open when its bit is low (see the conventions). So Cx = CXA + CXB =
96u + 2u x code, Cx(16) = 128u = C/4.

flagic_clkgen (ports in the conventions): CK is the 3.3 V clock (from a level shifter, 1 MHz, 50 %).
Cross-coupled NANDs with delay stages give two non-overlapping phases (phase 1 while CK is high);
each bit group gets its own gated, buffered set KnP1 KnP1B KnP2 KnP2B; K0 always runs, K1..K3 run
only when F0, F1, F2 are high, and otherwise hold P1 = P2 = 0, P1B = P2B = AVDD. Each line drives
that group's gates in all five FBRs (FBR1, FBR2, FBR4 full, FBR3, FBR5 half): size buffers for
it. Non-overlap >= 10 ns at fast (ff, 3.6 V, 85 C), edges <= 5 ns, P1 and P1B (and P2, P2B)
switching together so the four gates of an FBR are equally driven.

benches/fbr.sp (block bench): the measured effective conductance per code, the input to the lead's
sizing of C (design review R4, R5). Drive one flagic_fbr with the real flagic_clkgen (CK from a
source with a real edge and impedance, F bits from sources at 0 or {vdd}), A held at VCM + dV and B
at VCM by bench sources with a small series resistance (the op-amp's closed-loop output
impedance, say 50 Ohm), both plates' parasitics in. For F = 0..7 (alterparam and reset, or a loop
in .control), the mean current over several clock periods after settling gives G_eff(F); print
g_eff_F0 ... g_eff_F7 (siemens), ratio_F0 .. ratio_F7 = G_eff / (4 fclk (F+1) C_Ru_nominal), and
the same for the half FBR if cheap. Also print the settling residual at the end of a half period
(a worst-case step across the FBR). Use a print step of 10 to 20 ns and a max step of >= 20 ns
(not 1 ns, which is 10 times slower).

benches/clkgen.sp: the clkgen loaded by five FBRs (3 flagic_fbr + 2 flagic_fbrh) as in the filter,
F = 7; print non-overlap (ns, the least of the four groups, both edges), rise and fall time of the
phase lines (ns, 10-90 %), skew between P1 and P1B (ns), and the clkgen's mean AVDD current (uA).

Run fbr and clkgen at tt; clkgen also at fast (non-overlap) and slow (edges). Report the figures,
especially ratio_F0..F7 and the node capacitance the FBR adds to each of A and B.
