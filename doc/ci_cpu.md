# flagic: CPU of the CI's records

From CI run 10 (a clean-clone `.ci/run` of commit bf6bd98, README): each record's CPU seconds as
its log gives it (`records: NAME took X s of CPU`, benches/records.py), the whole filter with the
drawn op-amps, bias and FBRs extracted. "shared" is a record that the bench took from another
bench's simulation of the same content (build/records), counted there. Records of under 30 s
(the model bench's block runs, pm's DC starts) are summed in their bench's line.

| bench | record | tt | slow | slow_hot | fast | s |
|---|---|---|---|---|---|---|
| psrr | psrr_ripple (90 us, 1e-4) | 678 | 669 | 662 | 687 | 2696 |
| psrr | psrr_quiet (90 us, 1e-4) | 675 | 667 | 663 | 707 | 2712 |
| psrr | psrr_step (45 us) | 244 | 252 | 251 | 258 | 1005 |
| psrr | modes_1, low-pass (45 us) | 239 | 254 | 245 | 236 | 975 |
| psrr | modes_2, high-pass (45 us) | 320 + 157 stopped | 262 | 249 | 256 | 1243 |
| psrr | modes_3, notch (45 us) | 308 + 198 stopped | 269 | 243 | 247 | 1265 |
| psrr | modes_3_quiet (45 us) | 299 | 253 | 242 | 245 | 1039 |
| trim | trim_q16, trim_q6 (35 us, the trim's conditions) | 182, 190 | shared | 179, 181 | 187, 198 | 1117 |
| trim | verify (35 us) | - | 166 | 173 | 186 | 525 |
| typical | typical (45 us) | shared; samples 1 to 5: 242, 260, 246, 258, 240 | | | | 1246 |
| model | model_ringing (psrr_step) | shared | shared | shared | shared | 0 |
| model | block runs (op-amp, FBR) | 18 | 21 | 19 | 22 | 82 |
| idd | psrr_quiet | shared | | | | 0 |
| thd | thd (120 us, 1e-4) | 840 | | | | 840 |
| pm | 32 held-clock loops and their DC start | 108 | 122 | 87 | 85 | 401 |
| all | | | | | | 15145 s, 252.4 CPU-minutes |

The notch's quiet twin at tt ran twice (its notch record stopped at 3e-4 and ran again at 1e-4,
the twin with it); the log of its first run was overwritten, so about 245 s more went to it than
the table shows (benches/records.py now keeps that log as NAME.first.txt).

## The budget

CI run 10's records took 15145 s of CPU in flagic.toml's 2270 s: 6.7 of the 8 cores on
average (its last five minutes ran three records: two verify records, which follow their trim
pair, and the notch's second quiet twin), and about 20 s went outside it (set-up; the tests and
the drawn blocks' configurations ran beside it). At that packing, 45 minutes hold about 300
CPU-minutes of records at CI run 10's speed. The machine's speed varies: in CI run 9 the same
records took about 1.3 times as long (psrr's quiet record 801 to 882 s), where 45 minutes hold
about 230 CPU-minutes of CI run 10's speed; on such a day this table's 252 CPU-minutes would
take about 49 minutes. So the table is kept under 270 CPU-minutes (design review R20) and the
packing is the next thing to mend.

What the table must make room for:

- flagic_caps drawn and extracted: about 1300 units in all, merged for the benches as the
  FBR's and op-amp's fingers are; its extraction adds capacitors (cheap beside the 500 PSP
  devices, which take about 85 % of a record's CPU) and a few dozen nodes. Estimate: 5 % more a
  whole-filter record, about 12 CPU-minutes, to be measured once it is drawn.
- the model fault's second entry (the model's own f0 row): one model bench run in the fault's
  copy, whose transistor record at F = 7 cannot be shared with the unpatched tree's: about 250 s
  at tt.
- the model bench's notch records: psrr's notch record and its quiet twin, shared: 0 s.

That is about 252 + 12 + 4 = 268 CPU-minutes. What is left to cut, should a record grow: the
psrr ripple pair is 36 % of the whole (5408 s); at reltol 3e-4 it stopped at slow and fast, and
at 80 us psr moved by up to 0.32 dB (doc/design-notes.md, "CI time: the load, the queue and the
fit records").
