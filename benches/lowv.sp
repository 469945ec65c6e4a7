* lowv: reads at low supply on the critical deck (rows low_supply_checkerboard at 1.0 V,
* low_supply_0v9_stretch at 0.9 V). The array holds a checkerboard on the critical row and column;
* reads only (R12): row 15, all 16 bits, then row 0, whose column 15 is the critical column's
* nearest cell. Then the same from the inverse checkerboard: pat = 1 flips every preload, and the
* transient runs again in the same mismatch sample.
* GO comes from the controller's own GO flop and clear logic (islant_go, kit-cell transistors at
* the same supply) with DONE connected, so the self-timed loop closes as in the product: DONE
* clears GO, the wordline closes, precharge restores RBL and SAE falls. A bench source that held GO
* would keep SAE high and let a slow latch resolve that the product would cut short (design review
* of the plan, second round, case 2). A, WE and D come from the kit's buffers.
* benches/measure.py lowv prints errors (Q at the next CLK edge, right only within 10% of its rail,
* R10), split_min_mv (the least split at SAE over the bits read, positive in the data's direction),
* t_sae_q_max_ns (the slowest Q after SAE) and found_sae_q.
.include islant_crit.sp
.include ../build/ctrl/islant_go.sp
.include stim/lowv.sp
* operating-point guesses (benches/nodeset.py, make nodeset): at 1.0 V -40 C the idle macro's
* stack nodes hang on femtoamperes and Newton from ngspice's default start fails (DESIGN_NOTES.md)
.include nodeset/lowv.sp
.param vdd=1.0
.csparam tstopc={tstop}
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
XGO clk rst_n me done go vddc 0 islant_go
XCRIT vddm 0 a_i0 a_i1 a_i2 a_i3 d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15 we_i go done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 islant_crit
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
save v(clk) v(xcrit.sae) v(xcrit.bl0) v(xcrit.bl1) v(xcrit.bl2) v(xcrit.bl3) v(xcrit.bl4) v(xcrit.bl5) v(xcrit.bl6) v(xcrit.bl7) v(xcrit.bl8) v(xcrit.bl9) v(xcrit.bl10) v(xcrit.bl11) v(xcrit.bl12) v(xcrit.bl13) v(xcrit.bl14) v(xcrit.bl15) v(xcrit.blb0) v(xcrit.blb1) v(xcrit.blb2) v(xcrit.blb3) v(xcrit.blb4) v(xcrit.blb5) v(xcrit.blb6) v(xcrit.blb7) v(xcrit.blb8) v(xcrit.blb9) v(xcrit.blb10) v(xcrit.blb11) v(xcrit.blb12) v(xcrit.blb13) v(xcrit.blb14) v(xcrit.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 100p $&tstopc
wrdata lowv_0.txt v(clk) v(xcrit.sae) v(xcrit.bl0) v(xcrit.bl1) v(xcrit.bl2) v(xcrit.bl3) v(xcrit.bl4) v(xcrit.bl5) v(xcrit.bl6) v(xcrit.bl7) v(xcrit.bl8) v(xcrit.bl9) v(xcrit.bl10) v(xcrit.bl11) v(xcrit.bl12) v(xcrit.bl13) v(xcrit.bl14) v(xcrit.bl15) v(xcrit.blb0) v(xcrit.blb1) v(xcrit.blb2) v(xcrit.blb3) v(xcrit.blb4) v(xcrit.blb5) v(xcrit.blb6) v(xcrit.blb7) v(xcrit.blb8) v(xcrit.blb9) v(xcrit.blb10) v(xcrit.blb11) v(xcrit.blb12) v(xcrit.blb13) v(xcrit.blb14) v(xcrit.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
alterparam pat=1
reset
tran 100p $&tstopc
wrdata lowv_1.txt v(clk) v(xcrit.sae) v(xcrit.bl0) v(xcrit.bl1) v(xcrit.bl2) v(xcrit.bl3) v(xcrit.bl4) v(xcrit.bl5) v(xcrit.bl6) v(xcrit.bl7) v(xcrit.bl8) v(xcrit.bl9) v(xcrit.bl10) v(xcrit.bl11) v(xcrit.bl12) v(xcrit.bl13) v(xcrit.bl14) v(xcrit.bl15) v(xcrit.blb0) v(xcrit.blb1) v(xcrit.blb2) v(xcrit.blb3) v(xcrit.blb4) v(xcrit.blb5) v(xcrit.blb6) v(xcrit.blb7) v(xcrit.blb8) v(xcrit.blb9) v(xcrit.blb10) v(xcrit.blb11) v(xcrit.blb12) v(xcrit.blb13) v(xcrit.blb14) v(xcrit.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
