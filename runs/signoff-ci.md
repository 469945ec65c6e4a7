# Sign-off run of commit e408ba9 (CI, 2026-12-26)

`bash .ci/run` on a clean clone of commit e408ba9, with an empty HOME, 8 cores: pytest 412 passed,
then `signoff run signoff/islant.toml`, whose verdict was SIGNOFF OPEN (every failed item on
signoff/pending; fault sense_miswire caught), and `signoff run signoff/islant_core.toml`, SIGNOFF
PASS (DRC, LVS, pex, the core bench's two rows, fault core_contact caught); exit 0, 2626 s of wall
time for the whole of .ci/run. The tables below are signoff's own summaries of that run
(build/signoff/islant/spec/table.md and build/signoff/islant_core/spec/table.md), copied here
unchanged.

What each figure is made from (signoff's status words say "met on the schematic" wherever any block
of the run is schematic; here the periphery always is):
- read_access, bitline_split, bitline_split_mismatch, untracked_share, the access stretch (bench
  read) and write_readback (bench write): the critical deck generated from the drawn core's
  extraction (make crit; the critical row and column, the replica column and the dummy row as
  extracted, the other cells as loads from the same extraction), the periphery schematic.
- function_typ, function (rw), standby_current, supply_current (power), retention_errors,
  retention_q_rail (retention), retention_cells(_mismatch) (hold): the drawn core's extraction,
  which signoff simulates for islant_core, with the periphery schematic.
- read_snm (snm), low_supply_checkerboard and its guard row and stretch (lowv), the sense rows:
  schematic, as the specification asks for rows 3 and 4.
- core_split and core_macro_split (signoff/islant_core.toml): the extraction, with the periphery
  schematic.

The CI run of 4ad9bfa before it (the same tree but rw's step) ended SIGNOFF FAIL: rw at fast_hot
stopped with 'timestep too small' at 45.37 ns (DESIGN_NOTES.md, "rw at fast_hot"); its other
figures were this table's.

Earlier CI runs, of issue 6 (schematic): b96d81b ended SIGNOFF FAIL (3056 s): 7 of the 40 lowv runs at 1.0 V
-40 C gave no value (a failed operating point) and one more read 8 bits wrong from lost preloads
(DESIGN_NOTES.md, "lowv at -40 C"); every other row was met. 2ad2afa (the operating-point guesses)
ended SIGNOFF OPEN in 2104 s, with the figures of b36eecb's run (the last schematic table, in this
file's history) but for the Q loads' flip-flops (read access
3.2072 ns at ss 1.08 V 125 C, split 98.863 to 168.31 mV, untracked share at most 52.227 mV); its
cost is in runs/runtime.md.

The CI run of commit cd5de30 (comments of three bench decks, their regenerated operating-point
guesses, docs and signoff/pending changed) gave b36eecb's table to the last digit, SIGNOFF OPEN,
exit 0, in 2281 s; a fresh clone's `make pytest` (342 passed) shared the machine for 10 minutes of
it, so its time is not a measure of CI's cost: runs/runtime.md keeps that of b36eecb.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, clock edge at the controller to data at the macro's output, at every corner and both ends of the temperature range, with the core extracted | at most 4 | 3.2235 | ns | slow_cold temp=125 | 1.2723 | 3.2235 | met on the schematic |
| bitline split at sense enable on the critical column, at every corner and both ends of the temperature range, with the core extracted | at least 70, at most 250 | 213.91 | mV | fs_hot temp=-40 | 122.3 | 213.91 | met on the schematic |
| bitline split at sense enable over 20 fixed-seed mismatch runs of one read at typical, with the core extracted | at least 70, at most 250 | 184.78 | mV | typ sample 19 | 165.53 | 184.78 | met on the schematic |
| read static noise margin of the cell, at every corner, schematic | at least 130 | 257.39 | mV | fs_hot | 257.39 | 355.65 | met on the schematic |
| a checkerboard and its inverse read back on the critical row and column, in all 20 mismatch runs, schematic | at most 0 | 0 | bits | typ temp=-40 vdd=1.0 sample 1 | 0 | 0 | met on the schematic |
| writes within a 10 ns cycle complete and read back, at every corner and both ends of the temperature range, with the core extracted | at most 0 | 0 | bits | typ temp=-40 | 0 | 0 | met on the schematic |
| standby current of array and periphery, from a transient, schematic | at most 4 | 3.4816 | uA | fast_hot | 3.4816 | 3.4816 | met on the schematic |
| macro supply current without the controller, alternating reads and writes at 100 MHz, with the core extracted | at most 0.5 | 0.22124 | mA | typ | 0.22124 | 0.22124 | met on the schematic |
| the real-number model's access time against the transistors', from block runs at the same corner | at most 15 |  | % |  |  |  | not measured |
| the whole circuit writes and reads a pattern at typical | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| the whole circuit writes and reads a pattern at every corner | at most 0 | 0 | bits | typ | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| stretch: read access within 2.5 ns at every corner and both ends of the temperature range | at most 2.5 | 3.2235 | ns | slow_cold temp=125 | 1.2723 | 3.2235 | missed on the schematic (stretch) |
| stretch: correct reads on the critical row and column at 0.9 V, typical | at most 0 | 0 | bits | typ vdd=0.9 | 0 | 0 | met on the schematic (stretch) |
| each Q edge comes before the self-timed loop ends its SAE pulse, in all 20 mismatch runs at 1.0 V | at least 0 | 1.7601 | ns | typ temp=125 vdd=1.0 sample 5 | 1.7601 | 1.946 | met on the schematic |
| the sense amplifier's input offset, sigma over 20 fixed-seed mismatch runs at typical, schematic | at most 12 | 10.58 | mV | typ, sigma of 20 samples | 10.58 | 10.58 | met on the schematic |
| the sense amplifier's input offset, sigma over the same 20 mismatch runs at ss 1.08 V -40 C, schematic | at most 12 | 10.719 | mV | slow_cold, sigma of 20 samples | 10.719 | 10.719 | met on the schematic |
| each sample's sense offset within the read margin's 4-sigma reserve, 20 fixed-seed mismatch runs at typical, schematic | at least -48, at most 48 | -21.375 | mV | typ sample 18 | -21.375 | 16.375 | met on the schematic |
| the sense amplifier's systematic offset (nominal devices) at every corner, schematic | at least -5, at most 5 | 0.125 | mV | typ | 0.125 | 0.125 | met on the schematic |
| the split's untracked share (R11) on the critical column, at every corner and both ends of the temperature range, schematic | at most 80 | 66.527 | mV | fs_hot temp=-40 | 16.564 | 66.527 | met on the schematic |
| every bit of every word read back right after a standby hold at the array's retention level, schematic | at most 0 | 0 | bits | fs_hot | 0 | 0 | met on the schematic |
| Q within 10% of VDD of its rail through the standby hold (R20), schematic | at most 10 | 0.070527 | % of VDD | fs_hot | 0.070527 | 0.070527 | met on the schematic |
| every cell holds its data at the array's retention level and through its wake, at every corner, schematic | at most 0 | 0 | cells | typ | 0 | 0 | met on the schematic |
| every cell holds its data at the retention level and through its wake, in all 20 mismatch samples at fs_hot, schematic | at most 0 | 0 | cells | fs_hot sample 1 | 0 | 0 | met on the schematic |

## signoff/islant_core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitline split of the critical column at the replica's sense enable, on the drawn and extracted core | at least 70, at most 250 | 189.55 | mV | slow_cold | 138.25 | 189.55 | met |
| 100 \|core.split_mv - core.crit_split_mv\| / core.crit_split_mv: the drawn core's critical-column split against the critical deck's | at most 15 | 0.0091172 | % | typ | 0.0091172 | 0.0091172 | met |
