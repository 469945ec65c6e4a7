# A read right after a write (issue 20)

Bench wrrd (benches/wrrd.sp, measured by benches/measure.py's wrrd): the short deck of bench wrep
(the controller's GO logic as kit-cell transistors with DONE connected, islant_timing,
islant_decoder, the critical core generated from the drawn core's extraction, islant_rlogic with
the write replica, column 15's sense amplifier and write driver), row 15 written with every bit
flipped (0 to 1), then read at the next CLK edge of the 10 ns cycle, WE falling 0.3 ns after that
edge. Extracted core, schematic periphery, the kit's quasi-static PSP form. Columns: CLK to DONE's
50% fall in the write; how long before the read's edge it falls (negative: after); the read's CLK
to GO; RBL's level as the read's PRE_N rises through VDD/2 (precharge off); the read lost or wrong
(GO or the wordline never rose, SAE did not fire after the wordline, or Q not a clean 1). Row
read_after_write (signoff/islant.toml) asks for 0 in each of 10 fixed-seed mismatch samples at
ss 1.08 V 125 C.

## Before: the GO flop's clear held until DONE fell

The tree of bc51e03 (the GO flop's clear the NOR2B of DONE and RST_N) with the bench added,
`signoff sim signoff/islant.toml wrrd --corner slow_cold --at temp=125 --samples 10 -j 8`. That
first version of the measure counted a read lost only when GO never rose; RBL's level and the
wordline's flags were added after.

| sample | CLK to DONE fall (ns) | DONE fall before the edge (ns) | read's CLK to GO (ns) | read lost or wrong |
|---|---|---|---|---|
| 1 | 9.639 | 0.360 | 0.341 | 0 |
| 2 | 9.571 | 0.430 | 0.318 | 0 |
| 3 | 9.699 | 0.301 | 0.430 | 0 |
| 4 | 9.470 | 0.530 | 0.325 | 0 |
| 5 | 9.623 | 0.379 | 0.333 | 0 |
| 6 | 9.525 | 0.475 | 0.321 | 0 |
| 7 | 9.376 | 0.624 | 0.335 | 0 |
| 8 | 9.689 | 0.311 | 0.535 | 0 |
| 9 | 9.454 | 0.545 | 0.333 | 0 |
| 10 | 9.736 | 0.264 | (GO never rose) | 1 |

With nominal devices: DONE's fall 9.610 ns after CLK, 0.389 ns before the edge, CLK to GO 0.336 ns.

## After: the clear lets go once the cycle's start is cleared

The tree that lands with issue 20: rtl/islant_ctrl.sv clears GO and a flop of the clear's own,
begun (set at every edge), by clr_n = RST_N & ~(DONE & begun), so the clear lets go once begun has
fallen; ctrl/synth.ys sets that AOI to sg13g2_a21oi_2 and GO's flop to sg13g2_dfrbpq_2. The same
command; CI runs the same 10 samples (row read_after_write).

| sample | CLK to DONE fall (ns) | DONE fall before the edge (ns) | read's CLK to GO (ns) | RBL at precharge off (% of VDD) | read lost or wrong |
|---|---|---|---|---|---|
| 1 | 9.562 | 0.438 | 0.300 | 100.7 | 0 |
| 2 | 9.771 | 0.229 | 0.301 | 100.6 | 0 |
| 3 | 9.430 | 0.568 | 0.310 | 100.7 | 0 |
| 4 | 9.575 | 0.425 | 0.309 | 100.8 | 0 |
| 5 | 9.689 | 0.311 | 0.304 | 100.7 | 0 |
| 6 | 9.513 | 0.486 | 0.298 | 100.7 | 0 |
| 7 | 9.504 | 0.495 | 0.302 | 100.7 | 0 |
| 8 | 9.725 | 0.276 | 0.312 | 100.6 | 0 |
| 9 | 9.433 | 0.567 | 0.300 | 100.8 | 0 |
| 10 | 9.598 | 0.402 | 0.307 | 100.7 | 0 |

The samples are not the same devices as before: the kit's mismatch draws follow the netlist's
devices, and the controller's netlist gained a flop, an AOI, an inverter and a tie cell.

Every corner and both ends of the temperature range, nominal devices,
`signoff sim signoff/islant.toml wrrd --samples 0 --at temp=-40,125 -j 5`:

| corner | temperature | CLK to DONE fall (ns) | DONE fall before the edge (ns) | read's CLK to GO (ns) | RBL at precharge off (% of VDD) | read lost or wrong |
|---|---|---|---|---|---|---|
| tt 1.20 V | -40 C | 5.223 | 4.778 | 0.188 | 100.8 | 0 |
| tt 1.20 V | 125 C | 6.762 | 3.238 | 0.196 | 100.7 | 0 |
| ss 1.08 V | -40 C | 8.217 | 1.785 | 0.306 | 100.8 | 0 |
| ss 1.08 V | 125 C | 9.572 | 0.427 | 0.302 | 100.7 | 0 |
| ff 1.32 V | -40 C | 3.708 | 6.292 | 0.127 | 100.8 | 0 |
| ff 1.32 V | 125 C | 5.258 | 4.742 | 0.139 | 100.6 | 0 |
| sf 1.08 V | -40 C | 6.731 | 3.270 | 0.237 | 100.9 | 0 |
| sf 1.08 V | 125 C | 8.043 | 1.957 | 0.234 | 100.8 | 0 |
| fs 1.08 V | -40 C | 6.360 | 3.639 | 0.247 | 100.9 | 0 |
| fs 1.08 V | 125 C | 7.690 | 2.310 | 0.244 | 100.8 | 0 |

## How much room

The read's CLK edge moved earlier by 0.2 to 0.8 ns (scratch copies of benches/wrrd.sp with the
second edge and WE's fall moved together; nominal devices, ss 1.08 V 125 C, the tree that lands):

| edge earlier by (ns) | DONE fall before the edge (ns) | read's CLK to GO (ns) | RBL at precharge off (% of VDD) | read |
|---|---|---|---|---|
| 0 | 0.427 | 0.302 | 100.7 | held |
| 0.2 | 0.230 | 0.302 | 100.6 | held |
| 0.4 | 0.029 | 0.302 | 99.9 | held |
| 0.6 | -0.166 | 0.302 | 95.8 | held |
| 0.7 | -0.268 | 0.302 | 88.8 | held |
| 0.8 | -0.652 | 0.301 | 75.8 | lost: DONE cleared the new GO at once, no wordline |

In the lost read the new GO turned precharge off for a moment while RBL was still rising, so DONE
fell later than in the other rows; SAE fired on the write's bitlines (TRIP still high as WE fell)
and loaded the written 1, so Q came out right, and the bench counts such a read as lost. The read
holds while DONE falls before the new GO rises, about 0.30 ns after the edge at this corner. In
the 10 ns cycle that is 0.73 ns beyond DONE's nominal fall, six times the sigma of DONE's fall over
the 10 samples (0.12 ns); before the mend the read was lost once DONE fell less than about 0.3 ns
before the edge, 0.09 ns from its nominal fall.

These runs rest on the kit's quasi-static PSP form. In its non-quasi-static form, the right one for
the 3 um access device, the far cell's flip is about 3% longer (runs/onecell.md) and the write
replica's cells, the same cells, slow with it; 3% of the 7.3 ns window at ss 1.08 V 125 C would put
DONE's fall about 0.2 ns later and leave about 0.5 ns of the 0.73 ns. That is an estimate from the
one-cell deck's flip, not a run of this bench in that form.
