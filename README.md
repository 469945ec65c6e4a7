# Islant

Islant is a 256-bit (16 words by 16 bits) self-timed SRAM macro on IHP SG13G2, for the scratch
registers beside an inference accelerator's multiply-accumulate lanes. It uses replica-bitline
timing: a replica column of forced-discharge cells, on a replica wordline with a real wordline's
load, fires sense enable, so the bitline split at sense enable follows the cells' current over
process, supply and temperature rather than an inverter chain; the same edge ends the cycle. All
devices are sg13_lv, on one supply of 1.08 to 1.32 V, from -40 to 125 C.

The whole macro is at transistor level (hand-written SPICE, one block a file under cells/), its
controller as the kit's standard cells mapped by Yosys from SystemVerilog, one ngspice bench for
each transistor row, the sign-off in CI, and a Kriging sizer (sizer/, `make size`) that set the
replica ratio and the sense, SAE-driver and write-driver widths. In standby the array's ground is
raised to a retention level by a footer and clamp (islant_footer) and the wordline drivers sit
behind a header, with no extra pin: both follow PRE_N, so the macro is in standby whenever it is
idle. The core, the 16 x 16 array with the replica column beside its last column, is drawn by one
gdstk script (layout/core.py), clean in the kit's DRC and matched by LVS; the rows that the
specification asks for after extraction run on its extraction (the whole-circuit benches) or on a
critical deck generated from it (the timing benches), with the periphery still schematic.

## Block diagram

```
        CLK  ME  WE_I  A_I[3:0]  D_I[15:0]   RST_N
         |    |    |      |         |          |
   +-----v----v----v------v---------v----------v----+
   | islant_ctrl  rtl/islant_ctrl.sv -> sg13g2 cells |  A, D, WE flops (no reset);
   |              (ctrl/, build/ctrl/islant_ctrl.sp) |  GO set on CLK, cleared by DONE or RST_N
   +---+--------+--------+--------+-----------^-----+
       |A       |D       |WE      |GO         |DONE
 +-----v--------|--------|--------v-----------|-----------------------------------+
 | islant_macro |        |   islant_timing: WLEN = GO & GO_late (copy of the      |
 |              |        |   predecode path + skew margin); WEN = WE & (WLEN |    |
 | islant_decoder        |   RWL_FAR); PRE_N = GO | RWL_FAR                      |
 |  AND2 predecode       |   +-- islant_core (drawn, layout/core.py) --------+    |
 |  NAND3 + driver,      |   | islant_array 16 x 16    | islant_replica:     |    |
 |  header on PRE_N      |   | islant_bitcell (6T,     | 8 forced + 8 load   |    |
 |  WL[15:0] ----------->|   |  access L 3 um)         | cells on RBL        |    |
 |  RWL ---------------->|   | dummy row on RWL ------>| (RWL_FAR)           |    |
 |                       |   +-----+------+------------+----------+----------+    |
 |                       |    VSSA |      | BL/BLB x16           | RBL            |
 |  islant_footer: footer on PRE_N, diode clamp (VSSA at a retention level)       |
 |  islant_rlogic: RBL precharge, trip, SAE driver, DONE, write extension         |
 |               islant_sense x16: precharge, equalise, latch, SR Q latch   DONE  |
 |               islant_wdrv  x16: D, WEN -> pull BL or BLB low                   |
 +--------------------------------------------------------------------+-----------+
                                                                      Q[15:0]
```

## Results

