# Runs made for the datasheet alone

Figures in docs/datasheet.md that no CI row prints. Each entry is the command that was run and the
line that signoff printed.

## Standby current at typ (idle energy at typ)

Run on 2026-12-26 (issue 8), on the working tree of commit ed37e4d plus the issue's controller
change (the standby deck holds the controller's GO flop, not its A, D and WE flops): the whole macro,
core extracted, periphery schematic, nominal devices, tt 1.20 V 25 C.

    signoff sim signoff/islant.toml standby --corner typ --out build/dc/standby_typ
    standby typ: i_standby_ua=0.03735, i_standby_before_ua=0.042589, i_core_ua=0.0036898, i_rlogic_ua=0.0015171, i_footer_ua=0.0002401, i_decoder_ua=0.0068022, i_timing_ua=0.003537, i_sense_ua=0.021226, i_wdrv_ua=0.00033834, vssa_mv=211, vssa_drift_mv=-0.00032727, standby_levels_ok=1

0.037 uA at 1.2 V is 45 nW, 0.45 fJ in 10 ns.
