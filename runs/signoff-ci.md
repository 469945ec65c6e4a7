# Sign-off run of commit 61f435a (CI, 2026-12-27)

`bash .ci/run` on a clean clone of commit 61f435a beside ../shared, with an empty HOME, 8 cores:
pytest 624 passed (155 s), then `signoff run signoff/islant.toml`, whose verdict was SIGNOFF OPEN
(lock; spec, 42 of 44 items, the two others write_window_ratio_max and write_cycle_done_fall, both
open in signoff/pending; faults, 3 of 3 caught: sense_miswire, replica_ratio, ctrl_ignores_done),
and `signoff run signoff/islant_core.toml`, SIGNOFF PASS (lock, DRC, LVS, pex, the core bench's two
rows, fault core_contact caught; islant_core.area_um2 = 4552.7); the read margin (make margin)
76.9 mV at least; exit 0. /usr/bin/time: 20,572 s user and 106 s sys (345 CPU-minutes), 61.1
minutes of wall time. Against the CI runs of issue 13 (9d76d85, 265 CPU-minutes; 8407dec, 285),
the benches whose decks did not change (onecell, hold, sense) took 1.3 to 1.5 times as long a run,
and bench wrrd is new (9.2 minutes; runs/runtime.md). The CI run of 2086445, whose tree differs only
in the records and documents, the model's write-replica defaults (used by bench ctrl alone) and
benches/margin.py's printed header, gave the same two tables to the last digit, SIGNOFF OPEN and
PASS, exit 0, in 383 CPU-minutes (22,889 s user, 117 s sys) and 65.9 minutes of wall time. The
tables below are signoff's own summaries of the run of 61f435a (build/signoff/islant/spec/table.md
and build/signoff/islant_core/spec/table.md), copied here unchanged.

