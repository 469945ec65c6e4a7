# Sign-off run of commit d02a587 (CI, 2026-12-26)

`bash .ci/run` on a clean clone of commit d02a587, with an empty HOME, 8 cores: pytest 501 passed
(73 s), then `signoff run signoff/islant.toml`, whose verdict was SIGNOFF PASS (lock; spec, 34 of 34
items; faults, 3 of 3 caught: sense_miswire, replica_ratio, ctrl_ignores_done), and
`signoff run signoff/islant_core.toml`, SIGNOFF PASS (lock, DRC, LVS, pex, the core bench's two
rows, fault core_contact caught; islant_core.area_um2 = 4022.3); the read margin (make margin)
79.4 mV at least; exit 0, 2590 s of wall time for the whole of .ci/run (`time`: 272 minutes of user
CPU). The CI run of f7e87cd before it (the same tree but lowv's wire figures and the documents) also
ended SIGNOFF PASS on both configurations, in 2443 s, with the same figures in every row but lowv's
(least split 97 mV there, 99.4 mV here). The tables below are signoff's own summaries of that run (build/signoff/islant/spec/table.md
and build/signoff/islant_core/spec/table.md), copied here unchanged.

What each figure is made from (signoff's status words say "met on the schematic" wherever any block
of the run is schematic; here the periphery always is, and "met" alone where a command's figures
are taken as printed):
- read_access, bitline_split, bitline_split_mismatch, untracked_share, the access stretch (bench
  read), write_readback, write_reset_order and write_reset_column (bench write): the critical deck
  generated from the drawn core's extraction (make crit), the periphery and the controller schematic.
- function_typ, function (rw), standby_current, supply_current (power), retention_errors,
  retention_q_rail (retention), retention_cells(_mismatch) (hold): the drawn core's extraction,
  which signoff simulates for islant_core, with the periphery schematic.
- read_snm (snm), low_supply_checkerboard and its guard row and stretch (lowv), the sense rows:
  schematic, as the specification asks for rows 3 and 4.
- model_access_agreement, model_split, model_split_target (bench model): the real-number model on
  parameters from block runs at typ (extracted core, schematic periphery), against the read bench's
  deck at typ.
- ctrl_bench, ctrl_reset, ctrl_reset_r6 (bench ctrl): Icarus, the controller's RTL around the model
  at its default parameters, and the reset test on the RTL and on the Yosys netlist with the kit's
  cell models.
- ctrl_setup_slow, ctrl_hold_slow, ctrl_setup_fast, ctrl_hold_fast, ctrl_route, ctrl_output_skew
  (bench flow): the controller's routed layout from the kit's stock OpenROAD flow, OpenSTA with its
  extracted parasitics, one Liberty corner at a time, 5% derate.
- core_split and core_macro_split (signoff/islant_core.toml): the extraction, with the periphery
  schematic.

