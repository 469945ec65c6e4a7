# Review table

The findings R1 to R15 of the design review of the plan (shared design-review.md), each with the
test or run that covers it and its status. Figures are schematic (nothing is drawn yet); "CI" is
`signoff run signoff/islant.toml` as `make test` runs it, and the figures quoted are from its run
of commit 93d1afe (runs/signoff-ci.md). The second round of the review is in
doc/design_review.rst.

| # | finding | fix in the design | test or run | status today |
|---|---|---|---|---|
| R1 | NAND2 predecode raises the wrong wordlines | AND2 predecode (NAND2 + inverter) in islant_decoder | bench rw: data unique to each of words 0, 5, 10, 15; errors and the highest unselected wordline voltage | in CI at every corner (rows function_typ, function): 0 errors, unselected wordlines at most 5.5 mV (fast_hot), 1.8 mV at typ |
| R2 | write drivers enabled from raw GO pulse at a write-then-read boundary | WEN = WE & (WLEN or RWL_FAR) in islant_timing | benches read and write: a write then a read of the opposite data on the critical column, with D driven to the opposite of the word read in every read | in CI at every corner and both temperatures (rows write_readback, read_access): 0 errors |
| R3 | SAE fires in writes and loads Q | WE into the replica; SAE to the sense amplifiers gated off in writes; DONE from the ungated trip, extended in writes; Q latch loaded only while SAE is high | bench write prints q_changes (Q bits that move in a write, counted in errors); bench read reads the opposite data first | in CI: q_changes = 0 at all ten corner and temperature points; every read's Q moved |
| R4 | address against WLEN across the controller boundary | WLEN's rise delayed by a copy of the worst predecode path plus 2.3 FO4 of margin (islant_timing) | bench rw's highest unselected wordline voltage at every corner; the flow's output skew | rw in CI; the flow is not built (signoff/pending, ctrl_bench_reset_flow). Scratch decoder runs: a 100 ps late address bit pulses no wrong wordline at any corner |
| R5 | precharge and WEN end before the wordline closes | PRE_N = GO or RWL_FAR; WEN held until RWL_FAR falls | bench write prints window_ns (WL and WEN both high at the far cell) and flip_ns | in CI: window at least 2.4x the flip time (ff 1.32 V 125 C: 3.97 ns against 1.66 ns); the first cut's five-stage extension gave 1.6x there (DESIGN_NOTES.md) |
| R6 | reset in mid-cycle moves the address | RST_N clears GO only; A, D, WE flops have no reset (rtl/islant_ctrl.sv) | the controller's reset test and a bench case of reset during a write | not built (signoff/pending, ctrl_bench_reset_flow); a scratch ngspice run of the controller alone showed a reset in mid-cycle clearing GO and leaving A, D, WE unchanged, not committed |
| R7 | bench state: no Q edge, stale measures, Q from the operating point | opposite data first; every edge searched in its own cycle with a found flag; worse of rise and fall; .ic on cells and latches | benches read, write, lowv; tests/test_measure.py (known answers, both orders, missing and garbled input) | in CI |
| R8 | corners miss ss 125 C and ff -40 C | rows 1, 2, 5 at both temperature ends of every corner (locked) | those rows; the crossings | rows in CI; crossings not run (signoff/pending, crossings) |
| R9 | function rows blind to address faults | unique data, March order, highest unselected wordline | bench rw | in CI |
| R10 | a late or metastable sense counted right | Q sampled at the next CLK edge, right only within 10% of its rail; slowest SAE-to-Q printed | benches lowv (t_sae_q_max_ns, q_before_sae_fall_ns), read (t_sae_q_ns), rw, write | in CI: lowv 0 errors in 40 mismatch runs at 1.0 V, slowest SAE to Q 0.62 ns, every Q at least 1.52 ns before its SAE falls |
| R11 | the split's untracked floor breaks 250 mV | access device W 0.15 um, L 3 um: read current 7.3 uA at fast_hot, bitline slew 0.37 mV/ps on an estimated 20 fF | bench read at every corner and temperature; the core bench | read in CI: split 117 to 207 mV over corners and temperatures; the untracked share is not measured on its own (signoff/pending, untracked_share); the core bench waits for the drawn core |
| R12 | CI time | critical deck, .ic preloads, rw of 4 words, lowv reads only, KLU and a 50 to 100 ps step | runs/runtime.md | measured: 192 core-minutes, 27.7 minutes for the whole of .ci/run on 8 cores (runs/runtime.md) |
| R13 | the sizer parks the split on the edge | constraints at sf_cold and fs_hot, objective at ss 125 C | the sizer's log | not built (signoff/pending, sizer) |
| R14 | core row and macro row see different loads | core bench loads its bitlines with schematic sense and write drivers | core and macro splits within 15% at typ | not built (signoff/pending, core_drawn, core_macro_split) |
| R15 | CLK to GO | budget 0.6 ns from the CLK pin; CLK by sg13g2_buf_8; GO loads one gate | bench read prints t_clk_go_ns | in CI: 0.16 ns (ff 1.32 V -40 C) to 0.40 ns (ss 1.08 V), budget 0.6 ns |
