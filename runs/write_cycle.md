# The write cycle and the least cycle, before and after the write replica (issue 13)

CLK at the controller's pin to DONE's 50% fall, the slower of each bench's two whole writes and of
its two reads, and the least cycle as issue 13 defined it (the slower of the two, then GO low for
0.31 ns before the next edge). Since issue 20 the GO flop's clear lets go before DONE falls, and the
least cycle is the slower DONE fall alone (docs/datasheet.md, "Timing"; runs/read_after_write.md).
Both runs are bench write at every corner and both ends of the temperature range, nominal devices,
on the critical deck generated from each tree's extracted core, periphery schematic, in the kit's
quasi-static PSP form.

- Before: the tree of 9319e13 (a write ends on the replica's trip and nine long-channel inverters),
  `signoff sim -j 8 signoff/islant.toml write --samples 0` on a clone of that commit with its own
  `make all crit`. That tree's benches/measure.py prints no DONE fall, so the figures were taken from
  each run's write.txt with benches/measure.py's read_table and crossing (CLK's rising edges; in
  cycles 1 to 4, W, R, W, R, DONE's rise and its fall before the next edge). Its figures at ss
  1.08 V 125 C, 9.20 and 4.83 ns, are the ones flow/islant_ctrl.sdc took from the CI run of ed37e4d.
- After: the CI run of 9d76d85 (the write replica, R5's order and the storage nodes' slower wordline
  fall), as benches/measure.py's write prints them (t_clk_done_fall_ns, t_clk_done_fall_read_ns).

| corner | temperature | write, before (ns) | write, after (ns) | read, before (ns) | read, after (ns) | least cycle, before (ns) | least cycle, after (ns) |
|---|---|---|---|---|---|---|---|
| tt 1.20 V | -40 C | 5.05 | 5.26 | 2.81 | 3.18 | 5.36 | 5.57 |
| tt 1.20 V | 125 C | 6.63 | 6.80 | 3.25 | 3.64 | 6.94 | 7.11 |
| ss 1.08 V | -40 C | 7.43 | 8.29 | 4.42 | 5.10 | 7.74 | 8.60 |
| ss 1.08 V | 125 C | 9.20 | 9.64 | 4.83 | 5.45 | 9.51 | 9.95 |
| ff 1.32 V | -40 C | 3.76 | 3.73 | 1.95 | 2.20 | 4.07 | 4.04 |
| ff 1.32 V | 125 C | 5.16 | 5.28 | 2.35 | 2.64 | 5.47 | 5.59 |
| sf 1.08 V | -40 C | 6.13 | 6.77 | 3.48 | 4.02 | 6.44 | 7.08 |
| sf 1.08 V | 125 C | 7.66 | 8.09 | 3.79 | 4.29 | 7.97 | 8.40 |
| fs 1.08 V | -40 C | 6.19 | 6.42 | 3.62 | 4.09 | 6.50 | 6.73 |
| fs 1.08 V | 125 C | 7.80 | 7.74 | 4.00 | 4.46 | 8.11 | 8.05 |

The write replica tracks the far cell's flip (the window holds at least 2.04 flips everywhere, where
the chain gave 1.96 at ff 1.32 V 125 C), but its window is 2.0 to 3.8 flips, so the write takes longer
than the chain's at most corners; the reads' DONE falls later too, since the wordlines and RWL now
fall more slowly (the storage nodes, R5). The architecture's 7.0 ns at ss 1.08 V 125 C is missed
(signoff/pending, write_cycle_done_fall).
