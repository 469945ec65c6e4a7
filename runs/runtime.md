# Runtime of the sign-off (R12, R18, R25)

CI's cost is counted in CPU time: user plus sys of the whole `bash .ci/run`, by `time`, on a clean
clone with an empty HOME. A machine of 2 cores must finish CI within 120 minutes, so the whole stays
within 200 CPU-minutes (architecture, budgets). Until issue 13 this table summed each run folder's
wall seconds instead (275 for the tree of 9319e13, whose CPU time was 208 minutes).

**The CI run of 61f435a (issue 20) took 345 CPU-minutes** (20,572 s user and 106 s sys by
/usr/bin/time, 61.1 minutes of wall time on 8 cores; islant SIGNOFF OPEN with its two open rows
listed in signoff/pending, islant_core SIGNOFF PASS). **That is over the 200 budget**;
signoff/pending keeps ci_core_minutes open. The CI runs of issue 13 took 265 (9d76d85) and 285
(8407dec, the same simulations, 49.1 minutes of wall time). In the run of 61f435a the benches whose
decks did not change took 1.3 to 1.5 times as long a run (onecell 90 against 60 s, hold 23 against
17.5, sense 14 against 11), so most of the rise is the machine's: a single CI run's CPU time moves
with the machine by more than the work added: the CI run of 2086445, the same simulations, took 383
CPU-minutes and 65.9 minutes of wall time. Issue 20 added bench wrrd (10 runs, 9.2 minutes).

The table gives each bench's share: its runs' summed wall seconds in the CI run of 61f435a (each
run folder from its first file to its last). The machine ran nothing else, signoff ran 8 runs at
once on 8 cores with one ngspice thread each, and the runs' wall sum (331 minutes for the two
configurations) came within 4% of the whole's CPU time, so a run's wall seconds stand for its CPU
seconds here; the rest is the set-up, pytest (155 s), the faults and the flow's second thread.

| bench | deck | simulated | CPU s a run | runs | rows that use the runs | CPU-minutes |
|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | 0.7 | 5 | read_snm | 0.1 |
| read | critical deck from the extraction + controller | 15 ns, 1 preloaded cycle | 81 | 30 | read_access, bitline_split(_mismatch), untracked_share, stretch | 40.6 |
| write | critical deck from the extraction + controller | 65 ns, 6 cycles (the write replica preloaded flipped, a cut write, a write after it) | 250 | 10 | write_readback, write_reset_*, write_window_ratio(_max), write_cycle_done_fall, write_replica_restored, write_end_order | 41.7 |
| lowv | schematic critical deck + islant_go | 2 x 25 ns | 127 | 41 | low_supply_checkerboard, lowv_q_before_sae_fall, 0v9 stretch | 86.9 |
| rw | whole macro, core extracted, + controller | 125 ns, 12 cycles, trtol 30 | 604 | 5 | function_typ, function | 50.3 |
| standby | the macro's blocks, a source each, core extracted, + islant_go | 45 ns | 137 | 1 | standby_current | 2.3 |
| power | whole macro, core extracted | 65 ns, 6 cycles | 483 | 1 | supply_current | 8.0 |
| sense | one sense amplifier and the SAE path | 6 to 9 transients of 3 ns | 14 | 45 | sense_offset_* | 10.8 |
| retention | whole macro, core extracted, + islant_go | 16 reads after a standby hold | 1110 | 1 (fs_hot) | retention_errors, retention_q_rail | 18.5 |
| hold | core extracted + footer | hold and wake, steps of up to 1 ns in the hold | 23 | 25 | retention_cells(_mismatch) | 9.4 |
| onecell (issue 13) | command: the far cell, non-quasi-static access devices | a four-cycle run and two cut writes | 90 | 10 | storage_node_high, storage_node_low, storage_node_low_cut | 15.0 |
| wrep (issue 13) | the write replica and the far column, critical core from the extraction | 22 ns, two writes | 58 | 20 (samples at typ) | write_window_ratio_mismatch | 19.5 |
| wrrd (issue 20) | a write and the read after it, on the short deck of wrep | 20 ns, a write and a read | 55 | 10 (samples at ss 1.08 V 125 C) | read_after_write | 9.2 |
| model | command: seven block decks, the model in Icarus, the read bench's deck | block runs, then 15 ns | 179 | 1 | model_access_agreement, model_split, model_split_target | 3.0 |
| ctrl | command: Icarus | | under 1 | 1 | ctrl_bench, ctrl_reset, ctrl_reset_r6 | under 0.1 |
| flow | command: the stock OpenROAD flow on islant_ctrl (two threads) | | 111 (wall) | 1 | ctrl_*, ctrl_output_skew | 1.9 (wall) |
| core (signoff/islant_core.toml) | drawn core extracted + periphery, beside the critical deck | 15 ns, 1 preloaded read | 170 | 5 | core_split, core_macro_split | 14.1 |
| faults, drc, lvs, pex, set-up and pytest | | | | | | about 14 |
| **whole, CI of 61f435a** | | | | 222 | | **345 (measured)** |

Against earlier runs: the CI of d02a587 took 272 minutes of user CPU by `time` (runs/signoff-ci.md
of that run), and the tree of 9319e13, the same circuits with their documents, 208 (issue 13's
measure); the two differ by more than any change between them, so a single CI run's CPU time is
known to perhaps 25%, and the first rounds' estimate of "about 181", made by scaling the old wall
seconds by 208/275, was too low. Since then rw's cut took its runs from about 900 to 480 s; onecell
(10.0) and wrep (11.5) are new; the write bench grew with its sixth cycle and the write replica (201
to 215 s a run); every other bench's runs took within about 15% of their wall seconds in the CI of
d02a587. The measured 265 was the figure for issue 13; 345 is the figure of the CI run of 61f435a.

Where the rest must come from (shares of the CI run of 61f435a): lowv (87) is a quarter, and its solver steps are held by the
timestep trap (below); read and write (41 and 42) run the critical deck at every corner and both
temperatures and read's 20 samples, all locked; rw (50) is the locked whole-circuit row at five
corners. No cut found in issue 13 reached the 65 CPU-minutes then needed (145 now) without cutting a locked
row's corner, sample or temperature; the candidates left are below and in signoff/pending.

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
