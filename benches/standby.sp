* standby: standby current of array and periphery (row standby_current, fast_hot), block by block.
* The macro's blocks are assembled here as islant_macro wires them (islant_periph's instances and
* estimated wires repeated, and the drawn core, islant_core, as it is: signoff simulates its
* extraction; tests/test_standby.py compares the netlists), each block on a supply source of its own,
* so that the bench prints each block's share beside the total:
*   VDDA  the drawn core: the 256 cells and the replica column's cells (one VDD net in the layout;
*         the cells' bitline leakage is drawn through the sense amplifiers' precharge devices, and
*         so counts under the sense amplifiers, RBL's under the replica's logic)
*   VDDR  the replica's logic (islant_rlogic: RBL precharge, trip, SAE driver, DONE, and the write
*         replica's precharge, drivers and restore devices)
*   VDDF  the footer's buffer (the footer and clamp carry VSSA's current to VSS and draw none)
*   VDDD  the decoder; VDDT the timing block; VDDS the 16 sense amplifiers; VDDW the 16 write drivers.
* The macro is in standby from the start (benches/stimulus.py, bench standby): ME low for four cycles
* with the clock running, the cells (a fixed pseudo-random pattern) and Q latches preloaded, and
* VSSA, the array's ground, preloaded at its retention level (R16): a write cycle first would switch
* the footer on, and VSSA would then recharge on leakage alone over hundreds of ns at fast_hot. The
* level vssa0 is benches/hold.sp's (the core's leakage deck) at each corner, chosen below by the
* corner's temperature and supply: fast_hot 0.216 V, typ 0.211 V, fs_hot 0.192 V, and 0.282 V for
* the two corners at 1.08 V and -40 C (slow_cold 0.274 V, sf_cold 0.291 V: the deck cannot tell
* them apart, so their mean, within 9 mV of each; vssa_drift_mv shows any error).
* Sources: GO from the controller's own GO flop (islant_go, kit cells) with DONE connected, as in
* lowv; A, D and WE from the kit's buffers, which hold them as the controller's flops do in standby;
* all on VDDC, not counted (the controller stays on its own supply). Each Q drives a clocked
* sg13g2_dfrbpq_1 D pin (on VDDC) and 20 fF of wire.
* benches/measure.py standby prints i_standby_ua (the sum of the block supplies, averaged over the last
* cycle), i_standby_before_ua over the cycle before it (settling), each block's share (i_core_ua,
* i_rlogic_ua, i_footer_ua, i_decoder_ua, i_timing_ua, i_sense_ua, i_wdrv_ua), VSSA at the measured
* cycle's end and its drift over it (vssa_mv, vssa_drift_mv), and the standby levels' check
* (standby_levels_ok: every wordline and RWL, PRE_N, SAE and WEN within 10% of VDD of VSS, every Q
* within 10% of VDD of its rail, through the whole run).
.include ../cells/islant_core.sp
.include ../cells/islant_periph.sp
.include ../build/ctrl/islant_go.sp
.include stim/standby.sp
.param vdd=1.2
.param vssa0=0.216
.csparam tstopc={tstop}
.csparam vddc={vdd}

