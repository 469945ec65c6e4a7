# Runtime of the sign-off (R12, R18)

Measured in the CI run of commit b36eecb (runs/signoff-ci.md): `bash .ci/run` on a clean clone, 8
cores, signoff running 8 ngspice runs at once, one thread a run, KLU, gear, reltol 3e-4. Seconds a
run are each run folder's time from its deck being written to its measure's log, so a run's time
includes its share of 8 runs contending for the machine (a lowv run took 89 s here; the same deck
alone on an idle machine took about 0.55 of its busy time before the cuts below: 126 s against
230 s). Core-minutes are the sum of the runs' seconds.

| bench | deck | simulated | seconds a run (CI) | runs | rows that use the runs | core-minutes |
|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | 1 | 5 | read_snm | 0.0 |
| read | critical deck + controller | 15 ns, 1 preloaded cycle | 51 | 30 | read_access, bitline_split(_mismatch), untracked_share, stretch | 25.4 |
| write | critical deck + controller | 45 ns, 4 cycles | 144 | 10 | write_readback | 24.1 |
| lowv | critical deck + islant_go | 2 x 25 ns | 89 | 41 | low_supply_checkerboard, lowv_q_before_sae_fall, 0v9 stretch | 61.0 |
| rw | whole macro + controller | 165 ns, 16 cycles | 694 | 5 | function_typ, function | 57.8 |
| standby | the macro's blocks, a source each, + islant_go | 45 ns | 103 | 1 | standby_current | 1.7 |
| power | whole macro | 65 ns, 6 cycles | 311 | 1 | supply_current | 5.2 |
| sense | one sense amplifier and the SAE path | 12 transients of 3 ns | 14 | 45 | sense_offset_* | 10.4 |
| retention | whole macro + islant_go | 16 reads after a standby hold | 605 | 1 (fs_hot) | retention_errors, retention_q_rail | 10.1 |
| hold | core + footer | hold and wake | 30 | 25 | retention_cells(_mismatch) | 12.4 |
| fault sense_miswire | the sense bench, planted copy | | | 5 | sense_offset_nominal | about 1 (34 s of wall time) |
| set-up and pytest | venv, controller netlist, make tables (165 short runs, 2 at once), pytest (342 tests) | | | | | about 3 |
| | | | | 169 | | **about 212** |

**Over the budget: about 212 core-minutes against at most 200** (architecture, budgets: CI, whole);
1940 s of wall time on 8 cores against the 30-minute aim. On a machine of 2 cores the runs contend
less, so the same work should take less than 212 / 2 = 106 minutes of its 120; that is an estimate,
not a run. The item stays open in signoff/pending (ci_core_minutes).

How issue 6 came here (each a CI run on a clean clone, the same script over its run folders):

| commit | what changed | core-minutes of ngspice runs | wall time of .ci/run |
|---|---|---|---|
| a353515 (first cut) | | 192 | 1661 s |
| b96d81b | footer, header, SAE path, sizer point, sense, hold and retention benches added | 363 (lowv 144, rw 77, read 66, write 32) | 3056 s, SIGNOFF FAIL (lowv) |
| 2ad2afa | operating-point guesses (benches/nodeset.py): about 790 Newton iterations of gmin stepping became about 6 in every preloaded run | 234 (lowv 80, rw 61, read 30, write 26) | 2104 s |
| b36eecb | each Q loads the next stage's 1.81 fF D pin (make dpin) in place of a clocked flip-flop: 512 of lowv's 1,994 transistors | 208 (lowv 61, rw 58, read 25, write 24) | 1940 s |

Where the rest must come from: the whole-circuit rw (58) and lowv (61) are half of it; lowv's two
transients re-read rows 15 and 0 at both ends of the temperature range in 20 samples each (row 4 and
its guard row), and rw's 16 cycles are the March of four words and their inverse at five corners
(locked rows). Issue 7 moves the timing benches onto a critical deck generated from the extraction
and must measure that deck's cost before it lands (R18).

Outside CI: make size (31.8 minutes on 3 workers, runs/size.md), make crossings (21 minutes on 5
jobs, runs/crossings.md), make retention (about 15 minutes, 4 jobs, runs/retention.md), make nodeset
(about 4 minutes, one thread), make dpin (seconds).
