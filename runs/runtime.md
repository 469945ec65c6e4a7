# Runtime of the sign-off (R12, R18, R25)

CI's cost is counted in CPU time: user plus sys of the whole `bash .ci/run`, by `time`, on a clean
clone with an empty HOME. A machine of 2 cores must finish CI within 120 minutes, so the whole stays
within 200 CPU-minutes (architecture, budgets). The run of 9319e13 took 208 CPU-minutes (37.6
minutes of wall time on 8 cores, SIGNOFF PASS on both configurations). Until issue 13 this table
summed each run folder's wall seconds instead, which counts the time that 8 runs spend waiting for
each other (275 for the same tree).

The table gives each bench's share of the CPU total: runs times CPU seconds a run. Where a bench was
not measured alone, its CPU seconds are the CI run's wall seconds (d02a587) scaled by 208/275. rw and
lowv were measured in issue 13 (DESIGN_NOTES.md, "CI's cost: rw and lowv"): one run before and after
each change, under the same load, with `signoff sim -j 1` or the same run.sp in plain ngspice, and
their shares are the scaled share times the measured ratio. A single run's CPU time here moves by a
few percent with the machine's load, so the shares are good to about 5%.

| bench | deck | simulated | CPU s a run | runs | rows that use the runs | CPU-minutes | source |
|---|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | 0.8 | 5 | read_snm | 0.1 | scaled |
| read | critical deck from the extraction + controller | 15 ns, 1 preloaded cycle | 50 | 30 | read_access, bitline_split(_mismatch), untracked_share, stretch | 25.0 | scaled |
| write | critical deck from the extraction + controller | 55 ns, 5 cycles (the fifth cut by RST_N) | 152 | 10 | write_readback, write_reset_order, write_reset_column | 25.3 | scaled |
| lowv | schematic critical deck + islant_go | 2 x 25 ns, steps of at most 100 ps | 73 | 41 | low_supply_checkerboard, lowv_q_before_sae_fall, 0v9 stretch | 50.1 | scaled (91.8 CPU s measured at typ 1.0 V -40 C, unchanged) |
| rw (issue 13) | whole macro, core extracted, + controller | 125 ns, 12 cycles, steps of at most 50 ps, trtol 30 | 362 (681 before) | 5 | function_typ, function | 30.1 (56.7 before) | scaled x 0.531 (402.5 / 757.8 CPU s at typ) |
| standby | the macro's blocks, a source each, core extracted, + islant_go | 45 ns | 96 | 1 | standby_current | 1.6 | scaled |
| power | whole macro, core extracted | 65 ns, 6 cycles | 297 | 1 | supply_current | 5.0 | scaled |
| sense | one sense amplifier and the SAE path | 12 transients of 3 ns | 10 | 45 | sense_offset_* | 7.4 | scaled |
| retention | whole macro, core extracted, + islant_go | 16 reads after a standby hold | 543 | 1 (fs_hot) | retention_errors, retention_q_rail | 9.1 | scaled |
| hold (issue 13) | core extracted + footer | hold and wake, steps of at most 1 ns | 18 (23 before) | 25 | retention_cells(_mismatch) | 7.4 (9.5 before) | scaled x 0.78 (26.9 / 34.4 CPU s at fs_hot, where 21 of its 25 runs are; 13.7 / 21.6 at typ) |
| model | command: six block decks, the model in Icarus, the read bench's deck | block runs, then 15 ns | 106 | 1 | model_access_agreement, model_split, model_split_target | 1.8 | scaled |
| ctrl | command: Icarus, the controller around the model, the reset test | | seconds | 1 | ctrl_bench, ctrl_reset, ctrl_reset_r6 | 0.4 | scaled |
| flow | command: the kit's stock OpenROAD flow on islant_ctrl (two threads), OpenSTA at two corners | | | 1 | ctrl_setup/hold_slow/fast, ctrl_route, ctrl_output_skew | 2.3 | scaled |
| faults (islant) | sense_miswire, replica_ratio, ctrl_ignores_done | | | 7 | sense_offset_nominal, model_split_target, ctrl_bench | 2.8 | scaled |
| core (signoff/islant_core.toml) | drawn core extracted + periphery, beside the critical deck | 15 ns, 1 preloaded read | 90 | 5 | core_split, core_macro_split | 7.5 | scaled |
| drc, lvs, pex, fault core_contact (islant_core) | KLayout on one thread; Magic and netgen | | | | | 0.4 | scaled |
| set-up and pytest | venv, controller netlist, make tables, make crit, pytest (one BLAS thread) | | | | | 3.0 | scaled |
| **whole, before issue 13** | | | | 179 | | **208 (measured)** | CI of 9319e13 |
| **whole, with rw cut** | | | | 179 | | **about 181** | estimate: 208 - 26.6 |
| **whole, with rw and hold cut** | | | | 179 | | **about 179** | estimate: 181 - 2.1 |

