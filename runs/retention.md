# Standby as a mode at the four corners that CI does not run

`make retention` (Makefile), run on 2026-12-25 on the netlists that close issue 6 (the sizer's
plain Latin hypercube point 52 applied, runs/size.md), four runs in parallel with other runs on 8
cores; schematic, nominal devices. CI runs the same bench at fs_hot (rows retention_errors and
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

    retention typ: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10, found_sae=1, t_wake_access_ns=1.9057, t_access_max_ns=1.8956, split_min_mv=136.34, vssa_hold_mv=211, vssa_hold_drift_mv=-0.00059067, q_standby_from_rail_pct=0.071669
    row retention_errors, met on the schematic: 0 bits (at most 0) at typ
    row retention_q_rail, met on the schematic: 0.0716694 % of VDD (at most 10) at typ

## slow_cold

    retention slow_cold: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10.001, found_sae=1, t_wake_access_ns=2.8223, t_access_max_ns=2.7961, split_min_mv=142.94, vssa_hold_mv=282, vssa_hold_drift_mv=-0.0012356, q_standby_from_rail_pct=0.068068
    row retention_errors, met on the schematic: 0 bits (at most 0) at slow_cold
    row retention_q_rail, met on the schematic: 0.0680678 % of VDD (at most 10) at slow_cold

## fast_hot

    retention fast_hot: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10, found_sae=1, t_wake_access_ns=1.5498, t_access_max_ns=1.5437, split_min_mv=115.17, vssa_hold_mv=215.93, vssa_hold_drift_mv=-0.07469, q_standby_from_rail_pct=0.084406
    row retention_errors, met on the schematic: 0 bits (at most 0) at fast_hot
    row retention_q_rail, met on the schematic: 0.0844061 % of VDD (at most 10) at fast_hot

## sf_cold

    retention sf_cold: errors=0, found_right_read=1, wake_cycles=1, t_wake_ns=10.003, found_sae=1, t_wake_access_ns=2.2083, t_access_max_ns=2.1916, split_min_mv=126.36, vssa_hold_mv=282, vssa_hold_drift_mv=0.0042913, q_standby_from_rail_pct=0.068485
    row retention_errors, met on the schematic: 0 bits (at most 0) at sf_cold
    row retention_q_rail, met on the schematic: 0.0684853 % of VDD (at most 10) at sf_cold

Summary: 0 errors at all four corners; the first cycle after standby reads right (wake-up one
cycle, 10 ns, and the first read's access within 0.03 ns of the later reads'); VSSA drifts at most
0.075 mV over the hold (fast_hot); Q stays within 0.085% of VDD of its rail through standby.
