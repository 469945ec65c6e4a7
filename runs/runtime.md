# Runtime of the sign-off (R12, R18)

Measured in the CI run of commit d02a587 (runs/signoff-ci.md): `bash .ci/run` on a clean clone, 8
cores, signoff running 8 ngspice runs at once, one thread a run, KLU, gear, reltol 3e-4; 2590 s of
wall time for the whole of .ci/run, and 272 minutes of user CPU by `time` over all its processes.
Seconds a run are each run folder's time from its deck being written to its measure's log (for a
command bench, from its first file to its last), so a run's time includes its share of 8 runs
contending for the machine (a lowv run took 97 s here; the same deck alone on an idle machine took
about 0.55 of its busy time in issue 6). Core-minutes are the sum of the runs' seconds. Since issue 7
the core is drawn: rw, standby, power, retention and hold simulate its extraction, read and write
the critical deck generated from it (make crit), and signoff/islant_core.toml adds DRC, LVS, the
core bench and the layout fault. Issue 8 added the commands model, ctrl and flow, two faults and the
write bench's fifth cycle.

| bench | deck | simulated | seconds a run (CI) | runs | rows that use the runs | core-minutes |
|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | 1 | 5 | read_snm | 0.1 |
| read | critical deck from the extraction + controller | 15 ns, 1 preloaded cycle | 66 | 30 | read_access, bitline_split(_mismatch), untracked_share, stretch | 32.9 |
| write | critical deck from the extraction + controller | 55 ns, 5 cycles (the fifth cut by RST_N, issue 8) | 201 | 10 | write_readback, write_reset_order, write_reset_column | 33.4 |
| lowv | schematic critical deck (wires from the extraction since issue 8) + islant_go | 2 x 25 ns | 97 | 41 | low_supply_checkerboard, lowv_q_before_sae_fall, 0v9 stretch | 66.6 |
| rw | whole macro, core extracted, + controller | 165 ns, 16 cycles, steps of at most 50 ps | 900 | 5 | function_typ, function | 75.0 |
| standby | the macro's blocks, a source each, core extracted, + islant_go | 45 ns | 127 | 1 | standby_current | 2.1 |
| power | whole macro, core extracted | 65 ns, 6 cycles | 393 | 1 | supply_current | 6.5 |
| sense | one sense amplifier and the SAE path | 12 transients of 3 ns | 13 | 45 | sense_offset_* | 9.7 |
| retention | whole macro, core extracted, + islant_go | 16 reads after a standby hold | 718 | 1 (fs_hot) | retention_errors, retention_q_rail | 12.0 |
| hold | core extracted + footer | hold and wake | 30 | 25 | retention_cells(_mismatch) | 12.4 |
| model (issue 8) | command: six block decks (the GO path; the wordline and replica in a read; the write; the capacitances; the column; the sense amplifiers), the model in Icarus, the read bench's deck | block runs, then 15 ns | 140 (blocks 74, transistor read 66) | 1 | model_access_agreement, model_split, model_split_target | 2.3 |
| ctrl (issue 8) | command: Icarus, the controller around the model (2,000 cycles), the reset test on the RTL and the Yosys netlist | | seconds | 1 | ctrl_bench, ctrl_reset, ctrl_reset_r6 | under 0.5 |
| flow (issue 8) | command: the kit's stock OpenROAD flow on islant_ctrl (two threads), OpenSTA at two corners | | 92 | 1 | ctrl_setup/hold_slow/fast, ctrl_route, ctrl_output_skew | about 3 (two threads) |
| faults (islant) | sense_miswire (the sense bench at five corners), replica_ratio (make layout crit on the planted copy, then the model bench), ctrl_ignores_done (make ctrl, then the ctrl bench) | | 90, 129, 2 (wall) | 7 | sense_offset_nominal, model_split_target, ctrl_bench | about 3.7 |
| core (signoff/islant_core.toml) | drawn core extracted + periphery, beside the critical deck from the same extraction | 15 ns, 1 preloaded read | 119 | 5 | core_split, core_macro_split | 9.9 |
| drc, lvs, pex, fault core_contact (islant_core) | KLayout deck on one thread; Magic and netgen; the patched layout's LVS | | | | | about 0.5 (12, 7, 7 and 4 s) |
| set-up and pytest | venv, controller netlist, make tables (165 short runs, 2 at once), make crit, pytest (501 tests, 73 s, one BLAS thread) | | | | | about 4 |
| | | | | 179 | | **about 275** |

**Over the budget: about 275 core-minutes against at most 200** (architecture, budgets: CI, whole);
2590 s of wall time on 8 cores against the 30-minute aim. On a machine of 2 cores the runs contend
less, so the same work should take less than 275 / 2 = 138 minutes, over CI's 120; that is an
estimate, not a run. The item stays open in signoff/pending (ci_core_minutes).

Issue 8's additions cost about 10 core-minutes (model about 2.5, flow about 3, the two new faults
about 2, ctrl under 0.5, the write bench's fifth cycle about 2 to 3). Its two CI runs measured about
259 (f7e87cd, 2443 s) and 275 core-minutes (d02a587, 2590 s); their decks differ only in lowv's
wire capacitors, yet read (28.1 and 32.9), write (30.4 and 33.4) and the core bench (8.4 and 9.9)
moved as much as lowv (61.5 and 66.6), so the difference is the machine's contention between runs,
not the design: a single run's cost here is known to within about 6%. The pytest target runs with
one BLAS thread since this issue: the sizer's Kriging test took 389 s with the default threads
beside busy ngspice runs and 54 s on one thread (73 s for all 501 tests in CI).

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

How issues 6 to 8 came here (each a CI run on a clean clone, the same script over its run folders):

| commit | what changed | core-minutes of ngspice runs | wall time of .ci/run |
|---|---|---|---|
| a353515 (first cut) | | 192 | 1661 s |
| b96d81b | footer, header, SAE path, sizer point, sense, hold and retention benches added | 363 (lowv 144, rw 77, read 66, write 32) | 3056 s, SIGNOFF FAIL (lowv) |
| 2ad2afa | operating-point guesses (benches/nodeset.py): about 790 Newton iterations of gmin stepping became about 6 in every preloaded run | 234 (lowv 80, rw 61, read 30, write 26) | 2104 s |
| b36eecb | each Q loads the next stage's 1.81 fF D pin (make dpin) in place of a clocked flip-flop: 512 of lowv's 1,994 transistors | 208 (lowv 61, rw 58, read 25, write 24) | 1940 s |
| 4ad9bfa (issue 7) | the core drawn and extracted: rw, standby, power, retention and hold on the extraction, read and write on the generated critical deck | 233 of ngspice runs before islant_core's run (lowv 70, rw 60 with its fast_hot run stopped at 45 ns, read 30, write 27) | SIGNOFF FAIL (rw at fast_hot: timestep too small) |
| e408ba9 (issue 7) | rw's steps held to 50 ps | 270 of ngspice runs (rw 80, lowv 70, read 31, write 30, hold 14, retention 13, sense 12, core bench 10) | 2626 s |
| f7e87cd (issue 8) | the model, ctrl and flow commands, two faults, the write bench's reset cycle | 245 of ngspice runs (rw 74, lowv 62, write 30, read 28, hold 12, retention 12, sense 10, core bench 8), about 259 in all | 2443 s |
| d02a587 (issue 8) | lowv's schematic critical deck takes the extraction's wire figures | 261 of ngspice runs (rw 75, lowv 67, write 33, read 33, hold 12, retention 12, sense 10, core bench 10), about 275 in all | 2590 s |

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
