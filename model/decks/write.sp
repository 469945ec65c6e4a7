* model block run: the write: the far cell's flip (row 15, column 15) and DONE through the write
* replica
* The front (front.sp) with WE high: islant_timing raises WEN with WLEN, and column 15's write driver
* (islant_wdrv, D low) pulls BL15 down while WL15 is open; the cell, holding 1, flips to 0. Column 15
* carries its sense amplifier (precharge on PRE_N, SAE low, as in every write) and its 1.6 fF of
* wire. RBL falls under the replica's forced cells as in every cycle; islant_rlogic keeps SAE low
* (R3) and raises DONE once the write replica's two cells have flipped, and DONE clears the GO flop
* as in the macro. The
* other columns' bitlines are tied to VDD (1 ohm).
* model/bench.py measures the flip time as benches/measure.py's write does (WL15's rise at VDD/2 to
* the cell's Q and QB crossing, T_FLIP_NS), the write replica's stages (RWL's rise to the first cell's
* QB at VDD/2, T_RWL_WR1_NS; that to the second cell's, T_WR1_WR2_NS; that to DONE's rise,
* T_WR2_DONE_NS), and that SAE stays low.
.include front.sp
VWE we 0 {vdd}
XRL rbl pre_n we wen sae done wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm 0 islant_rlogic
XCE_RBL rbl 0 cparasitic c=1.6f
XCSAE sae 0 cparasitic c=9f
XCDONE done 0 cparasitic c=6f
VD15 d15 0 0
XSA15 bl15 blb15 pre_n sae q15 vddm 0 islant_sense
CQD15 q15 0 1.81f
XWD15 d15 wen bl15 blb15 vddm 0 islant_wdrv
.ic v(xsa15.qi)=0 v(xsa15.qib)={vdd}
XCE_BL15 bl15 0 cparasitic c=1.6f
XCE_BLB15 blb15 0 cparasitic c=1.6f
RT_BL0 bl0 vddm 1
RT_BLB0 blb0 vddm 1
RT_BL1 bl1 vddm 1
RT_BLB1 blb1 vddm 1
RT_BL2 bl2 vddm 1
RT_BLB2 blb2 vddm 1
RT_BL3 bl3 vddm 1
RT_BLB3 blb3 vddm 1
RT_BL4 bl4 vddm 1
RT_BLB4 blb4 vddm 1
RT_BL5 bl5 vddm 1
RT_BLB5 blb5 vddm 1
RT_BL6 bl6 vddm 1
RT_BLB6 blb6 vddm 1
RT_BL7 bl7 vddm 1
RT_BLB7 blb7 vddm 1
RT_BL8 bl8 vddm 1
RT_BLB8 blb8 vddm 1
RT_BL9 bl9 vddm 1
RT_BLB9 blb9 vddm 1
RT_BL10 bl10 vddm 1
RT_BLB10 blb10 vddm 1
RT_BL11 bl11 vddm 1
RT_BLB11 blb11 vddm 1
RT_BL12 bl12 vddm 1
RT_BLB12 blb12 vddm 1
RT_BL13 bl13 vddm 1
RT_BLB13 blb13 vddm 1
RT_BL14 bl14 vddm 1
RT_BLB14 blb14 vddm 1
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(go) v(wl15) v(rwl) v(wqb1) v(wqb2) v(wen) v(sae) v(done) v(xcore.xarr_xr15_xc15_q) v(xcore.xarr_xr15_xc15_qb)
tran 50p @TSTOP@
wrdata write.txt v(clk) v(go) v(wl15) v(rwl) v(wqb1) v(wqb2) v(wen) v(sae) v(done) v(xcore.xarr_xr15_xc15_q) v(xcore.xarr_xr15_xc15_qb)
.endc
.end
