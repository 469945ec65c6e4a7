* wrrd: a write, then a read of the same word at the next edge
.include ../build/crit/islant_critcore_ext.sp
.include ../build/ctrl/islant_go.sp
.param vdd=1.2

* SUPPLIES: the macro and the controller's flop apart, as in the write bench
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}

* SOURCES: 100 ps PWL edges through the kit's buffers; CLK as the last stage of a clock tree
VS_clk s_clk 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
XB_clk0 clk0 s_clk vddc 0 sg13g2_buf_2
XB_clk clk clk0 vddc 0 sg13g2_buf_8
VS_rst s_rst 0 pwl(0 0 0.5n 0 0.6n {vdd})
XB_rst rst_n s_rst vddc 0 sg13g2_buf_2
VS_me s_me 0 {vdd}
XB_me me s_me vddc 0 sg13g2_buf_2
XGOF clk rst_n me done go vddc 0 islant_go
* the address held on row 15 and D at 1; WE falls 0.3 ns after the second edge, as the controller's
* flop would move it
VS_we s_we 0 pwl(0 {vdd} 12.3n {vdd} 12.4n 0)
XB_we we s_we vddc 0 sg13g2_buf_2
VS_a s_a 0 {vdd}
XB_a0 a0 s_a vddc 0 sg13g2_buf_2
XB_a1 a1 s_a vddc 0 sg13g2_buf_2
XB_a2 a2 s_a vddc 0 sg13g2_buf_2
XB_a3 a3 s_a vddc 0 sg13g2_buf_2
VS_d s_d 0 {vdd}
XB_d d s_d vddc 0 sg13g2_buf_2

* WIRES: the macro's own estimates (cells/islant_periph.sp)
XCGO go 0 cparasitic c=3f
XCWE we 0 cparasitic c=3f
XCD d 0 cparasitic c=3f
XCA0 a0 0 cparasitic c=3f
XCA1 a1 0 cparasitic c=3f
XCA2 a2 0 cparasitic c=3f
XCA3 a3 0 cparasitic c=3f
XCRWF rwl 0 cparasitic c=3f
XCDONE done 0 cparasitic c=6f
XCSAE sae 0 cparasitic c=9f
XCE_RBL rbl 0 cparasitic c=1.6f
XCE_WBL1 wbl1 0 cparasitic c=1.6f
XCE_WBLB1 wblb1 0 cparasitic c=1.6f
XCE_WBL2 wbl2 0 cparasitic c=1.6f
XCE_WBLB2 wblb2 0 cparasitic c=1.6f
XCE_WQB1 wqb1 0 cparasitic c=1.2f
XCE_WQB2 wqb2 0 cparasitic c=1.2f

* PERIPHERY: the macro's own blocks
XTIM go we rwl wlen wen pre_n vddm 0 islant_timing
XDEC a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_n vddm 0 islant_decoder
XFOOT pre_n vssa vddm 0 islant_footer
XRL rbl pre_n we wen sae done wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm 0 islant_rlogic

* CRITICAL CORE: generated from the drawn core's extraction (make crit)
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm vssa 0 islant_critcore

