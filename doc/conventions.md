# flagic netlist conventions

The rules every cell and bench of flagic keeps, so that the blocks of the architecture connect
without translation. Ports are listed in the order of the `.subckt` line.

## Devices

- Analog and 3.3 V logic: `sg13_hv_nmos` and `sg13_hv_pmos` (L >= 0.45 um and 0.40 um), bulk of
  every NMOS on AVSS, of every PMOS on AVDD unless the comment says why not (an input pair in its
  own n-well). The DVDD side of the level shifter alone uses `sg13_lv_nmos` / `sg13_lv_pmos`.
- Every MOS gives `ad as pd ps` from its finger layout: end diffusion z1 = 0.34 um, shared
  diffusion z2 = 0.38 um. One finger of width W: `as = ad = W*0.34u`, `ps = pd = 2*(W + 0.34u)`.
  For ng fingers of width Wf each, even ng (drains shared inside, sources at both ends):
  `as = Wf*(2*0.34u + (ng-2)/2*0.38u)`, `ad = Wf*0.38u*ng/2`,
  `ps = 2*(Wf*(2 + (ng-2)/2) + 2*0.34u + (ng-2)/2*0.38u)`, `pd = (Wf + 0.38u)*ng`: the kit's own
  formula (sg13g2_moshv_mod.lib, the as = 0 branch), written out as numbers beside the device.
- Capacitors: `cap_cmim` (PLUS is the top plate, MINUS the bottom plate, Metal5). One ratio unit
  u is `cap_cmim w=5.7u l=5.7u` (about 50 fF); an element of N units is one instance of the unit
  with `m=N` (the layout draws N units; `m` is the only multiplier that LVS reads). Note: copies
  made with `m` share one mismatch draw, which overstates a ratio's mismatch; this is pessimistic.
- Every `cap_cmim` has an estimated bottom-plate capacitance to AVSS until it is drawn, written
  with the kit's `cparasitic` element: `XCP<name> <bottom> AVSS cparasitic c=<value>`, 0.8 % of
  the element's capacitance (about 0.4 fF a unit: Metal5 over field oxide plus fringe). The bottom
  plate goes on the low-impedance side wherever the circuit has one.
- Estimated wire loads between blocks live only in `cells/flagic.spice`, also as `cparasitic`.
- Resistors: `rppd` (bias only).
- No ideal source, switch, delay or amplifier in any cell. Benches may use sources and bench-only
  resistors where the bench's comment says why.

## Signals

- AVDD, AVSS: 3.3 V analog supply and the one ground (substrate). DVDD: 1.2 V logic supply, used
  only by the input side of the level shifters.
- A 3.3 V logic signal X has its complement XB. Active high.
- FBR bit groups: K0 is the base group (weight 1, always clocked), K1, K2, K3 follow F0, F1, F2
  (weights 1, 2, 4), so C_R = (F + 1) C_Ru. Each group has four phase lines: `KnP1 KnP1B KnP2
  KnP2B` (P1 high closes the phase-1 switches; P1B is its complement for the PMOS gates). The
  phase lines swing from AVSS to VSW, the switch rail (flagic_vsw), which is also the n-well of
  the FBRs' PMOS switches. A group whose bit is off holds P1 = P2 = 0 and P1B = P2B = VSW.
- Phase 1 is while CK is high (after the non-overlap delay); phase 2 while CK is low.

## Ports of the cells

| cell | ports |
|---|---|
| flagic_opamp | INP INN OUT IB AVDD AVSS |
| flagic_bias | IB1 IB2 IB3 RUN AVDD AVSS |
| flagic_vsw | VCM VSW IB RUN AVDD AVSS |
| flagic_fbr, flagic_fbrh | A B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B VSW AVSS |
| flagic_caps | CAT CAB CBT CBB XAN XAF XBN XBF CDT CET CDEB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B Q4 Q4B AVDD AVSS |
| flagic_mode | M0 M0B M1 M1B E3 E5 E4 EXA EXB VIN VCM AVDD AVSS |
| flagic_clkgen | CK F0 F0B F1 F1B F2 F2B K0P1 K0P1B K0P2 K0P2B K1P1 K1P1B K1P2 K1P2B K2P1 K2P1B K2P2 K2P2B K3P1 K3P1B K3P2 K3P2B AVDD VSW AVSS |
| flagic_ls | A Y YB DVDD AVDD AVSS |
| flagic (top) | VIN VOUT VCM CLK MODE0 MODE1 F0 F1 F2 Q0 Q1 Q2 Q3 Q4 AVDD DVDD AVSS |

- flagic_opamp: IB is the op-amp's bias input; the op-amp holds it with a diode-connected PMOS
  to AVDD and the bias sinks its current from it (IB1 feeds A1, IB2 feeds A2).
- flagic_bias: IB3 is the switch rail's sink (flagic_vsw's IB); RUN goes high once the bias
  core runs.
- flagic_vsw: VSW follows VCM one PMOS gate-source voltage up, from the current that IB sinks;
  it is held at AVDD until the bias runs (RUN high) and AVDD carries the loop's two diodes.
- flagic_fbr: full FBR, group capacitors 2u, 2u, 4u, 8u (C_Ru = 2u). flagic_fbrh: half FBR for
  FBR3 and FBR5, 1u, 1u, 2u, 4u. VSW is the n-well of their PMOS switches.
- flagic_clkgen: the line drivers swing from AVSS to VSW.
- flagic_caps: CA between CAT (top plate, to n4) and CAB (bottom, to V2); CB between CBT (to n5)
  and CBB (bottom, to V1); CXA from XAN (top plates, n5) to XAF (far side, through flagic_mode to
  VIN or VCM), a fixed part plus five binary bits 1u, 2u, 4u, 8u, 16u, each bit's bottom plate
  switched to XAF by a transmission gate when Qn is high and left open when it is low; CXB alike.
  CD from CDT (n3) and CE from CET (n5) share the bottom plate CDEB (VCM).
- flagic_mode: E3, E5, E4, EXA, EXB are the far ends of FBR3, FBR5, FBR4, CXA, CXB; each is
  connected to VIN or VCM by a transmission gate as the mode table of the architecture gives
  (MODE 00 band-pass, 01 low-pass, 10 high-pass, 11 notch; M0 is MODE[0]).

## Benches

- Plain ngspice decks with a title line, instantiating cells by name, supplies from `{vdd}` and
  `{dvdd}`, printing figures as `name = number`. `.csparam vdd = {vdd}` makes a parameter readable
  in `.control` as `$&vdd`.
- Transient steps: give `.tran` a print step of 10 to 50 ns and a maximum step of 50 ns or more;
  a 1 ns step makes the run ten times slower.
- Block benches: `.options method=gear reltol=1e-4`; the whole-filter decks and records take the
  configuration's `method=gear reltol=3e-4` (signoff/flagic.toml, [spice]); one thread a run
  (signoff sets it).
- Run one bench at one corner while working: `signoff sim signoff/flagic.toml BENCH --corner tt`.
