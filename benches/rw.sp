* rw: the whole circuit, controller included, writes and reads a pattern (rows function_typ,
* function). Words 0, 5, 10 and 15 (every predecode line) with data unique to each word, in March
* order (benches/stimulus.py, bench rw): D preloaded, then up, read D and write ~D; down, read ~D.
* The other twelve words hold a fixed pseudo-random preload. Sources and loads as in benches/read.sp.
* The preload of D stands in for the first cut's opening element (up, write D; 16 cycles, issue 13):
* no write now follows a write at another address, and the address never moves from 15 to 0 at
* once. WLEN's rise does not depend on WE, so the decoder's race (R4) is still seen at every address
* move, and 5 to 10 and back moves all four bits.
* benches/measure.py rw prints errors (every read's 16 bits at the next CLK edge, right only within
* 10% of the rail, and cycles not ended by the next edge), overruns apart, and
* wl_unselected_max_mv, the highest voltage on any wordline its cycle did not address (R1, R4, R9).
.include ../cells/islant_macro.sp
.include ../build/ctrl/islant_ctrl.sp
.include ../build/ctrl/islant_go.sp
.include stim/rw.sp
* operating-point guesses (benches/nodeset.py, make nodeset): at 1.0 V -40 C the idle macro's
* stack nodes hang on femtoamperes and Newton from ngspice's default start fails (DESIGN_NOTES.md)
.include nodeset/rw.sp
.param vdd=1.2
.csparam tstopc={tstop}
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
XCTRL clk rst_n me we_i a_i0 a_i1 a_i2 a_i3 d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15 done a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we go vddc 0 islant_ctrl
XMAC vddm 0 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we go done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 islant_macro
* the next stage of each Q: a flip-flop's D pin and 20 fF of wire. The D pin is its capacitance,
* 1.81 fF (sg13g2_dfrbpq_1 at ff 1.32 V, the largest of tt, ss and ff with CLK low or high:
* make dpin, benches/dpin_cap.py), in place of the clocked cell: the next stage is the bench's
* load, not the macro, and its 16 copies were an eighth of this deck's transistors (runs/runtime.md)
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
save v(clk) v(go) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmac.wl0) v(xmac.wl1) v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7) v(xmac.wl8) v(xmac.wl9) v(xmac.wl10) v(xmac.wl11) v(xmac.wl12) v(xmac.wl13) v(xmac.wl14) v(xmac.wl15)
* steps of at most 50 ps: on the extracted core the run at fast_hot stopped with 'timestep too
* small' at 45.4 ns, as DONE cleared the GO flop, the trap of DESIGN_NOTES.md (the largest step taken
* across 100 ps edges); with the step held to half an edge it ran through (0 errors), as it did with
* reltol 2e-4 or trtol 5 instead, each at about the same time (DESIGN_NOTES.md, issue 7). Without
* the cap at typ the run took 3% less CPU time; with steps up to 500 ps it stopped in the same trap.
* trtol 30 in place of 7 (issue 13): a third less CPU time at typ, with DONE's fall 0.7% later in
* writes and 1.5% in reads and the highest unselected wordline 0.2 mV lower (DESIGN_NOTES.md)
option trtol=30
tran 100p $&tstopc 0 50p
wrdata rw.txt v(clk) v(go) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmac.wl0) v(xmac.wl1) v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7) v(xmac.wl8) v(xmac.wl9) v(xmac.wl10) v(xmac.wl11) v(xmac.wl12) v(xmac.wl13) v(xmac.wl14) v(xmac.wl15)
.endc
.end
