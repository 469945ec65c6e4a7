# sizer: Kriging with constrained expected improvement on a column deck

`make size` (not run by CI) sizes the replica ratio K_REP, the sense latch and its tail, the SAE
driver's last stage and the write driver on a short column deck, and writes runs/size.md (the
record: every point's figures, both searches' best feasible points, the corners, seeds, wall time)
and runs/size.csv (one line a point, machine-readable; every figure of every run goes to
build/size/size.json, not committed). It never changes cells/: the chosen point goes in by hand
with

    .venv/bin/python -m sizer.apply --point kriging:N

which rewrites the sizes it sets in cells/ (islant_replica, islant_sense, islant_wdrv), each with
a comment naming the run and the point, e.g. `* make size (runs/size.md, kriging point 57): W 1.23
um, was 1.0 um`. The other comments beside those devices (the first cut's reasons) are then the
designer's to bring in line, and the critical deck confirms the point at every corner.

## Method

Tugui, Benassi, Apostol, Benabes, "Efficient Optimization Methodology for CT Functions Based on a
Modified Bayesian Kriging Approach" (ICECS 2012), section III: each expensive function is a
Gaussian process (Gaussian covariance, maximum likelihood, III.A); the next point maximises the
expected improvement (eq. 2) times the probability that each constraint holds (eq. 3, III.B); a
strong constraint's factor is forced to zero where its probability is under alpha = 0.05 (III.C);
40 Latin hypercube points, then 40 optimisation points (IV). `make size` spends the same 80
evaluations on plain Latin hypercube points (another seed) for comparison.

| file | what |
|---|---|
| space.py | the five variables, their ranges and the reason for each range, the unit cube's map |
| figures.py | limits and constants with their sources (the offset sigma measured by the sense bench; the power bench's 2.34 pJ), margin and energy formulas |
| cells.py | reading cells/, substitutions by device name (one that matches nothing fails), junction rescaling, K_REP, the SAE driver's last stage, gate loads, merged copies |
| deck.py | the column deck and its six corner runs |
| run.py | one ngspice run (tables/ngspice.py's run and checks, one narrow difference: below) |
| measure.py | the deck's figures from its raw output (missing or garbled output fails) |
| kriging.py | processes (scikit-learn), EI, constraint probabilities, the acquisition and its maximisation |
| search.py | the two searches on any evaluate function |
| column.py | the sizing problem: a point's runs, figures and constraint values; the worker pool |
| report.py, \_\_main\_\_.py | make size; runs/size.md, runs/size.csv, build/size/size.json |
| apply.py | writes a chosen point into cells/ (by hand) |

Tests: tests/test_sizer.py (an analytic problem with a known constrained minimum found within
0.005 in 80 evaluations; the acquisition worked by hand; the measurement on synthetic waveforms with
known answers, the worse read in both orders; damaged, truncated and missing output; a substitution
that matches nothing; junctions; apply on a copy of cells/).

## The column deck

One column of 16 islant_bitcell (the read cell in row 15, rows 0 to 14 holding the data that
leaks most against the first read), one islant_sense and one islant_wdrv on it, the replica column
and its logic (islant_replica), the other 15 sense amplifiers' SAE gates, 15 write drivers' WEN
gates, 15 columns' PRE_N gates and 15 rows' NAND3 WLEN inputs as real gate loads at the point's
sizes, row 15's word-line driver (islant_decoder's NAND3 and driver, and what of the decoder it
shares: the header on VWL) with 15 more cells' gate load, RWL by the identical driver,
islant_timing, islant_footer on VSSA, the controller's GO flop (islant_go) with DONE connected,
and the kit's buffers from 100 ps PWL edges. Three cycles: a read with Q preloaded to the
opposite (R7), a write of the opposite data, a read of it: 6.5, 10 and 6.5 ns (the write keeps the
product's 10 ns; at ss 1.08 V 125 C its DONE falls about 9 ns after the edge). deck.py's docstring
has the details.

Corner runs, from signoff/islant.limits.toml: ss 1.08 V 125 C (res, cap wcs; the objective), sf
1.08 V at -40 and 125 C, fs 1.08 V at -40 and 125 C (the split, R13), typ (the energy). Runs at
the same process, supply and wires share one ngspice process (`option temp` between two
transients: the second gives the same figures as a deck of its own, to the fourth digit, checked at
sf 125 C), so a point is four processes.

Objective: WLEN crossing VDD/2 at the word-line driver's input to Q within 10% of its rail, the
worse of the two reads, at ss 1.08 V 125 C (the controller and the decoder's predecode are not
sized here, so the access starts at the word-line driver's input).

### Shortening the deck (measured on the first cut, schematic)

The deck as first written (every cell and copy its own instance, the project's simulator options)
took 11 to 17 s a run alone and 80 to 90 s of ngspice a point with the other helpers' benches on
the machine: about 75 minutes for `make size` at 3 workers. Three changes brought a point to a
median of 45 s of ngspice (31 to 64 s, the other helpers' benches running; about 7.5 s a corner
run), and the first full `make size` to 40.9 minutes at 3 workers:

- Identical copies as one instance with the kit's multiplier m (passed to the PSP model as mult):
  the column's 15 unselected cells (same nodes, same data), the replica's forced cells, its load
  cells and its dummy word-line cells on RWL, and the other columns' and rows' gate
  loads. With nominal models this is the same circuit: at fs 1.08 V, -40 and 125 C every figure
  (access, split of both reads, the three energies, time points) was equal to five digits, in 19.5
  s where the copies took 30.5 s.
- reltol 1e-3 and trtol 25 in place of the project's reltol 3e-4 (sizer/deck.py, SIZER_OPTIONS):
  against the project's options the access reads 0.6% (ss 125 C) to 1.9% (typ) long and the split
  0.3 to 1.5 mV high, the same way at every corner; the time points fall from about 900 to 550.
- Runs at the same process in one ngspice process (above): two netlist parses fewer a point.

Also: `noopiter` (the operating point goes straight to gmin stepping, where it always ended) and
the bitlines held at VDD for the operating point (.ic): the direct Newton attempt's first step
otherwise met a singular matrix now and then (at BL, or at a PSP noise node), which the project's
log check refuses. Inside a gmin stepping that completes, an intermediate singular-matrix warning is
let through by sizer/run.py (and counted in the log); anywhere else it still fails the run.

### Against the critical deck at typ

| | split at SAE | access | source |
|---|---|---|---|
| critical deck, first cut (93d1afe) | 165 mV | 1.91 ns, CLK at the controller pin to Q at 50% | runs/signoff-ci.md |
| column deck, first cut (cells of 93d1afe) | 162.6 mV (read 1), 163.5 mV (read 2) | 1.906 ns, CLK at the GO flop to Q at 50% | runs/size.md |
| critical deck, cells as make size found them (2026-12-25 16:31: footer, SAE buffer chain, word-line header) | 145.9 mV | 1.841 ns | `signoff sim signoff/islant.toml read --corner typ --at temp=25 --samples 0 -j 1` on a copy of the tree taken as make size started |
| column deck, the same cells | 142.2 mV (read 1), 146.6 mV (read 2) | 1.850 ns | runs/size.md, point 0 |

The critical deck's measured read is the column deck's read 1 (a 1 on column 15, the rest of the
bitline holding 0): the split agrees within 2.4 mV (1.5%) on the first cut and 3.7 mV (2.5%) on
the cells as found, CLK to Q within 0.2% and 0.5%. The sizer's looser simulator options (above)
lengthen its access by up to 2% and raise its split by up to 1.5 mV; the decks' CLK paths differ
(the controller's netlist around the GO flop in the critical deck, the GO flop alone here). At ss
1.08 V 125 C the first cut's column deck reads 3.12 ns CLK to Q against the critical deck's
3.148 ns (runs/signoff-ci.md), and its split spans 112.7 to 204.5 mV over sf and fs against the
critical deck's 117.3 to 206.5 mV.

## Failures and missing figures

A point whose ngspice run fails (any line tables/ngspice.py refuses, a missing or garbled output)
is listed in runs/size.md with the message and enters no process; `make size` exits non-zero if
more than a tenth of the points fail. A figure the circuit never made (Q never crossed, SAE never
rose) makes the point infeasible and leaves that point out of that figure's process (the log counts
them); "works" (both reads right at the next edge within 10% of the rail, the write flipping the
cell, SAE quiet in the write, every cycle ended, at all six runs) is a strong constraint of its own
and models where the circuit stops working. Each process is fitted afresh at every step, its
lengths bounded below at 0.05 of the cube (sizer/kriging.py).
