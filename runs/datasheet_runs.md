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

## Setup and hold at the controller's input pins (the datasheet's table)

From the CI runs of f7e87cd and d02a587 (the same lines in both): bench flow's OpenSTA logs (flow/report.tcl, section "input"), build/flow/sta_slow.log and
sta_fast.log, the worst path from each input group, late (max) and early (min): endpoint, required, actual, slack.
Setup = 9.51 - (1.902 + slack of the max path); hold = -(slack of the min path).

    slow
    == input RST_N max | u_go.GO$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_2)    9.5136    2.3693    7.1443 (MET)
    == input RST_N min | u_go.GO$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_2)    0.0629    0.4228    0.3599 (MET)
    == input ME max | A[3]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    9.5616    3.7126    5.8491 (MET)
    == input ME min | u_go.GO$_DFF_PN0_/D (sg13g2_dfrbpq_2)    0.1342    0.8038    0.6695 (MET)
    == input WE_I max | WE$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)     9.5638    2.8554    6.7084 (MET)
    == input WE_I min | WE$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)     0.2086    0.8581    0.6495 (MET)
    == input A_I[*] max | A[0]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    9.5640    2.8806    6.6834 (MET)
    == input A_I[*] min | A[2]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.2077    0.8503    0.6426 (MET)
    == input D_I[*] max | D[10]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    9.5619    2.8798    6.6821 (MET)
    == input D_I[*] min | D[1]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.2077    0.8421    0.6343 (MET)
    fast
    == input RST_N max | u_go.GO$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_2)    9.5268    2.0993    7.4275 (MET)
    == input RST_N min | u_go.GO$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_2)    0.0400    0.1785    0.1385 (MET)
    == input ME max | A[3]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    9.5430    2.6713    6.8717 (MET)
    == input ME min | u_go.GO$_DFF_PN0_/D (sg13g2_dfrbpq_2)    0.0711    0.3423    0.2713 (MET)
    == input WE_I max | WE$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)     9.5433    2.2979    7.2454 (MET)
    == input WE_I min | WE$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)     0.0907    0.3571    0.2664 (MET)
    == input A_I[*] max | A[0]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    9.5437    2.3101    7.2336 (MET)
    == input A_I[*] min | A[2]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.0907    0.3540    0.2633 (MET)
    == input D_I[*] max | D[10]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    9.5428    2.3078    7.2350 (MET)
    == input D_I[*] min | D[1]$_SDFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.0905    0.3507    0.2602 (MET)