* --- the macro's blocks, as islant_periph and islant_macro wire them, with a supply each
.subckt standby_periph BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL PRE_N SAE RWL_FAR RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDD VDDT VDDF VDDR VDDS VDDW VSSA VSS
XDEC A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PRE_N VDDD VSS islant_decoder
XTIM GO WE RWL_FAR WLEN WEN PRE_N VDDT VSS islant_timing
XFOOT PRE_N VSSA VDDF VSS islant_footer
XRL RBL PRE_N WE WEN SAE DONE WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDDR VSS islant_rlogic
XSA0 BL0 BLB0 PRE_N SAE Q0 VDDS VSS islant_sense
XSA1 BL1 BLB1 PRE_N SAE Q1 VDDS VSS islant_sense
XSA2 BL2 BLB2 PRE_N SAE Q2 VDDS VSS islant_sense
XSA3 BL3 BLB3 PRE_N SAE Q3 VDDS VSS islant_sense
XSA4 BL4 BLB4 PRE_N SAE Q4 VDDS VSS islant_sense
XSA5 BL5 BLB5 PRE_N SAE Q5 VDDS VSS islant_sense
XSA6 BL6 BLB6 PRE_N SAE Q6 VDDS VSS islant_sense
XSA7 BL7 BLB7 PRE_N SAE Q7 VDDS VSS islant_sense
XSA8 BL8 BLB8 PRE_N SAE Q8 VDDS VSS islant_sense
XSA9 BL9 BLB9 PRE_N SAE Q9 VDDS VSS islant_sense
XSA10 BL10 BLB10 PRE_N SAE Q10 VDDS VSS islant_sense
XSA11 BL11 BLB11 PRE_N SAE Q11 VDDS VSS islant_sense
XSA12 BL12 BLB12 PRE_N SAE Q12 VDDS VSS islant_sense
XSA13 BL13 BLB13 PRE_N SAE Q13 VDDS VSS islant_sense
XSA14 BL14 BLB14 PRE_N SAE Q14 VDDS VSS islant_sense
XSA15 BL15 BLB15 PRE_N SAE Q15 VDDS VSS islant_sense
XWD0 D0 WEN BL0 BLB0 VDDW VSS islant_wdrv
XWD1 D1 WEN BL1 BLB1 VDDW VSS islant_wdrv
XWD2 D2 WEN BL2 BLB2 VDDW VSS islant_wdrv
XWD3 D3 WEN BL3 BLB3 VDDW VSS islant_wdrv
XWD4 D4 WEN BL4 BLB4 VDDW VSS islant_wdrv
XWD5 D5 WEN BL5 BLB5 VDDW VSS islant_wdrv
XWD6 D6 WEN BL6 BLB6 VDDW VSS islant_wdrv
XWD7 D7 WEN BL7 BLB7 VDDW VSS islant_wdrv
XWD8 D8 WEN BL8 BLB8 VDDW VSS islant_wdrv
XWD9 D9 WEN BL9 BLB9 VDDW VSS islant_wdrv
XWD10 D10 WEN BL10 BLB10 VDDW VSS islant_wdrv
XWD11 D11 WEN BL11 BLB11 VDDW VSS islant_wdrv
XWD12 D12 WEN BL12 BLB12 VDDW VSS islant_wdrv
XWD13 D13 WEN BL13 BLB13 VDDW VSS islant_wdrv
XWD14 D14 WEN BL14 BLB14 VDDW VSS islant_wdrv
XWD15 D15 WEN BL15 BLB15 VDDW VSS islant_wdrv
XCSAE SAE VSS cparasitic c=9f
* bitlines and RBL from the core's edge to the sense amplifiers, write drivers and the replica's
* logic: 8 um of Metal2 at 0.2 fF/um (the core's own bitline wire is in its extraction)
XCE_BL0 BL0 VSS cparasitic c=1.6f
XCE_BLB0 BLB0 VSS cparasitic c=1.6f
XCE_BL1 BL1 VSS cparasitic c=1.6f
XCE_BLB1 BLB1 VSS cparasitic c=1.6f
XCE_BL2 BL2 VSS cparasitic c=1.6f
XCE_BLB2 BLB2 VSS cparasitic c=1.6f
XCE_BL3 BL3 VSS cparasitic c=1.6f
XCE_BLB3 BLB3 VSS cparasitic c=1.6f
XCE_BL4 BL4 VSS cparasitic c=1.6f
XCE_BLB4 BLB4 VSS cparasitic c=1.6f
XCE_BL5 BL5 VSS cparasitic c=1.6f
XCE_BLB5 BLB5 VSS cparasitic c=1.6f
XCE_BL6 BL6 VSS cparasitic c=1.6f
XCE_BLB6 BLB6 VSS cparasitic c=1.6f
XCE_BL7 BL7 VSS cparasitic c=1.6f
XCE_BLB7 BLB7 VSS cparasitic c=1.6f
XCE_BL8 BL8 VSS cparasitic c=1.6f
XCE_BLB8 BLB8 VSS cparasitic c=1.6f
XCE_BL9 BL9 VSS cparasitic c=1.6f
XCE_BLB9 BLB9 VSS cparasitic c=1.6f
XCE_BL10 BL10 VSS cparasitic c=1.6f
XCE_BLB10 BLB10 VSS cparasitic c=1.6f
XCE_BL11 BL11 VSS cparasitic c=1.6f
XCE_BLB11 BLB11 VSS cparasitic c=1.6f
XCE_BL12 BL12 VSS cparasitic c=1.6f
XCE_BLB12 BLB12 VSS cparasitic c=1.6f
XCE_BL13 BL13 VSS cparasitic c=1.6f
XCE_BLB13 BLB13 VSS cparasitic c=1.6f
XCE_BL14 BL14 VSS cparasitic c=1.6f
XCE_BLB14 BLB14 VSS cparasitic c=1.6f
XCE_BL15 BL15 VSS cparasitic c=1.6f
XCE_BLB15 BLB15 VSS cparasitic c=1.6f
XCE_RBL RBL VSS cparasitic c=1.6f
XCE_WBL1 WBL1 VSS cparasitic c=1.6f
XCE_WBLB1 WBLB1 VSS cparasitic c=1.6f
XCE_WBL2 WBL2 VSS cparasitic c=1.6f
XCE_WBLB2 WBLB2 VSS cparasitic c=1.6f
XCE_WQB1 WQB1 VSS cparasitic c=1.2f
XCE_WQB2 WQB2 VSS cparasitic c=1.2f
XCRWF RWL_FAR VSS cparasitic c=3f
XCA0 A0 VSS cparasitic c=3f
XCA1 A1 VSS cparasitic c=3f
XCA2 A2 VSS cparasitic c=3f
XCA3 A3 VSS cparasitic c=3f
XCD0 D0 VSS cparasitic c=3f
XCD1 D1 VSS cparasitic c=3f
XCD2 D2 VSS cparasitic c=3f
XCD3 D3 VSS cparasitic c=3f
XCD4 D4 VSS cparasitic c=3f
XCD5 D5 VSS cparasitic c=3f
XCD6 D6 VSS cparasitic c=3f
XCD7 D7 VSS cparasitic c=3f
XCD8 D8 VSS cparasitic c=3f
XCD9 D9 VSS cparasitic c=3f
XCD10 D10 VSS cparasitic c=3f
XCD11 D11 VSS cparasitic c=3f
XCD12 D12 VSS cparasitic c=3f
XCD13 D13 VSS cparasitic c=3f
XCD14 D14 VSS cparasitic c=3f
XCD15 D15 VSS cparasitic c=3f
XCWE WE VSS cparasitic c=3f
XCGO GO VSS cparasitic c=3f
.ends standby_periph

.subckt standby_macro VDDA VDDR VDDD VDDT VDDF VDDS VDDW VSS A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
XCORE BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDDA VSSA VSS islant_core
XPER BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL PRE_N SAE RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDD VDDT VDDF VDDR VDDS VDDW VSSA VSS standby_periph
XCDONE DONE VSS cparasitic c=6f
.ends standby_macro

VDDA vdda 0 {vdd}
VDDR vddr 0 {vdd}
VDDF vddf 0 {vdd}
VDDD vddd 0 {vdd}
VDDT vddt 0 {vdd}
VDDS vdds 0 {vdd}
VDDW vddw 0 {vdd}
VDDC vddc 0 {vdd}
XGO clk rst_n me done go vddc 0 islant_go
XMAC vdda vddr vddd vddt vddf vdds vddw 0 a_i0 a_i1 a_i2 a_i3
+ d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15 we_i go done
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 standby_macro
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
save v(clk) i(vdda) i(vddr) i(vddd) i(vddt) i(vddf) i(vdds) i(vddw) v(xmac.vssa) v(xmac.wl0) v(xmac.wl1) v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7) v(xmac.wl8) v(xmac.wl9) v(xmac.wl10) v(xmac.wl11) v(xmac.wl12) v(xmac.wl13) v(xmac.wl14) v(xmac.wl15) v(xmac.rwl) v(xmac.pre_n) v(xmac.sae) v(xmac.xper.wen) v(go) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 100p $&tstopc
wrdata standby.txt v(clk) i(vdda) i(vddr) i(vddd) i(vddt) i(vddf) i(vdds) i(vddw) v(xmac.vssa) v(xmac.wl0) v(xmac.wl1) v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7) v(xmac.wl8) v(xmac.wl9) v(xmac.wl10) v(xmac.wl11) v(xmac.wl12) v(xmac.wl13) v(xmac.wl14) v(xmac.wl15) v(xmac.rwl) v(xmac.pre_n) v(xmac.sae) v(xmac.xper.wen) v(go) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