## signoff/islant.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, clock edge at the controller to data at the macro's output, at every corner and both ends of the temperature range, with the core extracted | at most 4 | 3.2234 | ns | slow_cold temp=125 | 1.2721 | 3.2234 | met on the schematic |
| bitline split at sense enable on the critical column, at every corner and both ends of the temperature range, with the core extracted | at least 70, at most 250 | 213.86 | mV | fs_hot temp=-40 | 122.28 | 213.86 | met on the schematic |
| bitline split at sense enable over 20 fixed-seed mismatch runs of one read at typical, with the core extracted | at least 70, at most 250 | 181.73 | mV | typ sample 19 | 162.86 | 181.73 | met on the schematic |
| read static noise margin of the cell, at every corner, schematic | at least 130 | 257.39 | mV | fs_hot | 257.39 | 355.65 | met on the schematic |
| a checkerboard and its inverse read back on the critical row and column, in all 20 mismatch runs, schematic | at most 0 | 0 | bits | typ temp=-40 vdd=1.0 sample 1 | 0 | 0 | met on the schematic |
| writes within a 10 ns cycle complete and read back, at every corner and both ends of the temperature range, with the core extracted | at most 0 | 0 | bits | typ temp=-40 | 0 | 0 | met on the schematic |
| standby current of array and periphery, from a transient, schematic | at most 4 | 3.4816 | uA | fast_hot | 3.4816 | 3.4816 | met on the schematic |
| macro supply current without the controller, alternating reads and writes at 100 MHz, with the core extracted | at most 0.5 | 0.22124 | mA | typ | 0.22124 | 0.22124 | met on the schematic |
| the real-number model's access time against the transistors', from block runs at the same corner | at most 15 | 0.36062 | % | typ | 0.36062 | 0.36062 | met on the schematic |
| the whole circuit writes and reads a pattern at typical | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| the whole circuit writes and reads a pattern at every corner | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | typ | 0 | 0 | met |
| outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | typ | 0 | 0 | met |
| worst setup slack at the slow corner, 5% derate | at least 0 | 0.0055 | ns | typ | 0.0055 | 0.0055 | met |
| worst hold slack at the slow corner, 5% derate | at least 0 | 0.1265 | ns | typ | 0.1265 | 0.1265 | met |
| worst setup slack at the fast corner, 5% derate | at least 0 | 0.346 | ns | typ | 0.346 | 0.346 | met |
| worst hold slack at the fast corner, 5% derate | at least 0 | 0.0484 | ns | typ | 0.0484 | 0.0484 | met |
| violations left after detailed routing | at most 0 | 0 |  | typ | 0 | 0 | met |
| stretch: read access within 2.5 ns at every corner and both ends of the temperature range | at most 2.5 | 3.2234 | ns | slow_cold temp=125 | 1.2721 | 3.2234 | missed on the schematic (stretch) |
| stretch: correct reads on the critical row and column at 0.9 V, typical | at most 0 | 0 | bits | typ vdd=0.9 | 0 | 0 | met on the schematic (stretch) |
| each Q edge comes before the self-timed loop ends its SAE pulse, in all 20 mismatch runs at 1.0 V | at least 0 | 1.7839 | ns | typ temp=125 vdd=1.0 sample 5 | 1.7839 | 1.9638 | met on the schematic |
| the sense amplifier's input offset, sigma over 20 fixed-seed mismatch runs at typical, schematic | at most 12 | 10.58 | mV | typ, sigma of 20 samples | 10.58 | 10.58 | met on the schematic |
| the sense amplifier's input offset, sigma over the same 20 mismatch runs at ss 1.08 V -40 C, schematic | at most 12 | 10.719 | mV | slow_cold, sigma of 20 samples | 10.719 | 10.719 | met on the schematic |
| each sample's sense offset within the read margin's 4-sigma reserve, 20 fixed-seed mismatch runs at typical, schematic | at least -48, at most 48 | -21.375 | mV | typ sample 18 | -21.375 | 16.375 | met on the schematic |
| the sense amplifier's systematic offset (nominal devices) at every corner, schematic | at least -5, at most 5 | 0.125 | mV | typ | 0.125 | 0.125 | met on the schematic |
| the split's untracked share (R11) on the critical column, at every corner and both ends of the temperature range, schematic | at most 80 | 66.471 | mV | fs_hot temp=-40 | 16.227 | 66.471 | met on the schematic |
| every bit of every word read back right after a standby hold at the array's retention level, schematic | at most 0 | 0 | bits | fs_hot | 0 | 0 | met on the schematic |
| Q within 10% of VDD of its rail through the standby hold (R20), schematic | at most 10 | 0.070527 | % of VDD | fs_hot | 0.070527 | 0.070527 | met on the schematic |
| every cell holds its data at the array's retention level and through its wake, at every corner, schematic | at most 0 | 0 | cells | typ | 0 | 0 | met on the schematic |
| every cell holds its data at the retention level and through its wake, in all 20 mismatch samples at fs_hot, schematic | at most 0 | 0 | cells | fs_hot sample 1 | 0 | 0 | met on the schematic |
| R6 in the Icarus reset test (RTL and Yosys netlist, real-number model): GO falls before any address bit moves, outputs cleared to 0, the controller works after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| R6: in a write cut by reset, row 15's wordline falls before the first address bit moves, at every corner and both ends of the temperature range, critical deck from the extracted core | at least 0 | 7.7263 | ns | slow_cold temp=125 | 7.7263 | 8.1707 | met on the schematic |
| R6: no cell of the critical column but the cut write's own changes over the write bench's run, at every corner and both ends of the temperature range, critical deck from the extracted core | at most 0 | 0 | cells | typ temp=-40 | 0 | 0 | met on the schematic |
| R4: largest skew of A, D and WE (each bit, both edges) against GO's rise at the controller's outputs, fast corner (ff 1.32 V -40 C), 5% derate, routed design with extracted parasitics | at most 125 | 40.8 | ps | typ | 40.8 | 40.8 | met |
| the real-number model's split at SAE, from its equation on parameters from block runs at typical (model, Icarus) | at least 70, at most 250 | 168.14 | mV | typ | 168.14 | 168.14 | met on the schematic |
| the real-number model's split at SAE inside the architecture's target band, on parameters from block runs at typical (model, Icarus) | at least 95, at most 190 | 168.14 | mV | typ | 168.14 | 168.14 | met on the schematic |

## signoff/islant_core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitline split of the critical column at the replica's sense enable, on the drawn and extracted core | at least 70, at most 250 | 189.55 | mV | slow_cold | 138.25 | 189.55 | met |
| 100 \|core.split_mv - core.crit_split_mv\| / core.crit_split_mv: the drawn core's critical-column split against the critical deck's | at most 15 | 0.0091172 | % | typ | 0.0091172 | 0.0091172 | met |
