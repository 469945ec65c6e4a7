# Runtime of the sign-off (R12)

Measured in the CI run of commit 93d1afe (runs/signoff-ci.md: `bash .ci/run` on a clean clone,
8 cores, one ngspice thread a run, KLU, gear, reltol 3e-4, nothing else running). Seconds a run:
from its netlist being written to its figures being printed; points: the time points of the run's
table (lowv: of each of its two transients).

| bench | deck | simulated | points a run | seconds a run | runs | rows that use the runs | core-minutes |
|---|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | 577 | under 1 | 5 | read_snm | 0.1 |
| read | critical deck + controller | 35 ns, 3 cycles | 1089 | 106 | 30 | read_access, bitline_split, bitline_split_mismatch (20), read_access_stretch | 53 |
| write | critical deck + controller | 55 ns, 5 cycles | 1660 | 142 | 10 | write_readback | 24 |
| lowv | critical deck + islant_go | 2 x 25 ns, 2 reads each | 2 x 589 | 90 | 41 | low_supply_checkerboard (40), lowv_q_before_sae_fall (the same runs), low_supply_0v9_stretch (1) | 62 |
| rw | whole macro + controller | 165 ns, 16 cycles | 4034 | 559 | 5 | function_typ, function | 47 |
| standby | whole macro + controller | 45 ns, 4 cycles | 822 | 133 | 1 | standby_current | 2 |
| power | whole macro + controller | 65 ns, 6 cycles | 1641 | 268 | 1 | supply_current | 4 |
| | | | | | 93 | | 192 |

Total: 192 core-minutes; the spec check took 1615 s (26.9 minutes) of wall time on 8 cores and the
whole of .ci/run 1664 s (27.7 minutes), the five rw runs (9.3 minutes each) last. Budget: 30 minutes
on 8 cores (architecture: 200 core-minutes). On 2 cores the same work would take about 100 minutes.

Choices that set this (R12): the critical deck for the timing benches; .ic preloads in place of
write cycles; rw of 4 words; lowv reads only; KLU with a 50 ps step (100 ps for lowv, rw, standby,
power). The read bench at typ took 300 s with SPARSE, reltol 1e-4 and a 20 ps step, and 86 s with
KLU, the default reltol and a 50 ps step, within 1.1% on the access time and 0.6% on the split
(single runs, DESIGN_NOTES.md); reltol 3e-4, which the timestep failures at the GO clear asked for,
costs 1.2x that (reltol 1e-4 1.7x to 2x).
