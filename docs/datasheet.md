# Islant: 16 x 16-bit self-timed SRAM macro, IHP SG13G2

Datasheet. Every figure names the run that made it and its source: **extracted** (the drawn core's
extraction, whole or as the critical deck generated from it, with the periphery schematic and its
estimated wire loads), **schematic** (schematic throughout, as the specification asks for rows 3 and
4), or **model** (the real-number SystemVerilog model). "CI" is `bash .ci/run` on a clean clone of
commit 61f435a (issue 20), unless a figure names another run. The periphery is not drawn: no figure here is of a fully extracted
macro.

## What it is, and for whom

Islant is a 256-bit single-port SRAM (16 words of 16 bits) for the scratch registers beside an
inference accelerator's multiply-accumulate lanes, where such tiles use flip-flop banks today. One
supply of 1.08 to 1.32 V, -40 to 125 C, sg13_lv devices only. It reads within 4 ns of the clock
edge at the worst corner, after extraction, and its cycle is self-timed: a replica column of
forced-discharge cells fires sense enable, so the bitline split at sense enable follows the cells'
own current over process, supply and temperature, and the same edge ends a read. A write ends on a
write replica: two real cells on the replica wordline, each on a bitline pair of its own and written
through a copy of the write driver, the second once the first has flipped, so the write window
follows the cells' own write current. It is delivered as two views that an integrator places side by side:

- islant_ctrl: the controller, SystemVerilog (rtl/islant_ctrl.sv), synthesised onto the kit's
  sg13g2 standard cells; it latches address, data and write enable and launches GO on the clock.