Issue 13 adds the runs below; each line is filled in with its measured cost before it lands, and the
CI run that lands them enters the measured whole.

| addition | deck | runs | CPU s a run | CPU-minutes |
|---|---|---|---|---|
| write: two or three more cycles (the write replica started in the wrong state, a write right after a cut write, R22) | critical deck from the extraction + controller | 10 | | (about 5 a cycle at 10 runs, from write's 152 s for 5 cycles) |
| write replica: 20 mismatch samples at typ on a short deck (R25) | write replica and the far column | 20 | | |
| onecell (issue 13, part 1): the far cell's storage nodes, non-quasi-static access devices; cuts at 0.8 and 0.85 of the flip | one cell on the macro's own decoder, timing, footer, sense amplifier and write drivers | 10 | 58 | 9.7 measured (581 CPU s, signoff sim -j 2 of its 10 runs); 0.79 of the bench with three cuts (59.3 / 75.5 CPU s side by side at typ -40 C), which was about 11 |
| storage-node figures printed by read and write | existing runs | 0 | 0 | 0 |
| **whole, with issue 13** | | | | **to be measured** |

What the cuts give up. rw runs the March with D preloaded in place of its first element (up, write
D): no write follows a write at another address, and the address never moves from 15 to 0 in one
step. The decoder's race (R4) is measured at every address move, read or write, since WLEN's rise
does not depend on WE. rw takes trtol 30 in place of 7, with its 50 ps step cap kept: at typ
DONE's fall moves by 0.7% in writes and 1.5% in reads and the highest unselected wordline by
0.2 mV (DESIGN_NOTES.md), far inside what the rows hold them to. All five of rw's runs ran through
with 0 errors. No corner, sample or temperature of a locked row was cut.

Issue 13 asks for at least 40 CPU-minutes of cuts, and these give about 27. lowv keeps its solve:
trtol 30 with 500 ps steps saved 36% of its cost and trtol 14 10%, each within 4.4% of a tight
solve on its figures, but the first stopped 7 of its 41 runs with 'timestep too small' and the
second one run (DESIGN_NOTES.md). Left for later, each still to be measured:
- rw and lowv end with ME high, so the edge that samples the last read starts one more cycle, which
  costs the last nanosecond's activity (about 7% of a lowv transient's steps, 2% of rw's). ME low
  before that edge needs a field in benches/stimulus.py's Bench and one line in sources().
- lowv's inputs start at 0 and move to the first cycle's values at 1 ns (about 4% of its steps);
  starting them at those values needs the same.
- The trap's cause. It always names one of the bench's own source buffers, static at that moment,
  and any small change of a deck moves it. Cured, lowv could take trtol 30 and 500 ps steps, about
  18 CPU-minutes.
Every change of a deck can move the trap, so each of these must run all of the bench's CI runs
before it lands.

The second round (DESIGN_NOTES.md, "CI's cost, the second round") cut onecell and hold, about 2.3
and 2.1 CPU-minutes, against the 15 that issue 13's additions need:
- onecell cuts its writes at 0.8 and 0.85 of the flip in place of 0.5, 0.65 and 0.8. A sweep of
  0.5 to 0.9 at every corner and both temperatures found the least at 0.8 at 125 C and 0.85 at
  -40 C, so at -40 C the two cuts find up to 18 mV more than the three did; at ff 1.32 V -40 C,
  where the curve is flat, they give up 2.0 mV against a cut at 0.5 (-55.2 against -57.2 mV, limit
  -100 mV). Its four-cycle run ends 1.5 ns after the last GO falls and a cut run 2 ns after GO
  falls, which moved no row's figure at ff 1.32 V 125 C.
- hold takes steps of up to 1 ns through its static hold. It gives up nothing that it prints:
  i_core_na moved by 0.2% and no other figure by a digit printed, at typ and fs_hot.
- Measured, not made: lowv with ME low before its last edge and its inputs starting at their
  first-cycle values took 3.6% less CPU time (79.8 against 82.8 s, one run at typ 0.9 V -40 C),
  about 1.8 CPU-minutes over its 41 runs, less than the 11% estimated above; both need the shared
  stimulus code. core with steps of up to 100 ps took 92.5 against 94.8 CPU s at typ (2.5%).

How issues 6 to 8 came here, in the old measure: core-minutes are the sum of each run folder's wall
seconds while 8 runs contend (each a CI run on a clean clone, the same script over its run folders).
The CPU time of 9319e13, the tree of d02a587 with its documents, is 208 minutes against the old
measure's 275.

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

Outside CI: make size (31.8 minutes on 3 workers, runs/size.md), make crossings (21 minutes on 5
jobs, runs/crossings.md), make retention (about 15 minutes, 4 jobs, runs/retention.md), make nodeset
(about 7 minutes, one thread), make dpin (seconds).
