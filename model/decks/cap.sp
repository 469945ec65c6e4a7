* model block run: the capacitance of the critical bitline BL15 and of the replica bitline RBL, as the
* read discharges them
* The extracted critical core (build/crit/islant_critcore_ext.sp) with every wordline and RWL low;
* BL15 and BLB15 carry column 15's sense amplifier (latch isolation open, SAE low) and write driver
* (WEN low) and their 1.6 fF of wire; RBL carries islant_rlogic (its precharge, the trip inverter's
* gate) and its 1.6 fF of wire. PRE_N, driven here by a buffer from a PWL edge, precharges until
* 0.5 ns and then lets go; islant_footer ties VSSA. From 1 ns a test current, a fixture of this deck
* and of nothing else, draws I_TEST from BL15 (5 uA, about one cell's read current) and from RBL
* (30 uA, about K_REP forced cells'), so each falls as in a read, through the same junctions.
* model/bench.py: C = I_TEST * dt / dV between the crossings of VDD - 50 mV and VDD - 250 mV (BL15,
* the split's range) and VDD - 50 mV and VDD/2 (RBL, towards the trip).
VDDM vddm 0 {vdd}
VS_pre s_pre 0 pwl(0 0 0.4n 0 0.5n {vdd})
XB_pre pre_n s_pre vddm 0 sg13g2_buf_2
VWE we 0 0
VSAE sae 0 0
VD15 d15 0 0
VWEN wen 0 0
VW0 wl0 0 0
VW1 wl1 0 0
VW2 wl2 0 0
VW3 wl3 0 0
VW4 wl4 0 0
VW5 wl5 0 0
VW6 wl6 0 0
VW7 wl7 0 0
VW8 wl8 0 0
VW9 wl9 0 0
VW10 wl10 0 0
VW11 wl11 0 0
VW12 wl12 0 0
VW13 wl13 0 0
VW14 wl14 0 0
VW15 wl15 0 0
VRWL rwl 0 0
XFOOT pre_n vssa vddm 0 islant_footer
.include $ROOT/build/crit/islant_critcore_ext.sp
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm vssa 0 islant_critcore
XSA15 bl15 blb15 pre_n sae q15 vddm 0 islant_sense
CQD15 q15 0 1.81f
XWD15 d15 wen bl15 blb15 vddm 0 islant_wdrv
.ic v(xsa15.qi)=0 v(xsa15.qib)={vdd}
XCE_BL15 bl15 0 cparasitic c=1.6f
XCE_BLB15 blb15 0 cparasitic c=1.6f
XRL rbl pre_n we wen sae_rl done wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm 0 islant_rlogic
XCE_RBL rbl 0 cparasitic c=1.6f
XCSAE sae_rl 0 cparasitic c=9f
XCDONE done 0 cparasitic c=6f
* the test currents (fixtures): 0 until 1 ns, then I_TEST in 50 ps
IT_BL bl15 0 pwl(0 0 1n 0 1.05n 5u)
IT_RBL rbl 0 pwl(0 0 1n 0 1.05n 30u)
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
.ic v(vssa)=0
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
.control
set wr_singlescale
set wr_vecnames
save v(pre_n) v(bl15) v(rbl)
tran 50p 2.5n
wrdata cap.txt v(pre_n) v(bl15) v(rbl)
.endc
.end
