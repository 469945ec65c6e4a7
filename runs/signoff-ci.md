# Sign-off run of commit 8407dec (CI, 2026-12-26)

`bash .ci/run` on a clean clone of commit 8407dec beside ../shared, with an empty HOME, 8 cores:
pytest 605 passed (86 s), then `signoff run signoff/islant.toml`, whose verdict was SIGNOFF OPEN
(lock; spec, 41 of 43 items, the two others write_window_ratio_max and write_cycle_done_fall, both
open in signoff/pending; faults, 3 of 3 caught: sense_miswire, replica_ratio, ctrl_ignores_done),
and `signoff run signoff/islant_core.toml`, SIGNOFF PASS (lock, DRC, LVS, pex, the core bench's two
rows, fault core_contact caught; islant_core.area_um2 = 4552.7); the read margin (make margin)
76.9 mV at least; exit 0. /usr/bin/time: 16,993 s user and 109 s sys (285 CPU-minutes), 49.1
minutes of wall time. The CI run of 9d76d85 before it, whose tree differs only in the datasheet's
table script, the flow's clock period (9.51 to 9.95 ns; the flow's figures did not move), the
model's default parameters (used by bench ctrl alone) and the documents, gave the same table to the
last digit, SIGNOFF OPEN and PASS, exit 0, in 265 CPU-minutes (15,879 s) and 44.9 minutes; the
difference in CPU time is the machine's, not the work's. The tables below are signoff's own
summaries of the run of 8407dec (build/signoff/islant/spec/table.md and
build/signoff/islant_core/spec/table.md), copied here unchanged.

