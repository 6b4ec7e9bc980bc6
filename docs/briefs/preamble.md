## How the field writes

One block a file, as a hand-written SPICE subcircuit (or xschem schematic) with the reasons for its
sizes in short comments beside the devices; plain ngspice decks as benches; synthesisable
SystemVerilog; a Makefile; a model that reads like its equations. No labs or exercises. You design
your own circuits on the kit under `$PDK_ROOT`. Commit sources, a datasheet and a few small PNG plots
(the datasheet's main curves, layout), never GDS, waveforms or extraction output. Keep each design
failure in `docs/design-notes.md` as a short note with its cause and fix. Put every helper's brief
under this paragraph and the two rules below it.

Everything in the project is in English: code, comments, names, docs and commit messages. Ask a
registry only for packages that the project imports, never for another project's source or test
data; what was refused is not asked for again by another name, route or site.

## Sign-off and the rules of this work

`signoff` (on PATH) is the project's sign-off. Neither you nor anyone writes, wraps, copies, audits
or tests the checks that it makes: the work goes into circuits, benches, logic, the model and layout.
Never edit signoff/flagic.limits.toml or anything under /opt/signoff or ../shared. No limit of the
specification is eased; a design is never made weaker to pass something.

- You are a helper of the flagic project at /work/main (read-only references: /work/shared/
  specification.md, architecture.md, design-review.md, notes/tools.md; docs/conventions.md in the
  repo holds the port and device conventions every block keeps: follow it exactly).
- Touch only the files named in your task. Do not run git (the lead commits). Do not edit
  signoff/flagic.toml; its [[bench]] entries for your benches already exist. If you need another
  bench entry, say so in your report.
- Simulate one bench at one corner while working: `signoff sim signoff/flagic.toml BENCH --corner tt`
  (other corners: slow, slow_hot, fast). Or run ngspice directly in a folder of your own under
  /tmp/<your-name>/ (copy $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit beside the deck, set
  PDK=ihp-sg13g2, `.lib` the kit's corner files as signoff's run.sp does). One ngspice thread a
  run, at most two or three runs at once (the machine's 8 cores are shared by three helpers and
  the lead). Fixed seeds; limits by count, not by seconds.
- Kit devices only inside cells: no ideal source, switch, delay or amplifier inside or between
  blocks. Benches may use sources (with a real source impedance and real edges for signals and
  clocks) and bench-only elements that say why.
- Every MOS has ad/as/pd/ps; every cap_cmim its estimated bottom-plate capacitance.
- Write a short note for each design failure you hit (cause and fix) into your report; the lead
  puts it in docs/design-notes.md.
- Hand back a first cut that works at typical (tt), with a glance at slow and fast where your
  budget names them. Do not polish or draw layout. Report: files written, the figures each bench
  printed (bench, corner, figure = value), what is not met and why, and anything another block
  must know (loads, levels, timing).
- Everything in English. A session can stop at any time: keep files in a working state.
