* retention: standby as a mode (R16, R20; the project's rows retention_errors, retention_errors_mismatch
* and retention_q_rail). The whole macro (islant_macro: every cell real) holds a known pattern in
* every word, preloaded (.ic) in place of 16 write cycles (benches/stimulus.py, bench retention: 16
* distinct words, none the complement of another). ME is low for the first two cycles, the standby
* hold, with the clock running and VSSA, the array's ground, preloaded at its retention level (R16),
* so that the cells hold their data at that level from the start; then ME rises and words 0 to 15
* are read back in turn.
* VSSA's level vssa0 is benches/hold.sp's at each corner, chosen below by temperature and supply as
* in benches/standby.sp (fast_hot 0.216 V, typ 0.211 V, fs_hot 0.192 V, 0.282 V at 1.08 V -40 C for
* both slow_cold, 0.274 V, and sf_cold, 0.291 V).
* Sources as lowv: GO from the controller's own GO flop (islant_go) with DONE connected, so the
* self-timed loop closes as in the product; ME, A, WE and D from the kit's buffers on VDDC, CLK
* through sg13g2_buf_2 and sg13g2_buf_8; each Q drives a clocked sg13g2_dfrbpq_1 D pin and 20 fF.
* Wake-up, as this bench defines it: the standby ends at the first rising CLK edge that samples ME
* high (ME rose at the controller's pins 3 ns before it), and the wake-up time runs from that edge to
* the first CLK edge at which a read's Q is right in every bit (Q sampled there, right only within
* 10% of its rail); a macro that needs no wake-up cycle gives one period, the first read's own.
* benches/measure.py retention prints:
*   errors          every bit of every word read, sampled at the next CLK edge (R10)
*   wake_cycles, t_wake_ns   the first edge that reads right, in cycles and ns from the wake edge
*   t_wake_access_ns the first read's access (the wake edge to its slowest Q edge at 50%), beside
*                   t_access_max_ns, the slowest of the 15 reads after it
*   split_min_mv    the least split at SAE over every read and column (an analog figure beside the
*                   error count, which mismatch samples must vary)
*   vssa_hold_mv, vssa_hold_drift_mv   VSSA at the hold's end and its change over the hold (R16)
*   q_standby_from_rail_pct   the largest distance of any Q from its rail through the hold, in % of
*                   VDD (R20: at most 10)
*   found_sae       1 if every read's SAE rose
.include ../cells/islant_macro.sp
.include ../build/ctrl/islant_go.sp
.include stim/retention.sp
.param vdd=1.2
.param vssa0=0.216
.csparam tstopc={tstop}
.csparam vddc={vdd}
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
XGO clk rst_n me done go vddc 0 islant_go
XMAC vddm 0 a_i0 a_i1 a_i2 a_i3 d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15 we_i go done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 islant_macro
* the next stage of each Q: a flip-flop's D pin, clocked, and 20 fF of wire
XQF0 qf0 clk q0 vddc vddc 0 sg13g2_dfrbpq_1
XQW0 q0 0 cparasitic c=20f
XQF1 qf1 clk q1 vddc vddc 0 sg13g2_dfrbpq_1
XQW1 q1 0 cparasitic c=20f
XQF2 qf2 clk q2 vddc vddc 0 sg13g2_dfrbpq_1
XQW2 q2 0 cparasitic c=20f
XQF3 qf3 clk q3 vddc vddc 0 sg13g2_dfrbpq_1
XQW3 q3 0 cparasitic c=20f
XQF4 qf4 clk q4 vddc vddc 0 sg13g2_dfrbpq_1
XQW4 q4 0 cparasitic c=20f
XQF5 qf5 clk q5 vddc vddc 0 sg13g2_dfrbpq_1
XQW5 q5 0 cparasitic c=20f
XQF6 qf6 clk q6 vddc vddc 0 sg13g2_dfrbpq_1
XQW6 q6 0 cparasitic c=20f
XQF7 qf7 clk q7 vddc vddc 0 sg13g2_dfrbpq_1
XQW7 q7 0 cparasitic c=20f
XQF8 qf8 clk q8 vddc vddc 0 sg13g2_dfrbpq_1
XQW8 q8 0 cparasitic c=20f
XQF9 qf9 clk q9 vddc vddc 0 sg13g2_dfrbpq_1
XQW9 q9 0 cparasitic c=20f
XQF10 qf10 clk q10 vddc vddc 0 sg13g2_dfrbpq_1
XQW10 q10 0 cparasitic c=20f
XQF11 qf11 clk q11 vddc vddc 0 sg13g2_dfrbpq_1
XQW11 q11 0 cparasitic c=20f
XQF12 qf12 clk q12 vddc vddc 0 sg13g2_dfrbpq_1
XQW12 q12 0 cparasitic c=20f
XQF13 qf13 clk q13 vddc vddc 0 sg13g2_dfrbpq_1
XQW13 q13 0 cparasitic c=20f
XQF14 qf14 clk q14 vddc vddc 0 sg13g2_dfrbpq_1
XQW14 q14 0 cparasitic c=20f
XQF15 qf15 clk q15 vddc vddc 0 sg13g2_dfrbpq_1
XQW15 q15 0 cparasitic c=20f
.control
* VSSA's preload at this corner (benches/hold.sp), by temperature and supply
if $temp < 0
  alterparam vssa0=0.282
  reset
end
if $temp > 100
  if $&vddc < 1.2
    alterparam vssa0=0.192
    reset
  end
end
if $temp > 0
  if $temp < 100
    alterparam vssa0=0.211
    reset
  end
end
set wr_singlescale
set wr_vecnames
save v(clk) v(me) v(go) v(xmac.sae) v(xmac.vssa) v(xmac.bl0) v(xmac.bl1) v(xmac.bl2) v(xmac.bl3) v(xmac.bl4) v(xmac.bl5) v(xmac.bl6) v(xmac.bl7) v(xmac.bl8) v(xmac.bl9) v(xmac.bl10) v(xmac.bl11) v(xmac.bl12) v(xmac.bl13) v(xmac.bl14) v(xmac.bl15) v(xmac.blb0) v(xmac.blb1) v(xmac.blb2) v(xmac.blb3) v(xmac.blb4) v(xmac.blb5) v(xmac.blb6) v(xmac.blb7) v(xmac.blb8) v(xmac.blb9) v(xmac.blb10) v(xmac.blb11) v(xmac.blb12) v(xmac.blb13) v(xmac.blb14) v(xmac.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 100p $&tstopc
wrdata retention.txt v(clk) v(me) v(go) v(xmac.sae) v(xmac.vssa) v(xmac.bl0) v(xmac.bl1) v(xmac.bl2) v(xmac.bl3) v(xmac.bl4) v(xmac.bl5) v(xmac.bl6) v(xmac.bl7) v(xmac.bl8) v(xmac.bl9) v(xmac.bl10) v(xmac.bl11) v(xmac.bl12) v(xmac.bl13) v(xmac.bl14) v(xmac.bl15) v(xmac.blb0) v(xmac.blb1) v(xmac.blb2) v(xmac.blb3) v(xmac.blb4) v(xmac.blb5) v(xmac.blb6) v(xmac.blb7) v(xmac.blb8) v(xmac.blb9) v(xmac.blb10) v(xmac.blb11) v(xmac.blb12) v(xmac.blb13) v(xmac.blb14) v(xmac.blb15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
