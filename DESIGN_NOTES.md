# Design notes

Each design failure met while building Islant, with its cause and its fix. Figures name the run
that made them; all are schematic (nothing is drawn yet).

## Bitcell: long-channel threshold and leakage
- Seen: sizing the access device for R11 (bitline slew at most 0.4 mV/ps at fast_hot) needed
  L = 3 um at W = 0.15 um (7.3 uA at fast_hot), and at that length the off current at fast_hot is
  10 nA, five times the minimum-length device's 2.2 nA (single-device ngspice runs, fast_hot).
- Cause: sg13_lv devices have a strong halo (reverse short-channel) doping, so the threshold falls
  with length (tables: Vth of W 0.15 um at typ, 531 mV at L 0.13 um, 229 mV at L 3 um).
- Fix: none inside the 6T cell at this length; the array's standby share is budgeted from it, and
  the sizer keeps the access length as a variable. Recorded so the standby figure is read with it.

## Tool trap: alterparam on device geometry
- Seen: a .control loop of `alterparam la=...; reset; op` over the access length gave currents
  that did not fall with L beyond 1 um (9.5 uA at L 4 um where a deck written for that length gives
  5.5 uA, tt).
- Cause: not found; the loop's results did not follow the parameter.
- Fix: one deck for each geometry (make tables does so); alterparam is used only for the lowv
  pattern parameter, whose effect on the preloads is checked by its own two tables.

## Replica ratio and the untracked share
- Seen: on a scratch column bench (not committed: one column, the replica, a sense amplifier,
  wordlines from inverters, schematic), K_REP = 6 gave a split of 183 mV at typ and 201 mV at ff 1.32 V -40 C; going to 10 cut
  it only to 147 and 163 mV.
- Cause: the split is A/K_REP + B with B (the untracked share, the bitline's fall from the trip to
  SAE) about 90 mV at typ on that bench, the trip inverter switching slowly on RBL's slope.
- Fix: K_REP = 10 for the first cut (123 to 163 mV at typ, ss 1.08 V 125 C, ff 1.32 V -40 C and
  sf_cold on the column bench). The untracked share is above R11's 80 mV at typ and stays an open
  item for the sizer (a faster, higher trip point).

## Long access devices push charge into the bitline
- Seen: on the same scratch column bench, RBL rose from 1.22 V to 1.56 V (tt, 1.2 V) as RWL rose,
  before falling; each data bitline
  on a cell's 0 side rose by about 35 mV.
- Cause: as the 3 um channel forms from its source (the 0 node), the model's charge partition
  draws part of the inversion charge from the drain, the bitline.
- Fix: none needed for the split: RBL takes K_REP such steps and falls K_REP times faster, so the
  step cancels; it delays the trip by about 0.1 ns at typ and is counted in the access time.

## Q latch: slow fall
- Seen: in the first read bench at typ (signoff sim read at typ, 25 C, on the first cut; schematic),
  Q rose 0.24 ns after SAE but fell 0.76 ns after it. With the set-reset latch the same run gave
  0.34 ns for the slower edge.
- Cause: the first Q latch was written by NMOS stacks against a weak keeper (PMOS 0.15/0.5 um);
  a 0 pulled QI low quickly, but QIB, and with it Q, then rose only through that keeper.
- Fix: a set-reset latch of NAND gates, gated by SAE (ratioless, both edges driven).

## Tool: signoff does not read the kit's Rparasitic
- Seen: `signoff sim` stopped with "the schematic of islant_replica has no .subckt Rparasitic".
- Cause: signoff's netlist reader knows the kit's cparasitic as a wire load, but not Rparasitic.
- Fix: the 27 ohm replica wordline wire is a plain resistor; signoff/pending keeps a tool: row.
- Since issue 7 the replica column is drawn and its wordline is one extracted net (capacitance only,
  as toolnotes.md asks), so the resistor and the tool: row are gone; its effect was under 2 ps.

## Decoder and timing (scratch benches of the decoder and timing blocks, schematic)
- The first copy of the predecode path in islant_timing did not bound the real path: it copied
  the select edge and ran up to 16 ps ahead of the slowest real line, which is a deselect. Fix: the
  copy follows the deselect edge (GO straight into the copy, polarity restored after the line);
  it now runs 10 to 24 ps behind the worst real line.
- Cells started at their metastable point: with BL = BLB = VDD the symmetric cell's operating
  point sat at mid-rail, and the first wordline rose in 94 ps against 119 ps once the cells had
  settled. Fix: every bench preloads each cell's Q and QB (.ic, benches/stimulus.py).
- A 77 fF capacitor understates a wordline's rise (108 ps against 119 ps on a real row), because
  the access gates take most of their charge late in the swing. Fix: the driver was sized on a row
  of 16 real cells.
- A false 1.15 V reading on an unselected wordline at the fast corners came from a measuring window
  that took in the next cycle's wordline. Fix: each window ends at the next address change (in
  benches/measure.py, each cycle's window ends at the next CLK edge, before which no address moves).
- Open: GO to WL is 0.69 ns at ss 1.08 V 125 C against the 0.6 ns budget (predecode copy about
  2.0 FO4, skew margin 2.3 FO4, NAND3 and driver 1.3 FO4); decoder and timing leak 3.0 uA at
  fast_hot, 136 um of it the off PMOS of the 17 wordline drivers. A shared 24 um header PMOS gated
  by GO cut that to 1.4 uA and slowed GO to WL by 22 to 33 ps; it needs a port that the partition
  does not have yet, and stays a choice for the standby issue.

## Write window at the hot corners
- Seen: the write bench's window at the far cell (its wordline and WEN both above VDD/2) was only
  1.6x the cell's flip time at ff 1.32 V 125 C (2.67 ns against 1.66 ns), 1.95x at sf 1.08 V 125 C
  and 1.98x at typ 125 C, against the 2x that R3's write extension aims at; every write still read
  back right (full signoff run of the first cut).
- Cause: the flip is slowest when hot (the long access device loses current with temperature,
  against a pull-up that loses less), while the five-inverter extension chain sped up at ff.
- Fix: nine inverters in the chain: 3.99 ns against 1.66 ns (2.4x) at ff 1.32 V 125 C, 6.74 ns
  against 1.96 ns (3.4x) at ss 1.08 V 125 C, with the write cycle still inside 10 ns (write bench,
  one run at each). A chain that follows the cell's write current is left for the sizer.

## Tool trap: timestep too small as DONE clears the GO flop
- Seen: in the first full run, one of 30 read runs (mismatch sample 8 at typ) stopped at 5.75 ns
  with "Timestep too small ... trouble with node xb_clk.net1"; with rshunt = 1e12 added, the next
  full run stopped two of 41 lowv runs at about 16.4 ns; with a sg13g2_buf_2 in front of the clock
  buffer and vntol = 1e-5 as well, three of 40 lowv runs, at the same node or at xb_we_i.net1.
  Each failing deck repeats its failure.
- Cause: not found. Every failure came as DONE cleared the GO flop (its clear net switching at
  about 10 V/ns while CLK was high), where at the default reltol the simulator took its largest
  step (50 ps) across edges of 100 ps; the nodes named were inner nodes of the kit's buffers.
  Small changes of the run (tstop, the saved vectors, any one option) move or remove the failure.
- Fix: reltol = 3e-4 in [spice] options. It carried every failing deck through, and all 41 runs of
  lowv, the bench that failed most (signoff sim of lowv at typ, 20 samples at each temperature and
  the 0.9 V run), at 1.2x the time; reltol 1e-4 did the same at 1.7x to 2x. rshunt = 1e12 and
  vntol = 1e-5 stay as margin, and every bench keeps the two-stage clock tree (sg13g2_buf_2, then
  sg13g2_buf_8), as the architecture's "last stage of a clock tree" reads.

## Tables: an operating point that fell back to a transient
- Seen: with abstol = 1e-15 in the table decks, the DC operating point at VGS = 0 failed and ngspice
  fell back to a transient solution (make tables' log check stopped the run).
- Cause: an absolute current tolerance below what the PSP devices' off currents can be solved to.
- Fix: reltol 1e-6 and abstol 1e-14 in the table decks; gds then moves by at most 0.7% against a
  looser run, at the lowest currents only (make tables, tables/decks.py).

## Bench and measurement faults that the tests found
- benches/measure.py write read stimulus.RAIL_FRACTION, which stimulus.py does not define, so the
  write bench crashed on every table (tests/test_measure.py). Fix: the module's own RAIL_FRACTION.
- lowv printed split_min_mv when one read's SAE was missing, though the least split might have been
  that read's. Fix: printed only when every read's SAE was found.
- The power bench's second word, 0x3A5C, was ~X, so one read of the measured window moved no Q.
  Fix: 0x6B94, neither X nor ~X.
- The write bench took the far cell's flip direction from the cell's state at the wordline's rise,
  which misses a cell that has already flipped. Fix: from the data written.

## Standby current: row 6 missed
- Seen: 7.93 uA at fast_hot against at most 4 uA (standby bench, CI run of 93d1afe). By block, from
  one leakage deck of each block at ff 1.32 V 125 C (schematic, not committed): array 3.2 uA,
  decoder 2.5, sense 1.0, timing 0.6, replica 0.4, write drivers 0.3.
- Cause: the array's share is the 10 nA off current of each cell's long access device (R11's
  length, low threshold); the decoder's is the off PMOS of the 17 wordline drivers (136 um).
- Fix: not yet in the first cut. Floating the bitlines in standby does not help (the cells' 1 sides
  then feed what their 0 sides leak); a header on the wordline drivers halves the decoder's share
  (scratch runs, "Decoder and timing" above). Issue 6 met the row with a source bias of the array
  and that header ("Standby: source bias of the array, the footer, and the wordline header" below).

## Budget misses the rows do not hold (CI run of 93d1afe, schematic)
- Read path at ss 1.08 V 125 C: GO to SAE 2.19 ns against the 1.5 ns of the budget's GO-to-WL plus
  WL-to-SAE; SAE to Q 0.57 ns against 0.5 ns; access 3.15 ns against the 3.0 ns target (limit 4.0).
- Split 207 mV at fs 1.08 V -40 C, above the 95 to 190 mV target (limit 250).
- Decoder and wordline energy about 1 pJ a cycle against 0.5 pJ (scratch decoder runs); the macro's
  whole supply current still meets row 7 (0.195 mA against 0.5 mA).
These are the sizer's inputs; none is a row of the specification. Since issue 6 (signoff sim of
read on the chosen sizes, nominal, ss 1.08 V 125 C): GO to WL 0.75 ns (budget 0.6: the decoder's
copy and skew margin, untouched by the sizer), WL to SAE 1.49 ns (0.9), SAE to Q 0.58 ns (0.5),
access 3.21 ns (target 3.0, limit 4.0); the split is 115 mV there and at most 150 mV at typ -40 C.
Since issue 7 (extracted core, CI run of e408ba9, ss 1.08 V 125 C): GO to WL 0.76 ns, WL to SAE
1.52 ns, SAE to Q 0.58 ns (0.60 at -40 C), access 3.22 ns; the split 122 to 214 mV over the corners
(fs 1.08 V -40 C the most, above the 190 mV target, under the 250 mV limit); the write window 1.96
times the far cell's flip time at ff 1.32 V 125 C, under the 2 of the architecture's write budget
(signoff/pending, write_window_budget, read_path_budgets).

## Sizer: the column deck's first cycle was too short at ss 1.08 V 125 C
- Seen: with three 5 ns cycles the column deck (sizer/deck.py) read right in its first cycle, but
  GO never rose on the second CLK edge and the write did not happen; with 8 ns the write cycle's
  DONE fell only about 9 ns after its edge (first cut, ss 1.08 V 125 C, schematic scratch runs).
- Cause: the read cycle ends (DONE low) 4.7 ns after its edge there, and the GO flop's clear was
  still recovering at the next edge; the write cycle lasts as long as islant_replica's nine-stage
  extension, which is slow at ss 125 C.
