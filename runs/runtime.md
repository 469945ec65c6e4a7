# Runtime of the sign-off (R12, R18)

Measured in the CI run of commit e408ba9 (runs/signoff-ci.md): `bash .ci/run` on a clean clone, 8
cores, signoff running 8 ngspice runs at once, one thread a run, KLU, gear, reltol 3e-4; 2626 s of
wall time for the whole of .ci/run. Seconds a run are each run folder's time from its deck being
written to its measure's log, so a run's time includes its share of 8 runs contending for the
machine (a lowv run took 103 s here; the same deck alone on an idle machine took about 0.55 of its
busy time in issue 6). Core-minutes are the sum of the runs' seconds. Since issue 7 the core is
drawn: rw, standby, power, retention and hold simulate its extraction, read and write the critical
deck generated from it (make crit), and signoff/islant_core.toml adds DRC, LVS, the core bench and
the layout fault.

| bench | deck | simulated | seconds a run (CI) | runs | rows that use the runs | core-minutes |
|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | 1 | 5 | read_snm | 0.1 |
| read | critical deck from the extraction + controller | 15 ns, 1 preloaded cycle | 61 | 30 | read_access, bitline_split(_mismatch), untracked_share, stretch | 30.6 |
| write | critical deck from the extraction + controller | 45 ns, 4 cycles | 178 | 10 | write_readback | 29.7 |
| lowv | schematic critical deck + islant_go | 2 x 25 ns | 103 | 41 | low_supply_checkerboard, lowv_q_before_sae_fall, 0v9 stretch | 70.4 |
| rw | whole macro, core extracted, + controller | 165 ns, 16 cycles, steps of at most 50 ps | 962 | 5 | function_typ, function | 80.2 |
| standby | the macro's blocks, a source each, core extracted, + islant_go | 45 ns | 165 | 1 | standby_current | 2.8 |
| power | whole macro, core extracted | 65 ns, 6 cycles | 420 | 1 | supply_current | 7.0 |
| sense | one sense amplifier and the SAE path | 12 transients of 3 ns | 16 | 45 | sense_offset_* | 12.1 |
| retention | whole macro, core extracted, + islant_go | 16 reads after a standby hold | 805 | 1 (fs_hot) | retention_errors, retention_q_rail | 13.4 |
| hold | core extracted + footer | hold and wake | 33 | 25 | retention_cells(_mismatch) | 13.6 |
| fault sense_miswire | the sense bench, planted copy | | | 5 | sense_offset_nominal | about 1 (40 s of wall time) |
| model (issue 8; estimate) | command: block decks (GO path, wordline and replica in a read and a write, capacitances, column, sense) and the read bench's deck, at typ | block runs, then 15 ns | 187 (one signoff sim at typ, machine busy) | 1 | model_access_agreement, model_split, model_split_target | about 3.1 |
| fault replica_ratio (issue 8; estimate) | make layout crit on the planted copy, then the model bench | | about 190 | 1 | model_split_target | about 3.3 |
| ctrl, fault ctrl_ignores_done (issue 8; estimate) | Icarus: the controller around the model (2,000 cycles), the reset test on the RTL and the Yosys netlist; the fault with make ctrl | | under 30 | 2 | ctrl_bench, ctrl_reset, ctrl_reset_r6 | under 1 |
| flow (issue 8; estimate) | the kit's stock OpenROAD flow on islant_ctrl, two threads, and OpenSTA at two corners | | 67 (wall, two threads) | 1 | ctrl_setup/hold_slow/fast, ctrl_route, ctrl_output_skew | about 2.2 |
| write, issue 8's reset case (estimate) | the write bench grows from 45 to 55 ns (a fifth cycle, cut by RST_N) | | | 10 | write_reset_order, write_reset_column | 2 to 6.5 more |
| core (signoff/islant_core.toml) | drawn core extracted + periphery, beside the critical deck from the same extraction | 15 ns, 1 preloaded read | 122 | 5 | core_split, core_macro_split | 10.2 |
| drc, lvs, pex, fault core_contact (islant_core) | KLayout deck on one thread; Magic and netgen; the patched layout's LVS | | | | | about 0.6 (14, 7, 7 and 5 s) |
| set-up and pytest | venv, controller netlist, make tables (165 short runs, 2 at once), make crit (extraction and the critical deck, about 5 s), pytest (412 tests, 90 s) | | | | | about 4 |
| | | | | 174 | | **about 275** |

