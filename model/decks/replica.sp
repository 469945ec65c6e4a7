* model block run: the wordline, the replica column and its logic in a read (GO to WL and RWL, RWL to
* RBL's trip, SAE and DONE)
* The front (front.sp: the GO flop, islant_timing, islant_decoder, the extracted critical core) opens
* WL15 and RWL with their extracted loads as in the macro; RBL falls under the K_REP forced cells of
* the extracted replica column; islant_rlogic (RBL's precharge, the trip inverter, the SAE path and
* DONE) drives SAE into the 16 sense amplifiers' SAE inputs and 9 fF of wire (cells/islant_periph.sp),
* and DONE (6 fF of wire to the controller, benches/islant_crit_ext.sp) clears the GO flop, closing
* the loop as in the macro. The sense amplifiers' bitlines, and the array's, are tied to VDD (1 ohm):
* they are SAE's and the wordline's loads here, not the read (column.sp is the read). WE is low.
* model/bench.py measures, at VDD/2: GO rise to WL15 rise (T_GO_WL_NS), WL15 to RWL (T_WL_RWL_NS), RWL
* rise to TRIP rise (RBL's trip: t_rbl) and RBL's level then (V_trip), TRIP to SAE (T_U_NS), SAE to
* DONE (T_SAE_DONE_NS), GO fall to WL15 fall (T_GOF_WLF_NS) and to DONE fall (T_DONE_FALL_NS).
.include front.sp
VWE we 0 0
XRL rbl pre_n we wen sae done wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vddm 0 islant_rlogic
XCE_RBL rbl 0 cparasitic c=1.6f
XCSAE sae 0 cparasitic c=9f
XCDONE done 0 cparasitic c=6f
XSA0 sbl0 sblb0 pre_n sae q0 vddm 0 islant_sense
.ic v(xsa0.qi)=0 v(xsa0.qib)={vdd}
RT_S0 sbl0 vddm 1
RT_SB0 sblb0 vddm 1
CQD0 q0 0 1.81f
XSA1 sbl1 sblb1 pre_n sae q1 vddm 0 islant_sense
.ic v(xsa1.qi)=0 v(xsa1.qib)={vdd}
RT_S1 sbl1 vddm 1
RT_SB1 sblb1 vddm 1
CQD1 q1 0 1.81f
XSA2 sbl2 sblb2 pre_n sae q2 vddm 0 islant_sense
.ic v(xsa2.qi)=0 v(xsa2.qib)={vdd}
RT_S2 sbl2 vddm 1
RT_SB2 sblb2 vddm 1
CQD2 q2 0 1.81f
XSA3 sbl3 sblb3 pre_n sae q3 vddm 0 islant_sense
.ic v(xsa3.qi)=0 v(xsa3.qib)={vdd}
RT_S3 sbl3 vddm 1
RT_SB3 sblb3 vddm 1
CQD3 q3 0 1.81f
XSA4 sbl4 sblb4 pre_n sae q4 vddm 0 islant_sense
.ic v(xsa4.qi)=0 v(xsa4.qib)={vdd}
RT_S4 sbl4 vddm 1
RT_SB4 sblb4 vddm 1
CQD4 q4 0 1.81f
XSA5 sbl5 sblb5 pre_n sae q5 vddm 0 islant_sense
.ic v(xsa5.qi)=0 v(xsa5.qib)={vdd}
RT_S5 sbl5 vddm 1
RT_SB5 sblb5 vddm 1
CQD5 q5 0 1.81f
XSA6 sbl6 sblb6 pre_n sae q6 vddm 0 islant_sense
.ic v(xsa6.qi)=0 v(xsa6.qib)={vdd}
RT_S6 sbl6 vddm 1
RT_SB6 sblb6 vddm 1
CQD6 q6 0 1.81f
XSA7 sbl7 sblb7 pre_n sae q7 vddm 0 islant_sense
.ic v(xsa7.qi)=0 v(xsa7.qib)={vdd}
RT_S7 sbl7 vddm 1
RT_SB7 sblb7 vddm 1
CQD7 q7 0 1.81f
XSA8 sbl8 sblb8 pre_n sae q8 vddm 0 islant_sense
.ic v(xsa8.qi)=0 v(xsa8.qib)={vdd}
RT_S8 sbl8 vddm 1
RT_SB8 sblb8 vddm 1
CQD8 q8 0 1.81f
XSA9 sbl9 sblb9 pre_n sae q9 vddm 0 islant_sense
.ic v(xsa9.qi)=0 v(xsa9.qib)={vdd}
RT_S9 sbl9 vddm 1
RT_SB9 sblb9 vddm 1
CQD9 q9 0 1.81f
XSA10 sbl10 sblb10 pre_n sae q10 vddm 0 islant_sense
.ic v(xsa10.qi)=0 v(xsa10.qib)={vdd}
RT_S10 sbl10 vddm 1
RT_SB10 sblb10 vddm 1
CQD10 q10 0 1.81f
XSA11 sbl11 sblb11 pre_n sae q11 vddm 0 islant_sense
.ic v(xsa11.qi)=0 v(xsa11.qib)={vdd}
RT_S11 sbl11 vddm 1
RT_SB11 sblb11 vddm 1
CQD11 q11 0 1.81f
XSA12 sbl12 sblb12 pre_n sae q12 vddm 0 islant_sense
.ic v(xsa12.qi)=0 v(xsa12.qib)={vdd}
RT_S12 sbl12 vddm 1
RT_SB12 sblb12 vddm 1
CQD12 q12 0 1.81f
XSA13 sbl13 sblb13 pre_n sae q13 vddm 0 islant_sense
.ic v(xsa13.qi)=0 v(xsa13.qib)={vdd}
RT_S13 sbl13 vddm 1
RT_SB13 sblb13 vddm 1
CQD13 q13 0 1.81f
XSA14 sbl14 sblb14 pre_n sae q14 vddm 0 islant_sense
.ic v(xsa14.qi)=0 v(xsa14.qib)={vdd}
RT_S14 sbl14 vddm 1
RT_SB14 sblb14 vddm 1
CQD14 q14 0 1.81f
XSA15 sbl15 sblb15 pre_n sae q15 vddm 0 islant_sense
.ic v(xsa15.qi)=0 v(xsa15.qib)={vdd}
RT_S15 sbl15 vddm 1
RT_SB15 sblb15 vddm 1
CQD15 q15 0 1.81f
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
RT_BL15 bl15 vddm 1
RT_BLB15 blb15 vddm 1
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(go) v(wl15) v(rwl) v(rbl) v(xrl.trip) v(sae) v(done)
tran 50p @TSTOP@
wrdata replica.txt v(clk) v(go) v(wl15) v(rwl) v(rbl) v(xrl.trip) v(sae) v(done)
.endc
.end
