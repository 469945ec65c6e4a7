# Review table

The findings R1 to R25 of the design review of the plan (shared design-review.md; R21, R23 and R24
belong to later issues), and the findings of issues 6 to 8, 13, 20 and 21, each with the test or run that covers it and its status. Rows R1 to R15
were written for the first cut (issue 2); R11, R12 and R13 are brought up to date in issue 6's
table, R14, R17 and R18 in issue 7's. The first two tables' figures are schematic with estimated
wire loads, from the CI run of commit b36eecb, before the core was drawn; issue 7's table gives the
drawn core's. "CI" is `make test`'s signoff runs. The second round of the review is in
docs/design_review_second_round.md.

| # | finding | fix in the design | test or run | status today |
|---|---|---|---|---|
| R1 | NAND2 predecode raises the wrong wordlines | AND2 predecode (NAND2 + inverter) in islant_decoder | bench rw: data unique to each of words 0, 5, 10, 15; errors and the highest unselected wordline voltage | in CI at every corner (rows function_typ, function): 0 errors, unselected wordlines at most 6.2 mV (fast_hot), 1.8 mV at typ |
| R2 | write drivers enabled from raw GO pulse at a write-then-read boundary | WEN = WE & (WLEN or RWL_FAR) in islant_timing | benches read and write: a write then a read of the opposite data on the critical column, with D driven to the opposite of the word read in every read | in CI at every corner and both temperatures (rows write_readback, read_access): 0 errors |
| R3 | SAE fires in writes and loads Q | WE into the replica; SAE to the sense amplifiers gated off in writes; DONE from the ungated trip, extended in writes; Q latch loaded only while SAE is high | bench write prints q_changes (Q bits that move in a write, counted in errors); bench read reads the opposite data first | in CI: q_changes = 0 at all ten corner and temperature points; every read's Q moved |
| R4 | address against WLEN across the controller boundary | WLEN's rise delayed by a copy of the worst predecode path plus 2.3 FO4 of margin (islant_timing) | bench rw's highest unselected wordline voltage at every corner; the flow's output skew | rw in CI; the flow is not built (signoff/pending, ctrl_bench_reset_flow). Scratch decoder runs: a 100 ps late address bit pulses no wrong wordline at any corner |
| R5 | precharge and WEN end before the wordline closes | PRE_N = GO or RWL_FAR; WEN held until RWL_FAR falls | bench write prints window_ns (WL and WEN both high at the far cell) and flip_ns | in CI: window at least 2.4x the flip time (ff 1.32 V 125 C: 4.03 ns against 1.69 ns); the first cut's five-stage extension gave 1.6x there (DESIGN_NOTES.md) |
| R6 | reset in mid-cycle moves the address | RST_N clears GO only; A, D, WE flops have no reset (rtl/islant_ctrl.sv) | the controller's reset test and a bench case of reset during a write | not built (signoff/pending, ctrl_bench_reset_flow); a scratch ngspice run of the controller alone showed a reset in mid-cycle clearing GO and leaving A, D, WE unchanged, not committed |
| R7 | bench state: no Q edge, stale measures, Q from the operating point | opposite data first; every edge searched in its own cycle with a found flag; worse of rise and fall; .ic on cells and latches | benches read, write, lowv; tests/test_measure.py (known answers, both orders, missing and garbled input) | in CI |
| R8 | corners miss ss 125 C and ff -40 C | rows 1, 2, 5 at both temperature ends of every corner (locked) | those rows; the crossings | rows in CI; the crossings beyond the five corners run by make crossings (runs/crossings.md, issue 6) |
| R9 | function rows blind to address faults | unique data, March order, highest unselected wordline | bench rw | in CI |
| R10 | a late or metastable sense counted right | Q sampled at the next CLK edge, right only within 10% of its rail; slowest SAE-to-Q printed | benches lowv (t_sae_q_max_ns, q_before_sae_fall_ns), read (t_sae_q_ns), rw, write | in CI: lowv 0 errors in 40 mismatch runs at 1.0 V, slowest SAE to Q 0.61 ns, every Q at least 1.78 ns before its SAE falls |
| R11 | the split's untracked floor breaks 250 mV | access device W 0.15 um, L 3 um: read current 7.3 uA at fast_hot, bitline slew 0.37 mV/ps on an estimated 20 fF | bench read at every corner and temperature; the core bench | read in CI: split 98.7 to 168 mV over corners and temperatures; the untracked share is measured since issue 6 (row below); the core bench waits for the drawn core |
| R12 | CI time | critical deck, .ic preloads, rw of 4 words, lowv reads only, KLU and a 50 to 100 ps step | runs/runtime.md | the first cut measured 192 core-minutes (CI of a353515); today about 212, over the budget (row below, runs/runtime.md) |
| R13 | the sizer parks the split on the edge | constraints at sf_cold and fs_hot, objective at ss 125 C | the sizer's log | since issue 6: see the rows of issue 6 below |
| R14 | core row and macro row see different loads | core bench loads its bitlines with schematic sense and write drivers | core and macro splits within 15% at typ | not built (signoff/pending, core_drawn, core_macro_split) |
| R15 | CLK to GO | budget 0.6 ns from the CLK pin; CLK by sg13g2_buf_8; GO loads one gate | bench read prints t_clk_go_ns | in CI: 0.15 ns (ff 1.32 V -40 C) to 0.37 ns (ss 1.08 V -40 C), budget 0.6 ns |

