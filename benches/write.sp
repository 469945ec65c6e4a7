* write: writes at 10 ns on the critical deck with the controller (row write_readback).
* Six cycles (benches/stimulus.py, bench write): row 15 preloaded at ~X and the Q latches at ~X
* (in place of the first cut's opening read of ~X, R18); write X; read it back; a write of X cut by
* RST_N (R6); the reset edge; write ~X; read it back. The far cell (row 15, column 15) flips both
* ways. In the reads D is driven with the opposite of the word read (R2), so the write-then-read
* boundary is tested twice. The write replica starts flipped, and the write after the cut one
* starts from wherever the cut left it (R22).
* benches/measure.py write prints: errors (wrong bits of the two reads, sampled at the next CLK
* edge within 10% of the rail; Q bits that moved during a write, R3; cycles not ended by the next
* edge), q_changes and overruns apart, flip_ns (the slower flip of the far cell, from its
* wordline's 50% rise to Q and QB crossing), window_ns (the shorter time both its wordline and WEN
* are above VDD/2, R5), window_over_flip and window_over_flip_max (the least and greatest of each
* write's own ratio), found_flip; t_clk_done_fall_ns (CLK to DONE's fall, the slower write) and
* found_done_fall, the same of the reads (t_clk_done_fall_read_ns, found_done_fall_read);
* write_replica_unrestored (writes that found a write-replica cell flipped at their CLK edge); R5 at
* each write's end: the far wordline's level as PRE_N and as WEN fall (wl_at_pre_n_fall_mv,
* wl_at_wen_fall_mv) and RWL_FAR's fall after the wordline's (wl_before_rwl_fall_ns), found_ends.
* For the cut write (R6) measure.py prints found_reset,
* reset_mid_write (row 15's wordline and WEN high as RST_N fell), reset_rst_to_go_ns,
* reset_wl_to_a_ns (the wordline's 50% fall to the first address bit's 50% move: positive when the
* address moves under a closed wordline) and reset_column_changes (cells of column 15, rows 0 to 14,
* whose Q - QB changed sign at any time or which end off their preload).
* Sources and loads as in benches/read.sp. The critical deck is the one generated from the drawn
* core's extraction (benches/islant_crit_ext.sp, make crit), whose core's nets are flat: the far
* cell's storage nodes are xcrit.xcore.xarr_xr15_xc15_q and _qb.
.include islant_crit_ext.sp
.include ../build/ctrl/islant_ctrl.sp
.include ../build/ctrl/islant_go.sp
.include stim/write.sp
* operating-point guesses (benches/nodeset.py, make nodeset): at 1.0 V -40 C the idle macro's
* stack nodes hang on femtoamperes and Newton from ngspice's default start fails (DESIGN_NOTES.md)
.include nodeset/write.sp
.param vdd=1.2
.csparam tstopc={tstop}
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
XCTRL clk rst_n me we_i a_i0 a_i1 a_i2 a_i3 d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15 done a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we go vddc 0 islant_ctrl
XCRIT vddm 0 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we go done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 islant_crit
* the next stage of each Q: a flip-flop's D pin and 20 fF of wire. The D pin is its capacitance,
* 1.81 fF (sg13g2_dfrbpq_1 at ff 1.32 V, the largest of tt, ss and ff with CLK low or high:
* make dpin, benches/dpin_cap.py), in place of the clocked cell, whose 16 copies were 512 of
* this deck's transistors, switching at every clock edge (runs/runtime.md)
CQD0 q0 0 1.81f
XQW0 q0 0 cparasitic c=20f
CQD1 q1 0 1.81f
XQW1 q1 0 cparasitic c=20f
CQD2 q2 0 1.81f
XQW2 q2 0 cparasitic c=20f
CQD3 q3 0 1.81f
XQW3 q3 0 cparasitic c=20f
CQD4 q4 0 1.81f
XQW4 q4 0 cparasitic c=20f
CQD5 q5 0 1.81f
XQW5 q5 0 cparasitic c=20f
CQD6 q6 0 1.81f
XQW6 q6 0 cparasitic c=20f
CQD7 q7 0 1.81f
XQW7 q7 0 cparasitic c=20f
CQD8 q8 0 1.81f
XQW8 q8 0 cparasitic c=20f
CQD9 q9 0 1.81f
XQW9 q9 0 cparasitic c=20f
CQD10 q10 0 1.81f
XQW10 q10 0 cparasitic c=20f
CQD11 q11 0 1.81f
XQW11 q11 0 cparasitic c=20f
CQD12 q12 0 1.81f
XQW12 q12 0 cparasitic c=20f
CQD13 q13 0 1.81f
XQW13 q13 0 cparasitic c=20f
CQD14 q14 0 1.81f
XQW14 q14 0 cparasitic c=20f
CQD15 q15 0 1.81f
XQW15 q15 0 cparasitic c=20f
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(go) v(done) v(xcrit.wl15) v(xcrit.xper.wen) v(xcrit.xcore.xarr_xr15_xc15_q) v(xcrit.xcore.xarr_xr15_xc15_qb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(rst_n) v(a0) v(a1) v(a2) v(a3) v(xcrit.xcore.xarr_xr0_xc15_q) v(xcrit.xcore.xarr_xr0_xc15_qb) v(xcrit.xcore.xarr_xr1_xc15_q) v(xcrit.xcore.xarr_xr1_xc15_qb) v(xcrit.xcore.xarr_xr2_xc15_q) v(xcrit.xcore.xarr_xr2_xc15_qb) v(xcrit.xcore.xarr_xr3_xc15_q) v(xcrit.xcore.xarr_xr3_xc15_qb) v(xcrit.xcore.xarr_xr4_xc15_q) v(xcrit.xcore.xarr_xr4_xc15_qb) v(xcrit.xcore.xarr_xr5_xc15_q) v(xcrit.xcore.xarr_xr5_xc15_qb) v(xcrit.xcore.xarr_xr6_xc15_q) v(xcrit.xcore.xarr_xr6_xc15_qb) v(xcrit.xcore.xarr_xr7_xc15_q) v(xcrit.xcore.xarr_xr7_xc15_qb) v(xcrit.xcore.xarr_xr8_xc15_q) v(xcrit.xcore.xarr_xr8_xc15_qb) v(xcrit.xcore.xarr_xr9_xc15_q) v(xcrit.xcore.xarr_xr9_xc15_qb) v(xcrit.xcore.xarr_xr10_xc15_q) v(xcrit.xcore.xarr_xr10_xc15_qb) v(xcrit.xcore.xarr_xr11_xc15_q) v(xcrit.xcore.xarr_xr11_xc15_qb) v(xcrit.xcore.xarr_xr12_xc15_q) v(xcrit.xcore.xarr_xr12_xc15_qb) v(xcrit.xcore.xarr_xr13_xc15_q) v(xcrit.xcore.xarr_xr13_xc15_qb) v(xcrit.xcore.xarr_xr14_xc15_q) v(xcrit.xcore.xarr_xr14_xc15_qb)
save v(xcrit.wqb1) v(xcrit.wqb2) v(xcrit.pre_n) v(xcrit.rwl)
save v(xcrit.xcore.xarr_xr15_xc0_q) v(xcrit.xcore.xarr_xr15_xc0_qb) v(xcrit.xcore.xarr_xr15_xc1_q) v(xcrit.xcore.xarr_xr15_xc1_qb) v(xcrit.xcore.xarr_xr15_xc2_q) v(xcrit.xcore.xarr_xr15_xc2_qb) v(xcrit.xcore.xarr_xr15_xc3_q) v(xcrit.xcore.xarr_xr15_xc3_qb) v(xcrit.xcore.xarr_xr15_xc4_q) v(xcrit.xcore.xarr_xr15_xc4_qb) v(xcrit.xcore.xarr_xr15_xc5_q) v(xcrit.xcore.xarr_xr15_xc5_qb) v(xcrit.xcore.xarr_xr15_xc6_q) v(xcrit.xcore.xarr_xr15_xc6_qb) v(xcrit.xcore.xarr_xr15_xc7_q) v(xcrit.xcore.xarr_xr15_xc7_qb) v(xcrit.xcore.xarr_xr15_xc8_q) v(xcrit.xcore.xarr_xr15_xc8_qb) v(xcrit.xcore.xarr_xr15_xc9_q) v(xcrit.xcore.xarr_xr15_xc9_qb) v(xcrit.xcore.xarr_xr15_xc10_q) v(xcrit.xcore.xarr_xr15_xc10_qb) v(xcrit.xcore.xarr_xr15_xc11_q) v(xcrit.xcore.xarr_xr15_xc11_qb) v(xcrit.xcore.xarr_xr15_xc12_q) v(xcrit.xcore.xarr_xr15_xc12_qb) v(xcrit.xcore.xarr_xr15_xc13_q) v(xcrit.xcore.xarr_xr15_xc13_qb) v(xcrit.xcore.xarr_xr15_xc14_q) v(xcrit.xcore.xarr_xr15_xc14_qb) v(xcrit.xcore.xarr_xr15_xc15_q) v(xcrit.xcore.xarr_xr15_xc15_qb) v(xcrit.xcore.xarr_xr0_xc15_q) v(xcrit.xcore.xarr_xr0_xc15_qb) v(xcrit.xcore.xarr_xr1_xc15_q) v(xcrit.xcore.xarr_xr1_xc15_qb) v(xcrit.xcore.xarr_xr2_xc15_q) v(xcrit.xcore.xarr_xr2_xc15_qb) v(xcrit.xcore.xarr_xr3_xc15_q) v(xcrit.xcore.xarr_xr3_xc15_qb) v(xcrit.xcore.xarr_xr4_xc15_q) v(xcrit.xcore.xarr_xr4_xc15_qb) v(xcrit.xcore.xarr_xr5_xc15_q) v(xcrit.xcore.xarr_xr5_xc15_qb) v(xcrit.xcore.xarr_xr6_xc15_q) v(xcrit.xcore.xarr_xr6_xc15_qb) v(xcrit.xcore.xarr_xr7_xc15_q) v(xcrit.xcore.xarr_xr7_xc15_qb) v(xcrit.xcore.xarr_xr8_xc15_q) v(xcrit.xcore.xarr_xr8_xc15_qb) v(xcrit.xcore.xarr_xr9_xc15_q) v(xcrit.xcore.xarr_xr9_xc15_qb) v(xcrit.xcore.xarr_xr10_xc15_q) v(xcrit.xcore.xarr_xr10_xc15_qb) v(xcrit.xcore.xarr_xr11_xc15_q) v(xcrit.xcore.xarr_xr11_xc15_qb) v(xcrit.xcore.xarr_xr12_xc15_q) v(xcrit.xcore.xarr_xr12_xc15_qb) v(xcrit.xcore.xarr_xr13_xc15_q) v(xcrit.xcore.xarr_xr13_xc15_qb) v(xcrit.xcore.xarr_xr14_xc15_q) v(xcrit.xcore.xarr_xr14_xc15_qb)
tran 50p $&tstopc
wrdata write.txt v(clk) v(go) v(done) v(xcrit.wl15) v(xcrit.xper.wen) v(xcrit.xcore.xarr_xr15_xc15_q) v(xcrit.xcore.xarr_xr15_xc15_qb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(rst_n) v(a0) v(a1) v(a2) v(a3) v(xcrit.xcore.xarr_xr0_xc15_q) v(xcrit.xcore.xarr_xr0_xc15_qb) v(xcrit.xcore.xarr_xr1_xc15_q) v(xcrit.xcore.xarr_xr1_xc15_qb) v(xcrit.xcore.xarr_xr2_xc15_q) v(xcrit.xcore.xarr_xr2_xc15_qb) v(xcrit.xcore.xarr_xr3_xc15_q) v(xcrit.xcore.xarr_xr3_xc15_qb) v(xcrit.xcore.xarr_xr4_xc15_q) v(xcrit.xcore.xarr_xr4_xc15_qb) v(xcrit.xcore.xarr_xr5_xc15_q) v(xcrit.xcore.xarr_xr5_xc15_qb) v(xcrit.xcore.xarr_xr6_xc15_q) v(xcrit.xcore.xarr_xr6_xc15_qb) v(xcrit.xcore.xarr_xr7_xc15_q) v(xcrit.xcore.xarr_xr7_xc15_qb) v(xcrit.xcore.xarr_xr8_xc15_q) v(xcrit.xcore.xarr_xr8_xc15_qb) v(xcrit.xcore.xarr_xr9_xc15_q) v(xcrit.xcore.xarr_xr9_xc15_qb) v(xcrit.xcore.xarr_xr10_xc15_q) v(xcrit.xcore.xarr_xr10_xc15_qb) v(xcrit.xcore.xarr_xr11_xc15_q) v(xcrit.xcore.xarr_xr11_xc15_qb) v(xcrit.xcore.xarr_xr12_xc15_q) v(xcrit.xcore.xarr_xr12_xc15_qb) v(xcrit.xcore.xarr_xr13_xc15_q) v(xcrit.xcore.xarr_xr13_xc15_qb) v(xcrit.xcore.xarr_xr14_xc15_q) v(xcrit.xcore.xarr_xr14_xc15_qb)
wrdata write_replica.txt v(xcrit.wqb1) v(xcrit.wqb2) v(xcrit.pre_n) v(xcrit.rwl)
wrdata write_nodes.txt v(xcrit.xcore.xarr_xr15_xc0_q) v(xcrit.xcore.xarr_xr15_xc0_qb) v(xcrit.xcore.xarr_xr15_xc1_q) v(xcrit.xcore.xarr_xr15_xc1_qb) v(xcrit.xcore.xarr_xr15_xc2_q) v(xcrit.xcore.xarr_xr15_xc2_qb) v(xcrit.xcore.xarr_xr15_xc3_q) v(xcrit.xcore.xarr_xr15_xc3_qb) v(xcrit.xcore.xarr_xr15_xc4_q) v(xcrit.xcore.xarr_xr15_xc4_qb) v(xcrit.xcore.xarr_xr15_xc5_q) v(xcrit.xcore.xarr_xr15_xc5_qb) v(xcrit.xcore.xarr_xr15_xc6_q) v(xcrit.xcore.xarr_xr15_xc6_qb) v(xcrit.xcore.xarr_xr15_xc7_q) v(xcrit.xcore.xarr_xr15_xc7_qb) v(xcrit.xcore.xarr_xr15_xc8_q) v(xcrit.xcore.xarr_xr15_xc8_qb) v(xcrit.xcore.xarr_xr15_xc9_q) v(xcrit.xcore.xarr_xr15_xc9_qb) v(xcrit.xcore.xarr_xr15_xc10_q) v(xcrit.xcore.xarr_xr15_xc10_qb) v(xcrit.xcore.xarr_xr15_xc11_q) v(xcrit.xcore.xarr_xr15_xc11_qb) v(xcrit.xcore.xarr_xr15_xc12_q) v(xcrit.xcore.xarr_xr15_xc12_qb) v(xcrit.xcore.xarr_xr15_xc13_q) v(xcrit.xcore.xarr_xr15_xc13_qb) v(xcrit.xcore.xarr_xr15_xc14_q) v(xcrit.xcore.xarr_xr15_xc14_qb) v(xcrit.xcore.xarr_xr15_xc15_q) v(xcrit.xcore.xarr_xr15_xc15_qb) v(xcrit.xcore.xarr_xr0_xc15_q) v(xcrit.xcore.xarr_xr0_xc15_qb) v(xcrit.xcore.xarr_xr1_xc15_q) v(xcrit.xcore.xarr_xr1_xc15_qb) v(xcrit.xcore.xarr_xr2_xc15_q) v(xcrit.xcore.xarr_xr2_xc15_qb) v(xcrit.xcore.xarr_xr3_xc15_q) v(xcrit.xcore.xarr_xr3_xc15_qb) v(xcrit.xcore.xarr_xr4_xc15_q) v(xcrit.xcore.xarr_xr4_xc15_qb) v(xcrit.xcore.xarr_xr5_xc15_q) v(xcrit.xcore.xarr_xr5_xc15_qb) v(xcrit.xcore.xarr_xr6_xc15_q) v(xcrit.xcore.xarr_xr6_xc15_qb) v(xcrit.xcore.xarr_xr7_xc15_q) v(xcrit.xcore.xarr_xr7_xc15_qb) v(xcrit.xcore.xarr_xr8_xc15_q) v(xcrit.xcore.xarr_xr8_xc15_qb) v(xcrit.xcore.xarr_xr9_xc15_q) v(xcrit.xcore.xarr_xr9_xc15_qb) v(xcrit.xcore.xarr_xr10_xc15_q) v(xcrit.xcore.xarr_xr10_xc15_qb) v(xcrit.xcore.xarr_xr11_xc15_q) v(xcrit.xcore.xarr_xr11_xc15_qb) v(xcrit.xcore.xarr_xr12_xc15_q) v(xcrit.xcore.xarr_xr12_xc15_qb) v(xcrit.xcore.xarr_xr13_xc15_q) v(xcrit.xcore.xarr_xr13_xc15_qb) v(xcrit.xcore.xarr_xr14_xc15_q) v(xcrit.xcore.xarr_xr14_xc15_qb)
.endc
.end
