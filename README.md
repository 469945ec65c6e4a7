# Islant

Islant is a 256-bit (16 words by 16 bits) self-timed SRAM macro on IHP SG13G2, for the scratch
registers beside an inference accelerator's multiply-accumulate lanes. It uses replica-bitline
timing: a replica column of forced-discharge cells, on a replica wordline with a real wordline's
load, fires sense enable, so the bitline split at sense enable follows the cells' current over
process, supply and temperature rather than an inverter chain; the same edge ends a read. A write
ends on a write replica: two real cells on the replica wordline, each on a bitline pair of its own
and written through a copy of the write driver, the second once the first has flipped, so the write
window follows the cells' write current too. All devices are sg13_lv, on one supply of 1.08 to
1.32 V, from -40 to 125 C.

The whole macro is at transistor level (hand-written SPICE, one block a file under cells/), its
controller as the kit's standard cells mapped by Yosys from SystemVerilog, one ngspice bench for
each transistor row, the sign-off in CI, and a Kriging sizer (sizer/, `make size`) that set the
replica ratio and the sense, SAE-driver and write-driver widths. In standby the array's ground is
raised to a retention level by a footer and clamp (islant_footer) and the wordline drivers sit
behind a header, with no extra pin: both follow PRE_N, so the macro is in standby whenever it is
idle. The core, the 16 x 16 array with the replica column and the write replica's two columns beside
its last column, is drawn by one gdstk script (layout/core.py), clean in the kit's DRC and matched by LVS; the rows that the
specification asks for after extraction run on its extraction (the whole-circuit benches) or on a
critical deck generated from it (the timing benches), with the periphery still schematic. A
real-number SystemVerilog model (model/islant_macro.sv) carries the architecture's equations on
parameters from block runs at each corner and agrees with the transistors' access within 0.5% at
typ; the controller has a self-checking bench around it and a reset test in Icarus, and goes
through the kit's stock OpenROAD flow with no violation and no negative slack. The datasheet,
docs/datasheet.md, says what the macro does and how its timing differs from a delay-chain design.

## Block diagram

```
        CLK  ME  WE_I  A_I[3:0]  D_I[15:0]   RST_N
         |    |    |      |         |          |
   +-----v----v----v------v---------v----------v----+
   | islant_ctrl  rtl/islant_ctrl.sv -> sg13g2 cells |  A, D, WE flops (cleared at a CLK edge with RST_N low);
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
 |  WL[15:0] ----------->|   |  access L 3 um)         | cells on RBL;       |    |
 |  RWL ---------------->|   | dummy row on RWL ------>| islant_wreplica:    |    |
 |                       |   |                         | 2 cells on RWL, own |    |
 |                       |   |                         | pairs (RWL_FAR)     |    |
 |                       |   +-----+------+------------+----------+----------+    |
 |                       |    VSSA |      | BL/BLB x16  | RBL, WBL/WBLB x2, WQB x2 |
 |  islant_footer: footer on PRE_N, diode clamp (VSSA at a retention level)       |
 |  islant_rlogic: RBL precharge, trip, SAE driver; the write replica's drivers   |
 |                 (islant_wdrv), restore and detectors; DONE                     |
 |               islant_sense x16: precharge, equalise, latch, SR Q latch   DONE  |
 |               islant_wdrv  x16: D, WEN -> pull BL or BLB low                   |
 +--------------------------------------------------------------------+-----------+
                                                                      Q[15:0]
```

## Results

