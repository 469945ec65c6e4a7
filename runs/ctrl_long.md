# The controller's long sequences around the real-number model

`make ctrl-march` and `make ctrl-random` (Makefile; issue 8, part 3), run on 2026-12-26 outside CI.
Each runs ctrl/tb/run.py --only bench: rtl/islant_ctrl.sv (with the synchronous clear of A, D and WE
of issue 8, part 4) driving the real-number model model/islant_macro.sv in Icarus (iverilog -g2012,
zero-delay logic), every read's Q checked at the next CLK edge against a reference memory, the
handshake checked at every edge (ctrl/tb/ctrl_tb.sv's header lists the checks). All figures below
are from the model, with the parameters that `make model-params` wrote from its block runs at each
corner (build/model/CORNER/islant_model_params.svh: extracted core, schematic periphery). The runs were made first while the model was being written, then again on the tree that was
committed with it (make model-params, then make ctrl-march and make ctrl-random, the same day): the
same lines, below; the model's sha256 eeefe6646efe5684... and the parameter files' typ
4aca0586abc4b3d2..., slow_cold ce08f36e0fc3b0c7..., fast_hot 4bcecb4e68a68efb... both times.

The clock period is the bench's own: 1.2 times the macro's shortest cycle at the corner's
parameters, which the bench measures on one write and one read at a 100 ns period before the run
(the longest of GO's rise to DONE's fall, and GO's rise to DONE's rise plus the 0.31 ns that GO
must stay low between cycles), rounded up to 10 ps. The counts include that write and read.

## make ctrl-march

March C- over all 16 words: up or down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0);
up or down (r0); once for each of five data backgrounds and their inverses (0000/FFFF, 5555/AAAA,
3333/CCCC, 0F0F/F0F0, 00FF/FF00, so that every pair of bits in a word differs in at least one
background), 800 cycles a corner with no idle edges. Seed 1 (unused in March order). 0.5 s for the
three corners.

    .venv/bin/python ctrl/tb/run.py --only bench --mode march --params-dir build/model/typ --out build/ctrl_long/march_typ
    ctrl_tb: mode march, seed 1, write cycle 5.093 ns (DONE rise 3.991), read cycle 2.427 ns (DONE rise 1.325), shortest cycle 5.093 ns, period 6.120 ns
    ctrl_tb: 800 cycles, 401 reads checked, 401 writes (401 read back), 0 idle edges, 0 standby edges, 0 failures

    .venv/bin/python ctrl/tb/run.py --only bench --mode march --params-dir build/model/slow_cold --out build/ctrl_long/march_slow_cold
    ctrl_tb: mode march, seed 1, write cycle 6.571 ns (DONE rise 4.859), read cycle 3.544 ns (DONE rise 1.832), shortest cycle 6.571 ns, period 7.890 ns
    ctrl_tb: 800 cycles, 401 reads checked, 401 writes (401 read back), 0 idle edges, 0 standby edges, 0 failures

    .venv/bin/python ctrl/tb/run.py --only bench --mode march --params-dir build/model/fast_hot --out build/ctrl_long/march_fast_hot
    ctrl_tb: mode march, seed 1, write cycle 4.746 ns (DONE rise 3.944), read cycle 1.955 ns (DONE rise 1.153), shortest cycle 4.746 ns, period 5.700 ns
    ctrl_tb: 800 cycles, 401 reads checked, 401 writes (401 read back), 0 idle edges, 0 standby edges, 0 failures

0 failures at each corner. That the March order finds an address fault was shown on a scratch copy
of the model that ignores address bit 3 (words 8 to 15 alias 0 to 7; build/h2, not committed):
160 failures with make model-params' typ parameters.

## make ctrl-random

100,000 cycles a corner at slow_cold and fast_hot, seed 1 (CTRL_SEED), the 16 words written once
first: 42% reads, 42% writes, 8% idle edges (ME low for one edge), 8% standby stretches (ME low
for 2 to 8 edges, so they hold 31% of the edges), random A_I, D_I and WE_I while ME is low. 7.9 s
for both corners.

    .venv/bin/python ctrl/tb/run.py --only bench --mode random --cycles 100000 --seed 1 --params-dir build/model/slow_cold --out build/ctrl_long/random_slow_cold
    ctrl_tb: mode random, seed 1, write cycle 6.571 ns (DONE rise 4.859), read cycle 3.544 ns (DONE rise 1.832), shortest cycle 6.571 ns, period 7.890 ns
    ctrl_tb: 100000 cycles, 31579 reads checked, 31591 writes (15769 read back), 6005 idle edges, 30827 standby edges, 0 failures

    .venv/bin/python ctrl/tb/run.py --only bench --mode random --cycles 100000 --seed 1 --params-dir build/model/fast_hot --out build/ctrl_long/random_fast_hot
    ctrl_tb: mode random, seed 1, write cycle 4.746 ns (DONE rise 3.944), read cycle 1.955 ns (DONE rise 1.153), shortest cycle 4.746 ns, period 5.700 ns
    ctrl_tb: 100000 cycles, 31579 reads checked, 31591 writes (15769 read back), 6005 idle edges, 30827 standby edges, 0 failures

0 failures at both corners. "Read back" counts the writes whose word was read before it was written
again.

## Not run

The random sequence at typ (CI's bench ctrl runs 2,000 random cycles at the model's default
parameters every run); sf_cold and fs_hot (make model-params writes typ, slow_cold and fast_hot);
any run of the controller's netlist with delays (Icarus runs the kit's cell models at zero delay);
the long sequences as transistors.