**Over the budget: about 275 core-minutes against at most 200** (architecture, budgets: CI, whole);
2626 s of wall time on 8 cores against the 30-minute aim. On a machine of 2 cores the runs contend
less, so the same work should take less than 275 / 2 = 138 minutes, over CI's 120; that is an
estimate, not a run. The item stays open in signoff/pending (ci_core_minutes).

What the drawn core cost (against the CI run of b36eecb, schematic with estimated wires):
- read and write on the critical deck generated from the extraction (434 devices; the whole core
  has 1,664): 30.6 and 29.7 core-minutes against 25.4 and 24.1. A read on the whole extracted core
  took 250 s alone against the generated deck's 65 s (crit helper's runs, typ), so whole-core decks
  would have cost about 4 times as much (R18).
- rw: 80.2 against 57.8. Alone, the same rw deck at typ took 690 s with the schematic core and
  760 s with the extracted one (two runs side by side on an idle machine), so the extraction itself
  adds about 10%; grounding every coupling capacitor of the extraction saved about 5% more (not
  kept); the rest is this run's contention and the 50 ps step (DESIGN_NOTES.md, rw at fast_hot).
- retention (805 s, 13.4) and power (420 s, 7.0) against 605 and 311 s; hold and standby as before.
- new: the core bench (10.2) and DRC, LVS and the layout fault (under 1).

How issues 6 and 7 came here (each a CI run on a clean clone, the same script over its run folders):

| commit | what changed | core-minutes of ngspice runs | wall time of .ci/run |
|---|---|---|---|
| a353515 (first cut) | | 192 | 1661 s |
| b96d81b | footer, header, SAE path, sizer point, sense, hold and retention benches added | 363 (lowv 144, rw 77, read 66, write 32) | 3056 s, SIGNOFF FAIL (lowv) |
| 2ad2afa | operating-point guesses (benches/nodeset.py): about 790 Newton iterations of gmin stepping became about 6 in every preloaded run | 234 (lowv 80, rw 61, read 30, write 26) | 2104 s |
| b36eecb | each Q loads the next stage's 1.81 fF D pin (make dpin) in place of a clocked flip-flop: 512 of lowv's 1,994 transistors | 208 (lowv 61, rw 58, read 25, write 24) | 1940 s |
| 4ad9bfa (issue 7) | the core drawn and extracted: rw, standby, power, retention and hold on the extraction, read and write on the generated critical deck | 233 of ngspice runs before islant_core's run (lowv 70, rw 60 with its fast_hot run stopped at 45 ns, read 30, write 27) | SIGNOFF FAIL (rw at fast_hot: timestep too small) |
| e408ba9 (issue 7) | rw's steps held to 50 ps | 270 of ngspice runs (rw 80, lowv 70, read 31, write 30, hold 14, retention 13, sense 12, core bench 10) | 2626 s |

Where the rest must come from: rw (80) and lowv (70) are more than half of it. rw's 16 cycles are
the March of four words and their inverse at five corners, on the whole extracted macro with its
controller (locked rows, every corner); lowv's two transients re-read rows 15 and 0 at both ends of
the temperature range in 20 samples each (row 4 and its guard row). Neither was cut in issue 7:
each cut found (fewer cycles, fewer corners, samples) would cut coverage first. Tried on the
extraction: one grounded capacitor a net in place of its coupling capacitors (5% on rw, not kept:
it drops the coupling that row 2 depends on, DESIGN_NOTES.md, "Drawing the core").

Outside CI: make size (31.8 minutes on 3 workers, runs/size.md), make crossings (21 minutes on 5
jobs, runs/crossings.md), make retention (about 15 minutes, 4 jobs, runs/retention.md), make nodeset
(about 7 minutes, one thread), make dpin (seconds).