## Issue 6: R11 to R13 brought up to date, R16 to R20, and the issue's own findings

Figures are schematic. "CI" is the CI run recorded in runs/signoff-ci.md; other runs are named.

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| R11 | the split's untracked share | SAE path rebuilt as NAND, two skewed inverters and a skewed driver (islant_sae in cells/islant_replica.sp): SAE's 10-90% rise 0.22 ns at ss 1.08 V 125 C, was 0.36 ns with a shelf | bench read prints untracked_mv (the critical bitline's fall from the trip to SAE at the sense amplifiers), t_sae_rise_ns and the access segments; row untracked_share (at most 80 mV, every corner and both temperatures) | in CI: 14.2 to 52.2 mV over every corner and both temperatures (fs 1.32 V -40 C the most), against at most 80 mV |
| R12 | CI time | the read bench is one preloaded cycle (was three), the write bench four (was five); the retention mode bench at fs_hot only; operating-point guesses (benches/nodeset.py) in every preloaded bench; each Q loads a measured 1.81 fF D pin in place of a clocked flip-flop | runs/runtime.md | measured in CI: about 212 core-minutes and 1940 s on 8 cores (b36eecb), down from 363 (b96d81b); over the 200 budget (signoff/pending, ci_core_minutes) |
| R13 | the sizer parks the split on the edge | strong constraints: split 95 to 190 mV at sf and fs, 1.08 V, at -40 and 125 C; read margin above 0; offset sigma at most 12 mV (Pelgrom from the sense bench's 16.6 mV at the first cut's latch); objective at ss 1.08 V 125 C | make size, runs/size.md (both searches, every point's splits at the four runs); the critical deck at every corner in CI | built; the chosen point (plain Latin hypercube's point 52; the Kriging search's point 70 sits on the sigma and split constraints' edges and leaks 3.72 uA against 3.48, DESIGN_NOTES.md) gives 97.3 to 169.1 mV on the column deck |
| R16 | standby benches end before a biased array settles | VSSA preloaded (.ic) at its clamp level from the hold bench's table, at each corner | benches standby and retention print vssa_mv and its drift over the measured cycle; bench hold finds the level (its drift over the hold) | in CI: drift under 0.1 mV at every corner run (bench retention, five corners, standby helper's runs; CI at fast_hot for standby and fs_hot for retention) |
| R17 | a switched ground takes the NMOS bodies with it | islant_bitcell BL BLB WL VDD VSSA VSS and islant_rcell: pull-down sources on VSSA, every body on VSS | the netlists; tests/test_standby.py compares the standby bench's assembly with islant_macro; LVS of the core when drawn (issue 7) | schematic done; LVS waits for the drawn core (signoff/pending, core_drawn) |
| R18 | CI over 200 core-minutes | read and write benches cut by preloads; the mode bench's full corners outside CI (make retention); the operating-point guesses and D-pin loads of R12 | runs/runtime.md, each addition's cost entered there | still over: about 212 core-minutes in CI (runs/runtime.md; signoff/pending, ci_core_minutes) |
| R19 | a minimum-length cell moves the cost into the bitlines | not chosen: the source bias keeps the 3 um access device (272 cells leak 0.24 uA at fast_hot biased, 1.27 uA for a minimum-length cell before its bitline cost) | one-cell leakage decks (DESIGN_NOTES.md, "Standby") | not applicable to the chosen cell; recorded |
| R20 | a sleeping periphery leaves Q between the rails | the sense amplifiers, their Q latch and driver stay on the unswitched VDD; only the wordline drivers have a header and only the array's ground a footer | bench retention prints q_standby_from_rail_pct; row retention_q_rail (at most 10%) | in CI at fs_hot; 0.07 to 0.08% at the five corners (standby helper's runs, runs/retention.md) |
| 6.1 | set-up: a fresh clone's make demo and make test stopped at a missing .venv | the Makefile makes .venv from requirements.txt for every target that runs Python; make demo says what it runs and how long first, and draws build/demo_rw_typ.png | a fresh clone's make demo and make test (closing note of issue 6) | done |
| 6.2 | standby: row 6 missed at 7.93 uA | array source bias (footer on PRE_N, diode clamp), a 24 um header on the 16 data wordline drivers, block table before and after (DESIGN_NOTES.md) | bench standby (a source a block), rows standby_current; bench retention and bench hold, rows retention_errors, retention_q_rail, retention_cells, retention_cells_mismatch | row 6 met: 3.48 uA at fast_hot (standby on the chosen sizes); 2.5 uA target missed (signoff/pending, standby_target) |
| 6.3 | sense offset unmeasured | the latch pair widened by the sizer to 2.18/0.2 um (was 1.0/0.2) under a 12 mV sigma constraint | bench sense (split searched both ways until Q flips, 20 samples at typ and at ss 1.08 V -40 C), rows sense_offset_sigma, sense_offset_sigma_slow, sense_offset_each, sense_offset_nominal; fault sense_miswire; make margin | sigma 10.6 mV at typ and 10.7 mV at ss -40 C on the chosen sizes (the first cut's latch: 16.2 and 16.6 mV); read margin printed by make test |
| 6.4 | the read path: SAE's shelf at ss 125 C, segments not printed | islant_sae (see R11) | bench read prints CLK-GO, GO-WL, WL-SAE, SAE-Q, SAE's rise, the untracked share | printed in CI; GO-WL 0.75 ns and SAE-Q 0.58 ns at ss 1.08 V 125 C stay over their 0.6 and 0.5 ns budgets (DESIGN_NOTES.md, budget misses) |
| 6.7 | rw data: D and ~D of the four words were four values | 0x3C5A, 0x96E1, 0x5AC3, 0xE187: the eight values differ | tests/test_rw_and_demo.py; bench rw | in CI at every corner |
| 6.9 | lowv at 1.0 V -40 C: in the first CI run of issue 6 (b96d81b) the operating point failed in 7 of the 20 samples and lost the preloads in one more; read's operating point converged only by ngspice's transient fallback | not the circuit: operating-point guesses (benches/nodeset.py, make nodeset: each preloaded bench's own deck, nominal devices, typ -40 C; committed with their inputs' digest) and the Q latches preloaded on QI alone (DESIGN_NOTES.md, "lowv at -40 C") | tests/test_nodeset.py (known answers, log judgement, a stale copy fails); lowv, read, write, rw and power in CI | in CI: lowv 0 errors in all 40 samples at 1.0 V; no singular matrix, stepping or transient operating point in any lowv log (signoff sim of lowv at typ, 41 runs) and no fallback note from signoff in CI |

## Issue 7: R14, R17 and R18 brought up to date, and the issue's findings

Figures are from the drawn core's extraction with the periphery schematic, unless a row says
otherwise. "CI" is the CI run recorded in runs/signoff-ci.md; other runs are named.

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| R14 | core row and macro row see different loads | the core bench (benches/core.sp) wires the drawn core and the macro's periphery at its top as islant_macro does: bitlines loaded by the 16 schematic sense amplifiers and write drivers, SAE by the 16 sense tails; beside it, from the same sources, the critical deck that the read bench runs, generated from the same extraction | rows core_split (signoff/islant_core.toml, five corners, 70 to 250 mV) and core_macro_split (the two splits within 15% at typ) | in CI (e408ba9; signoff/islant_core.toml SIGNOFF PASS): core_split 138 to 190 mV (fast_hot to slow_cold); the two splits within 0.009% at typ (0.38% at fast_hot in the core helper's runs); on the schematic, with no wires in the drawn cells, they were 19% apart at typ, so only the extraction compares |
| R17 | a switched ground takes the NMOS bodies with it | drawn as planned: the pull-down sources on Metal1 VSSA rails at the rows' shared edges, every NMOS in the substrate, which four tie rows tie to VSS (no tie on VSSA) | signoff's LVS of islant_core; the standby table | in CI: LVS match, 1664 devices and 53 ports; standby 3.48 uA at fast_hot, the drawn core's share 0.25 uA |
| R18 | CI over 200 core-minutes | read and write run a critical deck generated from the extraction (make crit, benches/crit_from_ext.py: 434 devices against the core's 1664, the critical row and column, replica column and dummy row as extracted, the other cells summed into loads with their extracted junctions, every kept net's capacitance kept); the layout fault aimed at LVS (12 s) | runs/runtime.md; the generated deck against the whole extracted core: access 1.9326 and 1.9326 ns, split 101.45 and 101.55 mV at typ (first layout, crit helper's runs); core_macro_split | still over: about 275 core-minutes in CI (e408ba9; 212 before the core was drawn): rw 80 and lowv 70 are more than half (runs/runtime.md; signoff/pending, ci_core_minutes) |
| 7.1 | the partition: islant_core held the replica's logic and estimated wires, which the LVS of a drawn core cannot match | islant_core is the array and the replica column (forced and load cells, dummy row, RBL) only; the logic is islant_rlogic in islant_periph; the estimates moved to the schematic critical deck and the sizer (DESIGN_NOTES.md, "The partition of the drawn core") | LVS of the core; tests/test_standby.py (the standby bench's assembly against islant_macro), tests/test_sense.py, tests/test_sizer.py | done |
| 7.2 | RBL beside BL15 pulled the side that stays high: the split a third low | the replica column flipped: its VDD-tied RBLB shields BL15, the VSS line runs beside RBL (DESIGN_NOTES.md, "Drawing the core") | extraction (BL15 to RBL 1.92 fF, then none); read bench on the extracted critical deck; core bench | split at typ 101 mV before, 174 after (core bench); 63.8 mV before at sf 1.08 V 125 C (row 2 missed), 122 after (read bench, signoff sim) |
| 7.3 | a node inside the core in islant_macro keeps its schematic name in a deck, while signoff simulates the flat extraction (x1/n becomes x1_n only for an instance at the deck's top) | the whole-macro decks preload the extraction's own flat names (benches/stimulus.py); benches/measure.py finds a core node under either name; the core bench wires the core at its top; benches/nodeset.py takes rw's and power's guesses from the same extraction | tests/test_measure.py (the name either way, a missing node fails), tests/test_standby.py | done |
| 7.4 | the write window fell under twice the flip time on the extracted core | not fixed in issue 7: the drawn cell flips about 23% slower (its storage nodes' wires), the replica's write extension is unchanged; a longer extension is the fix | bench write prints window_over_flip at the far cell | in CI: 1.96 at ff 1.32 V 125 C (was 2.4 on the schematic), row 5 met (0 errors everywhere); signoff/pending, write_window_budget |

## Issue 8: R4, R6 and R15 brought up to date, and the issue's findings

Figures: the flow's are from the controller's routed layout with its extracted parasitics (OpenSTA,
one Liberty corner at a time, 5% derate); the reset test's and the controller bench's from Icarus
(the RTL and the Yosys netlist with the kit's zero-delay cell models, around the real-number model);
the read and write benches' from the critical deck generated from the core's extraction, periphery
and controller schematic. "CI" is the CI run recorded in runs/signoff-ci.md.

| # | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| R4 | address against WLEN across the controller boundary | WLEN's rise delayed by a copy of the worst predecode path plus 125 ps for the controller's output skew (islant_timing); the flow's SDC lets A, D and WE trail GO by at most that margin and never lead the edge | bench flow prints flow.output_skew_ps, the largest skew of A, D and WE (each bit, both edges) against GO's rise at the fast corner (row ctrl_output_skew, at most 125 ps); bench rw's highest unselected wordline | in CI (d02a587): output skew 40.8 ps at the fast corner (limit 125); rw: 0 errors and the highest unselected wordline at most 13.6 mV (fast_hot) at every corner |
| R6 | reset in mid-cycle moves the address; and (this issue) A, D and WE unknown after a power-up reset, since they had no reset | RST_N clears GO at once; A, D and WE clear to 0 synchronously, at a CLK edge while RST_N is low, so only once GO is low and the wordline closed as at a normal cycle's end (rtl/islant_ctrl.sv) | the reset test in Icarus (bench ctrl: power-up, mid-read and mid-write resets on the RTL and on the Yosys netlist; rows ctrl_reset and ctrl_reset_r6); the write bench's fifth cycle, a write cut by RST_N (rows write_reset_order: the wordline falls before any address bit moves; write_reset_column: no other cell of the critical column changes) | in CI (d02a587): 0 unknown outputs and 0 R6 failures in the reset test (the controller before the clear: 42 unknown bits and 4 R6 failures); in the write bench the wordline falls 7.73 ns (slow_cold 125 C) to 8.17 ns before the first address bit moves, no other cell of the critical column changes, at every corner and both temperatures |
| R15 | CLK to GO | budget 0.6 ns from the CLK pin; CLK by sg13g2_buf_8; GO loads one gate; in the flow, no port buffers (DONT_BUFFER_PORTS) and the clock tree of buf_8 and buf_16, since the stock settings gave 0.81 ns at the slow corner (DESIGN_NOTES.md) | bench read prints t_clk_go_ns (the controller as Yosys's netlist in transistors, ideal clock wiring); the flow's SDC holds GO at the pin within 0.6 ns of CLK at both corners (row ctrl_setup_slow) | in CI (d02a587): t_clk_go_ns 0.15 ns (ff 1.32 V -40 C) to 0.37 ns (ss 1.08 V -40 C) in bench read; the routed controller's GO at 0.595 ns of CLK at the slow corner (setup slack 5.5 ps, row ctrl_setup_slow): the benches' netlist has no clock tree, so a placed controller adds about 0.23 ns to the read access (3.22 ns at ss 1.08 V 125 C, limit 4) |
| 8.1 | the controller's SPICE came from a 714-line Verilog parser of the project's own | Yosys's write_spice on the kit's cells read as black boxes in the kit's port order (ctrl/spice.tcl, ctrl/write_spice.py: port order and checks) | tests/test_write_spice.py (the known answer and the failure cases of the old writer's tests); bench read before and after the change at typ: the same t_clk_go_ns and t_access_ns | done |
| 8.2 | a change of the controller's netlist renames its nodes, and the benches' operating-point guesses then stop ngspice (".nodeset syntax error") | make nodeset after every controller change; tests/test_nodeset.py fails on a stale copy by its digest | the guesses regenerated in this issue | done |
| 8.3 | the model: DONE comes from the ungated trip and leads SAE by 41 ps at typ, so a model that fired SAE only while GO was high never fired it behind a delay-free controller | the trip is the model's event; SAE and DONE follow it with their own delays (T_SAE_DONE may be negative) | tests/test_model.py; bench model; bench ctrl | done |
| 8.4 | the crossings (specification, "The check") and standby as a mode at four corners had run on the schematic only, before the core was drawn | none needed: rerun on the drawn core | make crossings (runs/crossings.md: 42 runs, snm, sense, read, write, standby and hold at seven crossings) and make retention (runs/retention.md), both on the tree of commit f7e87cd | done: every binding row met at every crossing (the access stretch missed, as at the corners); retention 0 errors at typ, slow_cold, fast_hot and sf_cold |
| 8.5 | the replica-ratio fault (K_REP halved) moves the model's split from 168 to 229 mV, not to twice: RWL's rise and each forced cell's charge step are a part of RBL's fall that does not scale with K_REP, so the fault stays inside row 2's 70 to 250 mV | the fault is aimed at the architecture's own target band for the split, 95 to 190 mV (row model_split_target, added with the model); no limit eased, the design unchanged | [[fault]] replica_ratio (make layout crit on the planted copy, bench model at typ) | caught in CI (d02a587): 229 mV |
| 8.6 | the model's block decks hold static inputs (address bits, WE, D, wordlines of the capacitance deck) with ideal DC sources, unused bitlines through 1 ohm to VDD (an ideal 0 V tie stopped KLU), and measure C with a test current | fixtures of the block runs only, each stated in its deck's header; every edge that times a block (CLK, RST_N, ME, PRE_N, DONE) comes through the kit's buffers from a PWL edge, and the transistor read the model is compared with is the read bench itself | model/decks/*.sp headers; bench model's agreement with the read bench (row model_access_agreement) | in CI: 0.36% at typ |
| 8.7 | lowv's schematic critical deck kept the first wire estimates (wordline 9.6 fF, RWL 10.8 fF), which the extraction showed light (29.1 and 52.4 fF) | the deck takes the extraction's figures; the sizer's column deck still has the first estimates | lowv over its 40 mismatch samples at 1.0 V (row 4) | in CI (d02a587): 0 errors, least split 99.4 mV (97 mV with the first estimates); the sizer open (signoff/pending, sizer_wires) |
| 8.8 | pytest took 389 s in the sizer's Kriging test beside busy ngspice runs (BLAS threads on every core) | make pytest runs with one BLAS thread | CI's pytest | 73 s for all 501 tests (d02a587) |
| 8.9 | how the timing differs from a delay chain was stated, not measured | make delay-chain: the same critical read with the trip from an inverter chain sized to the same split at typ 25 C, at the five corners, both temperatures and three crossings | runs/delay_chain.md; docs/datasheet.md | done: replica 122 to 214 mV, chain 94 to 277 mV (over 250 at fs -40 C); not in CI |


## Issue 13: R22 and R25, and the issue's findings

Figures are from the critical deck generated from the drawn core's extraction (the write replica's
columns kept as extracted), periphery schematic, in the kit's quasi-static PSP form, unless a row
names bench onecell (the far cell's access devices in the kit's non-quasi-static form). "CI" is the
CI run recorded in runs/signoff-ci.md.

| # | finding | severity | fix in the design | test or run | status |
|---|---|---|---|---|---|
| R22 | nothing returns the write replica to its start state: after power-up or a write that reset cut it may start a write flipped, and DONE then fires at once | high: a write lost | a 0.5 um PMOS on each write-replica cell's QB tap, on while PRE_N is low (islant_rlogic): QB is pulled high in every precharge, after power-up, after a cut write and after every write; off in every access, and WEN is low in reads, so the cells never flip there | the write bench starts with both write-replica cells preloaded flipped, and writes right after the write that reset cut (benches/stimulus.py, bench write); write_replica_unrestored counts the writes that find a cell off its start state (row write_replica_restored) | in CI (9d76d85): write_replica_unrestored 0 at every corner and both temperatures, with both write-replica cells preloaded flipped and a write right after the cut one; every write reads back (write_readback 0 errors) |
| R25 | CI over its 200 CPU-minutes, and the plan only adds to it | medium: CI over its budget | counted as CPU time (user plus sys of `time bash .ci/run`); rw in 12 cycles (D preloaded in place of the March's first element) with trtol 30; hold's steps through its static hold; onecell's cut writes at the two fractions that bind; the write replica's mismatch on a short deck of its own (bench wrep); R5's row on the write bench's runs rather than on ten more wrep runs | runs/runtime.md, each addition entered with its cut | open: the CI of 9d76d85 took 265 CPU-minutes (15,879 s of user plus sys, 44.9 minutes of wall time on 8 cores) against 200; lowv 75, rw 40, read 36, write 36 of it (signoff/pending, ci_core_minutes; runs/runtime.md) |
| 13.1 | the flipping cell's high storage node rose to 1.635 V and a cut write's rising node fell to -0.35 V in the write bench (quasi-static form), beyond the kit's 1.6 V ratings | high: device ratings | the non-quasi-static form judged right for the 3 um access device, whose channel transit (about 0.3 ns) is longer than the bitline's and the wordline's edges: on the one-cell deck at ff 1.32 V 125 C it gives 1.475 V where the quasi-static form gives 1.653 V (the high excursion is the quasi-static form's), and -0.266 V against -0.344 V in the cut write (the low excursion is real); the data wordline drivers' NMOS cut from 3.2 to 0.65 um so the wordline falls slower than the channel empties (DESIGN_NOTES.md, "Storage nodes and the PSP form") | bench onecell (benches/onecell.py: the far cell on the macro's own decoder, timing, sense amplifier and write drivers with the extraction's capacitors; its access devices on the kit's card as pspnqs103va with swnqs = 5, generated at run time; make onecell for the four forms); rows storage_node_high, storage_node_low, storage_node_low_cut at every corner and both temperatures; the read and write benches print the critical row's and column's nodes in the quasi-static form beside them | in CI (9d76d85): highest 1.490 V (ff 1.32 V -40 C), lowest in full writes and reads -0.055 V (ff 1.32 V -40 C), lowest in a cut write -0.076 V (ss 1.08 V 125 C), all met; the quasi-static benches print 1.635 V and -0.034 V beside them |
| 13.2 | the first storage-node mend (data wordline drivers at 0.8 um, RWL's kept at 3.2 um) let RWL_FAR fall ahead of the data wordlines, so PRE_N and WEN ended with a wordline still at 0.49 to 0.83 V: R5's order broken | high: R5 broken by a mend | RWL's driver at 0.8 um against the data wordlines' 0.65 um, so RWL, with about twice a data wordline's load, falls after every data wordline | the write bench prints the far wordline's level as PRE_N and WEN fall and RWL_FAR's fall after it (row write_end_order, at least 0 at every corner and both temperatures) | in CI (9d76d85): RWL_FAR falls 0.108 ns (ff 1.32 V -40 C) to 0.237 ns after the far data wordline; the wordline is at most 209 mV as PRE_N falls and 162 mV as WEN falls |
| 13.3 | a write ended on a delay chain (the read trip and nine long-channel inverters): the window was 1.96 flips at ff 1.32 V 125 C and DONE fell 9.2 ns after CLK at ss 1.08 V 125 C | medium: a budget of the architecture | the write replica: two islant_bitcell copies on RWL in the drawn core, each on a bitline pair of its own with a real column's load, written through islant_wdrv instances by WEN and, for the second, by WEN and the first's flip; DONE = TRIP and (the second cell flipped or not WE) | the write bench (rows write_window_ratio, write_window_ratio_max, write_cycle_done_fall), bench wrep's 20 samples at typ (row write_window_ratio_mismatch), the model's write from the write replica's block run | in CI (9d76d85): window 2.04 (ff 1.32 V 125 C) to 3.83 (ss 1.08 V -40 C) flips, 2.76 to 3.10 over the 20 samples at typ; CLK to DONE's fall 9.64 ns at ss 1.08 V 125 C; 0 errors everywhere; no inverter chain ends a write; write_window_ratio_max and write_cycle_done_fall open (row 13.4) |
| 13.4 | the write replica's QB tap tracks the far cell's flip (its Q and QB crossing, which ends on the weak 2 um pull-up) only at low tap levels, and logic that detects a low level is slow at 1.08 V and -40 C, so the window spans 2.0 to 3.8 flips over the corners | medium: budgets missed | PMOS-heavy detector on the first tap, DONE's NAND at 0.15 um on the second, DONE_N's NMOS at 1.0 um (six attempts recorded); a tap on Q beside QB is the next step, in the drawn core | the write bench's window ratio at every corner and both temperatures | open: write_window_ratio_max and write_cycle_done_fall in signoff/pending with their best figures |
| 13.5 | signoff/pending's sizer_wires row said the sizer's column deck keeps the first wire estimates, while it has read the extraction's figures from benches/islant_crit.sp since issue 8 | low: a record untrue | the row says what stands: runs/size.md is of the first estimates, and make size has not run since | signoff/pending | done |
| 13.6 | the schematic critical deck of lowv kept RWL's wire at 52.4 fF after the write replica's line took the drawn RWL to 65.2 fF | low: a bench wire stale | the deck to take the extraction's figure | lowv over its 41 runs | open: with 65.2 fF one of the 41 runs (typ -40 C, sample 10) stopped with 'timestep too small', the trap that any deck change moves, so the deck keeps 52.4 fF (least split 95.7 mV in the CI of 9d76d85; 97.2 mV in the 40 runs that ran with 65.2 fF); signoff/pending, lowv_rwl_wire |

## Issues 20 and 21

| # | finding | severity | fix | test or run | status |
|---|---|---|---|---|---|
| 20.1 | at ss 1.08 V 125 C a write's late DONE fall left the GO flop in recovery, losing the next read | high: a read lost | the clear releases once begun, cleared with GO, falls | bench wrrd, row read_after_write | done |
| 21.1 | split, least split and R13's margin read as the macro's, but hold for word 0xC5A3 on column 15; read energy for half of Q moving | low: documents overclaimed | wording narrowed | datasheet, README, benches/margin.py | done |
