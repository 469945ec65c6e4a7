# Standby as a mode at the four corners that CI does not run

`make retention` (Makefile), run on 2026-12-26 on the tree of commit f7e87cd (issue 8), four runs
in parallel on 8 cores; the drawn core's extraction with the periphery schematic, nominal devices
(the record before it, of 2026-12-25, was of the schematic with estimated wires, before the core
was drawn). CI runs the same bench at fs_hot (rows retention_errors and
retention_q_rail, signoff/islant.toml; its figures in runs/signoff-ci.md). The bench
(benches/retention.sp): 16 distinct words preloaded in every word (.ic, in place of write cycles),
ME low for two cycles with VSSA preloaded at its retention level, then ME high and all 16 words read
back, every bit sampled at the next clock edge, right only within 10% of its rail. The wake-up is
counted from the first clock edge that samples ME high to the first edge at which a read is right
in every bit (wake_cycles, t_wake_ns); t_wake_access_ns is that first read's access.

The command of each run, as the Makefile gives it: `signoff sim build/retention/CORNER.toml
retention --corner CORNER` (build/retention/CORNER.toml only includes signoff/islant.toml).
Below, the lines that signoff printed, unchanged.

## typ

    signoff sim build/retention/typ.toml retention --corner typ
    retention typ: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10, found_sae=1, t_wake_access_ns=1.9406, t_access_max_ns=1.9387, split_min_mv=129.47, vssa_hold_mv=211, vssa_hold_drift_mv=-0.0014975, q_standby_from_rail_pct=0.07167
    row retention_errors, met on the schematic: 0 bits (at most 0) at typ
    row retention_q_rail, met on the schematic: 0.0716696 % of VDD (at most 10) at typ

## slow_cold

    signoff sim build/retention/slow_cold.toml retention --corner slow_cold
    retention slow_cold: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10.003, found_sae=1, t_wake_access_ns=2.8458, t_access_max_ns=2.831, split_min_mv=137.76, vssa_hold_mv=282, vssa_hold_drift_mv=-0.00099745, q_standby_from_rail_pct=0.068068
    row retention_errors, met on the schematic: 0 bits (at most 0) at slow_cold
    row retention_q_rail, met on the schematic: 0.0680678 % of VDD (at most 10) at slow_cold

## fast_hot

    signoff sim build/retention/fast_hot.toml retention --corner fast_hot
    retention fast_hot: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10, found_sae=1, t_wake_access_ns=1.5859, t_access_max_ns=1.5838, split_min_mv=106.34, vssa_hold_mv=215.93, vssa_hold_drift_mv=-0.071996, q_standby_from_rail_pct=0.084406
    row retention_errors, met on the schematic: 0 bits (at most 0) at fast_hot
    row retention_q_rail, met on the schematic: 0.0844061 % of VDD (at most 10) at fast_hot

## sf_cold

    signoff sim build/retention/sf_cold.toml retention --corner sf_cold
    retention sf_cold: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10.003, found_sae=1, t_wake_access_ns=2.2459, t_access_max_ns=2.2358, split_min_mv=119.32, vssa_hold_mv=282, vssa_hold_drift_mv=0.0025472, q_standby_from_rail_pct=0.068485
    row retention_errors, met on the schematic: 0 bits (at most 0) at sf_cold
    row retention_q_rail, met on the schematic: 0.0684853 % of VDD (at most 10) at sf_cold

Summary: 0 errors at all four corners; the first cycle after standby reads right (wake-up one
cycle, 10 ns, and the first read's access within 0.02 ns of the later reads'); the least split of a
read after standby 106 mV (fast_hot); VSSA drifts at most 0.072 mV over the hold (fast_hot); Q stays
within 0.085% of VDD of its rail through standby. CI runs the fifth corner, fs_hot (runs/signoff-ci.md).
