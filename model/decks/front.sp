* model/decks/front.sp: the front that the model's array block decks share (model/bench.py pastes it
* where a deck says .include front.sp). It is the macro's own read path up to the wordlines, as
* benches/read.sp drives it:
*   CLK from a 100 ps PWL edge through sg13g2_buf_2 and sg13g2_buf_8 -> islant_go (the controller's
*   GO flop and its clear by DONE or RST_N, build/ctrl/islant_go.sp) -> GO with its 3 fF of wire ->
*   islant_timing -> islant_decoder -> WL[15:0] and RWL on the critical core extracted from the drawn
*   core (build/crit/islant_critcore_ext.sp, make crit), whose VSSA islant_footer switches.
* The address is 15 (the critical row, the far row from the sense amplifiers), held by the
* controller's flops through the cycle: static here. The deck gives WE (node we), DONE (node done)
* and the bitlines (the core's instance XCORE, its BL/BLB/RBL nodes); .param vdd is the header's.
* One CLK edge at 1 ns; ME is high; RST_N releases the GO flop at 0.3 ns. A deck that holds a net at
* VDD (a bitline at its precharged level) ties it to VDD through 1 ohm: ideal 0 V sources there
* stopped KLU at the first time point (timestep too small), and 1 ohm drops microvolts.
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
VS_clk s_clk 0 pwl(0 0 1n 0 1.1n {vdd})
XB_clk0 clk0 s_clk vddc 0 sg13g2_buf_2
XB_clk clk clk0 vddc 0 sg13g2_buf_8
VS_rst s_rst 0 pwl(0 0 0.2n 0 0.3n {vdd})
XB_rst rst_n s_rst vddc 0 sg13g2_buf_2
VS_me s_me 0 {vdd}
XB_me me s_me vddc 0 sg13g2_buf_2
XGOF clk rst_n me done go vddc 0 islant_go
* the macro's wires (cells/islant_periph.sp): GO 3 fF, A 3 fF each, RWL_FAR 3 fF
XCGO go 0 cparasitic c=3f
VA0 a0 0 {vdd}
VA1 a1 0 {vdd}
VA2 a2 0 {vdd}
VA3 a3 0 {vdd}
XCA0 a0 0 cparasitic c=3f
XCA1 a1 0 cparasitic c=3f
XCA2 a2 0 cparasitic c=3f
XCA3 a3 0 cparasitic c=3f
XTIM go we rwl wlen wen pre_n vddm 0 islant_timing
XCRWF rwl 0 cparasitic c=3f
XDEC a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_n vddm 0 islant_decoder
XFOOT pre_n vssa vddm 0 islant_footer
.include $ROOT/build/crit/islant_critcore_ext.sp
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm vssa 0 islant_critcore
* the array's ground starts tied (an access), the wordline drivers' header on (as benches/stim/read.sp)
.ic v(vssa)=0 v(xdec.vwl)={vdd}
* the critical row 15 holds 1 on every column (Q high: a read discharges BLB); the rest of column 15
* holds 0, the data that leaks onto BL against that read (as benches/read.sp); the other columns'
* summed loads hold 0
.ic v(xcore.xarr_xr15_xc0_q)={vdd} v(xcore.xarr_xr15_xc0_qb)=0
.ic v(xcore.xarr_xr15_xc1_q)={vdd} v(xcore.xarr_xr15_xc1_qb)=0
.ic v(xcore.xarr_xr15_xc2_q)={vdd} v(xcore.xarr_xr15_xc2_qb)=0
.ic v(xcore.xarr_xr15_xc3_q)={vdd} v(xcore.xarr_xr15_xc3_qb)=0
.ic v(xcore.xarr_xr15_xc4_q)={vdd} v(xcore.xarr_xr15_xc4_qb)=0
.ic v(xcore.xarr_xr15_xc5_q)={vdd} v(xcore.xarr_xr15_xc5_qb)=0
.ic v(xcore.xarr_xr15_xc6_q)={vdd} v(xcore.xarr_xr15_xc6_qb)=0
.ic v(xcore.xarr_xr15_xc7_q)={vdd} v(xcore.xarr_xr15_xc7_qb)=0
.ic v(xcore.xarr_xr15_xc8_q)={vdd} v(xcore.xarr_xr15_xc8_qb)=0
.ic v(xcore.xarr_xr15_xc9_q)={vdd} v(xcore.xarr_xr15_xc9_qb)=0
.ic v(xcore.xarr_xr15_xc10_q)={vdd} v(xcore.xarr_xr15_xc10_qb)=0
.ic v(xcore.xarr_xr15_xc11_q)={vdd} v(xcore.xarr_xr15_xc11_qb)=0
.ic v(xcore.xarr_xr15_xc12_q)={vdd} v(xcore.xarr_xr15_xc12_qb)=0
.ic v(xcore.xarr_xr15_xc13_q)={vdd} v(xcore.xarr_xr15_xc13_qb)=0
.ic v(xcore.xarr_xr15_xc14_q)={vdd} v(xcore.xarr_xr15_xc14_qb)=0
.ic v(xcore.xarr_xr15_xc15_q)={vdd} v(xcore.xarr_xr15_xc15_qb)=0
.ic v(xcore.xarr_xr0_xc15_q)=0 v(xcore.xarr_xr0_xc15_qb)={vdd}
.ic v(xcore.xarr_xr1_xc15_q)=0 v(xcore.xarr_xr1_xc15_qb)={vdd}
.ic v(xcore.xarr_xr2_xc15_q)=0 v(xcore.xarr_xr2_xc15_qb)={vdd}
.ic v(xcore.xarr_xr3_xc15_q)=0 v(xcore.xarr_xr3_xc15_qb)={vdd}
.ic v(xcore.xarr_xr4_xc15_q)=0 v(xcore.xarr_xr4_xc15_qb)={vdd}
.ic v(xcore.xarr_xr5_xc15_q)=0 v(xcore.xarr_xr5_xc15_qb)={vdd}
.ic v(xcore.xarr_xr6_xc15_q)=0 v(xcore.xarr_xr6_xc15_qb)={vdd}
.ic v(xcore.xarr_xr7_xc15_q)=0 v(xcore.xarr_xr7_xc15_qb)={vdd}
.ic v(xcore.xarr_xr8_xc15_q)=0 v(xcore.xarr_xr8_xc15_qb)={vdd}
.ic v(xcore.xarr_xr9_xc15_q)=0 v(xcore.xarr_xr9_xc15_qb)={vdd}
.ic v(xcore.xarr_xr10_xc15_q)=0 v(xcore.xarr_xr10_xc15_qb)={vdd}
.ic v(xcore.xarr_xr11_xc15_q)=0 v(xcore.xarr_xr11_xc15_qb)={vdd}
.ic v(xcore.xarr_xr12_xc15_q)=0 v(xcore.xarr_xr12_xc15_qb)={vdd}
.ic v(xcore.xarr_xr13_xc15_q)=0 v(xcore.xarr_xr13_xc15_qb)={vdd}
.ic v(xcore.xarr_xr14_xc15_q)=0 v(xcore.xarr_xr14_xc15_qb)={vdd}
.ic v(xcore.xld0_q)=0 v(xcore.xld0_qb)={vdd}
.ic v(xcore.xld1_q)=0 v(xcore.xld1_qb)={vdd}
.ic v(xcore.xld2_q)=0 v(xcore.xld2_qb)={vdd}
.ic v(xcore.xld3_q)=0 v(xcore.xld3_qb)={vdd}
.ic v(xcore.xld4_q)=0 v(xcore.xld4_qb)={vdd}
.ic v(xcore.xld5_q)=0 v(xcore.xld5_qb)={vdd}
.ic v(xcore.xld6_q)=0 v(xcore.xld6_qb)={vdd}
.ic v(xcore.xld7_q)=0 v(xcore.xld7_qb)={vdd}
.ic v(xcore.xld8_q)=0 v(xcore.xld8_qb)={vdd}
.ic v(xcore.xld9_q)=0 v(xcore.xld9_qb)={vdd}
.ic v(xcore.xld10_q)=0 v(xcore.xld10_qb)={vdd}
.ic v(xcore.xld11_q)=0 v(xcore.xld11_qb)={vdd}
.ic v(xcore.xld12_q)=0 v(xcore.xld12_qb)={vdd}
.ic v(xcore.xld13_q)=0 v(xcore.xld13_qb)={vdd}
.ic v(xcore.xld14_q)=0 v(xcore.xld14_qb)={vdd}