## signoff/islant.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, clock edge at the controller to data at the macro's output, at every corner and both ends of the temperature range, with the core extracted | at most 4 | 3.1303 | ns | slow_cold temp=125 | 1.2339 | 3.1303 | met on the schematic |
| bitline split at sense enable on the critical column, at every corner and both ends of the temperature range, with the core extracted | at least 70, at most 250 | 210.32 | mV | fs_hot temp=-40 | 119.76 | 210.32 | met on the schematic |
| bitline split at sense enable over 20 fixed-seed mismatch runs of one read at typical, with the core extracted | at least 70, at most 250 | 179.46 | mV | typ sample 18 | 159.95 | 179.46 | met on the schematic |
| read static noise margin of the cell, at every corner, schematic | at least 130 | 257.39 | mV | fs_hot | 257.39 | 355.65 | met on the schematic |
| a checkerboard and its inverse read back on the critical row and column, in all 20 mismatch runs, schematic | at most 0 | 0 | bits | typ temp=-40 vdd=1.0 sample 1 | 0 | 0 | met on the schematic |
| writes within a 10 ns cycle complete and read back, at every corner and both ends of the temperature range, with the core extracted | at most 0 | 0 | bits | typ temp=-40 | 0 | 0 | met on the schematic |
| standby current of array and periphery, from a transient, schematic | at most 4 | 3.4343 | uA | fast_hot | 3.4343 | 3.4343 | met on the schematic |
| macro supply current without the controller, alternating reads and writes at 100 MHz, with the core extracted | at most 0.5 | 0.2294 | mA | typ | 0.2294 | 0.2294 | met on the schematic |
| the real-number model's access time against the transistors', from block runs at the same corner | at most 15 | 0.48292 | % | typ | 0.48292 | 0.48292 | met on the schematic |
| the whole circuit writes and reads a pattern at typical | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| the whole circuit writes and reads a pattern at every corner | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | typ | 0 | 0 | met |
| outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | typ | 0 | 0 | met |
| worst setup slack at the slow corner, 5% derate | at least 0 | 0.0053 | ns | typ | 0.0053 | 0.0053 | met |
| worst hold slack at the slow corner, 5% derate | at least 0 | 0.1468 | ns | typ | 0.1468 | 0.1468 | met |
| worst setup slack at the fast corner, 5% derate | at least 0 | 0.3459 | ns | typ | 0.3459 | 0.3459 | met |
| worst hold slack at the fast corner, 5% derate | at least 0 | 0.0502 | ns | typ | 0.0502 | 0.0502 | met |
| violations left after detailed routing | at most 0 | 0 |  | typ | 0 | 0 | met |
| stretch: read access within 2.5 ns at every corner and both ends of the temperature range | at most 2.5 | 3.1303 | ns | slow_cold temp=125 | 1.2339 | 3.1303 | missed on the schematic (stretch) |
| stretch: correct reads on the critical row and column at 0.9 V, typical | at most 0 | 0 | bits | typ vdd=0.9 | 0 | 0 | met on the schematic (stretch) |
| each Q edge comes before the self-timed loop ends its SAE pulse, in all 20 mismatch runs at 1.0 V | at least 0 | 2.3556 | ns | typ temp=125 vdd=1.0 sample 17 | 2.3556 | 2.7077 | met on the schematic |
| the sense amplifier's input offset, sigma over 20 fixed-seed mismatch runs at typical, schematic | at most 12 | 10.567 | mV | typ, sigma of 20 samples | 10.567 | 10.567 | met on the schematic |
| the sense amplifier's input offset, sigma over the same 20 mismatch runs at ss 1.08 V -40 C, schematic | at most 12 | 10.719 | mV | slow_cold, sigma of 20 samples | 10.719 | 10.719 | met on the schematic |
| each sample's sense offset within the read margin's 4-sigma reserve, 20 fixed-seed mismatch runs at typical, schematic | at least -48, at most 48 | -21.375 | mV | typ sample 18 | -21.375 | 16.375 | met on the schematic |
| the sense amplifier's systematic offset (nominal devices) at every corner, schematic | at least -5, at most 5 | 0.125 | mV | typ | 0.125 | 0.125 | met on the schematic |
| the split's untracked share (R11) on the critical column, at every corner and both ends of the temperature range, schematic | at most 80 | 65.164 | mV | fs_hot temp=-40 | 15.905 | 65.164 | met on the schematic |
| every bit of every word read back right after a standby hold at the array's retention level, schematic | at most 0 | 0 | bits | fs_hot | 0 | 0 | met on the schematic |
| Q within 10% of VDD of its rail through the standby hold (R20), schematic | at most 10 | 0.074331 | % of VDD | fs_hot | 0.074331 | 0.074331 | met on the schematic |
| every cell holds its data at the array's retention level and through its wake, at every corner, schematic | at most 0 | 0 | cells | typ | 0 | 0 | met on the schematic |
| every cell holds its data at the retention level and through its wake, in all 20 mismatch samples at fs_hot, schematic | at most 0 | 0 | cells | fs_hot sample 1 | 0 | 0 | met on the schematic |
| R6 in the Icarus reset test (RTL and Yosys netlist, real-number model): GO falls before any address bit moves, outputs cleared to 0, the controller works after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| R6: in a write cut by reset, row 15's wordline falls before the first address bit moves, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 0 | 7.3243 | ns | slow_cold temp=125 | 7.3243 | 7.9981 | met on the schematic |
| R6: no cell of the critical column but the cut write's own changes over the write bench's run, at every corner and both ends of the temperature range, critical deck from the extracted core | at most 0 | 0 | cells | typ temp=-40 | 0 | 0 | met on the schematic |
| R4: largest skew of A, D and WE (each bit, both edges) against GO's rise at the controller's outputs, fast corner (ff 1.32 V -40 C), 5% derate, routed design with extracted parasitics | at most 125 | 38 | ps | typ | 38 | 38 | met |
| the real-number model's split at SAE, from its equation on parameters from block runs at typical (model, Icarus) | at least 70, at most 250 | 165 | mV | typ | 165 | 165 | met on the schematic |
| the real-number model's split at SAE inside the architecture's target band, on parameters from block runs at typical (model, Icarus) | at least 95, at most 190 | 165 | mV | typ | 165 | 165 | met on the schematic |
| the far cell's window (wordline and WEN above VDD/2) over its flip, the lesser of two writes, in each of 20 fixed-seed mismatch samples at typical, short deck on the critical core generated from the extraction | at least 1.5 | 2.7495 | x | typ sample 15 | 2.7495 | 3.1115 | met on the schematic |
| the read at the edge after a write of the same word, lost or wrong, in each of 10 fixed-seed mismatch samples at ss 1.08 V 125 C, short deck on the critical core generated from the extraction | at most 0 | 0 | reads | slow_cold temp=125 sample 1 | 0 | 0 | met on the schematic |
| R5: RWL_FAR's 50% fall after the far data wordline's in the write bench's two whole writes, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 0 | 0.10739 | ns | fast_hot temp=-40 | 0.10739 | 0.23721 | met on the schematic |
| the far cell's window (wordline and WEN above VDD/2) over its flip, the least of the bench's writes, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 2 | 2.046 | x | fast_hot temp=125 | 2.046 | 3.703 | met on the schematic |
| the same ratio, the greatest of the bench's writes: a window the write replica stretches past three flips wastes the cycle | at most 3 | 3.8325 | x | slow_cold temp=-40 | 2.0942 | 3.8325 | missed on the schematic |
| CLK at the controller's pin to DONE's fall in a write, the slower of the bench's two whole writes, at ss 1.08 V 125 C, critical deck from the extracted core | at most 7 | 9.5987 | ns | slow_cold temp=125 | 9.5987 | 9.5987 | missed on the schematic |
| R22: every write, the one cut by reset too, starts with both write-replica cells in their start state (preloaded flipped at power-up; a write after the cut one), critical deck from the extracted core | at most 0 | 0 | writes | typ temp=-40 | 0 | 0 | met on the schematic |
| the far cell's highest storage node in writes, cut writes and reads, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at most 1.6 | 1.4903 | V | fast_hot temp=-40 | 1.1905 | 1.4903 | met on the schematic |
| the far cell's lowest storage node in full writes and reads, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at least -0.1 | -0.055127 | V | fast_hot temp=-40 | -0.055127 | -0.02195 | met on the schematic |
| the far cell's lowest storage node in a write cut by reset as its wordline closes, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at least -0.1 | -0.07604 | V | slow_cold temp=125 | -0.07604 | -0.024189 | met on the schematic |

## signoff/islant_core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitline split of the critical column at the replica's sense enable, on the drawn and extracted core | at least 70, at most 250 | 187.54 | mV | slow_cold | 137.29 | 187.54 | met |
| 100 \|core.split_mv - core.crit_split_mv\| / core.crit_split_mv: the drawn core's critical-column split against the critical deck's | at most 15 | 0.011068 | % | typ | 0.011068 | 0.011068 | met |