- Fix: cycles of 6.5 ns (reads) and 10 ns (the write, the product's cycle); measure.py checks that
  GO and DONE are low at every next edge ("cycles_ended"), so a cycle that overran fails the point.

## Sizer: the operating point met singular matrices
- Seen: column-deck runs failed the project's log check on "Warning: singular matrix: check node
  bl" (sf 1.08 V 125 C), at a PSP noise node, and once at the sense amplifier's SETN, each while the
  operating point was being found (its direct Newton attempt, or one step of dynamic gmin stepping
  that then completed); the transients that followed were sound. Source stepping alone
  (gminsteps=0) failed outright at sf 1.08 V -40 C.
- Cause: stack nodes between two off devices are held only by the 1 Tohm rshunt while gmin is
  lowered, so a step's matrix can be near-singular; the direct attempt starts from zero everywhere.
- Fix: the bitlines held at VDD for the operating point (.ic), noopiter (straight to gmin stepping,
  where every run ended anyway), and sizer/run.py lets a singular-matrix line through only inside a
  gmin or source stepping that completed (counted in make size's log); anywhere else it still fails.

## Sizer: a full run would have taken 75 minutes
- Seen: the column deck as first written, every cell its own instance and the project's simulator
  options, took 80 to 90 s of ngspice a point (six runs) with the other helpers' benches running:
  about 75 minutes for make size's 162 points at 3 workers, against the brief's 50.
- Cause: about 470 PSP devices a run, about 4 Newton iterations at each of 900 time points, and two
  to three seconds a run of netlist expansion (each kit device expands its own parameter library).
- Fix: identical copies on identical nodes as one instance with the kit's multiplier m (the
  column's 15 unselected cells, the replica's forced, load and dummy cells, the gate loads): every
  figure equal to five digits at fs -40 and 125 C, 0.64 of the time; reltol 1e-3 and trtol 25
  (access 0.6 to 1.9% long, split 0.3 to 1.5 mV high against the project's options, alike at every
  corner); same-process runs sharing one ngspice. About 50 s a point (sizer/README.md).

## Sizer: the cells changed under the deck generator
- Seen: while the sizer was written the SAE path moved into a subcircuit of its own (islant_sae,
  then a buffer chain skewed towards SAE's rise), and the decoder gained a header on the word-line
  drivers' supply VWL; the first deck after that had every point "not working": WL15 and RWL never
  rose, their extracted drivers' sources left on a floating VWL.
- Cause: the deck took row 15's driver by device name only, and looked for the SAE driver in
  islant_replica's own devices.
- Fix: the SAE driver is found as the one NMOS/PMOS pair on the SAE net, through the hierarchy
  (its PMOS, the edge that fires SAE, is the variable, the NMOS kept in its ratio); the driver
  extraction brings whatever of the decoder the row shares through nets that are not ports (the
  header and its gate inverter) and the other rows' devices on those nets; every instance connects
  by port name, so a changed interface stops the deck at once. runs/size.md records the .subckt lines
  and the SAE path as found.

## Standby: source bias of the array, the footer, and the wordline header (issue 6, part 2)
All figures schematic, at ff 1.32 V 125 C (fast_hot) unless named; the runs are signoff sim runs of
the committed benches (standby, hold, retention, read) or scratch decks under /tmp (not committed),
as said beside each.

### The choice: a source bias of the array (VSSA), not a minimum-length cell
- One-cell leakage deck (scratch: islant_bitcell holding 0, BL and BLB at VDD, WL low, the pull-down
  sources on VSSA and every NMOS body on VSS, so with body effect; 200 ns transient, fast_hot), per
  cell, VDD side + bitlines = total:
  VSSA 0 V: 2.46 + 10.10 = 12.55 nA; 0.1 V: 1.50 + 0.71 = 2.20 nA; 0.2 V: 0.98 + 0.05 = 1.02 nA;
  0.3 V: 0.67 + 0.01 = 0.67 nA. The same cell with a minimum-length access device (L 0.13 um) at
  0 V: 2.46 + 2.21 = 4.67 nA.
- For the 272 cells of array and replica: biased at the clamp's 0.216 V, about 0.26 uA (the
  architecture's 0.6 uA had no body effect); a minimum-length cell, 1.27 uA, and R19's 90 to 200 fF
  bitlines besides. Chosen: the source bias. The bias cuts the bitline leakage 200-fold; what is left
  is each cell's off pull-down and pull-up on its VDD side, which the bias cuts only 2.5-fold.
- Interface (R17): islant_bitcell BL BLB WL VDD VSSA VSS, islant_rcell RBL RBLB RWLC VDD VSSA VSS
  (its forced node on VSSA, so a forced cell discharges RBL through the same footer as a read cell
  its bitline); row, array, replica and core carry VSSA before VSS; islant_periph carries VSSA (its
  footer); islant_macro's ports are unchanged. VSSA's wire: 106 fF estimated (islant_array).

### Footer and clamp (cells/islant_footer.sp, a periphery leaf in islant_periph)
- Footer NMOS 16 um, L 0.13 (minimum: sg13_lv's NMOS threshold falls with length), gated by PRE_N
  through a buffer of its own (PRE_N's driver already carries 17 precharge gates). Read current of a
  cell (scratch DC deck): 3.5 uA (ss 1.08 V 125 C) to 12.4 uA (ff 1.32 V -40 C); 26 cells at once (a
  row and K_REP = 10 forced cells) give an IR drop of at most 10.6 mV (ff -40 C), 8.5 mV fast_hot,
  5.3 mV ss 125 C (10 um: 17 mV at ff -40 C). In the read bench at typ VSSA sits at about 10 mV while
  the wordline is open.
- Turn-on before the wordline (scratch runs of the critical deck's first read with VSSA started at
  0.3 V, the wake case; FON at 90% against WL15 at 10%, both after GO's rise):
  typ 306 / 431 ps, slow_cold 474 / 687, fast_hot 227 / 317, sf_cold 379 / 550, fs_hot 390 / 551,
  ss 125 C 480 / 679, ff -40 C 205 / 290 ps: on first at every corner, by 85 ps (ff -40 C) to
  213 ps (slow_cold). VSSA is then down to 16 to 37 mV as the wordline reaches 10% (fast_hot the
  most) and at the IR drop above within about 0.3 ns.
- Clamp: a diode-connected NMOS, 1 um, L 0.13: it and the footer's off current carry the cells'
  leakage at a level that tracks the corner, since all are subthreshold currents of the same kind of
  device. Levels (bench hold, signoff sim at each corner): typ 211 mV, slow_cold 274, fast_hot
  216, sf_cold 291, fs_hot 192 mV. Hold SNM at those levels (scratch butterfly decks, WL low,
  bodies on VSS): 408, 368, 327, 333, 299 mV (487 mV at slow_cold with VSSA at 0). The weakest
  hold is fs_hot (299 mV); sf_cold has the lowest VDD - VSSA (789 mV) but 333 mV of hold margin.
- Timing benches start with VSSA near 0 (their cells are preloaded on both nodes, which pulls VSSA
  down through the on pull-downs): an active macro. Effect of the footer on the read at typ (read
  bench of the first cut against the same bench with the footer, one run each): access +6.3 ps
  (1.9022 to 1.9085 ns), GO to SAE +8.9 ps, split -0.8 mV.

### The block table (bench standby, fast_hot: a supply source a block; the bitlines' leakage is
### drawn through the sense amplifiers' precharge, so it counts under the sense amplifiers)
| block | first cut | attempt 1: source bias | attempt 2: header 24 um on 17 drivers | chosen: 24 um on the 16 data drivers | the same, with the replica's new SAE path |
|---|---|---|---|---|---|
| array (its VDD) | 0.631 | 0.236 | 0.236 | 0.236 | 0.236 |
| replica column and logic | 0.429 | 0.243 | 0.243 | 0.243 | 0.395 |
| footer's buffer | - | 0.059 | 0.059 | 0.059 | 0.059 |
| decoder | 2.394 | 2.394 | 0.812 | 0.912 | 0.912 |
| timing | 0.579 | 0.579 | 0.579 | 0.579 | 0.579 |
| 16 sense amplifiers (with the bitlines' leakage) | 3.849 | 1.269 | 1.269 | 1.269 | 1.269 |
| 16 write drivers | 0.124 | 0.124 | 0.124 | 0.124 | 0.124 |
| total, uA | 8.006 | 4.904 | 3.322 | 3.422 | 3.574 |
The first cut's column: the same bench run on the committed first cut's netlists (no VSSA), whose
whole-macro bench had given 7.93 uA in CI; its sense column holds the array's 2.59 uA of bitline
leakage. VSSA over the measured cycle: 215.9 mV, drift -0.005 mV.

### Attempts at row 6 (each a run of bench standby at fast_hot, schematic)
1. Source bias of the array, footer 16 um and clamp 1 um: 4.904 uA, missed (limit 4).
2. And a 24 um header on all 17 wordline drivers, gated by !PRE_N: 3.322 uA, met. But the read
   bench at typ gave 59 ps more access (1.9084 to 1.9676 ns) and 18 ps more GO to WL: the data
   wordline's and RWL's drivers rise together from the one header, VWL dipped 150 mV, RWL (and so
   SAE) came later.
3. The header resized and RWL's driver taken off it (read at ss 1.08 V 125 C and standby at
   fast_hot, scratch copies of the tree differing in the decoder only; no header: access 3.1605 ns,
   GO to WL 0.7361 ns, split 133.2 mV):
   48 um on 17 drivers: 3.417 uA, access +42.6 ps, GO to WL +13.9 ps, split +0.5 mV;
   72 um at L 0.18 on 17: 3.396 uA, at typ the same delays as 48 um;
   48 um on the 16 data drivers: 3.516 uA, access +1.4 ps, GO to WL +6.6 ps, split -1.6 mV;
   24 um on the 16 data drivers: 3.422 uA, access +2.6 ps, GO to WL +12.8 ps, split -3.2 mV; at
   typ access +2.7 ps (1.9084 to 1.9111 ns), GO to WL +8.7 ps (0.4678 to 0.4766 ns), split -4.8 mV.
   Chosen: the last. In the tree as it stands, with the replica helper's four-stage SAE path (its
   14 um SAE driver PMOS is off in standby), the standby bench gives 3.574 uA: row 6 met, the
   2.5 uA target missed by 1.07 uA.
What is left, and what cutting it would cost (the devices off in standby, from the tables'
off currents at fast_hot: NMOS 7.1 nA/um at L 0.13 rising with length, PMOS 15.1 nA/um at L 0.13,
5.2 at 0.18, 3.0 at 0.25):
- sense amplifiers, about 58 nA each with Q low (a one-amplifier DC deck): the Q driver's PMOS
  (1.5 um, 23 nA), the Q latch's off PMOS pair (14 nA) and NMOS (8 nA), the output inverters' PMOS
  (9 nA); with the write drivers' off stacks on the bitlines, 1.27 uA. R20 keeps the Q latch and
  driver on the unswitched supply; longer PMOS there (L 0.18 at 1.5x the width halves their
  leakage) would cut about 0.3 uA, in the SAE-to-Q path, which is not this part's to resize.
- decoder 0.91 uA: the six low predecode lines' driver PMOS (22 um, 0.33 uA) and RWL's driver
  (0.12 uA); longer predecode PMOS would cut about 0.16 uA at some ps of GO to WL, which is over
  budget already, and the copy in islant_timing must follow.
- timing 0.58 uA: the WLEN driver's PMOS (14 um, 0.21 uA), the WEN and PRE_N drivers' (0.06 and
  0.08 uA), the predecode copy; a header on the WLEN and WEN drivers would cut about 0.2 uA, on
  the access path.
- replica 0.40 uA: the SAE driver's PMOS and the DONE extension chain's long NMOS (nine inverters
  at L 0.8 um, five of them off at about 18 nA each), the replica helper's blocks.

### Failures met
- `signoff sim signoff/islant.toml read --corner typ` ran every point of every row at typ (20
  mismatch samples and both temperatures, eight at once), past this part's three ngspice
  processes. Fix: `--at temp=25 --samples 0 -j 1 --out DIR` for single runs.
- The first rw run after the interface change printed 36 errors. Cause: benches/stim/rw.sp was
  stale (stimulus.py's rw data had changed, the stimulus not rewritten), so the run simulated the
  old data and measure.py checked the new. Measured with the data it ran, the run read 0 errors
  (wl_unselected_max 1.80 mV); `make stimulus` rewrote the file (tests/test_benches.py checks it).
- A 24 um header shared by the data wordline's and RWL's drivers cost 59 ps of access at typ
  (attempt 2). Cause: both drivers draw from VWL at once and RWL is the heavier load; its later rise
  delays the trip and SAE. Fix: RWL's driver on VDD (attempt 3).
- VSSA's preload cannot tell slow_cold from sf_cold: the decks see the temperature and supply
  only, and both corners are 1.08 V, -40 C. Fix: their mean, 0.282 V, within 9 mV of each corner's
  level (274 and 291 mV); the benches print VSSA's drift, which shows the error.
- An edit of benches/measure.py (the leakage deck's function renamed) dropped its BENCHES table;
  the first hold run's post stopped with a NameError. Fix: the table restored;
  tests/test_measure.py's test_tables_named_here_are_the_decks holds every bench to it.

### Standby as a mode: benches retention and hold
- benches/retention.sp: the whole macro (every cell real) with the controller's own GO flop
  (islant_go, DONE connected) and the kit's buffers driving ME, A, WE and D, as lowv; 16 distinct
  words .ic-preloaded in place of 16 write cycles; ME low for two cycles with VSSA preloaded at its
  level (the table from bench hold), then every word read. Wake-up is defined in its header: from
  the first CLK edge that samples ME high to the first edge at which a read is right in every bit.
  signoff sim, one run at each corner (three ngspice at once, the machine shared), schematic:
  | corner | errors | wake | first read's access / slowest later read | least split | VSSA in the hold, drift | Q from its rail | s a run |
  |---|---|---|---|---|---|---|---|
  | typ | 0 | 1 cycle, 10.000 ns | 1.824 / 1.818 ns | 144.3 mV | 211.0 mV, -0.0006 mV | 0.073% | 929 |
  | slow_cold | 0 | 1 cycle, 10.002 ns | 2.689 / 2.673 ns | 149.0 mV | 282.0 mV, -0.0012 mV | 0.068% | 954 |
  | fast_hot | 0 | 1 cycle, 9.999 ns | 1.472 / 1.468 ns | 119.1 mV | 215.9 mV, -0.075 mV | 0.084% | 800 |
  | sf_cold | 0 | 1 cycle, 10.003 ns | 2.117 / 2.107 ns | 134.9 mV | 282.0 mV, +0.004 mV | 0.068% | 931 |
  | fs_hot | 0 | 1 cycle, 10.000 ns | 2.481 / 2.476 ns | 131.4 mV | 192.0 mV, -0.029 mV | 0.073% | 867 |
  The macro needs no wake-up cycle: the first read after standby is right at its own sampling edge,
  and its access is at most 16 ps (slow_cold) slower than the reads after it (the footer pulling
  VSSA down from its level as the first wordline rises). Q stays within 0.09% of VDD of its rail
  through the hold (R20: the Q latch and driver are on the unswitched VDD; no change to islant_sense).
- Its cost: 4,843 to 5,011 time points a run, 800 to 954 s (with two other of this part's runs and
  other helpers' runs on the 8 cores), about 75 core-minutes for the five corners; 20 mismatch samples
  of it would add about 280. That is far past the 20 core-minutes aimed at: sixteen reads of the
  whole macro are about 4,400 points (275 a read), and no cut to the deck (the controller is already
  out) takes that down by more than a few per cent.
- So the mismatch row runs on benches/hold.sp (the core and footer alone, 33 s a run): the hold at
  the level its own operating point sets, a wake by PRE_N through a kit buffer, every cell sampled.
  20 samples at fs_hot: no cell lost; VSSA 185 to 208 mV (sigma 6.5 mV), the least difference
  between a cell's nodes at the hold's end 871 to 894 mV (signoff sim hold --corner fs_hot, 21 runs
  in 242 s on three processes). At the five corners (one run each): no cell lost. The read path's
  own mismatch is the read and lowv benches' part.
- rw at typ with the footer and the header (48 um on 17 drivers, the version then in the tree):
  0 errors, highest unselected wordline 1.79 mV (signoff sim rw --corner typ).

## Sizer: the optimum sat on the latch's least width
- Seen: the first full make size (2026-12-25, 40.9 min) chose K_REP 16, latch 0.40 um, tail 2.97 um,
  SAE driver P 23.2 um, write driver 0.40 um: access 2.068 ns at ss 1.08 V 125 C against 2.212 ns
  for the cells as found, every constraint met, but on two range edges, and with an offset sigma of
  15.8 mV by Pelgrom from the 10 mV placeholder, above the project's own 12 mV row for the sense
  amplifier. The plain Latin hypercube's best also had 12.1 mV.
- Cause: a narrower latch loads SL less and resolves sooner; the read margin (least split minus
  4 sigma above 0) allows up to 24 mV of sigma on a 95 mV split, so nothing held the latch up.
- Fix: a strong constraint of its own, sigma at most 12 mV (sizer/figures.py, SIGMA_MAX_MV; 0.69 um
  with the placeholder), and make size run again. The first run's best point with sigma within
  12 mV was point 77 (K_REP 12, latch 0.98 um, 2.158 ns).

## SAE path, sense offset and the read bench's cost (issue 6, parts 3, 4 and 8; schematic)
Figures from `signoff sim` runs (folders under /tmp, not committed), schematic. "Before" and "after"
are the first cut's SAE path and the mended one on the same tree (the footer in, the wordline
drivers' header not yet), both on the new read bench; the all-corner figures are from the tree with
the header (`signoff sim signoff/islant.toml read --samples 0 -j 2`, 10 runs).

- SAE path. Seen: at ss 1.08 V 125 C SAE rose over 0.36 ns (10-90%; 0.24 ns at typ) with a shelf
  near mid-rail, its slope falling from 3.8 to 1.9 V/ns as the sixteen tails turned on, while the
  isolation devices were still on; the untracked delay, TRIP to SAE, was 0.31 ns there. Cause: the
  NAND drove the SAE driver directly (stage efforts about 4 and 12), so the driver's input edge and
  SAE were slow, and the long overlap of isolation and tail put the latch's and tails' charge on a
  slowly rising SAE; TRIP itself rises slowly (10-90% 0.40 ns at ss 125 C), following RBL's slope.
  Fix (cells/islant_replica.sp, islant_sae): NAND (skewed to fire early on TRIP's rise, 1.6 um of
  input instead of 2.7) -> two skewed inverters -> the driver (PMOS 14 um, NMOS 4 um), efforts
  near 4. Tried on the sense bench first (scratch, nominal devices): the four-stage chain unskewed
  made SAE's edge 2.3x faster but TRIP to SAE 13% longer (229 against 202 ps at typ); skewing the
  stages towards the firing edge made it 15% shorter than the first cut's; a local two-inverter
  delay on each tail (isolation off before the tail on) cut TRIP to SAE by 1% more and cost 70 to
  110 ps of SAE to Q, so it was left out; a skewed trip inverter (a higher trip point) cut RBL at
  VDD/2 to SAE by 9 to 10%, mostly inside the trip inverter, but moves the split's calibration
  (K_REP), so the trip inverter stays balanced and the trip point is left with K_REP to the sizer.
  Read bench (`signoff sim signoff/islant.toml read --corner typ --at temp=25 --samples 0`, and
  `--corner slow_cold --at temp=125`), before -> after:
  typ 25 C: SAE rise 0.242 -> 0.090 ns; TRIP to SAE 0.195 -> 0.158 ns; untracked share 38.9 ->
  29.2 mV; CLK-GO 0.247, GO-WL 0.468 (both unchanged); WL-SAE 0.844 -> 0.793; SAE-Q 0.350 -> 0.332;
  access 1.908 -> 1.839 ns; split 164.5 -> 150.5 mV.
  ss 1.08 V 125 C: SAE rise 0.360 -> 0.134 ns, no shelf; TRIP to SAE 0.313 -> 0.262 ns; untracked
  share 27.4 -> 21.7 mV; CLK-GO 0.387, GO-WL 0.736 (both unchanged); WL-SAE 1.461 -> 1.387; SAE-Q
  0.576 -> 0.547; access 3.161 -> 3.057 ns; split 133.2 -> 123.5 mV.
  Every corner and both temperatures after the fix: untracked share 14.1 to 51.7 mV (the most at
  fs_hot -40 C; row untracked_share, at most 80, met); TRIP to SAE 0.105 (fast_hot -40 C) to 0.263 ns
  (slow_cold 125 C); SAE rise 0.062 to 0.136 ns; split 103.7 (sf_cold 125 C) to 177.3 mV (fs_hot -40
  C), inside the 95 to 190 mV target (the first cut's CI run: 117 to 207); access 1.198 to 3.060 ns.
  SAE fires sooner, so the split fell by 8 to 10%; K_REP is the sizer's. At typ the 20 mismatch runs
  (`signoff sim signoff/islant.toml read --corner typ -j 2`) gave a split of 136.4 to 153.7 mV and an
  untracked share of 25.0 to 32.5 mV. lowv at typ 1.0 V 125 C (errors 0, q_before_sae_fall 1.95 ns)
  and write at typ (q_changes 0, errors 0) still pass, one nominal run each.
- The untracked share of "Replica ratio" above (about 90 mV at typ, on a scratch column bench) is
  not what the read bench measures with R11's definition (column 15's falling bitline from TRIP at
  VDD/2 to SAE at VDD/2): 38.9 mV at typ on the first cut, 49.7 mV at its worst corner run (ff 1.32 V
  -40 C).
- Budgets still missed (not rows), at ss 1.08 V 125 C after the fix: GO-WL 0.736 ns against 0.6
  (0.749 with the wordline drivers' header; 0.59 to 0.62 at sf and fs; the decoder's and timing
  block's: islant_timing's skew margin alone is 0.29 ns there); SAE-Q 0.547 ns against 0.5 (0.550 at
  -40 C): on the sense bench at ss 125 C the latch has decided 72 ps after SAE (SLB at VDD/2), and
  the Q latch path (the output inverter, the SAE NAND, two latch NANDs and Q's driver for a rising
  Q) takes the other 0.49 ns.
- Sense offset. Seen: sigma 16.2 mV at typ and 16.6 mV at ss 1.08 V -40 C (20 fixed-seed samples
  each; `signoff sim signoff/islant.toml sense`), against the 12 mV budget; rows sense_offset_sigma
  and sense_offset_sigma_slow missed. Cause: the latch pair is 1.0 x 0.2 um (0.2 um2) a device; the
  kit's mismatch (delvto 3.9 mV um / sqrt(W L), sg13g2_moslv_mismatch.lib) gives 8.7 mV a device
  and 12.3 mV for the pair's difference alone; the first cut's comment took one device's sigma
  for the pair's. Fix: not made here; the latch widths are the sizer's. By the area law from the
  measured 16.2 mV, 10 mV needs about 2.6x the area (W L near 0.5 um2 a device, the loads in
  proportion): an estimate, not a run.
  Every sample's offset lies within -31.4 to 25.9 mV at typ (row sense_offset_each, within the
  read margin's 48 mV reserve, met); the systematic offset with nominal devices is within the
  search's 0.25 mV bracket at every corner (row sense_offset_nominal). The latch resolves slowest at
  ss 1.08 V -40 C: 0.58 ns from SAE to Q at a 70 mV split (0.56 at 125 C, at most 0.46 elsewhere;
  0.63 ns before the SAE fix), so the second sigma row runs there.
- Read margin (R13): least split minus 4 sigma, with the larger sigma (16.6 mV) at every corner:
  typ 56.6, slow_cold 53.9, fast_hot 52.4, sf_cold 37.4, fs_hot 64.9 mV; positive everywhere, least
  at sf_cold (125 C). `make margin VALUES="<read sim>/spec/values.csv <read typ sim>/spec/values.csv
  <sense sim>/spec/values.csv"` on the all-corner read run, the typ run with its 20 mismatch
  samples (none below typ's 125 C run) and the sense run (`signoff sim signoff/islant.toml sense`).
- Sense bench stand-ins. The first sense bench held 15 real sense amplifiers, 16 real cells and
  the whole replica (about 820 devices): 13 s a transient, 10 transients a sample. The other
  amplifiers' SAE load is now their SAE-driven devices at 15x width, the cells their access devices
  (8 a state and side, as one device each), the replica bitline its forced and load cells' access
  devices as one device each, the SAE path islant_sae itself: about 1 s a transient, 12.6 s a
  sample of 12 transients (two at once, nothing else running; 19 s with the machine loaded).
  tests/test_sense.py holds each copy to its cell (K_REP, the SAE-gated devices, TRIP's loads). SAE's rise there is about 8% faster than in the read bench
  (83 against 90 ps at typ, 122 against 134 ps at ss 125 C).
- Bench traps met (ngspice control language): `let const.x = ...` does not create a vector; a
  vector made with `let` after a tran lands in that tran's plot and goes with `destroy all`, so the
  first search loop ran 28 transients without deciding (fix: every vector made in the constants
  plot before the first tran, set by element, `setplot const` after each `destroy all`); wrdata of
  constants-plot vectors wrote one line (fix: a new plot with its own scale). tests/test_benches.py's
  save check counts computed vectors as nodes, so the sense bench saves with a netlist .save.
- Read bench's cost. Preloads in place of the first cut's first two cycles (row 15 holds X, the Q
  latches ~X, so every Q moves, R7), and 23 saved vectors in place of 54: one run of the same
  netlist at typ, first cut's bench and this one side by side (plain ngspice on signoff's deck, two
  at once, nothing else running): 131.6 s (1144 points) -> 70.6 s (498 points); with the machine
  loaded (about 6), 161 -> 94 s. Access moved by under 0.01% (1.9085 -> 1.9084 ns at typ,
  3.1608 -> 3.1605 ns at ss 125 C, first-cut SAE path), the split by -0.9% and -1.3% (165.9 ->
  164.5, 135.1 -> 133.2 mV): the first cut's measured read followed a write of X on the same
  bitlines. The read bench no longer prints split_min_mv (all 16 columns): column 15's is the row's
  figure and was within 0.3 mV of the least in the CI run.
- Fault sense_miswire (tests/faults/sense_miswire.patch: XLP1's gate on SL, its own drain): row
  sense_offset_nominal fails at every corner in the planted copy, -47.4 to -84.9 mV against +-5
  (`signoff run signoff/islant.toml --only faults -j 2 --out /tmp/...`; its clean run reruns the
  whole spec check, so it was stopped before its end; the clean row is met: 0.125 mV at every
  corner).

## Sizer: the Kriging search stalled
- Seen: in the make size run of 18:23 (7 workers, the sense bench's measured sigma of 16.6 mV), all 40
  constrained-EI points went to K_REP 7 at 2.39 to 2.40 ns, none better than the 16th Latin
  hypercube point (2.323 ns), with acquisitions falling slowly from 0.10 to 0.05. On the analytic
  test problem, too, every EI point after the first was as good as random (acquisitions of 1e-200).
- Cause: two faults of sizer/. (1) A point that did not work (its read access never measured) was
  imputed into the objective's process as the worst access seen, a spike beside good points; the
  likelihood fitted it with lengths of 0.01 to 0.07 of the cube, a process that reverts to its mean
  a little way from every point, so the EI was large wherever nothing had been run, and the
  warm start of each step's fit from the last kept that fit. (2) Where the processes are confident,
  the EI is above zero only near the best points, which 2048 random candidates in five dimensions
  seldom reach, and L-BFGS-B gets no gradient from 1e-200.
- Fix: each process is fitted afresh at every step on the points where its own figure was measured
  (the works constraint models where the circuit stops working), its lengths bounded below at 0.05;
  the acquisition's candidates include points drawn around the five best feasible points at spreads
  of 0.01, 0.03 and 0.1. The analytic problem's best then lies within 0.0003 of its minimum (test
  tolerance 0.005, was 0.01). make size run again.

## Sizer: the chosen point, and a search that had no standby constraint (issue 6, part 5)
- Seen: the first two full runs of `make size` (column deck, schematic) used a 10 mV placeholder for
  the latch's offset sigma at W 1.0 um, L 0.2 um; the Kriging search's best point then had a latch
  of 0.40 um (Pelgrom estimate 15.8 mV), and with a strong constraint on sigma at 12 mV, 0.70 um.
  The sense bench then measured 16.2 mV at typ and 16.6 mV at ss 1.08 V -40 C on the first cut's
  latch (20 fixed-seed samples each).
- Cause: the placeholder was a budget, not a measurement; the first cut's latch comment had taken
  one device's sigma for the pair's.
- Fix: sizer/figures.py takes 16.6 mV (the larger of the two), so the strong constraint asks W of at
  least 1.91 um at L 0.2 um.
- Seen next: in the third run (15.6 minutes on 7 workers) none of the 40 EI steps improved on the
  Kriging search's own Latin hypercube point 16 (K_REP 8, latch 1.98 um, tail 3.22 um, SAE driver
  PMOS 23.9 um, write driver 2.13 um; 2.323 ns at ss 1.08 V 125 C), and that point, applied to a
  copy of the tree, took the standby bench at fast_hot to 4.17 uA (row 6: at most 4): the tails and
  the SAE driver's PMOS leak with SAE low.
- Cause: two. A point that did not work was imputed into the objective's process, whose fit then
  collapsed to very short length scales (mended in sizer/kriging.py and sizer/search.py: each
  process fitted afresh on measured values only, lengths bounded below at 0.05 of the cube,
  candidates also drawn round the best feasible points). And the sizer holds no standby row.
- Fix: the fourth run (runs/size.md, 31.8 minutes on 3 workers) with the mended search. Its best
  feasible points: Kriging point 70 (K_REP 9, latch 1.914 um, tail 2.77 um, SAE driver PMOS 18.5 um,
  write driver 0.332 um; 2.259 ns, energy 2.48 pJ, margin 47.3 mV) and the plain Latin hypercube's
  point 52 (K_REP 8, latch 2.179 um, tail 1.562 um, SAE driver PMOS 7.28 um, write driver 0.864 um;
  2.360 ns, 2.46 pJ, 52.3 mV). On copies of the tree: point 70 gives 3.72 uA in standby at fast_hot
  and writes at ss 1.08 V 125 C with a flip of 2.53 ns in a 6.79 ns window; point 52 gives 3.48 uA
  and 2.00 ns in 6.82 ns (signoff sim of standby and write on each copy). Point 52 went into the
  netlists (`.venv/bin/python -m sizer.apply --point lhs:52`), each size commented with the run and
  the point: point 70 sits on the edges of two strong constraints (sigma 12.00 mV by Pelgrom
  against the 12 mV row, which a 20-sample measure can exceed; split 95.3 mV at sf 1.08 V 125 C
  against the 95 mV floor, on a deck that reads the split up to 1.5 mV high) and its write driver at
  the low end of its range, with no write-margin constraint in the sizer; point 52 keeps margin on
  each, and on row 6, for 0.10 ns of access at ss 1.08 V 125 C. On the chosen sizes the sense bench
  measures sigma 10.6 mV at typ and 10.7 mV at ss -40 C (signoff sim of sense, 20 samples each).
  A standby and a write-margin constraint in the sizer are left open (signoff/pending, sizer_standby).

## lowv at -40 C: the operating point failed or lost the preloads (issue 6, CI run of b96d81b)
- Seen: in the first CI run of issue 6, 7 of the 20 lowv samples at 1.0 V -40 C stopped with
  "Transient op failed, timestep too small" (a singular matrix at the first Newton attempt, then
  failed gmin and source stepping in the transient's operating point), and one more read 8 bits
  wrong: its Q latches and cells had left their .ic states in ngspice's transient fallback (Q at
  4 ns 0x0FB0 against the preloaded 0xAAAA). The same run noted read's operating point converging
  only by that fallback. All rows at 125 C and every other bench were met; the first cut's lowv had
  passed at -40 C.
- Cause: numerical, not the circuit. At 1.0 V and -40 C most of the idle macro's internal nodes (the
  middle nodes of the SAE-gated and latch NAND stacks, the flip-flops' internal nodes, VSSA with the
  footer off, VWL with the header off) hang on subthreshold currents of femtoamperes. From ngspice's
  default start (every node at 0 V) the first Newton attempt meets a singular matrix in every
  sample, and whether gmin or source stepping then converges depends on the mismatch draw.
- Tried, on copies of one failing sample's deck and then on all 20 samples' operating points
  (a 0.2 ns transient each, /tmp work folders, not kept): VSSA and VWL preloaded (.ic) as a cycle
  leaves them: 8 of 20 still failed (signoff sim of lowv at typ -40 C 1.0 V, 20 samples); the Q
  latches preloaded on QI alone: 6 of 20 failed, one more lost a preload; gmin stepping disabled
  (source stepping only), a slower gmin factor, more iterations, pivot tolerances, rshunt 1e11 or
  1e10, the default sparse solver in place of KLU, the stack nodes preloaded: each still failed 2 to
  20 of the 20.
- Fix: operating-point guesses. benches/nodeset.py (make nodeset) runs each preloaded bench's own
  deck once with nominal devices at typ -40 C and writes every circuit node's operating point, in
  units of vdd, as .nodeset lines (benches/nodeset/BENCH.sp, committed with their inputs' digest;
  tests/test_nodeset.py fails on a stale copy). ngspice holds the nodes there for its first
  iterations only, so the operating point is still each sample's own. With guesses taken by hand
  the same way from the nominal run, the 20 samples' operating points at 1.0 V -40 C, both patterns,
  converged by Newton directly (about 6 iterations against about 790 by gmin stepping) with every
  preload kept. With the generated files: signoff sim of lowv at typ (all 41 runs: -40 and 125 C,
  20 samples each, and 0.9 V) met its three rows, with no singular matrix, stepping or transient
  operating point in any run's log, and a run took 125 s on 8 busy cores against about 230 s in
  the CI run of b96d81b; read at typ (22 runs) gave the same figures as before (1.80 and 2.15 ns,
  150 and 118 mV) in 66 s a run against 132 s. The Q latches are preloaded on QI alone and VSSA and
  VWL as a cycle leaves them (benches/stimulus.py). The op took about a third of a lowv run before.

## CI at 363 core-minutes (issue 6, CI run of b96d81b)
- Seen: the first CI run of issue 6 spent 363 core-minutes in ngspice runs against the budget of
  200 (runs/runtime.md): lowv 144, rw 77, read 66, write 32. The estimate entered before it (202)
  came from single runs on an idle machine; 8 runs at once took about 1.8 times as long each (a lowv
  run: 126 s alone, 230 s among 8), and the operating points at 1.0 V -40 C ran gmin stepping.
- Cause: in lowv about a third of each run was its operating point (about 790 Newton iterations of
  gmin stepping, 22 s of 65 in one transient alone), and the 16 clocked flip-flops that stood for
  the next stage's D pins were 512 of lowv's 1,994 transistors, switching at every clock edge.
- Fix: the operating-point guesses (above, "lowv at -40 C"): 234 core-minutes (CI of 2ad2afa).
  Then each Q loads the D pin as its capacitance, 1.81 fF (the largest of tt, ss and ff, CLK low
  or high; make dpin), and 20 fF of wire: read access moved by 10 to 23 ps (under 1%), every other
  row's figure by under 0.5% (the CI of b36eecb against that of 2ad2afa);
  208 core-minutes of runs, about 212 with the set-up (CI of b36eecb). Still over by about 12: left
  open (signoff/pending, ci_core_minutes) for issue 7, which replaces the timing benches' deck.

## The partition of the drawn core (issue 7, finding 1)
- Seen: islant_core held the array, the replica column and the replica's logic (RBL precharge, trip,
  SAE path, DONE and the write extension) with estimated wire capacitors and a plain 27 ohm resistor
  on RWL. What is drawn must be exactly the schematic's devices (toolnotes.md), so that core could
  not match LVS unless the logic was drawn too, and its wire estimates would have been counted twice
  beside the extraction's wires.
- Fix: islant_core is the array and the replica column only (cells/islant_replica.sp: forced and
  load cells on RBL, the dummy row on RWL, no wires); the logic is a periphery leaf,
  cells/islant_rlogic.sp, in islant_periph. RWL is one drawn net: the timing block takes it at the
  replica column's end (islant_periph's RWL_FAR port, joined to RWL in islant_macro). The estimated
  wires left the drawn schematics: the schematic critical deck (benches/islant_crit.sp, which lowv
  runs for row 4) and the sizer's column deck write them out themselves (14.4 fF a bitline inside
  the array, 9.6 fF a wordline, 10.8 fF on RWL, 106 fF on VSSA), and islant_periph carries the
  1.6 fF from the array's edge to each sense amplifier and to the replica's logic.

## The core bench (issue 7, part 3; R14)
- Seen: signoff simulates the drawn core's extraction as one flat subcircuit (x1/n as x1_n) and
  renames a deck's probes to match only from an instance of the cell at the deck's top
  (v(xcore.xarr.xr15.xc15.q) becomes v(xcore.xarr_xr15_xc15_q)); inside islant_macro
  (xmac.xcore...) a name stays as written, and an .ic on a node that does not exist voids the run.
  Fix: benches/core.sp wires islant_core and islant_periph at its top as islant_macro does
  (tests/test_core_bench.py holds its lines to islant_macro's), so one deck and one stimulus serve
  the schematic and the extraction.
- Seen: on the schematic the drawn core's split read 164 mV against the schematic critical deck's
  138 at typ (19% apart), 213 against 146 at slow_cold (46%): since issue 7 the drawn cells'
  schematics carry no wires, and that deck carries the estimates. Only the extraction compares.
- Seen: on the first drawn core (GDS 16089a3) column 15's split was 101 mV at typ, the least of the
  16 by 26 mV (the others 127-168): BL15, the side that must stay high, fell about 70 mV before SAE,
  coupled from RBL beside it (1.9 fF of BL15's wire), which swings rail to rail before SAE. The
  schematic critical deck holds no coupling (138 mV, 26% apart); the critical deck generated from
  the same extraction read 101.33 against 101.34. The redrawn core (GDS 074ffb7) runs VDD between
  them (BL15 to RBL: none; to VDD 5.2 fF): column 15 reads 174 mV at typ and 190 at slow_cold (117
  before); the least columns are now 6 and 9 (132 mV at typ, 142 at slow_cold), where the
  neighbours' data pulls (core.split_min_mv).
- Seen: the core bench's operating-point guesses voided its extracted runs: ngspice stops at a
  .nodeset of an expression ({vdd*...}) on a node that does not exist ("syntax error"; a plain
  number is ignored), and 16 of the schematic's nets are not in the extraction: the replica
  column's alike QB nets keep Magic's names from their place (net_50_45_16_71), which move with each
  redrawing, in the extraction and in the critical deck generated from it. Fix: benches/nodeset.py
  writes no guess for such a net (ANONYMOUS), and the core bench's guesses inside xcore keep only
  the extraction's nets (build/extracted/islant_core.spice).
- Seen: nodeset.py's 1 ps transient stopped at its first step for the core bench ("timestep too
  small; initial timepoint", node vddc#branch) once its critical deck came from the redrawn core,
  with the operating point converged. Fix: one 10 ps step; the first point, the only one used, is
  the same.
- Cost: with the guesses, one run is 2.0 to 2.5 minutes alone (typ 122 s, slow_cold 130, fast_hot
  121, sf_cold 133, fs_hot 152 s); without them dynamic gmin stepping took the typ run to 4.4
  minutes.

## Drawing the core (issue 7, layout/core.py)
- Seen: a well tie in every cell, between the two pull-ups, did not fit: pSD must reach 0.30 um
  past the PMOS gate (pSD.i), which leaves 0.32 um there, and a tie's contact needs 0.34.
  Fix: four tie rows (below row 0, between rows 5 and 6 and rows 11 and 12, above the dummy row),
  each with a substrate tie on every column edge (VSS) and a well tie in each column's NWell (VDD):
  no device is more than 12.4 um from its tie (LU.a, LU.b: 20 um), measured on the GDS.
- Seen: the top tie row's bitline stubs were 34 nets with no device in the extraction.
  Fix: a top tie row without bitlines.
- Seen: RBL, unflipped beside column 15, coupled 1.92 fF into BL15 (extracted): RBL falls half the
  supply by SAE and pulled BL15, the side of a read that stays high, about 60 mV down, so the
  critical column read 101 mV at typ on the extracted critical deck and 63.8 mV at sf 1.08 V 125 C
  (row 2 missed). Fix: the replica column is flipped like the odd columns, so its RBLB line, tied
  to VDD, shields BL15, and RBL's other neighbour is the VSS line (the RWL line moved outside it):
  BL15 to RBL, no capacitance left; the split at typ 174 mV (core bench), 122 mV at sf 1.08 V 125 C
  (read bench, extracted critical deck). RBL now takes 1.97 fF from RWL (the forced cells' and the
  dummy row's Metal3), which raises it as RWL rises and so delays the trip a little: the replica's
  own wordline, tracked over corners.
- Seen: the extracted wires are larger than the estimates of cells/README.md: a wordline 29 fF
  (9.6 estimated: the poly, the Metal3 strap and its contacts at every column edge), RWL 51.5 fF
  (10.8: 1.5 times a data wordline's gates, its 48 access gates against 32, and the Metal2 run down
  the replica column), VSSA 149 fF (106); a bitline 11.5 to 13.3 fF (14.4). With the heavier
  wordlines the extracted split is higher than the schematic's (174 against 137 mV at typ), and
  still within 70 to 250 mV at every corner (core bench 138 to 190 mV). Left as it was: the
  schematic critical deck that lowv runs for row 4 (schematic by the specification) and the
  sizer's column deck still carry the first estimates; back-annotating them with these figures is
  not done in this issue.
- Seen: Magic puts a net's whole diffusion on one device (VDD's 52 um2 with the well ties, on one
  dummy-row device; VSSA's 168 um2 on one pull-down): the total junction capacitance is right, one
  device's as and ad are not its own. Kept as extracted (the critical deck generator keeps such a
  device if it is kept, and sums the removed cells' junctions into the loads).
- Seen: the replica column's 16 QB nets keep Magic's place names (net_50_45_*), since the alike
  cells cannot be matched one to one. Fix: benches/crit_from_ext.py finds a replica cell by its
  devices around QB, not by name; benches/nodeset.py writes no guess for such a net.

## Tests: pytest.approx on femtofarads was vacuous
- Seen: a test of a 2 fF charge passed when the code gave 4 fF.
- Cause: pytest.approx keeps its absolute tolerance of 1e-12 when only rel is given, so any two
  values of femtofarads or square metres compare equal.
- Fix: abs=0 beside rel in every such test (tests/test_crit_from_ext.py, tests/test_nodeset.py's
  D-pin charge, tests/test_sizer.py's junction areas).

## rw at fast_hot: timestep too small on the extracted core (issue 7, CI run of 4ad9bfa)
- Seen: the first CI run with the drawn core stopped rw at fast_hot at 45.37 ns ("Timestep too
  small ... trouble with node xb_me.net1"), 1.4 ns after the fifth cycle's edge, as DONE cleared
  the GO flop: the trap of "Tool trap: timestep too small as DONE clears the GO flop" above, back
  with the extraction's timing. The same deck repeated it alone (284 s to the stop).
- Fix: rw's steps held to at most 50 ps (tran ... 0 50p), half the sources' and DONE's 100 ps
  edges, so that no step of the largest size is taken across them. Four variants of the failing
  deck, run side by side: the 50 ps step, reltol 2e-4, trtol 5 each ran through with 0 errors
  and the highest unselected wordline at 13.6 to 13.8 mV, in 842, 882 and 851 s; reltol 1e-4 had
  not finished after 1,196 s (1.4 times the 50 ps step's time) when it was stopped. The step is the change taken, since it answers the cause recorded
  there; the other benches, which ran through in that CI run, keep their steps.

## The controller's reset, its bench around the model (issue 8, parts 3, 4 and 6)
- Seen: the Icarus reset test (ctrl/tb/ctrl_reset_tb.sv, real-number model at its defaults) on the
  controller as it was (RST_N clearing GO only) counted 42 unknown output bits: A, D and WE stayed X
  after a power-up reset (21 bits, at each of the two samples). After a reset in mid-cycle they held
  the cut cycle's address and data, 17 and 2 bits not 0.
- Cause: R6's fix (no reset on A, D and WE) left them without any reset at all.
- Fix: a synchronous clear. At a rising CLK edge while RST_N is low, A, D and WE load 0 (one
  sg13g2_and2_1 on each of the 21 flops' D; their asynchronous RESET_B stays tied high). GO keeps its
  one asynchronous clear gate (RST_N & ~DONE, R15), so GO falls at RST_N's fall and the cut cycle's
  wordline closes no later than its DONE would have closed it, which is before the next edge; the
  address moves only at that edge. The rule: RST_N low over at least one rising CLK edge with CLK
  running. Checked in Icarus (0 unknown bits on the RTL and on make ctrl's netlist; GO falls about
  19 ns, one edge, before the address moves, zero-delay logic) and in the write bench's fifth cycle
  at typ (critical deck from the extracted core, schematic periphery and controller): RST_N to GO
  0.37 and 0.39 ns, row 15's wordline falls 8.0 ns before the first address bit moves at -40 and
  125 C, no other cell of column 15 changes. Cost: 21 AND2 cells (126 transistors) in every deck
  that holds the controller.
- Seen (bench): on the netlist, a model that samples A, D and WE at GO's rise read the old address:
  the kit's cell models have zero delays, so the flops' outputs change in one time step in an order
  of the simulator's choosing. Fix: 10 ps on GO into the model in the netlist's reset test only,
  standing for islant_timing's delay before the macro decodes the address (R4); the checks watch the
  controller's own pins.
- Seen (bench): the self-checking bench's first run against a scratch model reported 71 wrong reads.
  Cause: the reference memory took a write when its inputs were set, half a period before its edge,
  so a read of the same word in the cycle before was checked against the new data. Fix: the
  reference memory takes each write at its launching edge, after the last read's check.

## The controller's SPICE by Yosys's write_spice, and the stock flow (issue 8, parts 5 and 7)
- Seen (write_spice): Yosys's read_slang does not keep the RTL's port order (islant_ctrl came out
  A, CLK, D, RST_N, ... GO), and write_spice writes each subcircuit's ports in Yosys's order, while
  every deck connects the controller by position. Fix: ctrl/write_spice.py (260 lines, in place
  of the 714 of ctrl/v2spice.py) runs write_spice (ctrl/spice.tcl) and puts each .subckt's ports in the
  RTL's order, reordering the nodes of islant_go's instance with it. Yosys itself writes every
  instance's nodes in the kit's .subckt order (blackboxes written from those lines), ties constants
  through the kit's tie cells (hilomap) and names bus bits X0 ... (splitnets -format {}).
- Seen (write_spice): `add -global_input VDD 1` added the supplies to the design's modules but not to
  the kit's blackboxes, so the instances had no VDD VSS. Cause: add skips blackbox modules. Fix: the
  blackbox attribute taken off the kit's cells for the add and put back after it.
- Same circuit: bench read at typ, -40 and 125 C, on the same RTL with the old writer and with
  write_spice (each with its own operating-point guesses) gave the same figures to every digit printed
  (t_clk_go_ns 0.22698 and 0.2358, t_access_ns 1.8215 and 2.1764; critical deck from the extracted
  core, schematic periphery and controller). Instance names changed (X_22_ ... to X0 ...), and so did
  every node inside a controller cell that benches/nodeset names; a .nodeset on a node that no longer
  exists stops ngspice (".nodeset syntax error"), so make nodeset follows every controller change.
- Seen (flow): with the stock settings the routed controller missed the 0.6 ns window of CLK to its
  outputs (R15) at the slow corner by 0.21 ns: a two-level clock tree of sg13g2_buf_4 (0.33 ns; the
  Liberty's fanout limit of 8 needs the second level for 22 flops), the flop (0.31 ns) and an output
  buffer on every port (0.12 to 0.16 ns). Fix: no port buffers (DONT_BUFFER_PORTS; the simulated
  netlist has none, and GO's only load is the pin, R15), the tree built of sg13g2_buf_8 and _16
  (0.26 ns), and the window of A, D and WE closed 125 ps after GO's (islant_timing's margin for them,
  R4) instead of with it. GO then reaches its pin at 0.595 ns at ss 1.08 V 125 C with the 5% derate
  (slack 5.5 ps), A at 0.617 ns (slack 0.108). The transistor benches' netlist has no clock tree: its
  CLK to GO is 0.36 ns at ss 1.08 V 125 C (CI run of ed37e4d), so a laid-out controller would add about
  0.2 ns to read access (3.22 ns there, limit 4.0).

## The real-number model (issue 8, parts 1 and 2)
- Seen: the first model fired SAE only while GO was high; behind the delay-free controller RTL,
  which clears GO on DONE at once, SAE never fired and the Icarus read hung. Cause: DONE comes from
  the ungated trip and leads SAE (by 41 ps at typ, model/decks/replica.sp). Fix: the trip is the
  model's event; it needs the wordline still open (GO high, or fallen less than T_GOF_WLF before),
  and SAE and DONE follow it with their own delays (T_SAE_DONE may be negative).
- Seen: the column block run, column 15 alone, gave a split of 148 mV against the transistors' 174
  at typ. Cause: in the read, BLB14 falls too (bit 14 of the word read is 1) and couples into column
  15 through the drawn core's wires. Fix: the column deck reads with column 14 beside it; the model
  gives 168 mV (3.1% under the transistors; the latch's kickback as SAE rises is not modelled).
- Seen: block decks that held the other bitlines at VDD through 0 V sources stopped KLU at the first
  time point ("timestep too small" at a source's branch); SPARSE ran. Fix: those ties through 1 ohm
  (the drop is microvolts).
- Found: halving K_REP (the planted fault) moves the model's split at typ from 168 to 229 mV, not
  to twice: RWL's rise and each forced cell's charge step take a part of RBL's fall that does not
  scale with K_REP (t_rbl 0.68 to 0.92 ns, V_trip 412 to 460 mV). The fault stays inside row 2's
  70 to 250 mV, so it is aimed at the architecture's own target band for the split, 95 to 190 mV
  (row model_split_target), which it leaves; caught in CI (f7e87cd).

## Tests: the sizer's Kriging test took 389 s (issue 8)
- Seen: pytest took 354 to 425 s beside busy ngspice runs, 389 s of it in the sizer's analytic
  test (tests/test_sizer.py), against 90 s for all of pytest in the CI of e408ba9.
- Cause: scikit-learn's Gaussian process runs numpy's BLAS on every core by default, and its
  threads contended with the ngspice runs.
- Fix: make pytest runs with OMP_NUM_THREADS=1 and OPENBLAS_NUM_THREADS=1 (as make size already
  did): the test took 54 s alone on the busy machine, and all 501 tests 74 s in CI (f7e87cd).

## The delay-chain comparison (issue 8, part 8)
- Found, not a failure of Islant: an inverter chain sized to the replica's split at typ 25 C
  (8 sg13g2_inv_1, fan-out 4 and 5) gives 94 to 277 mV over the corners, both temperatures and the
  crossings, against the replica's 122 to 214 mV (runs/delay_chain.md), and would miss row 2 at fs
  1.08 V -40 C. Its split falls from cold to hot, not from hot to cold as the specification's account
  of an earlier delay-chain design has it: the cell's 3 um access device loses current with
  temperature faster than the kit's logic loses speed (docs/datasheet.md, "Replica timing against a
  delay chain").
- Seen: runs of the comparison failed at random while other work rebuilt build/ctrl (a deck's
  .include found no file for a moment). Not the circuit: the record's runs were made again on the
  committed tree (f7e87cd), 18 of 18 with figures, the same to every digit printed as the earlier
  run's for each case that both completed.

## The schematic critical deck's wires (issue 8)
- Seen: lowv's schematic critical deck (benches/islant_crit.sp, row 4) still carried the first
  wire estimates of cells/README.md (wordline 9.6 fF, RWL 10.8 fF, VSSA 106 fF, bitline and RBL
  14.4 fF), which the extraction of the drawn core showed light on the wordlines (29.1 fF), RWL
  (52.4 fF) and VSSA (149.3 fF) and a little heavy on the bitlines (11.5 to 13.3 fF).
- Fix: the deck takes the extraction's figures (make crit's table of each kept net). Row 4 stays
  the schematic's, as the specification asks, with wires now the drawn core's. lowv over its 40
  mismatch samples at 1.0 V (signoff sim of lowv, 41 runs, 9 minutes on 8 cores): 0 errors, least
  split 99.4 mV at 125 C (97 mV with the first estimates, CI of f7e87cd), every Q at least 1.78 ns
  before its SAE falls. The sizer's column deck keeps the first estimates (signoff/pending,
  sizer_wires).

## The self-timed write: the write replica (issue 13, part 2)
A write used to end on the replica's read trip plus nine long-channel inverters. It now ends on a
write replica beside the read replica: two columns of real cells in the drawn core (layout/core.py,
cells/islant_wreplica.sp), each with one cell on RWL in row 0 and 15 load cells with their gates off,
on a bitline pair of its own. islant_rlogic writes the first cell through an islant_wdrv instance on
WEN, the second through another once the first has flipped, and DONE = TRIP & (second cell flipped
| !WE). A restore device on each cell's tap, on while precharge is on, returns both cells to their
start state (R22). The runs below are `signoff sim ... write --samples 0` on the critical deck
generated from the extracted core, schematic periphery, PSP in the kit's quasi-static form, in
scratch copies of the worktree of branch wrep.

### Attempt 1: QB taps
- Built: the tap on each cell's QB, the node that the driver pulls down through the access device;
  WEN2 = NOR(!WEN, QB1) and X = NAND(QB2, WE); restore by a 0.5 um PMOS on QB.
- Seen: window over flip 1.98 to 2.03 at ff 1.32 V 125 C, 2.34 to 2.41 at typ 125 C, 2.73 to 2.82 at
  typ, 2.77 to 2.86 at ss 1.08 V 125 C, 2.97 to 3.07 at typ -40 C and 3.46 to 3.60 at ss 1.08 V
  -40 C; CLK to DONE's fall 8.93 ns at ss 1.08 V 125 C (5.01 ns at ff 1.32 V 125 C); every write
  read back, and the write replica was restored at every write's edge.
- Cause: the far cell's flip (its Q and QB crossing) ends with Q rising through the weak L 2 um
  pull-up, which is slow when hot, while the detectors watched QB's fall under the access device,
  which is not. At ff 1.32 V 125 C the far cell crossed 1.79 times its own QB-50% time, at ss 1.08 V
  125 C and at typ 1.52 times, so no fixed detection on QB tracks the flip over temperature. The QB
  taps also carried 2.2 fF of core wire against the far cell's 1.4 fF, and the replica's QB fell 1.4
  to 1.5 times more slowly than the far cell's at every corner.
- Fix: taps on Q, the node whose rise ends the flip (attempt 2).

### Attempt 2: Q taps
- Built: the tap on each cell's Q, a low-threshold inverter on it as the detector (NMOS 0.3 um,
  PMOS 0.15 um), restore by a 0.15 um NMOS on Q gated by !PRE_N, the periphery's tap wire 0.3 fF
  (the detector and restore device at the core's edge under their column).
- Seen: no write ended (DONE never rose, two overruns) at ff 1.32 V 125 C and ss 1.08 V at both
  temperatures. At ff 1.32 V 125 C the first cell's Q reached 0.43 V 2.5 ns after the wordline and
  WEN2 rose 3.1 ns after WEN, but the second cell's Q was at 0.16 V 2.3 ns after WEN2.
- Cause: the second cell sat on the open RWL, as in a read, through the whole first stage, and
  pulled its WBL2 from 1.35 V to 0.2 V; in its write that bitline held Q down through the access
  device against the weak pull-up. A column's bitlines stay precharged until its write starts.
- Fix: the second pair's precharge and equalise on WEN2 instead of PRE_N (attempt 3).

### Attempt 3: Q taps, the second pair precharged until WEN2
- Built: attempt 2 with the second pair's precharge and equalise gated by WEN2, and detectors of
  NMOS 0.45 um against PMOS 0.15 um for a lower trip point.
- Seen: window over flip 3.23 to 3.30 at ff 1.32 V 125 C and 5.20 to 5.37 at ss 1.08 V -40 C (16
  read-back errors there, DONE falling 9.93 ns after CLK); at ss 1.08 V 125 C DONE had not fallen by
  the next edge in either write.
- Cause: a Q tap puts its wire and detector on the node that the weak pull-up charges, so each stage
  waits for the slowest part of the flip, and at ss 1.08 V, where the pull-up is weakest, for longer
  than the whole far cell's flip. Both attempts also show what no detector choice mends: at
  ss 1.08 V -40 C the far cell flips in 1.52 ns while the logic after the second cell (its detector,
  the DONE gates) and DONE's path to the wordline's close (the controller's clear, WLEN, the decoder)
  take about 1.9 ns, 1.25 flips, against 0.4 flips at ff 1.32 V 125 C. Within a window of 2 to 3
  flips the two stages must then come to 1.6 to 1.75 flips at both corners.
- Kept: QB taps (attempt 1), with the second pair precharged until WEN2 (a write condition the far
  cell has too); the Q taps were not kept.

### The design kept, and the rows it leaves open
- Built: QB taps as in attempt 1, the second pair precharged until WEN2 as in attempt 3.
- The whole write bench at every corner and both temperatures (`signoff sim -j 2
  signoff/islant.toml write --samples 0`, worktree of branch wrep at 09327db; critical deck generated
  from the extracted core, schematic periphery, quasi-static PSP):

  | corner | flip | window over flip, least to greatest | CLK to DONE's fall |
  |---|---|---|---|
  | typ -40 C | 1.17 ns | 3.07 to 3.18 | 4.82 ns |
  | typ 125 C | 2.20 ns | 2.41 to 2.49 | 6.57 ns |
  | ss 1.08 V -40 C | 1.52 ns | 3.57 to 3.71 | 7.59 ns |
  | ss 1.08 V 125 C | 2.53 ns | 2.86 to 2.95 | 9.17 ns |
  | ff 1.32 V -40 C | 1.02 ns | 2.65 to 2.73 | 3.52 ns |
  | ff 1.32 V 125 C | 2.08 ns | 2.05 to 2.10 | 5.14 ns |
  | sf 1.08 V -40 C | 1.47 ns | 3.11 to 3.22 | 6.12 ns |
  | sf 1.08 V 125 C | 2.59 ns | 2.41 to 2.48 | 7.76 ns |
  | fs 1.08 V -40 C | 1.18 ns | 3.52 to 3.65 | 5.77 ns |
  | fs 1.08 V 125 C | 2.15 ns | 2.71 to 2.80 | 7.40 ns |

  Every write read back (errors 0), both write-replica cells were in their start state at every
  write's edge, the preloaded flip and the cut write's included, and R6's two rows held.
- Met: the window is at least twice the flip at every corner (least 2.05 at ff 1.32 V 125 C, where
  the delay chain gave 1.96). Missed: at most three times at -40 C on every corner but ff (3.71 at
  ss 1.08 V -40 C), and CLK to DONE's fall at ss 1.08 V 125 C, 9.17 ns against 7.0 (the chain's
  9.2 ns).
- Why both miss: the span of the ratio over the corners, 2.05 to 3.71, is wider than the band of 2
  to 3, and most of it is fixed delay, not the replica. In the first write at ss 1.08 V -40 C the far
  cell flips in 1.46 ns, the two stages take 1.45 and 2.06 ns (WEN to QB1 at VDD/2, QB1 to QB2),
  and then the DONE gates take 0.84 ns from QB2 at VDD/2 and DONE's way to the wordline's close
  1.06 ns (the controller's clear of GO 0.51 ns, WLEN and the decoder 0.56 ns): 1.9 ns, 1.3 flips.
  At ff 1.32 V 125 C the same delays are 0.35 and 0.50 ns, 0.4 of a 2.03 ns flip, and the stages
  1.60 and 1.82 ns. The second stage is also the slower at the cold corners, since WEN2 waits for QB1
  to pass the NOR's low trip point. And at ss 1.08 V 125 C, CLK to the wordline (1.12 ns), two flips (5.05 ns) and the
  wordline's close to DONE's fall (0.80 ns) already add to 6.97 ns, so the cycle row and a ratio of
  at least 2 meet only if the ratio there is 2.00 to 2.01. Closing either row needs the fixed part
  shorter: DONE's clear of GO and the wordline's close belong to the controller, islant_timing and
  the decoder.
- Read at typ against the same bench on 9319e13 (both `signoff sim read --corner typ --at temp=25
  --samples 0`, same machine, critical deck from each commit's extracted core): access 1.929 against
  1.951 ns (-1.1%), split 167.3 against 173.6 mV (-3.6%). TRIP no longer drives the chain's first
  inverter, so SAE comes 22 ps sooner (WL to SAE 0.856 against 0.878 ns); RWL carries 65.2 fF of wire
  against 52.4 fF (its line down to the write replica's row 0 and four more access gates).
- Standby at fast_hot (`signoff sim standby --corner fast_hot`): 3.42 uA against 3.48 uA in the CI of
  d02a587; the replica's logic 0.23 against 0.30 uA without the chain's five off long NMOS, the core
  0.26 against 0.25 uA with the 32 new cells. Row 6's 4 uA holds.
- Cost: the critical deck holds 626 devices against 434 (the write replica's 192, kept as
  extracted); a read run took 61 s against 60 s, a write run about 15% longer with its sixth cycle
  (189 against 164 s at ff 1.32 V 125 C, both on a loaded machine).

## Storage nodes and the PSP form (issue 13, part 1)
- Seen: in the write bench at ff 1.32 V 125 C (signoff sim of write at fast_hot 125 C, worktree of
  branch nodes at 9319e13, critical deck from the extracted core, quasi-static PSP) the far cell's
  high node rose to 1.635 V as its bitline was pulled down, and in the write that reset cuts its
  rising node fell to -0.345 V as the wordline closed. The kit rates sg13_lv to 1.6 V on every
  terminal pair. The flip was 2.084 ns in a 4.075 ns window (1.96x).
- Cause: the 3 um access device's channel charge. Its transit time, about L^2 / (mobility x
  overdrive), is about 0.3 ns, while the bitline falls in 0.16 ns (90-10) and the wordline in
  0.13 to 0.15 ns. The kit's sg13_lv_nmos is PSP's quasi-static form, which hands part of that
  charge to the drain at once. The non-quasi-static form (the kit's plain card as pspnqs103va with
  swnqs = 5, the RF card's own setting) solves the charge along the channel, so it is the right form
  for this device and these edges. Its channel charge still has to go somewhere, so a fast wordline
  fall still pushes the low node below ground.
- One-cell deck (benches/onecell.sp, make onecell; the macro's schematic decoder, timing, footer,
  sense amplifier and write drivers, islant_bitcell's devices, the drawn core's capacitors on every
  net it keeps; signoff sim of bench onecell at fast_hot 125 C, same tree, 10 ps steps). Its
  quasi-static figures stand for the write bench's: 1.653 V, -0.344 V and a flip of 2.080 ns.

  | ff 1.32 V 125 C, 9319e13's decoder | qs | nqs0 | nqs | nqs_pu |
  |---|---|---|---|---|
  | highest node, V | 1.653 | 1.653 | 1.475 | 1.475 |
  | lowest node in full writes and reads, V | -0.126 | -0.126 | -0.103 | -0.102 |
  | lowest node in cut writes (cut at 0.25, 0.5, 0.75, 1.0 of the flip), V | -0.344 | -0.344 | -0.266 | -0.270 |
  | flip, ns | 2.080 | 2.080 | 2.139 | 2.146 |
  | read: bitline bump on the 0 side, mV | 119 | 119 | 61 | 61 |

  nqs0 (the same card at swnqs = 0) equals qs to every digit printed, so the differences are the
  non-quasi-static channel alone and the generated wrapper is the kit's device. nqs_pu (the 2 um
  pull-ups in the same form) moves nothing by more than 4 mV or 7 ps: the access devices decide.
- The high node is a quasi-static artefact: 1.475 V in the right form. The low node is real:
  -0.103 V after a full write and -0.266 V in a write cut at 0.75 of its flip.
- Flip time: 2.8% longer in the right form (2.139 against 2.080 ns). The write window over the flip
  at ff 1.32 V 125 C is then about 1.90 (4.075 / 2.143 ns) against the 1.96 the benches print, and
  write_readback keeps its margin (the flip ends at about half the window). A write replica whose
  cells are islant_bitcell copies slows with the far cell in either form, so its ratio holds to first
  order; a window set by anything else should aim 3% above the 2x floor when measured quasi-static.
- Fix: the data wordlines' driver NMOS from 3.2 um (ng=2) to 0.8 um, a 0.55 ns fall at ff 1.32 V
  125 C (cells/islant_decoder.sp). Attempts, all on bench onecell, non-quasi-static:
  1. 1.6 um and 1.2 um (one GO width for every cut, fast_hot 125 C): full writes -0.065 and
     -0.050 V, cut at 0.75 -0.202 and -0.149 V. Not enough.
  2. 0.8 um on the data wordlines and on RWL, so RWL_FAR still falls after them (R5): at every corner
     and both temperatures the highest node 1.488 V and full writes at least -0.054 V, but cut writes
     -0.116 V at ss 1.08 V 125 C and -0.104 V at fs 1.08 V 125 C; and the write bench at ss 1.08 V
     125 C read back 16 wrong bits, since DONE fell 10.09 ns after CLK (9.47 ns with the first
     driver) and the next read never started. 0.5 um on both gave -0.032 V at ss 125 C and 18 wrong
     bits there.
  3. Chosen: 0.8 um on the data wordlines, RWL's driver as it was. The write cycle ends as before
     (DONE 9.47 ns after CLK at ss 1.08 V 125 C); the data wordline is still at about 0.5 V as WEN
     and PRE_N end, every cell long since flipped (the window is 2.84x the flip there).
- Result (signoff sim of bench onecell at every corner and both temperatures, non-quasi-static
  access devices, worktree of branch nodes with the chosen decoder; cuts at 0.5 and 0.75 of the flip):

  | corner, temperature | highest node, V | lowest, full writes and reads, V | lowest, cut writes, V | flip, ns |
  |---|---|---|---|---|
  | typ -40 C | 1.346 | -0.068 | -0.061 | 1.210 |
  | typ 125 C | 1.346 | -0.071 | -0.082 | 2.258 |
  | ss 1.08 V -40 C | 1.198 | -0.048 | -0.049 | 1.550 |
  | ss 1.08 V 125 C | 1.203 | -0.057 | -0.089 | 2.586 |
  | ff 1.32 V -40 C | 1.502 | -0.089 | -0.066 | 1.057 |
  | ff 1.32 V 125 C | 1.492 | -0.083 | -0.067 | 2.146 |
  | sf 1.08 V -40 C | 1.211 | -0.061 | -0.047 | 1.502 |
  | sf 1.08 V 125 C | 1.216 | -0.060 | -0.064 | 2.650 |
  | fs 1.08 V -40 C | 1.203 | -0.054 | -0.053 | 1.214 |
  | fs 1.08 V 125 C | 1.204 | -0.059 | -0.082 | 2.213 |

  A finer sweep of the cut (0.6, 0.7, 0.8, 0.9 of the flip) found -0.101 V at 0.8 at ss 1.08 V
  125 C and -0.066 V at ff 1.32 V 125 C, so the rows cut at 0.5, 0.65 and 0.8. Rows storage_node_high
  and storage_node_low are met; storage_node_low_cut misses by 1 mV at ss 1.08 V 125 C and stands in
  signoff/pending. With both drivers at 0.5 um the same case gave -0.032 V, once a write ends
  early enough to afford RWL's slower fall (the write replica).
- The quasi-static read and write benches print the same figures for row 15 and column 15
  (storage_nodes in benches/measure.py). With the chosen decoder, write at ss 1.08 V 125 C gives
  1.281 V and -0.117 V (-0.302 V with the first driver) and read at ss 1.08 V 125 C 1.189 V and
  -0.019 V; their high figure at ff 1.32 V 125 C stays near 1.63 V, the quasi-static artefact above,
  so they gate nothing.
- What the chosen decoder moves (signoff sim of each bench, worktree of branch nodes, critical deck
  from the extracted core, quasi-static): the data wordline falls over 0.53 ns (90-10) at ff 1.32 V
  125 C and 0.27 ns later after GO; read access 1.950 ns at typ and 1.585 ns at ff 1.32 V 125 C,
  3.221 ns at ss 1.08 V 125 C (unchanged), split 176.7, 140.7 and 150.0 mV; write reads back with 0
  errors at typ, ff 1.32 V 125 C and ss 1.08 V 125 C, and its window over the flip grows from 1.955 to
  2.034 at ff 1.32 V 125 C and from 2.73 to 2.84 at ss 1.08 V 125 C, since the wordline now stays above
  VDD/2 until WEN ends; standby 3.466 uA at fast_hot (3.48 before, the decoder 0.896 uA). Runs not
  made: the read and write benches at the other corners, and their mismatch samples.
- runs/onecell.md (make onecell) is the same comparison on the chosen decoder at ff 1.32 V 125 C:
  highest node 1.666 V quasi-static against 1.492 V non-quasi-static, lowest -0.086 and -0.083 V,
  flip 2.088 and 2.146 ns. Its read figure "low node's peak above its level at GO's rise" grew from
  85 to 135 mV (non-quasi-static) only because the node now starts the read lower (-0.036 V, left by
  the write before); the peak itself, as the wordline rises, is 0.099 V with either driver.
- Cost in CI: bench onecell at five corners and two temperatures, non-quasi-static only, took 9.5
  CPU-minutes with two cuts (user time of signoff sim, two runs at once on the shared machine), about
  57 s a point; the third cut adds about 10 s a point, so about 11 CPU-minutes.

## CI's cost: rw and lowv (issue 13)
CI of 9319e13 took 208 CPU-minutes (user and sys of the whole .ci/run), and rw and lowv were more
than half of it (runs/runtime.md). We cut rw's cost by about half without touching a locked row's
corners, samples or temperatures. lowv's step cuts brought back the timestep trap and were not
kept. Each figure below is one run with `signoff sim -j 1` or the same run.sp
under plain ngspice, CPU seconds by /usr/bin/time, on the shared 8-core machine with 3 to 7 runs
beside it. Before and after were measured under the same load, since CPU time alone still moves with
the load by several percent. rw runs on the drawn core's extraction, lowv on the schematic critical
deck, both in the kit's quasi-static PSP form.

- rw, preloads in place of cycles: the March's first element (up, write D) became a preload of D,
  so the bench runs 12 cycles in place of 16 (125 ns in place of 165 ns). At typ, 758.6 CPU s became
  599.3 s (signoff sim, worktree of branch ci against a clone of 9319e13), 0 errors and 0 overruns
  both, the highest unselected wordline 8.34 mV before and 8.22 mV after. What it gives up: no write
  follows a write at another address, and the address no longer moves from 15 to 0 in one step.
  WLEN's rise does not depend on WE, so the decoder's race (R4) is measured at every address move,
  read or write, and 5 to 10 and back still moves all four bits at once. Every bit is still written
  both ways among the four words, and the up element still reads each word before writing it.
- rw, steps: the step cap of 50 ps costs little. Without it the 16-cycle run at typ took 733 CPU s
  against 757 s, since it rejected more steps (1,447 of 5,874 against 1,335 of 6,736). With steps
  of up to 500 ps it stopped with 'timestep too small' at 135.8 ns, at xb_clk.net1, as DONE cleared
  the GO flop: the trap recorded above. So the cap stays, and trtol goes from 7 to 30. On the
  12-cycle deck at typ that took 402 CPU s against 599 s (300 steps rejected of 3,323), and 381.6 s
  by signoff sim on a quieter machine; trtol 14 took 497 s. DONE fell 0.7% later in writes (5.68
  against 5.64 ns after CLK) and 1.5% later in reads (3.02 against 2.97 ns), and the highest
  unselected wordline was 8.03 mV against 8.22 mV, with 0 errors and 0 overruns.
- rw over its five corners with both changes (signoff sim, worktree of branch ci): 0 errors and
  0 overruns at each; the highest unselected wordline 8.03 mV at typ, 12.97 at fast_hot (13.6 in
  the CI of d02a587), 6.18 at slow_cold, 7.61 at sf_cold and 7.27 at fs_hot; 370 to 403 CPU s a
  run. DONE falls at most 7.48 ns after CLK (writes at slow_cold), 2.5 ns before the next edge.
- lowv, steps: trtol 30 with steps of up to 500 ps took 58.7 CPU s a run against 91.8 s (typ
  1.0 V -40 C, nominal devices, plain ngspice on the signoff run.sp). We compared the figures with a
  tight solve (reltol 1e-4, trtol 3, 50 ps steps, 149 s) of the same deck:

| lowv at typ 1.0 V -40 C | tight solve | trtol 7, 100 ps (kept) | trtol 14, 100 ps | trtol 30, 500 ps |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| split_min_mv | 149.26 | 148.66 (-0.4%) | 148.50 (-0.5%) | 151.08 (+1.2%) |
| t_sae_q_max_ns | 0.5772 | 0.5817 (+0.8%) | 0.5895 (+2.1%) | 0.5948 (+3.0%) |
| q_before_sae_fall_ns | 1.9044 | 1.9268 (+1.2%) | 1.9500 (+2.4%) | 1.9876 (+4.4%) |
| CPU s | 149.0 | 91.8 | 82.6 | 58.7 |

  The shifts are small beside what the rows hold the figures to (0 errors; q_before_sae_fall_ns at
  least 0, its least 1.78 ns in the CI of d02a587), but neither looser solve runs through.
- Seen: with trtol 30 and steps of up to 500 ps, signoff sim of lowv at typ (41 runs) stopped 7
  of the 40 mismatch runs with 'timestep too small' (timestep about 1e-22 s), at 6.2 to 6.5 ns or
  16.2 to 16.7 ns, as DONE cleared the GO flop in the first or second read. The node named was
  always one of the bench's own source buffers (xb_clk0.net1, xb_clk.net1, xb_we_i.net1, we_i),
  static at that moment. On those 7 decks, trtol 30 with 100 ps steps stopped one and trtol 14 with
  100 ps steps none, but trtol 14 over all 41 runs stopped sample 11 at -40 C (6.46 ns,
  xb_we_i.net1; run stopped after 17 runs). On that deck itl4 = 100 stopped at the same point, and
  the default vntol (1e-6 in place of 1e-5) ran through, which only shows again that any small
  change moves the trap.
- Cause: the trap above, not the circuit; its root cause is still not found.
- Fix: none for lowv, which keeps trtol 7 and steps of at most 100 ps, the solve that has run all
  41 runs through in every CI since issue 6. rw keeps trtol 30: its five runs are the CI's own
  decks and ran through, and each deck repeats its result. A change of rw's circuit can bring the
  trap back there, as it did in issue 7.
- Tool note: an `option` command inside .control does not outlast `reset` (on a one-resistor deck,
  ngspice-45 went back to the default trtol after it), so a deck that resets between transients,
  as lowv does, must set an option on a .options line of the netlist, which signoff keeps in
  run.sp.

## CI's cost, the second round: onecell and hold (issue 13)
The first round left CI at about 181 CPU-minutes, and issue 13's additions (bench onecell, a sixth
write cycle, a larger critical core, the write replica's samples) bring it to 200 or over. This round
cut bench onecell and bench hold. Each pair of figures below is one run before and one after, side
by side on the shared 8-core machine (two at once, each `signoff sim -j 1` or the same run.sp in
plain ngspice), CPU seconds by /usr/bin/time. "Before" is a clone of a74751f, "after" the worktree of
branch cost2.

- onecell, cut writes: a sweep of the cut at 0.5, 0.6, 0.7, 0.75, 0.8, 0.85 and 0.9 of the flip at
  every corner and both temperatures (ONECELL_CUTS, signoff sim of onecell, worktree of branch cost2,
  non-quasi-static access devices, extracted wires on a schematic cell) found the least at 0.8 at
  125 C and at 0.85 at -40 C, except at ff 1.32 V, where the curve is flat:

  | lowest node in the cut write, mV | 0.5 | 0.6 | 0.7 | 0.75 | 0.8 | 0.85 | 0.9 |
  |---|---|---|---|---|---|---|---|
  | typ -40 C | -36.3 | -45.9 | -52.2 | -57.2 | -64.5 | **-70.4** | -56.2 |
  | typ 125 C | -55.3 | -58.7 | -71.6 | -80.5 | **-85.6** | -78.5 | -53.7 |
  | ss 1.08 V -40 C | -23.0 | -27.7 | -37.1 | -45.7 | -62.6 | **-80.7** | -77.3 |
  | ss 1.08 V 125 C | -44.2 | -52.6 | -72.1 | -88.4 | **-100.8** | -95.3 | -67.8 |
  | ff 1.32 V -40 C | **-57.2** | -55.4 | -54.6 | -56.0 | -55.2 | -44.4 | -15.8 |
  | ff 1.32 V 125 C | -58.7 | -58.7 | -64.1 | **-65.3** | -62.4 | -50.6 | -25.8 |
  | sf 1.08 V -40 C | -29.4 | -38.3 | -41.6 | -43.6 | -46.6 | **-48.0** | -37.5 |
  | sf 1.08 V 125 C | -49.2 | -50.3 | -57.2 | -62.1 | **-64.1** | -54.9 | -27.6 |
  | fs 1.08 V -40 C | -24.6 | -31.0 | -42.7 | -51.7 | -66.9 | **-82.5** | -74.1 |
  | fs 1.08 V 125 C | -45.5 | -51.9 | -68.5 | -80.8 | **-89.9** | -88.9 | -73.4 |

  No cut flipped the cell. The minimum is sharp at -40 C, so the old cuts (0.5, 0.65, 0.8) missed
  it there by up to 18 mV (-62.6 against -80.7 mV at ss 1.08 V -40 C). The bench now cuts at 0.8 and
  0.85: two runs in place of three, and a figure within 3 mV of the sweep's least at every point
  (2.0 mV short at ff 1.32 V -40 C, 2.9 mV at ff 1.32 V 125 C, where the row has 35 mV to spare).
  The binding point, ss 1.08 V 125 C at 0.8, is unchanged (-100.8 mV), so storage_node_low_cut
  stays pending as it was.
- onecell, run lengths: the four-cycle run now ends 1.5 ns after its last GO falls (33.0 ns became
  28.7 ns) and a cut run 2 ns after GO falls (3 ns before; the low node's dip comes 0.35 ns after the
  wordline closes at ss 1.08 V 125 C). At ff 1.32 V 125 C with one cut at 0.8 every printed figure
  of the rows was the same to six digits.
- onecell, shorter cycles were tried and not kept. With 7 ns writes and 4.5 ns reads the run took
  half the CPU time, but the high node started the second write before its 2 um pull-up had
  restored it, and peaked 6 mV lower at ss 1.08 V 125 C (1.194 against 1.200 V). The bench keeps
  8 ns cycles, so its highest node is what a restored cell gives.
- onecell at all ten points, final bench (signoff sim -j 2, worktree of branch cost2): 581 CPU s,
  58 s a point. Rows: highest node 1.497 V at ff 1.32 V -40 C (limit 1.6), lowest in full writes
  -0.076 V at ff 1.32 V -40 C (limit -0.1), lowest in cut writes -0.1008 V at ss 1.08 V 125 C
  (missed by 0.8 mV, pending as before); the cut figure at -40 C now reads -0.0807 V at ss 1.08 V and
  -0.0825 V at fs 1.08 V (-0.063 and -0.067 V with the old cuts).
- hold: steps of up to 1 ns in place of 100 ps (`tran 100p 30n 0 1n`). The hold is static and
  PRE_N's edge is a breakpoint, so the truncation error sets the steps at the wake. At typ, 13.7
  against 21.6 CPU s (76 accepted steps against 333), at fs_hot 26.9 against 34.4 CPU s. The
  figures: i_core_na 4.345 against 4.339 nA at typ and 99.86 against 99.69 nA at fs_hot (0.2%, the
  average over fewer points), vssa_wake_mv 0.084 against 0.084 mV at fs_hot, vssa_level_mv,
  vssa_drift_mv and hold_diff_min_mv equal to the digits printed. All 25 of hold's CI runs: 0 cells
  lost, hold_diff_min_mv at least 787 mV (sf_cold) and 854 mV over the 20 samples at fs_hot,
  458 CPU s in all.
- hold, operating-point guesses (a .nodeset of VSSA and every low node at 0.2 V): the operating
  point took 48 Newton iterations in place of 171, but the run's CPU time did not move beyond the
  machine's noise, and VSSA's level moved by 0.015 mV. Not kept. Parsing and expanding the
  extracted core take 8.7 s of hold's 14 s a run now, which no deck setting reaches.
- Tried and not kept elsewhere, each one run side by side at typ:
  - core with steps of up to 100 ps (50 ps now): 1,838 Newton iterations against 2,015, 92.5
    against 94.8 CPU s. The step is set by the truncation error, not by the cap; a core run is
    14.5 s of parsing, 12 s of operating point and 74 s of transient.
  - sense: a run at slow_cold is 6 to 9 transients of 0.6 s each after 1 to 2 s of set-up; its
    trials end at 3 ns, where the slowest latch (SAE at 1.29 ns, Q settled at 2.0 ns at a 70 mV
    split) leaves no room worth the risk of a metastable trial.
  - lowv with ME low before its last sampling edge and its inputs starting at their first-cycle
    values (a scratch copy of its run.sp at typ 0.9 V -40 C): 79.8 against 82.8 CPU s (3.6%), 12
    fewer steps before the first edge and 3 fewer after the last. Both need the shared stimulus
    code (a Bench field and sources()), so they are not made here.
- Together, onecell's cut (about 11 to 8.7 CPU-minutes, by the ratio side by side at typ -40 C,
  59.3 against 75.5 CPU s) and hold's (9.5 to 7.4, by the ratio at fs_hot) take about 4.4
  CPU-minutes off CI, well short of the 15 that issue 13's additions need. What is left in the
  benches that this round could change is set-up (parsing the kit's libraries and the extracted
  core, 2.6 to 14.5 s a run) and operating points, which no deck setting shortened here. The large
  share is still lowv's 50 CPU-minutes, held by the timestep trap.

## Closing the write's timing (issue 13, part 3)
The write's end is now ordered as R5 asks, and the storage nodes stay inside the kit's ratings in the
non-quasi-static form at every corner. The write window holds at least twice the flip everywhere,
but still reaches 3.8 flips when cold, and the write cycle at ss 1.08 V 125 C grew to 9.64 ns. The
search ran on a short deck, bench wrep (benches/wrep.sp: the GO flop with DONE connected, the timing
block, the decoder, the critical core generated from the extracted core, islant_rlogic with the
write replica, column 15's sense amplifier and write driver, and the other columns' write drivers
and precharge as WEN's and PRE_N's loads; two writes of the far cell, about 30 s a run). Its figures
come within 0.03 to 0.09 of the write bench's ratio and within 0.03 ns of its cycle. All runs below
are signoff sim in the worktree of branch wtime, extracted core and schematic periphery, in the
kit's quasi-static PSP form unless bench onecell is named.

### What the first cut left
- Seen (bench wrep on ca1fd0d): RWL_FAR fell 0.17 to 0.36 ns ahead of the far data wordline at every
  corner, so PRE_N fell with that wordline still at 0.49 to 0.83 V (ff 1.32 V 125 C the highest),
  against R5's order. The data wordline's driver had been cut to 0.8 um for the storage nodes while
  RWL's stayed at 3.2 um, and RWL carries only about twice a data wordline's load.
- The window's parts, in flips of the far cell (wrep): each write-replica stage to its tap's 50%
  point takes 0.72 flips at ff 1.32 V 125 C and 0.91 at ss 1.08 V -40 C; the NOR and NAND on the
  taps take 0.34 and 0.43 ns at ff 1.32 V 125 C but 0.75 and 0.98 ns at ss 1.08 V -40 C; DONE to
  GO's fall (the controller) and GO to the wordline's 50% fall take 0.79 ns and 1.32 ns there. The
  logic costs 0.75 flips hot and 2.0 flips cold, so the ratio ran from 2.13 to 3.90.

### Attempt 1: data wordlines and RWL at 0.5 um, NMOS-heavy detectors
- Built: both drivers at 0.5 um; WEN2 = WEN & !WQB1 through an inverter (NMOS 0.3, PMOS 0.15) and a
  NAND2 and driver; DONE's NAND on WQB2 as before, its DONE_N stage at 1.0 um NMOS.
- Seen: RWL_FAR fell 0.21 to 0.49 ns after the data wordline (wl at PRE_N's fall 0.3 to 209 mV), but
  the write at ss 1.08 V 125 C overran its 10 ns cycle in wrep, and with RWL at 1.0 um RWL_FAR led
  again by 0.09 to 0.27 ns. The detector tripped at 0.25 of VDD at ss 1.08 V -40 C against 0.41 at
  ff 1.32 V 125 C: WEN2 came 1.49 flips after the wordline cold and 0.97 hot, so the ratio still ran
  2.24 to 4.09.
- Cause: near threshold at 1.08 V and -40 C the PMOS that lifts the detector's output barely
  conducts, so any detector that waits for a PMOS trips late on the tap's slow tail.

### Attempt 2: PMOS-heavy detectors
- Built: the detector at PMOS 0.6, NMOS 0.15, the same 1.3 fF of gate on WQB1; DONE's NAND with its
  WQB2 NMOS at 0.15 and PMOS at 0.6 (0.45 and 0.3 tried as well).
- Seen: the trips rose to 0.33 of VDD cold and 0.48 hot, the same spread as before; the ratio ran
  2.04 to 3.89 with the DONE PMOS at 0.6 and 1.98 to 3.76 with the data wordlines at 0.65 um. The
  spread of the ratio over the corners stayed at 1.7 flips.
- Cause: measured on the first write-replica tap (wrep, every corner), the time to reach 0.35 of VDD
  is 1.08 to 1.21 flips everywhere, while the time to 0.5 of VDD is 0.70 flips hot and 0.87 cold.
  The replica tracks the flip only at low tap levels, and logic that detects a low level is slow
  cold. The logic after the replica is a further 0.38 flips hot against 0.9 cold.

### Attempt 3: drivers for R5 and the storage nodes, detectors kept
- Built (kept): data wordline drivers 0.65 um, RWL's 0.8 um; the PMOS-heavy detector on WQB1; DONE's
  NAND with WQB2's NMOS 0.15 and PMOS 0.3 (0.8 fF on WQB2, 1.1 fF before), DONE_N's NMOS 1.0 um.
  A wider restore device on WQB2 (0.8 um) and DONE_N's PMOS at 0.9 um were tried for DONE's fall: the
  extra junction slowed the second stage and the cycle grew 0.12 ns at ss 1.08 V 125 C, so both stay
  at 0.5 and 0.45 um.
- Bench onecell at first stopped at ss 1.08 V -40 C and fs 1.08 V -40 C: its cut at 0.5 of the flip
  asked for a GO pulse narrower than WLEN's delay, so no wordline opened. With a slower fall a
  wordline cannot close sooner than its fall delay after it opened. Fix (benches/onecell.py,
  cut_width): GO stays up at least until the wordline is half open, the earliest cut the macro can
  make; the cut's fraction printed is then the one made (about 0.67 of the flip there).

### The design kept
- R5 (wrep, every corner and both temperatures): RWL_FAR's 50% fall comes 0.05 to 0.22 ns after the
  far data wordline's; the data wordline is at 0.3 to 313 mV as PRE_N falls and at 12 to 262 mV as
  WEN falls, the highest at ff 1.32 V 125 C. Row write_end_order holds the order.
- Write bench, every corner and both temperatures (`signoff sim -j 4 signoff/islant.toml write
  --samples 0`): 0 errors, no overrun, the write replica restored at every write's edge, R6's rows
  held.

  | corner | flip, ns | window over flip | CLK to DONE's fall, ns |
  |---|---|---|---|
  | typ -40 C | 1.18 | 3.16 to 3.25 | 5.26 |
  | typ 125 C | 2.21 | 2.43 to 2.49 | 6.80 |
  | ss 1.08 V -40 C | 1.53 | 3.69 to 3.83 | 8.29 |
  | ss 1.08 V 125 C | 2.54 | 2.89 to 2.97 | 9.64 |
  | ff 1.32 V -40 C | 1.03 | 2.71 to 2.78 | 3.73 |
  | ff 1.32 V 125 C | 2.09 | 2.04 to 2.09 | 5.28 |
  | sf 1.08 V -40 C | 1.48 | 3.24 to 3.34 | 6.77 |
  | sf 1.08 V 125 C | 2.60 | 2.45 to 2.51 | 8.09 |
  | fs 1.08 V -40 C | 1.19 | 3.60 to 3.73 | 6.41 |
  | fs 1.08 V 125 C | 2.16 | 2.73 to 2.81 | 7.74 |

- Storage nodes (bench onecell with the cut's floor, non-quasi-static access devices, every corner
  and both temperatures): highest 1.490 V (ff 1.32 V -40 C), lowest in full writes and reads
  -0.055 V (ff 1.32 V -40 C), lowest in cut writes -0.076 V (ss 1.08 V 125 C; -0.101 V before), so
  storage_node_high, storage_node_low and storage_node_low_cut are met. The data wordlines at 0.5 um
  gave -0.035 V there, at the cost of 0.1 flip more on the cold windows.
- R25 (wrep, 20 mismatch samples at typ): window over flip 2.76 to 3.10, at least 1.5 in each (row
  write_window_ratio_mismatch). Read at typ 25 C: access 1.927 ns, split 170.8 mV; at ss 1.08 V
  125 C: 3.182 ns, 145.0 mV. Standby at fast_hot 3.434 uA. rw at fast_hot (whole macro, extracted
  core): 0 errors, no overrun, the highest unselected wordline 40.4 mV (13.6 mV in the CI of
  d02a587, with 3.2 um drivers): the weaker pull-down holds a neighbour's coupled bump longer.
- The write bench's figures above ran before the detector's and DONE NAND's junction areas were
  corrected (their outputs W1D and XW, about 0.1 fF); wrep moved by under 0.001 in ratio and 2 ps in
  cycle with them.
- Rows left unmet, with their best figures: write_window_ratio_max 3.83 at ss 1.08 V -40 C (at most
  3), and write_cycle_done_fall 9.64 ns at ss 1.08 V 125 C (at most 7.0). The cycle there is CLK to
  the wordline 1.08 ns, the window 7.32 ns and the wordline's close to DONE's fall 1.24 ns (in wrep: RWL_FAR
  0.19 ns after the wordline, PRE_N 0.45 ns after RWL_FAR, RBL's recovery and DONE 0.51 ns). Even a
  window of exactly two flips leaves 1.08 + 5.08 + 1.24 = 7.4 ns, so the cycle row cannot be met
  while R5 and the two-flip floor hold. The ratio's band needs a replica that tracks the flip at a
  tap level the logic can detect quickly when cold: a tap on Q as well as QB (its crossing is the
  flip's own definition) is the next step, and it moves taps in the drawn core.

## Issue 13: what the merge of its parts found
- Seen: with the write replica, R5's mend and the storage nodes' wordline drivers merged, pytest's
  test_bench_trip_load_is_the_done_logic failed: the sense bench copies TRIP's other gate (the DONE
  NAND's input) from islant_rlogic, whose NMOS had grown from 0.6 to 1.0 um for DONE's rise.
  Cause: the sense bench keeps its own copy of that gate. Fix: the copy follows (benches/sense.sp);
  the sense bench at typ gave 0.125 mV of systematic offset, as before.
- Seen: R5's row ran on bench wrep, whose ten corner runs (about 5 CPU-minutes) served that row
  alone, while the write bench runs the same corners. Fix: the write bench saves PRE_N and RWL_FAR
  and prints the same figures (benches/measure.py, write_ends); row write_end_order reads them, and
  bench wrep runs only its 20 samples.
- Seen: the schematic critical deck of lowv kept RWL's wire at 52.4 fF after the write replica's
  line took the drawn RWL to 65.2 fF (make crit's table). Tried: the deck at 65.2 fF with its
  operating-point guesses rewritten; `signoff sim -j 6 signoff/islant.toml lowv` ran 40 of its 41
  runs with 0 errors (least split 97.2 mV at 125 C, q_before_sae_fall at least 2.36 ns), but stopped
  sample 10 at typ -40 C 1.0 V with 'timestep too small' at 6.34 ns, at node xb_we_i.net1: the trap
  of "Tool trap: timestep too small as DONE clears the GO flop", which any change of a deck can move.
  Not kept: the deck stays at 52.4 fF, as the CI run of 9d76d85 ran all 41 runs through, and the item
  is listed (signoff/pending, lowv_rwl_wire).
- Seen: the CI run of 9d76d85 took 265 CPU-minutes against 200 (runs/runtime.md), though the two
  rounds of cuts were estimated to leave about 181 before the issue's additions. Cause: those
  estimates scaled the old table's wall seconds by 208/275; in this run the runs' wall seconds
  summed to about their CPU time, so the scaling understated every bench by about a third. Fix: none
  yet; the table now gives each bench's measured share, and the item stays open
  (signoff/pending, ci_core_minutes).

## A read right after a write (issue 20)
Bench wrrd (benches/wrrd.sp) is bench wrep's short deck run as rows 5 and 7 run the macro: row 15
written with every bit flipped, then read at the next edge of the 10 ns cycle, WE falling 0.3 ns
after that edge. It prints CLK to DONE's fall in the write, how long before the read's edge DONE
falls, the read's CLK to GO and RBL's level as the read's precharge turns off, and counts the read
lost or wrong: GO or the wordline never rose, SAE did not fire after the wordline, or Q is not a
clean 1. Row read_after_write asks for no such read in 10 fixed-seed mismatch samples at
ss 1.08 V 125 C. All runs below are `signoff sim signoff/islant.toml wrrd --corner slow_cold --at
temp=125`, extracted core, schematic periphery (runs/read_after_write.md).

### What the bench found
- Seen (bc51e03 with the bench added, 10 samples): DONE fell 9.38 to 9.74 ns after CLK (sigma
  0.12 ns; 9.61 ns with nominal devices, 0.39 ns before the edge). Sample 10, where DONE fell
  0.264 ns before the edge, lost its read: GO never rose. In samples 3 and 8 (0.301 and 0.311 ns)
  GO rose 0.43 and 0.53 ns after CLK, against 0.32 to 0.34 ns in the others.
- Cause: the GO flop's clear, the NOR2B of DONE and RST_N, held RESET_B low until DONE fell, and
  DONE falls only once precharge has brought RBL back past the trip: in a write at ss 1.08 V 125 C
  1.11 ns after the far wordline closes (RWL_FAR 0.20 ns after it, PRE_N 0.40 ns later, then RBL's
  rise from -0.24 V, where RWL's fall leaves it, and DONE's gates, 0.51 ns). The NOR2B (0.10 ns)
  and the flop's recovery (0.1 to 0.2 ns in the kit's slow Liberty) then need about 0.3 ns before
  the edge, and the write replica's mismatch moves DONE's fall by 0.2 ns either way.

### Attempt 1: DONE's fall sooner
- Built (scratch copies, nominal devices): RBL's precharge at 1.0 um (0.5); DONE_N's PMOS at
  0.9 um (0.45); PRE_N's NOR with 4.5 um PMOS (3.0); all three.
- Seen: DONE fell 9.587, 9.683, 9.549 and 9.607 ns after CLK, against 9.610 ns. The wider
  precharge brought RBL's 50% point 0.20 ns sooner, but DONE then waited on TRIP's and XW's slow
  falls; the wider DONE_N PMOS made DONE's rise 0.1 ns later, lengthening the window.
- Cause: the tail is several slow edges at 1.08 V and none is worth more than 0.06 ns, against
  about 0.4 ns wanted; the window before it cannot shrink, as it is 2.04 flips at ff 1.32 V 125 C
  against the floor of 2 (row write_window_ratio).
- Not kept.

### Attempt 2: the clear lets go once GO has fallen
- Built: clr_n = RST_N & ~(DONE & GO) (Yosys: sg13g2_a21oi_1 and sg13g2_inv_1).
- Seen: every read held in the 10 samples (DONE 9.57 to 9.98 ns after CLK), with CLK to GO 0.33 to
  0.35 ns in each; with nominal devices DONE fell at 9.71 ns, 0.10 ns later, as the AOI's NMOS
  stack clears GO more slowly than the NOR2B did. But the routed controller's GO reached its pin
  0.611 ns after CLK at the slow corner, against R15's 0.6 ns (row ctrl_setup_slow, slack -10.8 ps;
  +5.3 ps before): the clear gate's input loaded GO.
- Fix: attempt 3.

### Attempt 3: a flop of the clear's own
- Built: begun, a flop set at every edge (D tied high) and cleared with GO by the same
  clr_n = RST_N & ~(DONE & begun); GO again drives no gate inside the controller. A copy of GO's
  flop (D = ME) would be the same cell with the same inputs, and Yosys merged it into GO's flop even
  when marked keep.
- Seen: flow: GO at its pin 0.5947 ns after CLK at the slow corner (slack 5.3 ps). wrrd, 10
  samples: every read held (DONE 9.58 to 9.92 ns after CLK). But with nominal devices DONE's rise
  to GO's fall took 0.602 ns against the NOR2B's 0.503 ns: the AOI's NMOS stack, and clr_n now
  drives two flops' RESET_B. The write bench at ss 1.08 V 125 C gave a window of 7.42 ns, 3.01
  flips, where it had held at 2.97 (row write_window_ratio_max), and DONE fell 9.75 ns after CLK
  (9.64 before).
- Fix: attempt 4.

### Attempt 4, kept: the clear and GO's flop at the kit's _2 strength
- Built: attempt 3, with ctrl/synth.ys setting the AOI to sg13g2_a21oi_2 and GO's flop to
  sg13g2_dfrbpq_2, the cell the routed controller's repair already gives GO's flop.
- Seen (nominal devices, ss 1.08 V 125 C): DONE's rise to GO's fall 0.533 ns (a21oi_2 alone:
  0.552 ns), CLK to GO 0.302 ns against 0.326 ns. Write bench: window over flip 2.89 to 2.98 at
  ss 1.08 V 125 C (2.89 to 2.97 before the issue) and 2.05 to 2.09 at ff 1.32 V 125 C (2.04 to 2.09),
  CLK to DONE's fall 9.60 ns (9.64) and 5.27 ns (5.28), 0 errors; flow unchanged (GO 0.5947 ns).
  wrrd, 10 samples: DONE fell 9.43 to 9.77 ns after CLK (sigma 0.12 ns), 0.23 to 0.57 ns before the
  edge, and every read held with CLK to GO 0.30 to 0.31 ns and RBL at 100.6 to 100.8% of VDD as the
  read's precharge turns off; with nominal devices 9.57 ns.
- The room: with the read's edge moved earlier in steps (scratch decks, nominal devices), the read
  held with DONE falling 0.23 and 0.03 ns before the edge and 0.17 and 0.27 ns after it (RBL at
  100.6, 99.9, 95.8 and 88.8% of VDD as precharge turns off). With DONE 0.65 ns after the edge,
  DONE cleared the new GO at once: no wordline opened, and SAE fired on the write's bitlines and
  loaded the written 1, so Q came out right; the bench counts that read as lost (read_wl_rose,
  read_sae_after_wl). The read holds while DONE falls before the new GO rises, 0.30 ns after the
  edge: in the 10 ns cycle that leaves 0.73 ns at ss 1.08 V 125 C, six times the sigma of DONE's
  fall, where the NOR2B's clear left 0.09 ns. The CI run of 61f435a gave the same figures
  (runs/signoff-ci.md; runs/read_after_write.md). All of these rest on the quasi-static PSP form;
  the non-quasi-static form's 3% longer flip (runs/onecell.md) would move DONE's fall about 0.2 ns
  later at ss 1.08 V 125 C, leaving about 0.5 ns (an estimate, not a run).
- Seen while measuring the room: a read whose GO DONE cleared at once opened no wordline, yet SAE
  fired (TRIP still high as WE fell) and latched the write's bitlines, so Q held the right word.
  Fix: the bench counts a read lost unless the wordline rose and SAE fired after it.
