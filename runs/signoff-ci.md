# Sign-off run of commit 93d1afe (CI, 2026-12-25)

`bash .ci/run` on a clean clone of commit 93d1afe, with an empty HOME, 8 cores: pytest 213 passed,
then `signoff run signoff/islant.toml`, whose verdict was SIGNOFF OPEN (every failed item on
signoff/pending); 1664 s of wall time for the whole of .ci/run, 1615 s of it the spec check.
The table below is signoff's own summary of that run (build/signoff/islant/spec/table.md),
copied here unchanged. The CI run of commit a353515 (comments, docs and tests only changed; 1661 s)
gave the same table to the last digit. Every figure is from the schematic with estimated wire loads: nothing is
drawn yet, so "with the core extracted" in a row's wording is not yet true of its figure
(signoff/pending, extract_*).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, clock edge at the controller to data at the macro's output, at every corner and both ends of the temperature range, with the core extracted | at most 4 | 3.1482 | ns | slow_cold temp=125 | 1.2336 | 3.1482 | met on the schematic |
| bitline split at sense enable on the critical column, at every corner and both ends of the temperature range, with the core extracted | at least 70, at most 250 | 206.53 | mV | fs_hot temp=-40 | 117.27 | 206.53 | met on the schematic |
| bitline split at sense enable over 20 fixed-seed mismatch runs of one read at typical, with the core extracted | at least 70, at most 250 | 176.11 | mV | typ sample 7 | 152.93 | 176.11 | met on the schematic |
| read static noise margin of the cell, at every corner, schematic | at least 130 | 257.39 | mV | fs_hot | 257.39 | 355.65 | met on the schematic |
| a checkerboard and its inverse read back on the critical row and column, in all 20 mismatch runs, schematic | at most 0 | 0 | bits | typ temp=-40 vdd=1.0 sample 1 | 0 | 0 | met on the schematic |
| writes within a 10 ns cycle complete and read back, at every corner and both ends of the temperature range, with the core extracted | at most 0 | 0 | bits | typ temp=-40 | 0 | 0 | met on the schematic |
| standby current of array and periphery, from a transient, schematic | at most 4 | 7.9263 | uA | fast_hot | 7.9263 | 7.9263 | missed on the schematic |
| macro supply current without the controller, alternating reads and writes at 100 MHz, with the core extracted | at most 0.5 | 0.19459 | mA | typ | 0.19459 | 0.19459 | met on the schematic |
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
| stretch: read access within 2.5 ns at every corner and both ends of the temperature range | at most 2.5 | 3.1482 | ns | slow_cold temp=125 | 1.2336 | 3.1482 | missed on the schematic (stretch) |
| stretch: correct reads on the critical row and column at 0.9 V, typical | at most 0 | 0 | bits | typ vdd=0.9 | 0 | 0 | met on the schematic (stretch) |
| each Q edge comes before the self-timed loop ends its SAE pulse, in all 20 mismatch runs at 1.0 V | at least 0 | 1.522 | ns | typ temp=125 vdd=1.0 sample 2 | 1.522 | 1.643 | met on the schematic |
