# Runtime of the sign-off (R12, R18)

Issue 6's estimate, entered before the change landed, from the helpers' and the lead's single runs
at typ on a shared machine (seconds a run scaled to the first cut's CI where a bench is unchanged);
the CI run that measures it replaces this table (runs/signoff-ci.md). One ngspice thread a run, KLU,
gear, reltol 3e-4.

| bench | deck | simulated | seconds a run (estimate) | runs | rows that use the runs | core-minutes |
|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | under 1 | 5 | read_snm | 0.1 |
| read | critical deck + controller | 15 ns, 1 preloaded cycle (was 3) | 57 (was 106) | 30 | read_access, bitline_split(_mismatch), untracked_share, stretch | 28 |
| write | critical deck + controller | 45 ns, 4 cycles (was 5) | 114 (was 142) | 10 | write_readback | 19 |
| lowv | critical deck + islant_go | 2 x 25 ns | 90 | 41 | low_supply_checkerboard, lowv_q_before_sae_fall, 0v9 stretch | 62 |
| rw | whole macro + controller | 165 ns, 16 cycles | 559 | 5 | function_typ, function | 47 |
| standby | the macro's blocks, a source each, + islant_go | 45 ns | 106 | 1 | standby_current | 2 |
| power | whole macro + controller | 65 ns, 6 cycles | 268 | 1 | supply_current | 4 |
| sense (new) | one sense amplifier and the SAE path | 12 transients of 3 ns | 13 | 45 (20 typ, 20 slow_cold, 5 nominal) | sense_offset_* | 10 |
| retention (new) | whole macro + islant_go | 16 reads after a standby hold | 870 | 1 (fs_hot) | retention_errors, retention_q_rail | 15 |
| hold (new) | core + footer | hold and wake | 33 | 25 (5 corners, 20 samples at fs_hot) | retention_cells(_mismatch) | 14 |
| fault sense_miswire (new) | the sense bench, planted copy | | 13 | 5 | sense_offset_nominal | 1 |
| | | | | 169 | | 202 |

Choices that keep it near 200: the read bench's first two cycles and the write bench's first cycle
are preloads (.ic) now; the retention mode bench (75 core-minutes at five corners) runs at fs_hot
in CI and at the other four by `make retention` (runs/retention.md); its 20-sample mismatch run
(about 280 core-minutes) is not run, and the hold bench's cells-only run stands in (signoff/pending,
retention_mode_mismatch). Outside CI: make size (31.8 minutes on 3 workers, runs/size.md), make
crossings (21 minutes on 5 jobs, runs/crossings.md), make retention (about 15 minutes, 4 jobs).