## signoff/islant.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, clock edge at the controller to data at the macro's output, at every corner and both ends of the temperature range, with the core extracted | at most 4 | 3.1821 | ns | slow_cold temp=125 | 1.2545 | 3.1821 | met on the schematic |
| bitline split at sense enable on the critical column, at every corner and both ends of the temperature range, with the core extracted | at least 70, at most 250 | 210.08 | mV | fs_hot temp=-40 | 119.79 | 210.08 | met on the schematic |
| bitline split at sense enable over 20 fixed-seed mismatch runs of one read at typical, with the core extracted | at least 70, at most 250 | 178.78 | mV | typ sample 20 | 162.94 | 178.78 | met on the schematic |
| read static noise margin of the cell, at every corner, schematic | at least 130 | 257.39 | mV | fs_hot | 257.39 | 355.65 | met on the schematic |
| a checkerboard and its inverse read back on the critical row and column, in all 20 mismatch runs, schematic | at most 0 | 0 | bits | typ temp=-40 vdd=1.0 sample 1 | 0 | 0 | met on the schematic |
| writes within a 10 ns cycle complete and read back, at every corner and both ends of the temperature range, with the core extracted | at most 0 | 0 | bits | typ temp=-40 | 0 | 0 | met on the schematic |
| standby current of array and periphery, from a transient, schematic | at most 4 | 3.4341 | uA | fast_hot | 3.4341 | 3.4341 | met on the schematic |
| macro supply current without the controller, alternating reads and writes at 100 MHz, with the core extracted | at most 0.5 | 0.22905 | mA | typ | 0.22905 | 0.22905 | met on the schematic |
| the real-number model's access time against the transistors', from block runs at the same corner | at most 15 | 0.32614 | % | typ | 0.32614 | 0.32614 | met on the schematic |
| the whole circuit writes and reads a pattern at typical | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| the whole circuit writes and reads a pattern at every corner | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | typ | 0 | 0 | met |
| outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | typ | 0 | 0 | met |
| worst setup slack at the slow corner, 5% derate | at least 0 | 0.0055 | ns | typ | 0.0055 | 0.0055 | met |
| worst hold slack at the slow corner, 5% derate | at least 0 | 0.1265 | ns | typ | 0.1265 | 0.1265 | met |
| worst setup slack at the fast corner, 5% derate | at least 0 | 0.346 | ns | typ | 0.346 | 0.346 | met |
| worst hold slack at the fast corner, 5% derate | at least 0 | 0.0484 | ns | typ | 0.0484 | 0.0484 | met |
| violations left after detailed routing | at most 0 | 0 |  | typ | 0 | 0 | met |
| stretch: read access within 2.5 ns at every corner and both ends of the temperature range | at most 2.5 | 3.1821 | ns | slow_cold temp=125 | 1.2545 | 3.1821 | missed on the schematic (stretch) |
| stretch: correct reads on the critical row and column at 0.9 V, typical | at most 0 | 0 | bits | typ vdd=0.9 | 0 | 0 | met on the schematic (stretch) |
| each Q edge comes before the self-timed loop ends its SAE pulse, in all 20 mismatch runs at 1.0 V | at least 0 | 2.3171 | ns | typ temp=125 vdd=1.0 sample 1 | 2.3171 | 2.7065 | met on the schematic |
| the sense amplifier's input offset, sigma over 20 fixed-seed mismatch runs at typical, schematic | at most 12 | 10.567 | mV | typ, sigma of 20 samples | 10.567 | 10.567 | met on the schematic |
| the sense amplifier's input offset, sigma over the same 20 mismatch runs at ss 1.08 V -40 C, schematic | at most 12 | 10.719 | mV | slow_cold, sigma of 20 samples | 10.719 | 10.719 | met on the schematic |
| each sample's sense offset within the read margin's 4-sigma reserve, 20 fixed-seed mismatch runs at typical, schematic | at least -48, at most 48 | -21.375 | mV | typ sample 18 | -21.375 | 16.375 | met on the schematic |
| the sense amplifier's systematic offset (nominal devices) at every corner, schematic | at least -5, at most 5 | 0.125 | mV | typ | 0.125 | 0.125 | met on the schematic |
| the split's untracked share (R11) on the critical column, at every corner and both ends of the temperature range, schematic | at most 80 | 64.827 | mV | fs_hot temp=-40 | 15.973 | 64.827 | met on the schematic |
| every bit of every word read back right after a standby hold at the array's retention level, schematic | at most 0 | 0 | bits | fs_hot | 0 | 0 | met on the schematic |
| Q within 10% of VDD of its rail through the standby hold (R20), schematic | at most 10 | 0.070527 | % of VDD | fs_hot | 0.070527 | 0.070527 | met on the schematic |
| every cell holds its data at the array's retention level and through its wake, at every corner, schematic | at most 0 | 0 | cells | typ | 0 | 0 | met on the schematic |
| every cell holds its data at the retention level and through its wake, in all 20 mismatch samples at fs_hot, schematic | at most 0 | 0 | cells | fs_hot sample 1 | 0 | 0 | met on the schematic |
| R6 in the Icarus reset test (RTL and Yosys netlist, real-number model): GO falls before any address bit moves, outputs cleared to 0, the controller works after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| R6: in a write cut by reset, row 15's wordline falls before the first address bit moves, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 0 | 7.2765 | ns | slow_cold temp=125 | 7.2765 | 7.9799 | met on the schematic |
| R6: no cell of the critical column but the cut write's own changes over the write bench's run, at every corner and both ends of the temperature range, critical deck from the extracted core | at most 0 | 0 | cells | typ temp=-40 | 0 | 0 | met on the schematic |
| R4: largest skew of A, D and WE (each bit, both edges) against GO's rise at the controller's outputs, fast corner (ff 1.32 V -40 C), 5% derate, routed design with extracted parasitics | at most 125 | 40.8 | ps | typ | 40.8 | 40.8 | met |
| the real-number model's split at SAE, from its equation on parameters from block runs at typical (model, Icarus) | at least 70, at most 250 | 165.25 | mV | typ | 165.25 | 165.25 | met on the schematic |
| the real-number model's split at SAE inside the architecture's target band, on parameters from block runs at typical (model, Icarus) | at least 95, at most 190 | 165.25 | mV | typ | 165.25 | 165.25 | met on the schematic |
| the far cell's window (wordline and WEN above VDD/2) over its flip, the lesser of two writes, in each of 20 fixed-seed mismatch samples at typical, short deck on the critical core generated from the extraction | at least 1.5 | 2.7606 | x | typ sample 2 | 2.7606 | 3.0995 | met on the schematic |
| R5: RWL_FAR's 50% fall after the far data wordline's in the write bench's two whole writes, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 0 | 0.10755 | ns | fast_hot temp=-40 | 0.10755 | 0.2372 | met on the schematic |
| the far cell's window (wordline and WEN above VDD/2) over its flip, the least of the bench's writes, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 2 | 2.0397 | x | fast_hot temp=125 | 2.0397 | 3.6927 | met on the schematic |
| the same ratio, the greatest of the bench's writes: a window the write replica stretches past three flips wastes the cycle | at most 3 | 3.829 | x | slow_cold temp=-40 | 2.0873 | 3.829 | missed on the schematic |
| CLK at the controller's pin to DONE's fall in a write, the slower of the bench's two whole writes, at ss 1.08 V 125 C, critical deck from the extracted core | at most 7 | 9.6392 | ns | slow_cold temp=125 | 9.6392 | 9.6392 | missed on the schematic |
| R22: every write, the one cut by reset too, starts with both write-replica cells in their start state (preloaded flipped at power-up; a write after the cut one), critical deck from the extracted core | at most 0 | 0 | writes | typ temp=-40 | 0 | 0 | met on the schematic |
| the far cell's highest storage node in writes, cut writes and reads, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at most 1.6 | 1.4903 | V | fast_hot temp=-40 | 1.1905 | 1.4903 | met on the schematic |
| the far cell's lowest storage node in full writes and reads, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at least -0.1 | -0.055127 | V | fast_hot temp=-40 | -0.055127 | -0.02195 | met on the schematic |
| the far cell's lowest storage node in a write cut by reset as its wordline closes, non-quasi-static access devices, at every corner and both ends of the temperature range, extracted wires on a schematic cell | at least -0.1 | -0.07604 | V | slow_cold temp=125 | -0.07604 | -0.024189 | met on the schematic |

## signoff/islant_core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitline split of the critical column at the replica's sense enable, on the drawn and extracted core | at least 70, at most 250 | 187.47 | mV | slow_cold | 136.97 | 187.47 | met |
| 100 \|core.split_mv - core.crit_split_mv\| / core.crit_split_mv: the drawn core's critical-column split against the critical deck's | at most 15 | 0.0084672 | % | typ | 0.0084672 | 0.0084672 | met |