* COLUMNS: column 15 with its sense amplifier (SAE held low by the replica's logic in a write) and
* write driver; the other 15 with the same write driver, precharge and equalise, so that WEN and
* PRE_N carry their real gates and the bitlines beside column 15 move as in a write
XSA15 bl15 blb15 pre_n sae q15 vddm 0 islant_sense
CQD15 q15 0 1.81f
XQW15 q15 0 cparasitic c=20f
XWD15 d wen bl15 blb15 vddm 0 islant_wdrv
XCE_BL15 bl15 0 cparasitic c=1.6f
XCE_BLB15 blb15 0 cparasitic c=1.6f
XWD0 d wen bl0 blb0 vddm 0 islant_wdrv
XPA0 bl0 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB0 blb0 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ0 bl0 pre_n blb0 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL0 bl0 0 cparasitic c=1.6f
XCE_BLB0 blb0 0 cparasitic c=1.6f
XWD1 d wen bl1 blb1 vddm 0 islant_wdrv
XPA1 bl1 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB1 blb1 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ1 bl1 pre_n blb1 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL1 bl1 0 cparasitic c=1.6f
XCE_BLB1 blb1 0 cparasitic c=1.6f
XWD2 d wen bl2 blb2 vddm 0 islant_wdrv
XPA2 bl2 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB2 blb2 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ2 bl2 pre_n blb2 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL2 bl2 0 cparasitic c=1.6f
XCE_BLB2 blb2 0 cparasitic c=1.6f
XWD3 d wen bl3 blb3 vddm 0 islant_wdrv
XPA3 bl3 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB3 blb3 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ3 bl3 pre_n blb3 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL3 bl3 0 cparasitic c=1.6f
XCE_BLB3 blb3 0 cparasitic c=1.6f
XWD4 d wen bl4 blb4 vddm 0 islant_wdrv
XPA4 bl4 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB4 blb4 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ4 bl4 pre_n blb4 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL4 bl4 0 cparasitic c=1.6f
XCE_BLB4 blb4 0 cparasitic c=1.6f
XWD5 d wen bl5 blb5 vddm 0 islant_wdrv
XPA5 bl5 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB5 blb5 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ5 bl5 pre_n blb5 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL5 bl5 0 cparasitic c=1.6f
XCE_BLB5 blb5 0 cparasitic c=1.6f
XWD6 d wen bl6 blb6 vddm 0 islant_wdrv
XPA6 bl6 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB6 blb6 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ6 bl6 pre_n blb6 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL6 bl6 0 cparasitic c=1.6f
XCE_BLB6 blb6 0 cparasitic c=1.6f
XWD7 d wen bl7 blb7 vddm 0 islant_wdrv
XPA7 bl7 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB7 blb7 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ7 bl7 pre_n blb7 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL7 bl7 0 cparasitic c=1.6f
XCE_BLB7 blb7 0 cparasitic c=1.6f
XWD8 d wen bl8 blb8 vddm 0 islant_wdrv
XPA8 bl8 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB8 blb8 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ8 bl8 pre_n blb8 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL8 bl8 0 cparasitic c=1.6f
XCE_BLB8 blb8 0 cparasitic c=1.6f
XWD9 d wen bl9 blb9 vddm 0 islant_wdrv
XPA9 bl9 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB9 blb9 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ9 bl9 pre_n blb9 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL9 bl9 0 cparasitic c=1.6f
XCE_BLB9 blb9 0 cparasitic c=1.6f
XWD10 d wen bl10 blb10 vddm 0 islant_wdrv
XPA10 bl10 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB10 blb10 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ10 bl10 pre_n blb10 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL10 bl10 0 cparasitic c=1.6f
XCE_BLB10 blb10 0 cparasitic c=1.6f
XWD11 d wen bl11 blb11 vddm 0 islant_wdrv
XPA11 bl11 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB11 blb11 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ11 bl11 pre_n blb11 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL11 bl11 0 cparasitic c=1.6f
XCE_BLB11 blb11 0 cparasitic c=1.6f
XWD12 d wen bl12 blb12 vddm 0 islant_wdrv
XPA12 bl12 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB12 blb12 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ12 bl12 pre_n blb12 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL12 bl12 0 cparasitic c=1.6f
XCE_BLB12 blb12 0 cparasitic c=1.6f
XWD13 d wen bl13 blb13 vddm 0 islant_wdrv
XPA13 bl13 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB13 blb13 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ13 bl13 pre_n blb13 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL13 bl13 0 cparasitic c=1.6f
XCE_BLB13 blb13 0 cparasitic c=1.6f
XWD14 d wen bl14 blb14 vddm 0 islant_wdrv
XPA14 bl14 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPB14 blb14 pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEQ14 bl14 pre_n blb14 vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XCE_BL14 bl14 0 cparasitic c=1.6f
XCE_BLB14 blb14 0 cparasitic c=1.6f

* PRELOADS: row 15 holds 0 (the write writes 1), column 15's other cells and the other columns'
* loads hold 0; the write replica in its start state (QB high); an access's VSSA and the wordline
* header on; the sense amplifier's latch at 0, so that a lost read leaves Q at 0
.ic v(xcore.xarr_xr15_xc0_q)=0 v(xcore.xarr_xr15_xc0_qb)={vdd}
.ic v(xcore.xarr_xr15_xc1_q)=0 v(xcore.xarr_xr15_xc1_qb)={vdd}
.ic v(xcore.xarr_xr15_xc2_q)=0 v(xcore.xarr_xr15_xc2_qb)={vdd}
.ic v(xcore.xarr_xr15_xc3_q)=0 v(xcore.xarr_xr15_xc3_qb)={vdd}
.ic v(xcore.xarr_xr15_xc4_q)=0 v(xcore.xarr_xr15_xc4_qb)={vdd}
.ic v(xcore.xarr_xr15_xc5_q)=0 v(xcore.xarr_xr15_xc5_qb)={vdd}
.ic v(xcore.xarr_xr15_xc6_q)=0 v(xcore.xarr_xr15_xc6_qb)={vdd}
.ic v(xcore.xarr_xr15_xc7_q)=0 v(xcore.xarr_xr15_xc7_qb)={vdd}
.ic v(xcore.xarr_xr15_xc8_q)=0 v(xcore.xarr_xr15_xc8_qb)={vdd}
.ic v(xcore.xarr_xr15_xc9_q)=0 v(xcore.xarr_xr15_xc9_qb)={vdd}
.ic v(xcore.xarr_xr15_xc10_q)=0 v(xcore.xarr_xr15_xc10_qb)={vdd}
.ic v(xcore.xarr_xr15_xc11_q)=0 v(xcore.xarr_xr15_xc11_qb)={vdd}
.ic v(xcore.xarr_xr15_xc12_q)=0 v(xcore.xarr_xr15_xc12_qb)={vdd}
.ic v(xcore.xarr_xr15_xc13_q)=0 v(xcore.xarr_xr15_xc13_qb)={vdd}
.ic v(xcore.xarr_xr15_xc14_q)=0 v(xcore.xarr_xr15_xc14_qb)={vdd}
.ic v(xcore.xarr_xr15_xc15_q)=0 v(xcore.xarr_xr15_xc15_qb)={vdd}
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
.ic v(wqb1)={vdd} v(wqb2)={vdd}
.ic v(vssa)=0 v(xdec.vwl)={vdd} v(xsa15.qi)=0 v(xsa15.qib)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(go) v(done) v(wl15) v(rwl) v(wen) v(pre_n) v(wqb1) v(wqb2) v(xcore.xarr_xr15_xc15_q) v(xcore.xarr_xr15_xc15_qb) v(we) v(rbl) v(sae) v(q15) v(xgof.clr_n)
tran 50p 20n
wrdata wrrd.txt v(clk) v(go) v(done) v(wl15) v(rwl) v(wen) v(pre_n) v(wqb1) v(wqb2) v(xcore.xarr_xr15_xc15_q) v(xcore.xarr_xr15_xc15_qb) v(we) v(rbl) v(sae) v(q15) v(xgof.clr_n)
.endc
.end