Schematic figures with estimated wire loads, all from the CI run of commit b36eecb (`bash .ci/run`
on a clean clone; signoff's table in runs/signoff-ci.md, its cost in runs/runtime.md); "worst" is
over the corners, temperatures and samples each row runs. Limits are the specification's; rows
below the line are the project's own. Only SIGNOFF PASS is signed off: today's verdict is SIGNOFF
OPEN, with everything not met or not built listed in signoff/pending.

| # | row | limit | figure (worst) | where | status |
|---|---|---|---|---|---|
| 1 | read_access: CLK at the controller pin to Q at the macro pin | at most 4.0 ns | 3.18 ns (1.24 ns at ff 1.32 V -40 C) | slow_cold at 125 C | met, schematic |
| 2 | bitline_split at sense enable, critical column | 70 to 250 mV | 98.7 to 168 mV | sf 1.08 V 125 C / fs 1.32 V -40 C | met, schematic |
| 2 | bitline_split_mismatch, 20 samples at typ | 70 to 250 mV | 129 to 147 mV (mean 137, sigma 4.8) | typ | met, schematic |
| 3 | read_snm | at least 130 mV | 257 mV (356 mV at typ) | fs_hot | met, schematic |
| 4 | low_supply_checkerboard, 20 samples, 1.0 V | 0 errors | 0 errors; least split 96 mV | typ at -40 and 125 C | met, schematic |
| 5 | write_readback, 10 ns cycle | 0 errors | 0 errors; window 2.4x the far cell's flip time | ff 1.32 V 125 C | met, schematic |
| 6 | standby_current | at most 4 uA | 3.48 uA (was 7.93; target 2.5 missed) | fast_hot | met, schematic |
| 7 | supply_current, 100 MHz, R/W alternating | at most 0.5 mA | 0.213 mA (2.56 pJ a cycle) | typ | met, schematic |
| M | model_access_agreement | within 15% | not built | | signoff/pending |
| F | function_typ, function: whole circuit with controller | 0 errors | 0 errors; unselected wordlines at most 6.2 mV | every corner | met, schematic |
| L | ctrl_bench, ctrl_reset, ctrl_setup/hold_slow/fast, ctrl_route | | not built | | signoff/pending |
| C | core_split (drawn core) | 70 to 250 mV | not drawn | | signoff/pending |
| S | read_access_stretch | at most 2.5 ns | 3.18 ns | slow_cold 125 C | unmet (stretch, gates nothing) |
| S | low_supply_0v9_stretch | 0 errors | 0 errors; least split 126 mV | typ, 0.9 V | met (stretch), schematic |
| | lowv_q_before_sae_fall (second review, case 2) | at least 0 ns | 1.78 ns | typ 125 C, 1.0 V | met, schematic |
| | sense_offset_sigma, _slow (20 samples) | at most 12 mV | 10.6 mV typ, 10.7 mV ss 1.08 V -40 C | | met, schematic |
| | untracked_share (R11) | at most 80 mV | 52.2 mV | fs 1.32 V -40 C | met, schematic |
| | read margin (R13): least split minus 4 sigma | above 0 | 55.8 mV | sf 1.08 V 125 C | met (make margin, printed by make test) |
| | retention_errors, retention_q_rail (standby as a mode) | 0 bits, 10% | 0 bits, Q within 0.071% of its rail | fs_hot (the other corners: runs/retention.md) | met, schematic |
| | retention_cells, _mismatch (hold bench, 20 samples) | 0 cells | 0 cells | every corner; fs_hot samples | met, schematic |

At typ (25 C, the 20 mismatch runs' means): access 1.92 ns, CLK to GO 0.23 ns, GO to WL 0.48 ns,
WL to SAE 0.85 ns, SAE to Q 0.36 ns, split 137 mV; write flip time 0.95 ns at -40 C and 1.76 ns at
125 C. At ss 1.08 V 125 C: GO to WL 0.75 ns and SAE to Q 0.58 ns, over their budgets of 0.6 and
0.5 ns (DESIGN_NOTES.md, "Budget misses"). CI took about 212 core-minutes against its budget of
200 (runs/runtime.md; signoff/pending, ci_core_minutes).

## Commands

    make demo        # draws and extracts the core, then the whole circuit, controller included, writes and reads
                     # words 0, 5, 10, 15 at typ (about 12 minutes), prints its figures and draws its waveforms
                     # into build/demo_rw_typ.png
    make test        # pytest, then signoff run on each configuration in signoff/, the read margin, then the pending list
    bash .ci/run     # what CI runs: installs what is missing, then make all and make test

On a fresh clone these two `make` commands do all their own set-up: the Makefile makes the
project's Python venv (.venv) from requirements.txt and builds the controller netlist first.
Outside CI, with their records in runs/: `make size` (the sizer, runs/size.md), `make crossings`
(each block's shortest bench beyond the five corners, runs/crossings.md), `make retention`
(standby as a mode at the four corners CI does not run, runs/retention.md), `make margin`
(the read margin from a run's values), `make nodeset` (the benches' committed operating-point
guesses, to be rewritten after any change to a netlist, bench deck or stimulus; tests/test_nodeset.py
fails on a stale copy) and `make dpin` (the D-pin capacitance the benches load each Q with).

`make` alone builds the controller netlist (build/ctrl/) and the sizing tables (build/tables/, plots
in docs/tables_*.png); `make stimulus` rewrites the benches' generated stimulus (benches/stim/,
committed; a test fails when it is stale). `make layout` draws the core into
build/gds/islant_core.gds (never committed), `make crit` extracts it (`signoff extract`) and
generates the timing benches' critical deck from the extraction (build/crit/), and `make layout-png`
redraws the two layout pictures in docs/ with KLayout's Python ($PYTHON_EXE).

## Tools the project needs

- `signoff`, the sign-off command installed on this machine. It is the project's sign-off; its last
  line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met and every part
  built, `make test` ends SIGNOFF OPEN, with the open items listed in signoff/pending.
- ngspice 45 with the kit's OSDI models; the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Yosys with read_slang built in (the controller).
- Python 3.11 with its venv module; the packages in requirements.txt (numpy, scipy, scikit-learn,
  matplotlib, pytest, gdstk), which the Makefile installs into .venv.
- KLayout's Python module ($PYTHON_EXE) for the layout pictures; Magic and netgen, which signoff
  runs for LVS and extraction.

## Where things are

| path | what |
|---|---|
| cells/ | the blocks, one hand-written subcircuit a file (cells/README.md: conventions, wire-load estimates) |
| benches/ | the ngspice benches (one a row), the critical decks (islant_crit.sp schematic, for lowv; islant_crit_ext.sp from the extraction, generated by crit_from_ext.py), the core bench core.sp, stimulus.py and its generated stim/, measure.py (each bench's figures) |
| layout/ | core.py: the drawn core (gdstk); png.py: its pictures (docs/islant_bitcell_layout.png, docs/islant_core_layout.png) |
| rtl/, ctrl/ | the controller's SystemVerilog and its mapping to the kit's cells and SPICE |
| tables/ | make tables: gm/ID, current density, Vth, off current, FO4 |
| sizer/ | make size: Kriging with constrained expected improvement on a column deck (sizer/README.md) |
| crossings/ | make crossings: the crossings' runs, recorded in runs/crossings.md |
| signoff/ | islant.toml (the macro: benches, cells, own rows), islant_core.toml (the drawn core: DRC, LVS, the core bench, the layout fault), the locked limits' copies, pending |
| tests/ | pytest: the measurements, the stimulus, the tables, the SPICE writer |
| docs/review.md, doc/design_review.rst | the review table (R1 to R15) and the second round of the review |
| DESIGN_NOTES.md | each design failure, its cause and fix |
| runs/ | recorded runs: the runtime table and the figures of the last full sign-off run |