- islant_macro: the memory, transistor level (cells/*.sp), its core drawn (layout/core.py).

## Pins

| pin | view | direction | function |
|---|---|---|---|
| CLK | islant_ctrl | in | clock; every operation starts on its rising edge |
| RST_N | islant_ctrl | in | reset, active low: clears GO at once; clears A, D and WE at a rising CLK edge while low |
| ME | islant_ctrl | in | memory enable, sampled at the rising CLK edge: 1 starts a cycle, 0 leaves the macro idle (standby) |
| WE_I | islant_ctrl | in | write enable, sampled with ME: 1 write, 0 read |
| A_I[3:0] | islant_ctrl | in | word address, sampled with ME |
| D_I[15:0] | islant_ctrl | in | write data, sampled with ME |
| A[3:0], D[15:0], WE, GO | ctrl to macro | | the latched address, data, write enable and the cycle pulse |
| DONE | macro to ctrl | | end of cycle from the replica column; clears GO |
| Q[15:0] | islant_macro | out | read data; holds the last word read through writes, idle cycles and standby |
| VDD, VSS | both | supply | macro and controller take VDD from separate sources at the same voltage in the benches |

Operation (at a rising CLK edge, RST_N high):

| ME | WE_I | operation |
|---|---|---|
| 0 | x | none: the macro stays idle (standby), Q holds |
| 1 | 0 | read word A_I: Q = memory[A_I] within the access time |
| 1 | 1 | write D_I into word A_I; Q holds |

Reset: hold RST_N low over at least one rising CLK edge with CLK running. GO falls at once (a cycle
in flight ends early, its wordline closes no later than its own DONE would have closed it), and A,
D and WE clear to 0 at the edge (design review R6: an address bit never moves under an open
wordline). After that edge every controller output is 0, from power-up too (row ctrl_reset).

Timing diagram (a read of word a1, then a write of d2 into word a2):

```
CLK      __/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾
ME_I/WE  ==X read a1 X=================X write a2 X==     sampled at the rising edge: setup, hold
A_I,D_I  ==X   a1    X=================X  a2,d2   X==
GO       ____/‾‾‾‾‾‾\_________________/‾‾‾‾‾‾‾‾‾‾‾‾\__  set by CLK, cleared by DONE
WL[a]    ______/‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾\___  opens after decode; closes after GO falls
SAE      __________/‾‾\____________________________  fires at the replica's trip (reads only)
DONE     __________/‾‾‾‾\_____________________/‾‾‾‾\__  rises at the trip (writes: the write replica)
Q        ==========X memory[a1] ==========================  holds through the write
             |<- t_access ->|
```

## Timing

Read access, CLK at the controller pin to the slower Q edge at the macro pin, each Q loading a
flip-flop's D pin and 20 fF (bench read, critical deck from the extraction, nominal devices, CI;
this table and the write table below are printed by benches/datasheet_tables.py from the CI run's
folders, build/signoff/islant/spec):

| corner | temperature | CLK-GO (ns) | GO-WL (ns) | WL-SAE (ns) | SAE-Q (ns) | access (ns) | split (mV) |
|---|---|---|---|---|---|---|---|
| tt 1.20 V | -40 C | 0.213 | 0.443 | 0.757 | 0.352 | 1.764 | 187.2 |
| tt 1.20 V | 125 C | 0.220 | 0.473 | 1.064 | 0.361 | 2.118 | 143.7 |
| ss 1.08 V | -40 C | 0.346 | 0.701 | 1.126 | 0.598 | 2.772 | 186.9 |
| ss 1.08 V | 125 C | 0.338 | 0.711 | 1.496 | 0.585 | 3.130 | 144.8 |
| ff 1.32 V | -40 C | 0.142 | 0.307 | 0.559 | 0.226 | 1.234 | 182.5 |
| ff 1.32 V | 125 C | 0.153 | 0.341 | 0.810 | 0.243 | 1.547 | 136.8 |
| sf 1.08 V | -40 C | 0.267 | 0.561 | 0.906 | 0.455 | 2.189 | 160.7 |
| sf 1.08 V | 125 C | 0.261 | 0.565 | 1.207 | 0.442 | 2.476 | 119.8 |
| fs 1.08 V | -40 C | 0.283 | 0.580 | 0.915 | 0.474 | 2.252 | 210.3 |
| fs 1.08 V | 125 C | 0.277 | 0.590 | 1.255 | 0.455 | 2.577 | 154.5 |

The split column holds for the read bench's one word, 0xC5A3, measured on column 15, the critical
column; so do rows bitline_split and bitline_split_mismatch below, the curves under "Curves", and
R13's read margin (the least split minus 4 sigma of the sense offset, README). In the drawn core
each column's bitlines run beside its neighbours', so a column's split depends on what its
neighbours read: other words and other columns give a smaller split, a checkerboard row the least,
on column 0. The least split in this table is therefore this word's on column 15, not the macro's
least.

Write (bench write: the far cell; window = the time its wordline and WEN are both high, flip = its
storage nodes crossing; CI, extracted): 0 errors at every corner and temperature in a 10 ns cycle.

| corner | temperature | window (ns) | flip (ns) | window / flip | greatest | CLK-DONE fall, write (ns) | CLK-DONE fall, read (ns) | least cycle (ns) |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V | -40 C | 3.73 | 1.18 | 3.17 | 3.26 | 5.24 | 3.16 | 5.24 |
| tt 1.20 V | 125 C | 5.35 | 2.21 | 2.43 | 2.49 | 6.78 | 3.62 | 6.78 |
| ss 1.08 V | -40 C | 5.65 | 1.53 | 3.70 | 3.83 | 8.25 | 5.05 | 8.25 |
| ss 1.08 V | 125 C | 7.33 | 2.54 | 2.89 | 2.98 | 9.60 | 5.41 | 9.60 |
| ff 1.32 V | -40 C | 2.79 | 1.03 | 2.72 | 2.79 | 3.73 | 2.19 | 3.73 |
| ff 1.32 V | 125 C | 4.28 | 2.09 | 2.05 | 2.09 | 5.27 | 2.63 | 5.27 |
| sf 1.08 V | -40 C | 4.80 | 1.48 | 3.25 | 3.35 | 6.76 | 4.00 | 6.76 |
| sf 1.08 V | 125 C | 6.36 | 2.60 | 2.45 | 2.51 | 8.07 | 4.27 | 8.07 |
| fs 1.08 V | -40 C | 4.28 | 1.19 | 3.63 | 3.75 | 6.39 | 4.06 | 6.39 |
| fs 1.08 V | 125 C | 5.90 | 2.16 | 2.74 | 2.82 | 7.72 | 4.43 | 7.72 |

The window is at least twice the flip at every corner and temperature (2.05 at ff 1.32 V 125 C) and
at most 3.83 times it (ss 1.08 V -40 C), against the architecture's 2 to 3: the write replica's tap
tracks the flip only at low levels, and the logic that detects it is slow when cold
(signoff/pending, write_window_ratio_max). Over 20 fixed-seed mismatch samples at typ, on a short
deck of the write replica and the far column (bench wrep, CI, extracted), the window is 2.75 to 3.11
times the flip (row write_window_ratio_mismatch, at least 1.5). The write replica is restored to its
start state in every precharge: the write bench starts with it flipped and writes right after a write
that reset cut, and every write reads back (R22). The flip and window are in the kit's quasi-static
PSP form; in its non-quasi-static form, the right one for the 3 um access device at these edges (see
"Storage nodes" below), the flip is about 3% longer (one-cell deck, ff 1.32 V 125 C), and the write
replica, whose cells are the same, slows with it.

Setup, hold and cycle at the controller's pins:

At the controller's input pins, from the flow's static timing of the routed controller in CI (bench
flow: OpenSTA on the routed design with its extracted parasitics, one Liberty corner at a time, 5%
derate; build/flow/sta_slow.log and sta_fast.log, sections "input"), against the SDC's input delays
(at most 0.2 of the period after the edge, none before it) and its clock of 9.60 ns (a setup here
is the worst late path's own delay, so it does not move with the period). Setup is the
time an input must be settled before the rising CLK edge, T - (0.2 T + slack of its worst late
path); hold is how long after the edge it must stay, - (slack of its worst early path) with the
input changing at the edge:

| input | setup, slow (ss 1.08 V 125 C) | setup, fast (ff 1.32 V -40 C) | hold |
|---|---|---|---|
| ME | 1.43 ns | 0.58 ns | none: it may change at the edge (least margin 0.08 ns, fast) |
| WE_I | 0.82 ns | 0.34 ns | none (0.22 ns) |
| A_I[3:0] | 1.37 ns | 0.57 ns | none (0.21 ns) |
| D_I[15:0] | 0.83 ns | 0.34 ns | none (0.21 ns) |
| RST_N (the synchronous clear of A, D and WE; recovery and removal at GO's clear, 0.30 and 0.11 ns) | 0.99 ns | 0.40 ns | none (0.05 ns) |

ME's setup is the longest: it selects the load of all 22 flops through buffers, and the flow's hold
repair put delay cells in the input paths (the SDC lets inputs change at the edge). These are the
laid-out controller's figures; the transistor benches run Yosys's netlist without the flow's
buffers, delay cells or clock tree.

Clock to GO at the controller's pin: 0.14 to 0.35 ns in the transistor benches (bench read, CI;
R15's budget 0.6 ns), 0.595 ns in the routed controller at the slow corner with the 5% derate
(its clock tree; flow, CI).

Least cycle: the slower of a write's and a read's CLK to DONE's fall, the last column of the write
table above (bench write, CI, extracted, nominal devices). DONE clears GO and the controller's own
flop begun together, and the clear lets go as soon as begun has fallen, long before DONE falls; the
next edge needs only DONE low by the time the next GO rises, or DONE clears that GO at once
(rtl/islant_ctrl.sv). The write sets it at every corner: 9.60 ns at ss 1.08 V 125 C, 3.73 ns at
ff 1.32 V -40 C, 5.24 and 6.78 ns at typ -40 and 125 C. The 10 ns cycle of rows 5 and 7 (100 MHz) is
longer at every corner, by 0.40 ns at ss 1.08 V 125 C. With the kit's mismatch models a write's DONE
falls 9.43 to 9.77 ns after CLK there (10 fixed-seed samples; bench wrrd, a write and the read of
the same word at the next edge, CI, extracted), and the read at the next edge held in every sample
(row read_after_write); with nominal devices it still held with DONE falling 0.27 ns after the
edge, 0.70 ns later than its fall in the 10 ns cycle, and was lost with DONE 0.65 ns after it
(runs/read_after_write.md). These rest on the quasi-static PSP form; the non-quasi-static form's
3% longer flip would put DONE's fall about 0.2 ns later there (an estimate, not a run).
flow/islant_ctrl.sdc clocks the controller's flow at 9.60 ns.

Before the write replica (CI of d02a587, the delay chain of nine inverters) the write's DONE fell
9.20 ns after CLK at ss 1.08 V 125 C (least cycle 9.51 ns); the first write replica gave 9.17 ns
there, and the wordlines' slower fall that the storage nodes need, with R5's order kept (RWL_FAR
falls after every data wordline, so PRE_N and WEN end after it), adds about 0.5 ns: 9.64 ns, and
the GO clear of issue 20 (its AOI and GO's flop at the kit's _2 strength) 9.60 ns. The
architecture's budget of 7.0 ns is missed (signoff/pending, write_cycle_done_fall); with R5's order
and a window of exactly two flips it would still be 7.4 ns there. At the other corners, before and
after: runs/write_cycle.md.

## Storage nodes and the kit's ratings

The kit's sg13_lv model cards rate every terminal pair at 1.6 V. The far cell's storage nodes are
held within -0.1 V and 1.6 V in writes, in a write cut by reset as its wordline closes, and in
reads, at every corner and both temperatures (rows storage_node_high, storage_node_low and
storage_node_low_cut, bench onecell, CI): highest 1.490 V (ff 1.32 V -40 C), lowest -0.055 V in
whole writes and reads (ff 1.32 V -40 C) and -0.076 V in a cut write (ss 1.08 V 125 C). These figures
rest on the kit's non-quasi-static PSP form for the 3 um access device (its card as pspnqs103va with
swnqs = 5), the right one for a channel whose transit (about 0.3 ns) is longer than the bitline's
and wordline's edges; the kit's quasi-static form hands the channel's charge to the storage node at
once and shows 1.635 V in the write bench (benches read and write print it, gate nothing; one-cell
deck at ff 1.32 V 125 C: 1.653 V quasi-static against 1.475 V, runs/onecell.md). The low excursion is
real in both forms; the data wordlines' driver NMOS of 0.65 um (RWL's 0.8 um) makes the wordline fall
slower than the channel empties (DESIGN_NOTES.md, "Storage nodes and the PSP form").

## Standby and wake-up

ME low (or no clock) leaves GO low: the wordlines stay low, the bitlines precharged, and the array's
ground (VSSA) rises to a retention level set by a footer and clamp (islant_footer), both following
PRE_N, so the macro is in standby whenever it is idle, with no pin. Standby current (array and
periphery, from a transient after a known state):

| corner | current | source, run |
|---|---|---|
| ff 1.32 V 125 C (row 6) | 3.43 uA (limit 4) | extracted; CI |
| tt 1.20 V 25 C | 0.037 uA | extracted; `signoff sim signoff/islant.toml standby --corner typ`, runs/datasheet_runs.md |

Wake-up: none. The first read after a standby hold reads right at its own sampling edge (bench
retention: every word read back after a hold at the retention level; wake_cycles = 1, the first
cycle; 0 errors at fs_hot in CI and at the other four corners in runs/retention.md, both
extracted). Q stays within 0.1% of VDD of its rail through standby (row retention_q_rail).

## Energy

| operation | energy | source, run |
|---|---|---|
| a read (100 MHz, typ) | 2.56 pJ | extracted; bench power, CI (the read cycles of the window, in which Q changes on 8, 10 and 6 of its 16 bits) |
| a write (100 MHz, typ) | 2.95 pJ | extracted; bench power, CI (the write cycles, which flip 10, 9 and 16 of the word's 16 bits; the write replica's two cells are written in every write) |
| reads and writes alternating, 100 MHz, typ (row 7) | 2.75 pJ a cycle, 0.229 mA (limit 0.5 mA) | extracted; CI |
| idle, per 10 ns at typ | 0.45 fJ (0.037 uA at 1.2 V) | extracted; runs/datasheet_runs.md |
| idle at ff 1.32 V 125 C, per 10 ns | 45 fJ | extracted; CI (row 6) |

The read figure holds for Q changing on about half of its bits a read (bench power's words,
benches/stimulus.py): each Q bit that moves charges or discharges a flip-flop's D pin and 20 fF of
wire, so a read that moves every Q bit takes more, and so does the alternating cycle of row 7. The
controller's own supply is not in these figures (the architecture's loads and sources).

## The rows of the specification

Every row of the specification (locked), then the project's own rows, from the CI run of 61f435a
(signoff's tables, build/signoff/islant/spec/table.md and build/signoff/islant_core/spec/table.md,
with each row's name; "where" is the corner, temperature, supply or sample of the worst figure; rows
ctrl_* and the flow's rows run once, shown at typ by signoff). lowv's schematic critical deck keeps RWL's wire at 52.4 fF, under the drawn 65.2 fF
(signoff/pending, lowv_rwl_wire).

| row | limit | worst (least to greatest) | where | source |
|---|---|---|---|---|
| read_access: read access, clock edge at the controller to data at the macro's output, at every corner and both ends of the temperature range, with the core extracted | at most 4 ns | 3.1303 ns (1.2339 to 3.1303) | slow_cold temp=125 | extracted core, schematic periphery |
| bitline_split: bitline split at sense enable on the critical column, at every corner and both ends of the temperature range, with the core extracted | at least 70, at most 250 mV | 210.32 mV (119.76 to 210.32) | fs_hot temp=-40 | extracted core, schematic periphery; the word 0xC5A3 on column 15 (other words and columns split less, "Timing") |
| bitline_split_mismatch: bitline split at sense enable over 20 fixed-seed mismatch runs of one read at typical, with the core extracted | at least 70, at most 250 mV | 179.46 mV (159.95 to 179.46) | typ sample 18 | extracted core, schematic periphery; the word 0xC5A3 on column 15 (other words and columns split less, "Timing") |
| read_snm: read static noise margin of the cell, at every corner, schematic | at least 130 mV | 257.39 mV (257.39 to 355.65) | fs_hot | schematic |
| low_supply_checkerboard: a checkerboard and its inverse read back on the critical row and column, in all 20 mismatch runs, schematic | at most 0 bits | 0 bits | typ temp=-40 vdd=1.0 sample 1 | schematic (wires from the extraction) |
| write_readback: writes within a 10 ns cycle complete and read back, at every corner and both ends of the temperature range, with the core extracted | at most 0 bits | 0 bits | typ temp=-40 | extracted core, schematic periphery |
| standby_current: standby current of array and periphery, from a transient, schematic | at most 4 uA | 3.4343 uA | fast_hot | extracted core, schematic periphery |
| supply_current: macro supply current without the controller, alternating reads and writes at 100 MHz, with the core extracted | at most 0.5 mA | 0.2294 mA | typ | extracted core, schematic periphery |
| model_access_agreement: the real-number model's access time against the transistors', from block runs at the same corner | at most 15 % | 0.48292 % | typ | model against the extracted core (schematic periphery) |
| function_typ: the whole circuit writes and reads a pattern at typical | at most 0 bits | 0 bits | typ | extracted core, schematic periphery |
| function: the whole circuit writes and reads a pattern at every corner | at most 0 bits | 0 bits | typ | extracted core, schematic periphery |
| ctrl_bench: failed checks of the self-checking bench around the model | at most 0 | 0 | typ | the controller's RTL and Yosys netlist, model (Icarus) |
| ctrl_reset: outputs unknown after reset in the Icarus reset test | at most 0 | 0 | typ | the controller's RTL and Yosys netlist, model (Icarus) |
| ctrl_setup_slow: worst setup slack at the slow corner, 5% derate | at least 0 ns | 0.0053 ns | typ | the controller's routed layout (OpenROAD flow, OpenSTA) |
| ctrl_hold_slow: worst hold slack at the slow corner, 5% derate | at least 0 ns | 0.1468 ns | typ | the controller's routed layout (OpenROAD flow, OpenSTA) |
| ctrl_setup_fast: worst setup slack at the fast corner, 5% derate | at least 0 ns | 0.3459 ns | typ | the controller's routed layout (OpenROAD flow, OpenSTA) |
| ctrl_hold_fast: worst hold slack at the fast corner, 5% derate | at least 0 ns | 0.0502 ns | typ | the controller's routed layout (OpenROAD flow, OpenSTA) |
| ctrl_route: violations left after detailed routing | at most 0 | 0 | typ | the controller's routed layout (OpenROAD flow, OpenSTA) |
| read_access_stretch: stretch: read access within 2.5 ns at every corner and both ends of the temperature range | at most 2.5 ns | 3.1303 ns (1.2339 to 3.1303), unmet (stretch, gates nothing) | slow_cold temp=125 | extracted core, schematic periphery |
| low_supply_0v9_stretch: stretch: correct reads on the critical row and column at 0.9 V, typical | at most 0 bits | 0 bits | typ vdd=0.9 | schematic (wires from the extraction) |
| core_split (islant_core): bitline split of the critical column at the replica's sense enable, on the drawn and extracted core | at least 70, at most 250 mV | 187.54 mV (137.29 to 187.54) | slow_cold | extracted core, schematic periphery |

The project's own rows:

| row | limit | worst (least to greatest) | where | source |
|---|---|---|---|---|
| lowv_q_before_sae_fall: each Q edge comes before the self-timed loop ends its SAE pulse, in all 20 mismatch runs at 1.0 V | at least 0 ns | 2.3556 ns (2.3556 to 2.7077) | typ temp=125 vdd=1.0 sample 17 | schematic (wires from the extraction) |
| sense_offset_sigma: the sense amplifier's input offset, sigma over 20 fixed-seed mismatch runs at typical, schematic | at most 12 mV | 10.567 mV | typ, sigma of 20 samples | schematic |
| sense_offset_sigma_slow: the sense amplifier's input offset, sigma over the same 20 mismatch runs at ss 1.08 V -40 C, schematic | at most 12 mV | 10.719 mV | slow_cold, sigma of 20 samples | schematic |
| sense_offset_each: each sample's sense offset within the read margin's 4-sigma reserve, 20 fixed-seed mismatch runs at typical, schematic | at least -48, at most 48 mV | -21.375 mV (-21.375 to 16.375) | typ sample 18 | schematic |
| sense_offset_nominal: the sense amplifier's systematic offset (nominal devices) at every corner, schematic | at least -5, at most 5 mV | 0.125 mV | typ | schematic |
| untracked_share: the split's untracked share (R11) on the critical column, at every corner and both ends of the temperature range, schematic | at most 80 mV | 65.164 mV (15.905 to 65.164) | fs_hot temp=-40 | extracted core, schematic periphery |
| retention_errors: every bit of every word read back right after a standby hold at the array's retention level, schematic | at most 0 bits | 0 bits | fs_hot | extracted core, schematic periphery |
| retention_q_rail: Q within 10% of VDD of its rail through the standby hold (R20), schematic | at most 10 % of VDD | 0.074331 % of VDD | fs_hot | extracted core, schematic periphery |
| retention_cells: every cell holds its data at the array's retention level and through its wake, at every corner, schematic | at most 0 cells | 0 cells | typ | extracted core, schematic periphery |
| retention_cells_mismatch: every cell holds its data at the retention level and through its wake, in all 20 mismatch samples at fs_hot, schematic | at most 0 cells | 0 cells | fs_hot sample 1 | extracted core, schematic periphery |
| ctrl_reset_r6: R6 in the Icarus reset test (RTL and Yosys netlist, real-number model): GO falls before any address bit moves, outputs cleared to 0, the controller works after reset | at most 0 | 0 | typ | the controller's RTL and Yosys netlist, model (Icarus) |
| write_reset_order: R6: in a write cut by reset, row 15's wordline falls before the first address bit moves, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 0 ns | 7.3243 ns (7.3243 to 7.9981) | slow_cold temp=125 | extracted core, schematic periphery |
| write_reset_column: R6: no cell of the critical column but the cut write's own changes over the write bench's run, at every corner and both ends of the temperature range, critical deck from the extracted core | at most 0 cells | 0 cells | typ temp=-40 | extracted core, schematic periphery |
| ctrl_output_skew: R4: largest skew of A, D and WE (each bit, both edges) against GO's rise at the controller's outputs, fast corner (ff 1.32 V -40 C), 5% derate, routed design with extracted parasitics | at most 125 ps | 38 ps | typ | the controller's routed layout (OpenROAD flow, OpenSTA) |
| model_split: the real-number model's split at SAE, from its equation on parameters from block runs at typical (model, Icarus) | at least 70, at most 250 mV | 165 mV | typ | model against the extracted core (schematic periphery) |
| model_split_target: the real-number model's split at SAE inside the architecture's target band, on parameters from block runs at typical (model, Icarus) | at least 95, at most 190 mV | 165 mV | typ | model against the extracted core (schematic periphery) |
| write_window_ratio_mismatch: the far cell's window (wordline and WEN above VDD/2) over its flip, the lesser of two writes, in each of 20 fixed-seed mismatch samples at typical, short deck on the critical core generated from the extraction | at least 1.5 x | 2.7495 x (2.7495 to 3.1115) | typ sample 15 | short deck on the critical core generated from the extraction, schematic periphery |
| read_after_write: the read at the edge after a write of the same word, lost or wrong, in each of 10 fixed-seed mismatch samples at ss 1.08 V 125 C, short deck on the critical core generated from the extraction | at most 0 reads | 0 reads | slow_cold temp=125 sample 1 | short deck on the critical core generated from the extraction, schematic periphery |
| write_end_order: R5: RWL_FAR's 50% fall after the far data wordline's in the write bench's two whole writes, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 0 ns | 0.10739 ns (0.10739 to 0.23721) | fast_hot temp=-40 | extracted core, schematic periphery |
| write_window_ratio: the far cell's window (wordline and WEN above VDD/2) over its flip, the least of the bench's writes, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 2 x | 2.046 x (2.046 to 3.703) | fast_hot temp=125 | extracted core, schematic periphery |
| write_window_ratio_max: the same ratio, the greatest of the bench's writes: a window the write replica stretches past three flips wastes the cycle | at most 3 x | 3.8325 x (2.0942 to 3.8325), unmet (signoff/pending) | slow_cold temp=-40 | extracted core, schematic periphery |
| write_cycle_done_fall: CLK at the controller's pin to DONE's fall in a write, the slower of the bench's two whole writes, at ss 1.08 V 125 C, critical deck from the extracted core | at most 7 ns | 9.5987 ns, unmet (signoff/pending) | slow_cold temp=125 | extracted core, schematic periphery |
| write_replica_restored: R22: every write, the one cut by reset too, starts with both write-replica cells in their start state (preloaded flipped at power-up; a write after the cut one), critical deck from the extracted core | at most 0 writes | 0 writes | typ temp=-40 | extracted core, schematic periphery |
| storage_node_high: the far cell's highest storage node in writes, cut writes and reads, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at most 1.6 V | 1.4903 V (1.1905 to 1.4903) | fast_hot temp=-40 | schematic cell and periphery with the extraction's capacitors, non-quasi-static access devices |
| storage_node_low: the far cell's lowest storage node in full writes and reads, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at least -0.1 V | -0.055127 V (-0.055127 to -0.02195) | fast_hot temp=-40 | schematic cell and periphery with the extraction's capacitors, non-quasi-static access devices |
| storage_node_low_cut: the far cell's lowest storage node in a write cut by reset as its wordline closes, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at least -0.1 V | -0.07604 V (-0.07604 to -0.024189) | slow_cold temp=125 | schematic cell and periphery with the extraction's capacitors, non-quasi-static access devices |
| core_macro_split (islant_core): 100 \|core.split_mv - core.crit_split_mv\| / core.crit_split_mv: the drawn core's critical-column split against the critical deck's | at most 15 % | 0.011068 % | typ | extracted core, schematic periphery |

## Area

| what | size | area |
|---|---|---|
| the cell (islant_bitcell, drawn once, mirrored) | 3.11 x 4.01 um | 12.47 um2 |
| islant_core: 256 cells, the replica column, the write replica's two columns, the dummy row and four tie rows | 62.58 x 72.75 um | 4,553 um2 (17.8 um2 a bit) |
| the flip-flop bank it replaces: 256 sg13g2_dfrbpq_1 (12.96 x 3.78 um each, the kit's LEF), cells alone | | 12,541 um2 |

The drawn core is 0.36 of the flip-flops' own area (signoff's islant_core.area_um2, 4552.7, CI), before the
bank's read multiplexers; the periphery (sense amplifiers, write drivers, decoder, timing, footer,
the replica's logic) and the controller are not drawn, so the macro's whole area is not known.

## Curves

Drawn by `make datasheet-plots` (benches/datasheet_plots.py) from the CI run's values
(build/signoff/islant/spec/values.csv) and runs/delay_chain.csv.

![read access and split against temperature](datasheet_access_split.png)

Read access and the split at sense enable at -40 and 125 C at each corner (rows read_access and
bitline_split, CI, extracted; the read bench's word 0xC5A3 on column 15, where other words and
columns give a smaller split, "Timing"). The split stays inside 70 to 250 mV at every point because
it is set by the replica's trip, which moves with the cell current.

![the split over mismatch](datasheet_split_mismatch.png)

The split in 20 fixed-seed mismatch samples of one read at typ (row bitline_split_mismatch, CI,
extracted; the word 0xC5A3 on column 15, as above).

## Replica timing against a delay chain

The question the specification asks: how does the timing differ from a delay-chain design, and
why? Measured (`make delay-chain`, delay_chain/run.py, runs/delay_chain.md, run of 2026-12-26 10:19 UTC, on the tree of commit f7e87cd):
the same critical read (benches/read.sp on the critical deck from the extraction, nominal devices)
on two designs that differ only in what fires sense enable. In Islant the trip inverter watches RBL,
which K_REP = 8 forced cells pull down; in the chain design the trip node is driven by a chain of 8
of the kit's sg13g2_inv_1 (fan-out 4, three of them fan-out 5), started by the same far end of the
replica wordline, and sized at typ 25 C to give the replica's split there (174.4 mV against
173.6). Everything after the trip (SAE driver, DONE, the write extension, precharge) is the
product's own in both.

| | replica (Islant) | delay chain |
|---|---|---|
| split at SAE, least to most over the corners, both temperatures and the crossings | 122 to 214 mV | 94 to 277 mV (over 250 at fs 1.08 V -40 C) |
| its spread | 92 mV | 183 mV, twice the replica's |
| read access, least to most | 1.27 to 3.22 ns | 1.30 to 3.09 ns |
| bits wrong | 0 at every point (nominal devices) | 0 at every point (nominal devices) |

Why: the split is the critical bitline's slew (cell current over bitline capacitance) times the time
from the wordline to sense enable. The replica's time is RBL's fall under K_REP cells of the same
kind as the read cell, so it stretches when the cell is weak and shrinks when it is strong, and the
split holds near (VDD - V_trip) C_RBL / (K_REP C_BL) whatever the cell current (the architecture's
equation; the model, below, carries it). The chain's time is set by the kit's logic transistors,
short-channel devices whose speed moves otherwise than the cell's long access device. Across
temperature the chain's WL-to-SAE barely moves (0.866 to 0.911 ns at typ, -40 to 125 C) while the
replica's, which follows the cell current, grows with it (0.767 to 1.076 ns), so the chain's split
falls from cold to hot (224.7 to 113.6 mV at typ, against the replica's 190.5 to 145.7 mV). Across
process it follows the PMOS as much as the NMOS, so fs (fast NMOS in the cells, slow PMOS in the
chain) gives it the largest split (277 mV at -40 C, over the 250 mV limit) and ff hot the least
(94 mV at ff 1.32 V 125 C with the wires at wcs, 95 mV with them typical).

So a chain cannot be sized to hold row 2 here: sized at typ it leaves 250 mV at fs -40 C; shortened
until it does, its hot corners fall further towards 70 mV, and lengthened for the hot corners its
cold split rises further. Where it keeps a split, it pays in time: at the cold corners it waits
longer than the cell needs (access 3.09 against 2.86 ns at ss 1.08 V -40 C, 2.53 against 2.33 ns at
fs -40 C), and at the hot ones it fires before the cell has moved the bitline as far (faster, 3.08
against 3.22 ns at ss 125 C, on a split of 128 against 148 mV). In this process the margin is lost
hot and the time wasted cold, the other way round in temperature from the specification's account
of an earlier delay-chain design ("lost read margin when slow and cold"): with the 3 um access device
(R11) the cell's current falls with temperature faster than the logic's speed does. The replica's
access still spreads with the corners (every transistor of the path slows), but its split stays
inside the limits at every point, with 28 mV more than the chain's at its least (122 against 94 mV,
before mismatch and the sense margin of 42 mV).

The kit's own delay-chain macro of the same word width, RM_IHPSG13_1P_256x16_c2_bm_bist (the kit's
sg13g2_sram datasheet of that name, sections "Timing Characteristics", "Power Characteristics" and the
header), for scale, not like for like: 256 words of 16 bits (16 times Islant's 256 bits) with a
column multiplexer of 2, in 28,127 um2 (6.9 um2 a bit, the foundry's own cell and SRAM rules;
Islant's drawn core is 17.8 um2 a bit on the kit's logic rules, periphery not drawn); clock to data
out 5.06 ns (rising) at 1.08 V 125 C, 3.02 ns at 1.20 V 25 C and 1.86 ns at 1.32 V -55 C, from its
Liberty characterisation; leakage 326.6 nW at 1.08 V 125 C and 49.5 nW at 1.20 V 25 C; 20.31 uW/MHz
(about 20 pJ an access) at 1.20 V 25 C. Islant's figures at the nearest points (CI of 61f435a): access 3.13 ns at
ss 1.08 V 125 C and 1.76 to 2.12 ns at typ (-40 / 125 C); standby 0.037 uA at typ (45 nW, before
issue 13, runs/datasheet_runs.md); 2.6 to 2.9 pJ an access at typ. Its bitlines hold 16 cells against the kit macro's much longer columns, and
its decoder four address bits against eight, so most of the difference in access and energy is size,
not timing style; the comparison of timing styles is the measured one above.

![replica against delay chain](datasheet_delay_chain.png)

## Model

model/islant_macro.sv (module islant_macro_model) is a real-number SystemVerilog model of the macro at
its pins (A, D, WE, GO in; DONE, Q out) that carries the architecture's equations:

    t_rbl      = (VDD - V_trip) C_RBL / (K_REP I_rep)
    t_WL-SAE   = T_WL_RWL + t_rbl + t_u
    split      = (VDD - V_trip) C_RBL / (K_REP C_BL) I_cell / I_rep + (I_cell / C_BL) t_u
                 + (I_cell / C_BL) T_WL_RWL        (the bitline's head start while RWL lags WL)
    access     = CLK-GO + GO-WL + t_WL-SAE + SAE-Q
    Q          = X if split < the sense margin (4 sigma of the latch's offset)
    GO-DONE, write = GO-WL + T_WL_RWL + T_RWL_WR1 + T_WR1_WR2 + T_WR2_DONE
                 (RWL to the write replica's first cell flipping, to its second, to DONE)
    word       = X if the write window < the far cell's flip time

Its parameters come from block runs at a corner (model/bench.py, model/decks/: the controller's GO
path, the wordline and the replica column with its logic in a read and in a write, the bitline and
RBL capacitances, the critical column's read current, the sense amplifiers, the far cell's flip and
the write replica's stages in a write), through signoff's
header and netlist, with the core extracted. Bench model (CI, typ) prints the model's access and
split from an Icarus read and the transistors' read on the critical deck at the same corner:

| at typ (tt 1.20 V 25 C) | model (Icarus, block-run parameters) | transistors (read bench's deck, extracted core) |
|---|---|---|
| CLK to GO (ns) | 0.215 | 0.215 |
| GO to WL (ns) | 0.454 | 0.453 |
| WL to SAE (ns) | 0.866 | 0.868 |
| SAE to Q (ns) | 0.348 | 0.356 |
| read access (ns) | 1.883 | 1.892 |
| split at SAE (mV) | 165.0 | 170.9 |

Row model_access_agreement: 0.48% apart (limit 15%, target 5%); the split 3.5% apart (the model
leaves out the latch's kickback onto the bitlines as SAE rises). The parameters at typ: T_GO_WL
0.454 ns, T_WL_RWL 0.035 ns, V_trip 448 mV, C_RBL 19.8 fF, K_REP 8, I_rep 2.82 uA, C_BL 24.7 fF,
I_cell 4.70 uA, t_u 0.170 ns, T_SAE_Q 0.348 ns, sense margin 42.4 mV (4 sigma of the sense bench's
offset, a recorded figure, not a block run), write flip 1.40 ns, the write replica's stages 1.14,
1.29 and 0.47 ns (GO to DONE in a write 3.39 ns), DONE falling 1.51 ns after GO; standby current 3.48 uA is row 6's recorded figure, not a block run
(bench model's command.log and params.json, CI of 61f435a). With K_REP halved (the replica-ratio fault, run by CI on its planted copy: the schematic and the
drawn replica column, make layout crit) the model's split at typ is 225 mV and its access 2.11 ns, 0.41% from that copy's transistors (split 234 mV): out of the
architecture's 95 to 190 mV band (row model_split_target), though still inside the locked 70 to
250 mV, since part of RBL's fall (RWL's rise, each forced cell's charge step) does not scale with
K_REP.

The controller's bench (bench ctrl, CI) runs rtl/islant_ctrl.sv around this model: 2,000 random
cycles of reads, writes, idle edges and ME low, every read checked at the next edge, DONE's
handshake checked (row ctrl_bench, 0 failures), then the reset test on the RTL and on the
Yosys netlist (row ctrl_reset, 0 unknown outputs). Longer records use the model at its
slow and fast parameters: March C- over all 16 words with five backgrounds, and 100,000 random
cycles, 0 failures (runs/ctrl_long.md, model).

## What is not in this datasheet

- A drawn and extracted periphery: every figure here has the periphery schematic with estimated
  wire loads; the macro's whole area is not known.
- The write replica's own storage nodes and the other cells of the critical row and column in the
  non-quasi-static form: bench onecell holds the far cell; the read and write benches print the
  critical row's and column's nodes in the quasi-static form only.
- The write's timing over mismatch at the corners: bench wrep's 20 samples run at typ only, bench
  wrrd's 10 (the write's DONE and the read after it) at ss 1.08 V 125 C only, and the write bench's
  figures rest on the quasi-static PSP form (about 3% short on the flip, above).
- Mismatch at the crossings: runs/crossings.md holds each block's shortest bench beyond the five
  corners on the drawn core (make crossings, nominal devices): every binding row met at every
  crossing, the access stretch missed as at the corners.
- The controller as laid out in the transistor benches: they run Yosys's netlist without its clock
  tree; the flow's CLK-to-GO at the slow corner is 0.595 ns against the benches' 0.34 ns, so a
  placed controller adds about 0.26 ns to the read access (3.13 ns worst; limit 4).
- The items open in signoff/pending, each with its reason.
