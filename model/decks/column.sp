* model block run: the critical column's read (I_cell): column 15 under the cell of row 15, beside its
* neighbour column 14
* The front (front.sp) opens WL15 as in the macro. Row 15 holds 1 on every column, so BLB15 falls and
* BL15 holds; the rest of column 15 holds 0 (the data that leaks onto BL15 against this read). Column
* 14 reads 1 too, as in the read bench's word X = 0xC5A3 (bits 15 and 14 are 1), so its BLB14 falls
* beside column 15 through their extracted coupling. Columns 15 and 14 carry their own periphery:
* islant_sense (precharge and equalise on PRE_N, the latch's isolation devices open, SAE held low:
* the latch is not fired, since the read's window ends at SAE) and islant_wdrv (WEN low in a read),
* with the 1.6 fF of wire from the core's edge (cells/islant_periph.sp). The other columns' bitlines
* and RBL are tied to VDD (1 ohm).
* model/bench.py measures the split V(BL15) - V(BLB15) at the end of the read's window, from WL15 at
* VDD/2 to SAE (the window's length from the replica's block run), and I_cell = C_BL * split / window.
.include front.sp
VWE we 0 0
VS_done s_done 0 pwl(0 0 4n 0 4.1n {vdd} 4.5n {vdd} 4.6n 0)
XB_done done s_done vddc 0 sg13g2_buf_2
VSAE sae 0 0
VD15 d15 0 0
VD14 d14 0 0
XSA15 bl15 blb15 pre_n sae q15 vddm 0 islant_sense
CQD15 q15 0 1.81f
XWD15 d15 wen bl15 blb15 vddm 0 islant_wdrv
.ic v(xsa15.qi)=0 v(xsa15.qib)={vdd}
XCE_BL15 bl15 0 cparasitic c=1.6f
XCE_BLB15 blb15 0 cparasitic c=1.6f
XSA14 bl14 blb14 pre_n sae q14 vddm 0 islant_sense
CQD14 q14 0 1.81f
XWD14 d14 wen bl14 blb14 vddm 0 islant_wdrv
.ic v(xsa14.qi)=0 v(xsa14.qib)={vdd}
XCE_BL14 bl14 0 cparasitic c=1.6f
XCE_BLB14 blb14 0 cparasitic c=1.6f
RT_RBL rbl vddm 1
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
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(go) v(wl15) v(bl15) v(blb15)
tran 50p @TSTOP@
wrdata column.txt v(clk) v(go) v(wl15) v(bl15) v(blb15)
.endc
.end
