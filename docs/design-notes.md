# flagic design notes

Each design failure met while building flagic, with its cause and its fix, and the figures the
sizes were taken from. Figures name the run that made them; all are from the schematic (no block
is drawn yet) unless they say otherwise.

## Level shifter and mode selectors (first cut)

- mode bench, first run: `mode_errors = 8`. Cause: ngspice's `vector(4)` is 0, 1, 2, 3, not zeros,
  so the bench's expected table was wrong. Fix: `vector(n)*0`.
- mode bench: Ron at the low and mid levels almost equal. Cause: after the first operating point
  `$&vcm` in `.control` read the node v(vcm), not the parameter. Fix: the parameter is `vcm0`.
- mode bench: "no such variable". Cause: `$mlab_` reads as one longer name and `$e[k]` indexes a
  list. Fix: `{$e}` inside names, index by number.
- ls bench: YB's duty cycle read -99.7 %. Cause: the bench paired the wrong edges (YB starts
  high). Fix: YB's rise is paired with A's fall.
- Y and YB of flagic_ls are not simultaneous complements (0.5 ns apart): the clock generator
  builds its phases from Y alone.

## Op-amp and bias (first cut)

Block figures (benches opamp and startup, schematic, `signoff sim ... --corner tt`): A0 80.7 dB,
GBW 8.7 MHz, unity-feedback phase margin 98.7 deg at 2 pF and 78.3 deg at 10 pF, PSRR from AVDD
86 dB at 20 kHz, 78.8 uA an op-amp, bias 18.9 uA, reference current 4.91 uA; input capacitance
about 0.25 pF (INN, open loop). At fast: 105 uA an op-amp and 25.1 uA for the bias (the bias
current rises with temperature, 3.7 uA at -40 C to 6.5 uA at 85 C); the supply row is at tt alone.

- Start-up latch powered up in its running state, and the core started by itself 13 us after the
  ramp: the case of design review R8, where the bench would have passed with a dead start-up.
  Cause: RI was coupled to AVDD through MPX's gate capacitance and pulled up by MQ while PB lagged
  AVDD; the nA that M3/M4 passed to charge PB's parasitics seeded the core (loop gain K = 4 at low
  current). Fix: CPB and CNB (0.49 pF each) hold the mirror gates at their rails during the ramp,
  and CX (55 fF) and CRI (97 fF) make the latch power up in its start state. With the start-up
  removed (a scratch copy) the startup bench fails at every corner: the bias stays off.
- Reference current 5.48 uA put an op-amp at 87.9 uA, near its 90 uA budget. Cause: the output
  sinks sit at VDS about 2.4 V against M1's 0.71 V (channel-length modulation, +10 %). Fix: RB
  from 62 to 67 squares: 4.91 uA and 78.8 uA.
- opamp bench: GBW read 96 MHz and the margin 21 deg. Cause: one VCM node shared by the bench's
  copies coupled AC between them through the input pairs. Fix: each copy's INP has its own 1 kOhm
  to the VCM source.
- In ngspice's control language `<` and `>` are file redirections: an `if a > b` wrote a file and
  tested nothing. Fix: `gt` and `lt` (the pm bench had the same slip, mended before it ran).
- Known limit: the start-up acts from the power-up state only. A bias core stopped while AVDD
  stays up is not restarted; an always-on restart element tried (four 0.3u/10u PMOS in series)
  drew 0.76 uA, 15 % of the bias, against the start-up branch budget of 1 %.
