* islant_core, extracted by Magic
.subckt islant_core BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 WL1 WL2 RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS
X0 BL0 WL0 xarr_xr0_xc0_q VSS sg13_lv_nmos ad=20f pd=0.2u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X1 BLB0 WL0 xarr_xr0_xc0_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X2 xarr_xr0_xc0_q xarr_xr0_xc0_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X3 VSSA xarr_xr0_xc0_q xarr_xr0_xc0_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X4 xarr_xr0_xc0_q xarr_xr0_xc0_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X5 xarr_xr0_xc0_qb xarr_xr0_xc0_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X6 BL1 WL0 xarr_xr0_xc1_q VSS sg13_lv_nmos ad=20f pd=0.2u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X7 BLB1 WL0 xarr_xr0_xc1_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X8 xarr_xr0_xc1_q xarr_xr0_xc1_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X9 VSSA xarr_xr0_xc1_q xarr_xr0_xc1_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X10 xarr_xr0_xc1_q xarr_xr0_xc1_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X11 xarr_xr0_xc1_qb xarr_xr0_xc1_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X12 BL2 WL0 xarr_xr0_xc2_q VSS sg13_lv_nmos ad=20f pd=0.2u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X13 BLB2 WL0 xarr_xr0_xc2_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X14 xarr_xr0_xc2_q xarr_xr0_xc2_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X15 VSSA xarr_xr0_xc2_q xarr_xr0_xc2_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X16 xarr_xr0_xc2_q xarr_xr0_xc2_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X17 xarr_xr0_xc2_qb xarr_xr0_xc2_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X18 xarr_xr1_xc0_q WL1 BL0 VSS sg13_lv_nmos ad=51f pd=0.98u as=40f ps=0.4u w=0.3u l=3u pre_layout=0
X19 BLB0 WL1 xarr_xr1_xc0_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.3u l=3u pre_layout=0
X20 xarr_xr1_xc0_q xarr_xr1_xc0_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X21 VSSA xarr_xr1_xc0_q xarr_xr1_xc0_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X22 xarr_xr1_xc0_q xarr_xr1_xc0_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X23 xarr_xr1_xc0_qb xarr_xr1_xc0_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X24 xarr_xr1_xc1_q WL1 BL1 VSS sg13_lv_nmos ad=51f pd=0.98u as=40f ps=0.4u w=0.3u l=3u pre_layout=0
X25 BLB1 WL1 xarr_xr1_xc1_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.3u l=3u pre_layout=0
X26 xarr_xr1_xc1_q xarr_xr1_xc1_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X27 VSSA xarr_xr1_xc1_q xarr_xr1_xc1_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X28 xarr_xr1_xc1_q xarr_xr1_xc1_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X29 xarr_xr1_xc1_qb xarr_xr1_xc1_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X30 xarr_xr1_xc2_q WL1 BL2 VSS sg13_lv_nmos ad=51f pd=0.98u as=40f ps=0.4u w=0.3u l=3u pre_layout=0
X31 BLB2 WL1 xarr_xr1_xc2_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.3u l=3u pre_layout=0
X32 xarr_xr1_xc2_q xarr_xr1_xc2_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X33 VSSA xarr_xr1_xc2_q xarr_xr1_xc2_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X34 xarr_xr1_xc2_q xarr_xr1_xc2_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X35 xarr_xr1_xc2_qb xarr_xr1_xc2_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X36 BL0 WL2 xarr_xr2_xc0_q VSS sg13_lv_nmos ad=60f pd=0.6u as=51f ps=0.98u w=0.45u l=3u pre_layout=0
X37 BLB0 WL2 xarr_xr2_xc0_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.45u l=3u pre_layout=0
X38 xarr_xr2_xc0_q xarr_xr2_xc0_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X39 VSSA xarr_xr2_xc0_q xarr_xr2_xc0_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X40 xarr_xr2_xc0_q xarr_xr2_xc0_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X41 xarr_xr2_xc0_qb xarr_xr2_xc0_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X42 BL1 WL2 xarr_xr2_xc1_q VSS sg13_lv_nmos ad=60f pd=0.6u as=51f ps=0.98u w=0.45u l=3u pre_layout=0
X43 BLB1 WL2 xarr_xr2_xc1_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.45u l=3u pre_layout=0
X44 xarr_xr2_xc1_q xarr_xr2_xc1_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X45 VSSA xarr_xr2_xc1_q xarr_xr2_xc1_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X46 xarr_xr2_xc1_q xarr_xr2_xc1_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X47 xarr_xr2_xc1_qb xarr_xr2_xc1_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X48 BL2 WL2 xarr_xr2_xc2_q VSS sg13_lv_nmos ad=60f pd=0.6u as=51f ps=0.98u w=0.45u l=3u pre_layout=0
X49 BLB2 WL2 xarr_xr2_xc2_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.45u l=3u pre_layout=0
X50 xarr_xr2_xc2_q xarr_xr2_xc2_qb VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X51 VSSA xarr_xr2_xc2_q xarr_xr2_xc2_qb VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X52 xarr_xr2_xc2_q xarr_xr2_xc2_qb VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X53 xarr_xr2_xc2_qb xarr_xr2_xc2_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X54 RBL RWL VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X55 VDD RWL net_50_45_1_24 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X56 VSSA net_50_45_1_24 VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X57 net_50_45_1_24 VSSA VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X58 VSSA net_50_45_1_24 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X59 net_50_45_1_24 VSSA VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X60 RBL RWL VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X61 VDD RWL net_50_45_8_69 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X62 VSSA net_50_45_8_69 VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X63 net_50_45_8_69 VSSA VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X64 VSSA net_50_45_8_69 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X65 net_50_45_8_69 VSSA VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X66 RBL VSS VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X67 VDD VSS net_50_45_16_71 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X68 VSSA net_50_45_16_71 VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X69 net_50_45_16_71 VSSA VSSA VSS sg13_lv_nmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=0.13u pre_layout=0
X70 VSSA net_50_45_16_71 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X71 net_50_45_16_71 VSSA VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X72 VSS RWL VSS VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X73 VDD RWL VDD VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X74 VSS RWL VSS VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X75 VDD RWL VDD VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X76 VSS RWL VSS VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X77 VDD RWL VDD VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X200 WBL1 RWL xwrep_xw1_q VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X201 WBLB1 RWL WQB1 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X202 xwrep_xw1_q WQB1 VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X203 WQB1 xwrep_xw1_q VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X204 xwrep_xw1_q WQB1 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X205 WQB1 xwrep_xw1_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X206 WBL1 VSS VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X207 WBLB1 VSS net_60_1_1_7 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X208 VSSA net_60_1_1_7 VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X209 net_60_1_1_7 VSSA VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X210 VSSA net_60_1_1_7 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X211 net_60_1_1_7 VSSA VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X212 WBL1 VSS VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X213 WBLB1 VSS net_60_1_2_7 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X214 VSSA net_60_1_2_7 VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X215 net_60_1_2_7 VSSA VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X216 VSSA net_60_1_2_7 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X217 net_60_1_2_7 VSSA VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X218 WBL2 RWL xwrep_xw2_q VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X219 WBLB2 RWL WQB2 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X220 xwrep_xw2_q WQB2 VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X221 WQB2 xwrep_xw2_q VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X222 xwrep_xw2_q WQB2 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X223 WQB2 xwrep_xw2_q VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X224 WBL2 VSS VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X225 WBLB2 VSS net_60_2_1_7 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X226 VSSA net_60_2_1_7 VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X227 net_60_2_1_7 VSSA VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X228 VSSA net_60_2_1_7 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X229 net_60_2_1_7 VSSA VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X230 WBL2 VSS VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X231 WBLB2 VSS net_60_2_2_7 VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=3u pre_layout=0
X232 VSSA net_60_2_2_7 VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X233 net_60_2_2_7 VSSA VSSA VSS sg13_lv_nmos ad=25.5f pd=0.49u as=51f ps=0.98u w=0.15u l=0.13u pre_layout=0
X234 VSSA net_60_2_2_7 VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
X235 net_60_2_2_7 VSSA VDD VDD sg13_lv_pmos ad=51f pd=0.98u as=25.5f ps=0.49u w=0.15u l=2u pre_layout=0
Cw0 BL0 VSS 1e-15
Cw1 BL0 xarr_xr0_xc0_q 2e-16
Cw2 BL0 xarr_xr1_xc0_q 3e-16
Cw3 xarr_xr0_xc0_q xarr_xr0_xc0_qb 5e-16
Cw4 VSS xarr_xr0_xc1_q 4e-16
Cw5 WL0 xarr_xr0_xc0_q 1.5e-16
Cw6 BL2 WL2 7e-17
Cw7 BL2 xarr_xr2_xc2_q 6e-17
Cw8 RBL VSS 2e-15
Cw9 RWL VDD 1e-15
Cw10 VSS VSSA 3e-15
Cw11 VSSA xarr_xr1_xc1_qb 1e-16
Cw12 BL1 net_5_3 1e-17
Cw13 VSS net_5_3 2e-17
Rfloat0 net_5_3 0 1e15
Cw20 WQB1 VSS 2e-15
Cw21 WBL1 WBLB1 1e-16
Cw22 WQB2 xwrep_xw2_q 3e-16
.ends islant_core
