# Islant

Islant is a 256-bit (16 words by 16 bits) self-timed SRAM macro on IHP SG13G2, for the scratch
registers beside an inference accelerator's multiply-accumulate lanes. It uses replica-bitline
timing: a replica column of forced-discharge cells, on a replica wordline with a real wordline's
load, fires sense enable, so the bitline split at sense enable follows the cells' current over
process, supply and temperature rather than an inverter chain; the same edge ends the cycle. All
devices are sg13_lv, on one supply of 1.08 to 1.32 V, from -40 to 125 C.

This is the first cut: the whole macro at transistor level (hand-written SPICE, one block a file
under cells/), its controller as the kit's standard cells mapped by Yosys from SystemVerilog, one
ngspice bench for each transistor row, and the sign-off in CI. Nothing is drawn yet, so every
figure below is from the schematic, with estimated wire loads; the rows that the specification
asks for after extraction stand open in signoff/pending until the core is drawn.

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
 |  AND2 predecode       |                                                        |
 |  NAND3 + driver       |   +-------------------------------------+  replica     |
 |  WL[15:0] ----------->|   | islant_core: islant_array 16 x 16   |  column:     |
 |  RWL ---------------->|   | islant_bitcell (6T, access L 3 um)  |  10 forced   |
 |                       |   +-----------------+-------------------+  cells, RBL  |
 |                       |                     | BL/BLB x16            -> SAE,    |
 |               islant_sense x16: precharge, equalise, latch, SR Q latch   DONE  |
 |               islant_wdrv  x16: D, WEN -> pull BL or BLB low                   |
 +--------------------------------------------------------------------+-----------+
                                                                      Q[15:0]
```

## Results

Schematic figures, all from one `signoff run signoff/islant.toml` of this commit (the run recorded
in runs/runtime.md); "worst" is over the points each row runs. Limits are the specification's.

RESULTS-TABLE

Budget misses that no row holds yet (DESIGN_NOTES.md): GO to WL 0.69 ns at ss 1.08 V 125 C against
a 0.6 ns budget, and the periphery's standby leakage.

## Commands

    bash .ci/run     # what CI runs: installs the Python venv (requirements.txt) and what else is missing, then make all and make test
    make demo        # the whole circuit, controller included, writes and reads words 0, 5, 10, 15 at typ and prints its figures
    make test        # pytest, then signoff run on each configuration in signoff/, then the pending list

`make` alone builds the controller netlist (build/ctrl/) and the sizing tables (build/tables/, plots
in docs/tables_*.png); `make stimulus` rewrites the benches' generated stimulus (benches/stim/,
committed; a test fails when it is stale).

## Tools the project needs

- `signoff`, the sign-off command installed on this machine. It is the project's sign-off; its last
  line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met and every part
  built, `make test` ends SIGNOFF OPEN, with the open items listed in signoff/pending.
- ngspice 45 with the kit's OSDI models; the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Yosys with read_slang built in (the controller).
- Python 3.11; the packages in requirements.txt (numpy, matplotlib, pytest).

## Where things are

| path | what |
|---|---|
| cells/ | the blocks, one hand-written subcircuit a file (cells/README.md: conventions, wire-load estimates) |
| benches/ | the ngspice benches (one a row), the critical deck islant_crit.sp, stimulus.py and its generated stim/, measure.py (each bench's figures) |
| rtl/, ctrl/ | the controller's SystemVerilog and its mapping to the kit's cells and SPICE |
| tables/ | make tables: gm/ID, current density, Vth, off current, FO4 |
| signoff/ | islant.toml (benches, cells, own rows), the locked limits' copies, pending |
| tests/ | pytest: the measurements, the stimulus, the tables, the SPICE writer |
| docs/review.md, doc/design_review.rst | the review table (R1 to R15) and the second round of the review |
| DESIGN_NOTES.md | each design failure, its cause and fix |
| runs/ | recorded runs: the runtime table and the figures of the last full sign-off run |
