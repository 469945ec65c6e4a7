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
- Fix: not yet. Floating the bitlines in standby does not help (the cells' 1 sides then feed what
  their 0 sides leak); a header on the wordline drivers halves the decoder's share (scratch runs,
  "Decoder and timing" above). Open in signoff/pending.

## Budget misses the rows do not hold (CI run of 93d1afe, schematic)
- Read path at ss 1.08 V 125 C: GO to SAE 2.19 ns against the 1.5 ns of the budget's GO-to-WL plus
  WL-to-SAE; SAE to Q 0.57 ns against 0.5 ns; access 3.15 ns against the 3.0 ns target (limit 4.0).
- Split 207 mV at fs 1.08 V -40 C, above the 95 to 190 mV target (limit 250).
- Decoder and wordline energy about 1 pJ a cycle against 0.5 pJ (scratch decoder runs); the macro's
  whole supply current still meets row 7 (0.195 mA against 0.5 mA).
These are the sizer's inputs; none is a row of the specification.