All from the CI run of commit 61f435a (issue 20; `bash .ci/run` on a clean clone with an empty
HOME; its cost in runs/runtime.md); "worst" is over the corners, temperatures and samples
each row runs. Source: "extracted" is the drawn core's extraction (whole, or the critical deck
generated from it for read and write, or benches wrep's and wrrd's short deck on that critical core) with the
periphery schematic; "schematic" is the schematic throughout, as the specification asks for rows 3
and 4; "NQS" is bench onecell's far cell with the extraction's capacitors and its access devices in
the kit's non-quasi-static PSP form; "model" is the real-number SystemVerilog model
(model/islant_macro.sv) on parameters from block runs at the same corner; "flow" is the
controller's routed layout from the kit's stock OpenROAD flow. Timing figures rest on the kit's
quasi-static PSP form (about 3% short on a write's flip; docs/datasheet.md). Limits are the
specification's; rows below the line are the project's own. Only SIGNOFF PASS is signed off: that
CI run ended SIGNOFF OPEN for the macro (signoff/islant.toml: every row of the specification met and
the three faults caught; two of the project's own rows, the write window's upper bound and the
write cycle, unmet and listed in signoff/pending) and SIGNOFF PASS for the drawn core
(signoff/islant_core.toml). signoff/pending lists every open item. The datasheet
(docs/datasheet.md) gives the same rows with pins, timing, energy and curves.

| # | row | limit | figure (worst) | where | status, source |
|---|---|---|---|---|---|
| 1 | read_access: CLK at the controller pin to Q at the macro pin | at most 4.0 ns | 3.13 ns (1.23 ns at ff 1.32 V -40 C) | slow_cold at 125 C | met, extracted |
| 2 | bitline_split at sense enable, critical column | 70 to 250 mV | 120 to 210 mV for the word 0xC5A3 on column 15 (other words and columns less, a checkerboard least, on column 0) | sf 1.08 V 125 C / fs 1.08 V -40 C | met, extracted |
| 2 | bitline_split_mismatch, 20 samples at typ | 70 to 250 mV | 160 to 179 mV (0xC5A3, column 15) | typ | met, extracted |
| 3 | read_snm | at least 130 mV | 257 mV (356 mV at typ) | fs_hot | met, schematic |
| 4 | low_supply_checkerboard, 20 samples, 1.0 V | 0 errors | 0 errors; least split 96.5 mV | typ at -40 and 125 C | met, schematic |
| 5 | write_readback, 10 ns cycle | 0 errors | 0 errors | every corner and temperature | met, extracted |
| 6 | standby_current | at most 4 uA | 3.43 uA (target 2.5 missed) | fast_hot | met, extracted |
| 7 | supply_current, 100 MHz, R/W alternating | at most 0.5 mA | 0.229 mA (2.75 pJ a cycle: 2.56 a read with Q moving on about half its bits, 2.95 a write; a read moving every Q bit takes more) | typ | met, extracted |
| M | model_access_agreement | within 15% | 0.48% (model 1.883 ns, transistors 1.892 ns) | typ | met, model against extracted |
| F | function_typ, function: whole circuit with controller | 0 errors | 0 errors; unselected wordlines at most 38.7 mV | every corner | met, extracted |
| L | ctrl_bench: the controller around the model, 2,000 random cycles | 0 failures | 0 failures | one run | met, model |
| L | ctrl_reset: unknown outputs after reset (power-up, mid-read, mid-write; RTL and Yosys netlist) | 0 | 0 | one run | met, Icarus |
| L | ctrl_setup_slow, ctrl_hold_slow | slack at least 0 | 0.0053 ns, 0.147 ns | ss 1.08 V 125 C, 5% derate | met, flow |
| L | ctrl_setup_fast, ctrl_hold_fast | slack at least 0 | 0.346 ns, 0.050 ns | ff 1.32 V -40 C, 5% derate | met, flow |
| L | ctrl_route | 0 violations | 0 | after detailed routing | met, flow |
| C | core_split (islant_core: drawn core, periphery loads, R14) | 70 to 250 mV | 137 to 188 mV | fast_hot / slow_cold | met, extracted |
| S | read_access_stretch | at most 2.5 ns | 3.13 ns | slow_cold 125 C | unmet (stretch, gates nothing) |
| S | low_supply_0v9_stretch | 0 errors | 0 errors | typ, 0.9 V | met (stretch), schematic |
| | write_window_ratio, write_window_ratio_max: the far cell's window (wordline and WEN high) over its flip | 2 to 3 | 2.05 to 3.83 | ff 1.32 V 125 C / ss 1.08 V -40 C | at least 2 met; at most 3 unmet (signoff/pending), extracted |
| | write_window_ratio_mismatch (R25): the same on bench wrep, 20 samples | at least 1.5 | 2.75 to 3.11 | typ | met, extracted |
| | read_after_write: a write, then the read of the same word at the next edge, on bench wrep's deck (bench wrrd), 10 samples | 0 reads lost or wrong | 0; DONE falls 0.23 to 0.57 ns before the edge | ss 1.08 V 125 C | met, extracted |
| | write_cycle_done_fall: CLK to DONE's fall in a write | at most 7.0 ns | 9.60 ns (9.20 with the delay chain) | ss 1.08 V 125 C | unmet (signoff/pending), extracted |
| | write_replica_restored (R22): writes that find the write replica out of its start state | 0 | 0 (started flipped; a write after a cut write) | every corner and temperature | met, extracted |
| | write_end_order (R5): RWL_FAR falls after the data wordline | at least 0 ns | 0.107 ns | ff 1.32 V -40 C | met, extracted |
| | storage_node_high, storage_node_low, storage_node_low_cut: within the kit's 1.6 V ratings | at most 1.6 V; at least -0.1 V | 1.490 V; -0.055 V; -0.076 V in a cut write | ff 1.32 V -40 C; ss 1.08 V 125 C for the cut | met, NQS |
| | model_split, model_split_target: the model's split at SAE | 70 to 250 mV; 95 to 190 mV | 165 mV (transistors 171) | typ | met, model |
| | ctrl_reset_r6: GO falls before any address bit moves; outputs 0 after reset | 0 failures | 0 | one run | met, Icarus |
| | write_reset_order, write_reset_column: a write cut by RST_N (R6) | wordline falls first; 0 other cells change | 7.32 ns before the first address bit; 0 cells | every corner and temperature | met, extracted |
| | ctrl_output_skew (R4): A, D, WE against GO | at most 125 ps | 38.0 ps | ff 1.32 V -40 C | met, flow |
| | core_macro_split (R14): core bench against the critical deck | within 15% | 0.011% | typ | met, extracted |
| | lowv_q_before_sae_fall (second review, case 2) | at least 0 ns | 2.36 ns | typ 125 C, 1.0 V | met, schematic |
| | sense_offset_sigma, _slow (20 samples) | at most 12 mV | 10.6 mV typ, 10.7 mV ss 1.08 V -40 C | | met, schematic |
| | untracked_share (R11) | at most 80 mV | 65.2 mV | fs 1.08 V -40 C | met, extracted |
| | read margin (R13): least split minus 4 sigma | above 0 | 76.9 mV, from the split of the word 0xC5A3 on column 15 (other words and columns split less, a checkerboard least, on column 0) | sf 1.08 V 125 C | met (make margin, printed by make test), extracted split |
| | retention_errors, retention_q_rail (standby as a mode) | 0 bits, 10% | 0 bits, Q within 0.074% of its rail | fs_hot (the other corners: runs/retention.md, extracted) | met, extracted |
| | retention_cells, _mismatch (hold bench, 20 samples) | 0 cells | 0 cells | every corner; fs_hot samples | met, extracted |

Outside CI (records in runs/): the controller around the model, March C- over all 16 words with five
backgrounds and 100,000 random cycles at the model's slow and fast parameters, 0 failures
(runs/ctrl_long.md, model, before issue 13); the delay-chain comparison (runs/delay_chain.md: the
split over the corners and crossings is 122 to 214 mV with the replica, 94 to 277 mV with an
inverter chain sized to the same split at typ 25 C; extracted core, before issue 13); the one-cell
deck in the kit's four PSP forms (runs/onecell.md); the write cycle and least cycle at every corner
before and after the write replica (runs/write_cycle.md); a write and the read after it at every
corner, over mismatch at ss 1.08 V 125 C, and how much later DONE may fall (runs/read_after_write.md); each block's shortest bench at the
crossings beyond the five corners on the drawn core, every binding row met (runs/crossings.md, 42
runs, before issue 13); standby as a mode at the four corners that CI does not run, 0 errors
(runs/retention.md, extracted, before issue 13). At ss 1.08 V: GO to WL 0.71 ns and SAE to Q 0.60 ns,
over their budgets of 0.6 and 0.5 ns (DESIGN_NOTES.md, "Budget misses"). CI took 345 CPU-minutes
against its budget of 200 (runs/runtime.md; signoff/pending, ci_core_minutes).

## Area

The drawn core (layout/core.py; signoff's figure islant_core.area_um2 from its LVS run) beside the
flip-flop bank that the macro replaces:

| what | size | area |
|---|---|---|
| the cell (islant_bitcell, drawn once, mirrored) | 3.11 x 4.01 um | 12.47 um2 |
| islant_core: 256 cells, the replica column, the write replica's two columns, the dummy row and four tie rows | 62.58 x 72.75 um | 4,553 um2 (17.8 um2 a bit) |
| 256 sg13g2_dfrbpq_1 (12.96 x 3.78 um each, the kit's LEF), cells alone | | 12,541 um2 |

The core is 0.36 of the flip-flops' own area, before the flip-flop bank's read multiplexers and
placement; the macro's periphery (sense amplifiers, write drivers, decoder, timing, footer and the
replica's logic) is not drawn yet, so the macro's whole area is not known.

![the cell](docs/islant_bitcell_layout.png) ![the core](docs/islant_core_layout.png)

## Commands

    make demo        # draws and extracts the core, then the whole circuit, controller included, reads words
                     # 0, 5, 10, 15, writes their inverse and reads it back at typ (about 11 minutes), prints
                     # its figures and draws its waveforms into build/demo_rw_typ.png
    make test        # pytest, then signoff run on each configuration in signoff/, the read margin, then the pending list
    bash .ci/run     # what CI runs: installs what is missing, then make all and make test

On a fresh clone these two `make` commands do all their own set-up: the Makefile makes the
project's Python venv (.venv) from requirements.txt and builds the controller netlist first.
Outside CI, with their records in runs/: `make model-params` then `make ctrl-march` and
`make ctrl-random` (the controller around the real-number model at the model's typ, slow and fast
parameters: March C- and 100,000 random cycles, runs/ctrl_long.md), `make delay-chain` (the
critical read with the replica's trip replaced by an inverter chain, at the corners and crossings,
runs/delay_chain.md), `make datasheet-plots` (the datasheet's curves from a run's values),
`make size` (the sizer, runs/size.md), `make crossings`
(each block's shortest bench beyond the five corners, runs/crossings.md), `make retention`
(standby as a mode at the four corners CI does not run, runs/retention.md), `make onecell` (the
one-cell deck in the kit's four PSP forms at ff 1.32 V 125 C, runs/onecell.md), `make margin`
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
- Yosys with read_slang built in (the controller and its SPICE, by write_spice).
- Icarus Verilog (iverilog, vvp): the real-number model, the controller's bench and reset test.
- OpenROAD-flow-scripts at $FLOW_HOME (default /opt/orfs/flow) with OpenROAD: the controller's flow.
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
| rtl/, ctrl/ | the controller's SystemVerilog and its mapping to the kit's cells and SPICE (Yosys, write_spice); ctrl/tb/: its self-checking bench around the model and its reset test (Icarus) |
| model/ | the real-number SystemVerilog model of the macro (islant_macro.sv), its block decks and its bench (bench.py: block runs, parameters, the model in Icarus, the transistor read) |
| flow/ | the controller through the kit's stock OpenROAD flow (run.sh, config.mk, islant_ctrl.sdc, report.py) |
| delay_chain/ | make delay-chain: the replica's trip replaced by an inverter chain, for the datasheet |
| tables/ | make tables: gm/ID, current density, Vth, off current, FO4 |
| sizer/ | make size: Kriging with constrained expected improvement on a column deck (sizer/README.md) |
| crossings/ | make crossings: the crossings' runs, recorded in runs/crossings.md |
| signoff/ | islant.toml (the macro: benches, cells, own rows), islant_core.toml (the drawn core: DRC, LVS, the core bench, the layout fault), the locked limits' copies, pending |
| tests/ | pytest: the measurements, the stimulus, the tables, the controller's SPICE, the model, the controller's bench, the flow's reports, the datasheet's plots; tests/faults/ the four planted faults |
| docs/datasheet.md | the datasheet, with its curves (docs/datasheet_*.png) and the delay-chain comparison |
| docs/review.md, docs/design_review_second_round.md | the review table (R1 to R20 and each issue's findings) and the second round of the review |
| DESIGN_NOTES.md | each design failure, its cause and fix |
| runs/ | recorded runs: the runtime table and the figures of the last full sign-off run |
