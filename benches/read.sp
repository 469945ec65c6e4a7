* read: read access, bitline split at sense enable and the read path's timing, on the critical
* deck with the controller (rows read_access, bitline_split, bitline_split_mismatch,
* read_access_stretch, untracked_share).
* One cycle of 10 ns (benches/stimulus.py, bench read): a read of row 15, which is preloaded with X,
* while the Q latches are preloaded with ~X, so every Q must move (R7) and half the bits rise while
* half fall. Preloads stand in for the first cut's two cycles before it (a read of ~X, a write of X);
* the write-then-read case of R2 stays in the write bench. D is driven with the opposite of the word
* read, so a write driver that fired in a read (R2) would flip the cells being read.
* The rest of each bitline holds the data that leaks most against X (islant_crit's loads). The
* critical deck is the one generated from the drawn core's extraction (benches/islant_crit_ext.sp,
* make crit).
* Sources: the kit's buffers from 100 ps PWL edges, CLK through sg13g2_buf_2 and sg13g2_buf_8 (the last
* stage of a clock tree); each Q drives a
* sg13g2_dfrbpq_1 D pin (its 1.81 fF) and 20 fF. Macro (VDDM) and controller (VDDC) supplies are separate.
* benches/measure.py read prints: t_access_ns (the worse Q edge, CLK at the controller pin to Q
* at the macro pin), t_q_rise_ns and t_q_fall_ns, split_mv on the critical column (15) at SAE
* rising (positive when in the direction of the data), errors (every bit sampled at the next CLK
* edge, right only within 10% of its rail, R10); the access in segments: t_clk_go_ns (R15),
* t_go_wl_ns (GO to WL15; the row's wordline is one node, so WL15 is its far end too), t_wl_sae_ns,
* t_sae_q_ns (the slowest Q after SAE); untracked_mv (R11: the fall of column 15's falling bitline
* from RBL's trip, the replica's trip inverter output TRIP crossing VDD/2, to SAE crossing VDD/2 at
* the sense amplifiers; SAE is one node along the sense row), t_trip_sae_ns (that delay) and
* t_sae_rise_ns (SAE's 10-90% rise);
* a found flag for each edge. Saved: only the nodes these need.
.include islant_crit_ext.sp
.include ../build/ctrl/islant_ctrl.sp
.include ../build/ctrl/islant_go.sp
.include stim/read.sp
* operating-point guesses (benches/nodeset.py, make nodeset): at 1.0 V -40 C the idle macro's
* stack nodes hang on femtoamperes and Newton from ngspice's default start fails (DESIGN_NOTES.md)
.include nodeset/read.sp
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
save v(clk) v(go) v(xcrit.wl15) v(xcrit.xper.xrl.trip) v(xcrit.sae) v(xcrit.bl15) v(xcrit.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xcrit.xcore.xarr_xr15_xc0_q) v(xcrit.xcore.xarr_xr15_xc0_qb) v(xcrit.xcore.xarr_xr15_xc1_q) v(xcrit.xcore.xarr_xr15_xc1_qb) v(xcrit.xcore.xarr_xr15_xc2_q) v(xcrit.xcore.xarr_xr15_xc2_qb) v(xcrit.xcore.xarr_xr15_xc3_q) v(xcrit.xcore.xarr_xr15_xc3_qb) v(xcrit.xcore.xarr_xr15_xc4_q) v(xcrit.xcore.xarr_xr15_xc4_qb) v(xcrit.xcore.xarr_xr15_xc5_q) v(xcrit.xcore.xarr_xr15_xc5_qb) v(xcrit.xcore.xarr_xr15_xc6_q) v(xcrit.xcore.xarr_xr15_xc6_qb) v(xcrit.xcore.xarr_xr15_xc7_q) v(xcrit.xcore.xarr_xr15_xc7_qb) v(xcrit.xcore.xarr_xr15_xc8_q) v(xcrit.xcore.xarr_xr15_xc8_qb) v(xcrit.xcore.xarr_xr15_xc9_q) v(xcrit.xcore.xarr_xr15_xc9_qb) v(xcrit.xcore.xarr_xr15_xc10_q) v(xcrit.xcore.xarr_xr15_xc10_qb) v(xcrit.xcore.xarr_xr15_xc11_q) v(xcrit.xcore.xarr_xr15_xc11_qb) v(xcrit.xcore.xarr_xr15_xc12_q) v(xcrit.xcore.xarr_xr15_xc12_qb) v(xcrit.xcore.xarr_xr15_xc13_q) v(xcrit.xcore.xarr_xr15_xc13_qb) v(xcrit.xcore.xarr_xr15_xc14_q) v(xcrit.xcore.xarr_xr15_xc14_qb) v(xcrit.xcore.xarr_xr15_xc15_q) v(xcrit.xcore.xarr_xr15_xc15_qb) v(xcrit.xcore.xarr_xr0_xc15_q) v(xcrit.xcore.xarr_xr0_xc15_qb) v(xcrit.xcore.xarr_xr1_xc15_q) v(xcrit.xcore.xarr_xr1_xc15_qb) v(xcrit.xcore.xarr_xr2_xc15_q) v(xcrit.xcore.xarr_xr2_xc15_qb) v(xcrit.xcore.xarr_xr3_xc15_q) v(xcrit.xcore.xarr_xr3_xc15_qb) v(xcrit.xcore.xarr_xr4_xc15_q) v(xcrit.xcore.xarr_xr4_xc15_qb) v(xcrit.xcore.xarr_xr5_xc15_q) v(xcrit.xcore.xarr_xr5_xc15_qb) v(xcrit.xcore.xarr_xr6_xc15_q) v(xcrit.xcore.xarr_xr6_xc15_qb) v(xcrit.xcore.xarr_xr7_xc15_q) v(xcrit.xcore.xarr_xr7_xc15_qb) v(xcrit.xcore.xarr_xr8_xc15_q) v(xcrit.xcore.xarr_xr8_xc15_qb) v(xcrit.xcore.xarr_xr9_xc15_q) v(xcrit.xcore.xarr_xr9_xc15_qb) v(xcrit.xcore.xarr_xr10_xc15_q) v(xcrit.xcore.xarr_xr10_xc15_qb) v(xcrit.xcore.xarr_xr11_xc15_q) v(xcrit.xcore.xarr_xr11_xc15_qb) v(xcrit.xcore.xarr_xr12_xc15_q) v(xcrit.xcore.xarr_xr12_xc15_qb) v(xcrit.xcore.xarr_xr13_xc15_q) v(xcrit.xcore.xarr_xr13_xc15_qb) v(xcrit.xcore.xarr_xr14_xc15_q) v(xcrit.xcore.xarr_xr14_xc15_qb)
tran 50p $&tstopc
wrdata read.txt v(clk) v(go) v(xcrit.wl15) v(xcrit.xper.xrl.trip) v(xcrit.sae) v(xcrit.bl15) v(xcrit.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata read_nodes.txt v(xcrit.xcore.xarr_xr15_xc0_q) v(xcrit.xcore.xarr_xr15_xc0_qb) v(xcrit.xcore.xarr_xr15_xc1_q) v(xcrit.xcore.xarr_xr15_xc1_qb) v(xcrit.xcore.xarr_xr15_xc2_q) v(xcrit.xcore.xarr_xr15_xc2_qb) v(xcrit.xcore.xarr_xr15_xc3_q) v(xcrit.xcore.xarr_xr15_xc3_qb) v(xcrit.xcore.xarr_xr15_xc4_q) v(xcrit.xcore.xarr_xr15_xc4_qb) v(xcrit.xcore.xarr_xr15_xc5_q) v(xcrit.xcore.xarr_xr15_xc5_qb) v(xcrit.xcore.xarr_xr15_xc6_q) v(xcrit.xcore.xarr_xr15_xc6_qb) v(xcrit.xcore.xarr_xr15_xc7_q) v(xcrit.xcore.xarr_xr15_xc7_qb) v(xcrit.xcore.xarr_xr15_xc8_q) v(xcrit.xcore.xarr_xr15_xc8_qb) v(xcrit.xcore.xarr_xr15_xc9_q) v(xcrit.xcore.xarr_xr15_xc9_qb) v(xcrit.xcore.xarr_xr15_xc10_q) v(xcrit.xcore.xarr_xr15_xc10_qb) v(xcrit.xcore.xarr_xr15_xc11_q) v(xcrit.xcore.xarr_xr15_xc11_qb) v(xcrit.xcore.xarr_xr15_xc12_q) v(xcrit.xcore.xarr_xr15_xc12_qb) v(xcrit.xcore.xarr_xr15_xc13_q) v(xcrit.xcore.xarr_xr15_xc13_qb) v(xcrit.xcore.xarr_xr15_xc14_q) v(xcrit.xcore.xarr_xr15_xc14_qb) v(xcrit.xcore.xarr_xr15_xc15_q) v(xcrit.xcore.xarr_xr15_xc15_qb) v(xcrit.xcore.xarr_xr0_xc15_q) v(xcrit.xcore.xarr_xr0_xc15_qb) v(xcrit.xcore.xarr_xr1_xc15_q) v(xcrit.xcore.xarr_xr1_xc15_qb) v(xcrit.xcore.xarr_xr2_xc15_q) v(xcrit.xcore.xarr_xr2_xc15_qb) v(xcrit.xcore.xarr_xr3_xc15_q) v(xcrit.xcore.xarr_xr3_xc15_qb) v(xcrit.xcore.xarr_xr4_xc15_q) v(xcrit.xcore.xarr_xr4_xc15_qb) v(xcrit.xcore.xarr_xr5_xc15_q) v(xcrit.xcore.xarr_xr5_xc15_qb) v(xcrit.xcore.xarr_xr6_xc15_q) v(xcrit.xcore.xarr_xr6_xc15_qb) v(xcrit.xcore.xarr_xr7_xc15_q) v(xcrit.xcore.xarr_xr7_xc15_qb) v(xcrit.xcore.xarr_xr8_xc15_q) v(xcrit.xcore.xarr_xr8_xc15_qb) v(xcrit.xcore.xarr_xr9_xc15_q) v(xcrit.xcore.xarr_xr9_xc15_qb) v(xcrit.xcore.xarr_xr10_xc15_q) v(xcrit.xcore.xarr_xr10_xc15_qb) v(xcrit.xcore.xarr_xr11_xc15_q) v(xcrit.xcore.xarr_xr11_xc15_qb) v(xcrit.xcore.xarr_xr12_xc15_q) v(xcrit.xcore.xarr_xr12_xc15_qb) v(xcrit.xcore.xarr_xr13_xc15_q) v(xcrit.xcore.xarr_xr13_xc15_qb) v(xcrit.xcore.xarr_xr14_xc15_q) v(xcrit.xcore.xarr_xr14_xc15_qb)
.endc
.end
