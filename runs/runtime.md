# Runtime of the sign-off (R12)

Measured in the full `signoff run signoff/islant.toml` of the first cut on 2026-12-25 (8 cores, one
ngspice thread a run, KLU, gear, default reltol; other simulations ran beside it part of the time,
so the seconds are upper bounds). Seconds a run: from its netlist being written to its figures
being printed; points: the time points of the run's table (lowv: of each of its two transients).

| bench | deck | simulated | points a run | seconds a run | runs | rows that use the runs | core-minutes |
|---|---|---|---|---|---|---|---|
| snm | two bitcells, DC | two sweeps | 577 | under 1 | 5 | read_snm | 0.1 |
| read | critical deck + controller | 35 ns, 3 cycles | 853 | 93 | 30 | read_access, bitline_split, bitline_split_mismatch (20), read_access_stretch | 46 |
| write | critical deck + controller | 55 ns, 5 cycles | 1313 | 147 | 10 | write_readback | 25 |
| lowv | critical deck + islant_go | 2 x 25 ns, 2 reads each | 2 x 400 | 102 | 41 | low_supply_checkerboard (40), lowv_q_before_sae_fall (same runs), low_supply_0v9_stretch (1) | 70 |
| rw | whole macro + controller | 165 ns, 16 cycles | 2709 | 511 | 5 | function_typ, function | 43 |
| standby | whole macro + controller | 45 ns, 4 cycles | 647 | 128 | 1 | standby_current | 2 |
| power | whole macro + controller | 65 ns, 6 cycles | 1115 | 236 | 1 | supply_current | 4 |
| | | | | | 93 | | 190 |

Projected: 190 core-minutes, about 24 minutes on 8 cores if the runs pack well; the run above
took 26.4 minutes of wall time (1584 s), the five rw runs (8.5 minutes each) last. Budget: 30 minutes
on 8 cores (architecture: 200 core-minutes). On 2 cores the same work would take about 95 minutes.

Choices that set this (R12): the critical deck for the timing benches; .ic preloads in place of
write cycles; rw of 4 words; lowv reads only; KLU with the default reltol and a 50 ps step (100 ps
for lowv, rw, standby, power), which took the read bench at typ from 300 s (SPARSE, reltol 1e-4,
20 ps step) to 86 s, within 1.1% on the access time and 0.6% on the split (single runs at typ,
DESIGN_NOTES.md).

That run also showed one read run (mismatch sample 8 at typ) stopping with 'timestep too small'; the
configuration now adds rshunt = 1e12 (DESIGN_NOTES.md), and the next full run is the CI run of this
commit.
