* core: the drawn core's own bitline split (row core_split of signoff/islant_core.toml) and its
* agreement with the macro's (row core_macro_split, R14). The core is loaded as the product loads it:
* islant_core and islant_periph at this deck's top, wired as islant_macro wires them (its 16 sense
* amplifiers and write drivers on the bitlines, the 16 sense tails on SAE, the replica's logic
* firing SAE from the core's RBL, the decoder, timing and footer). They stand at the top, not inside
* an islant_macro, because signoff renames a probe of an extracted cell's inner net
* (v(xcore.xarr.xr15.xc15.q) becomes v(xcore.xarr_xr15_xc15_q)) only from an instance at the
* deck's top, and an .ic on a node that does not exist voids the run (tests/test_core_bench.py
* holds these lines to islant_macro's). In a signoff run with the layout present, islant_core is
* its extraction.
* Beside it, independent, the critical deck that the read bench uses (xcrit, islant_crit: the
* critical row, column and replica of the same extraction with the other cells as loads, and its own
* copy of the periphery) from the same sources: the macro's split to compare with.
* One cycle of 10 ns (benches/stimulus.py, bench core): a read of row 15, preloaded with X; every
* other row holds ~X, the data that leaks most against the read (what the critical deck's loads
* stand for, and preloaded so there too); the Q latches start at ~X. X's bit 15 is a 1, so the
* critical column's BLB falls and its split's sign is known. D is driven with ~X, as in the read
* bench. GO comes from the controller's GO flop (islant_go, one for each copy) with DONE
* connected, so each cycle ends as in the product (as in lowv). A, WE and D come from the kit's
* buffers, shared by both copies; each Q drives a flip-flop's D pin and 20 fF (as in read.sp).
* benches/measure.py core prints split_mv (column 15's BL - BLB at SAE crossing VDD/2, positive in
* the data's direction), crit_split_mv (the same on the critical deck, at its own SAE),
* split_vs_crit_pct (100 |split - crit_split| / crit_split), split_min_mv and crit_split_min_mv
* (the least split over the 16 columns), errors and crit_errors (Q at the next CLK edge, right only
* within 10% of its rail, R10), and found_sae, found_crit_sae. Saved: only the nodes these need.
.include ../cells/islant_core.sp
.include ../cells/islant_periph.sp
* The critical deck that the read bench uses: the one generated from the drawn core's extraction
* (make crit; build/crit/). For the schematic twin with estimated wires, islant_crit.sp, change this
* one line and stimulus.CORE_CRIT ("crit"; tests/test_core_bench.py holds them together).
.include islant_crit_ext.sp
.include ../build/ctrl/islant_go.sp
.include stim/core.sp
* operating-point guesses (benches/nodeset.py, make nodeset): without them the operating point
* took dynamic gmin stepping, 4.4 minutes a run at typ on the extraction against 2.3 with them
.include nodeset/core.sp
.param vdd=1.2
.csparam tstopc={tstop}
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
* the drawn core and its periphery, as islant_macro (VDD vddm, VSS 0; its inner nets at the top)
XGO clk rst_n me done go vddc 0 islant_go
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rbl wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm vssa 0 islant_core
XPER bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl pre_n sae rwl rbl wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 a_i0 a_i1 a_i2 a_i3
+ d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15 we_i go done
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm vssa 0 islant_periph
XCDONE done 0 cparasitic c=6f
* the critical deck, with its own GO flop
XGOC clk rst_n me done_c go_c vddc 0 islant_go
XCRIT vddm 0 a_i0 a_i1 a_i2 a_i3 d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15 we_i go_c done_c qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15 islant_crit
* the next stage of each Q: a flip-flop's D pin and 20 fF of wire. The D pin is its capacitance,
* 1.81 fF (sg13g2_dfrbpq_1 at ff 1.32 V, the largest of tt, ss and ff with CLK low or high:
* make dpin, benches/dpin_cap.py), as in read.sp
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
CQDC0 qc0 0 1.81f
XQWC0 qc0 0 cparasitic c=20f
CQDC1 qc1 0 1.81f
XQWC1 qc1 0 cparasitic c=20f
CQDC2 qc2 0 1.81f
XQWC2 qc2 0 cparasitic c=20f
CQDC3 qc3 0 1.81f
XQWC3 qc3 0 cparasitic c=20f
CQDC4 qc4 0 1.81f
XQWC4 qc4 0 cparasitic c=20f
CQDC5 qc5 0 1.81f
XQWC5 qc5 0 cparasitic c=20f
CQDC6 qc6 0 1.81f
XQWC6 qc6 0 cparasitic c=20f
CQDC7 qc7 0 1.81f
XQWC7 qc7 0 cparasitic c=20f
CQDC8 qc8 0 1.81f
XQWC8 qc8 0 cparasitic c=20f
CQDC9 qc9 0 1.81f
XQWC9 qc9 0 cparasitic c=20f
CQDC10 qc10 0 1.81f
XQWC10 qc10 0 cparasitic c=20f
CQDC11 qc11 0 1.81f
XQWC11 qc11 0 cparasitic c=20f
CQDC12 qc12 0 1.81f
XQWC12 qc12 0 cparasitic c=20f
CQDC13 qc13 0 1.81f
XQWC13 qc13 0 cparasitic c=20f
CQDC14 qc14 0 1.81f
XQWC14 qc14 0 cparasitic c=20f
CQDC15 qc15 0 1.81f
XQWC15 qc15 0 cparasitic c=20f
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(sae) v(xcrit.sae) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15) v(xcrit.bl0) v(xcrit.bl1) v(xcrit.bl2) v(xcrit.bl3) v(xcrit.bl4) v(xcrit.bl5) v(xcrit.bl6) v(xcrit.bl7) v(xcrit.bl8) v(xcrit.bl9) v(xcrit.bl10) v(xcrit.bl11) v(xcrit.bl12) v(xcrit.bl13) v(xcrit.bl14) v(xcrit.bl15) v(xcrit.blb0) v(xcrit.blb1) v(xcrit.blb2) v(xcrit.blb3) v(xcrit.blb4) v(xcrit.blb5) v(xcrit.blb6) v(xcrit.blb7) v(xcrit.blb8) v(xcrit.blb9) v(xcrit.blb10) v(xcrit.blb11) v(xcrit.blb12) v(xcrit.blb13) v(xcrit.blb14) v(xcrit.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(qc0) v(qc1) v(qc2) v(qc3) v(qc4) v(qc5) v(qc6) v(qc7) v(qc8) v(qc9) v(qc10) v(qc11) v(qc12) v(qc13) v(qc14) v(qc15)
tran 50p $&tstopc
wrdata core.txt v(clk) v(sae) v(xcrit.sae) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15) v(xcrit.bl0) v(xcrit.bl1) v(xcrit.bl2) v(xcrit.bl3) v(xcrit.bl4) v(xcrit.bl5) v(xcrit.bl6) v(xcrit.bl7) v(xcrit.bl8) v(xcrit.bl9) v(xcrit.bl10) v(xcrit.bl11) v(xcrit.bl12) v(xcrit.bl13) v(xcrit.bl14) v(xcrit.bl15) v(xcrit.blb0) v(xcrit.blb1) v(xcrit.blb2) v(xcrit.blb3) v(xcrit.blb4) v(xcrit.blb5) v(xcrit.blb6) v(xcrit.blb7) v(xcrit.blb8) v(xcrit.blb9) v(xcrit.blb10) v(xcrit.blb11) v(xcrit.blb12) v(xcrit.blb13) v(xcrit.blb14) v(xcrit.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(qc0) v(qc1) v(qc2) v(qc3) v(qc4) v(qc5) v(qc6) v(qc7) v(qc8) v(qc9) v(qc10) v(qc11) v(qc12) v(qc13) v(qc14) v(qc15)
.endc
.end
