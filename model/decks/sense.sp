* model block run: the sense amplifiers, SAE to Q (T_SAE_Q_NS), at the split that the model computes
* for this corner
* islant_sae (the replica logic's trip inverter, write gating and SAE driver, as islant_rlogic holds
* it) fires SAE into the 16 sense amplifiers (islant_sense) and 9 fF of wire (cells/islant_periph.sp).
* Its input RBL falls from VDD at 1 ns at the slew that the replica's block run measured (a ramp of
* rbl_fall seconds to 0 V: a fixture standing in for the replica column, which has its own run).
* Each amplifier sits on its bitline pair, a capacitor of C_BL each (c_bl, the cap run's) preset to
* the model's split (split_v): the high side at VDD, the low side at VDD - split_v; columns 0 to 7
* read 1, 8 to 15 read 0, and each Q latch holds the opposite (as benches/read.sp), so every Q moves,
* half rising and half falling. Each Q drives a D pin (1.81 fF) and 20 fF of wire. PRE_N is high
* (precharge off, as at SAE in a read).
* model/bench.py measures SAE at VDD/2 to the slowest Q at VDD/2.
VDDM vddm 0 {vdd}
VPRE pre_n 0 {vdd}
VWE we 0 0
VRBL rbl 0 pwl(0 {vdd} 1n {vdd} {1n + rbl_fall} 0)
XSAE rbl we trip sae vddm 0 islant_sae
XCSAE sae 0 cparasitic c=9f
XSA0 bl0 blb0 pre_n sae q0 vddm 0 islant_sense
CBL0 bl0 0 {c_bl}
CBLB0 blb0 0 {c_bl}
CQD0 q0 0 1.81f
XQW0 q0 0 cparasitic c=20f
.ic v(bl0)={vdd} v(blb0)={vdd - split_v} v(xsa0.qi)=0 v(xsa0.qib)={vdd}
XSA1 bl1 blb1 pre_n sae q1 vddm 0 islant_sense
CBL1 bl1 0 {c_bl}
CBLB1 blb1 0 {c_bl}
CQD1 q1 0 1.81f
XQW1 q1 0 cparasitic c=20f
.ic v(bl1)={vdd} v(blb1)={vdd - split_v} v(xsa1.qi)=0 v(xsa1.qib)={vdd}
XSA2 bl2 blb2 pre_n sae q2 vddm 0 islant_sense
CBL2 bl2 0 {c_bl}
CBLB2 blb2 0 {c_bl}
CQD2 q2 0 1.81f
XQW2 q2 0 cparasitic c=20f
.ic v(bl2)={vdd} v(blb2)={vdd - split_v} v(xsa2.qi)=0 v(xsa2.qib)={vdd}
XSA3 bl3 blb3 pre_n sae q3 vddm 0 islant_sense
CBL3 bl3 0 {c_bl}
CBLB3 blb3 0 {c_bl}
CQD3 q3 0 1.81f
XQW3 q3 0 cparasitic c=20f
.ic v(bl3)={vdd} v(blb3)={vdd - split_v} v(xsa3.qi)=0 v(xsa3.qib)={vdd}
XSA4 bl4 blb4 pre_n sae q4 vddm 0 islant_sense
CBL4 bl4 0 {c_bl}
CBLB4 blb4 0 {c_bl}
CQD4 q4 0 1.81f
XQW4 q4 0 cparasitic c=20f
.ic v(bl4)={vdd} v(blb4)={vdd - split_v} v(xsa4.qi)=0 v(xsa4.qib)={vdd}
XSA5 bl5 blb5 pre_n sae q5 vddm 0 islant_sense
CBL5 bl5 0 {c_bl}
CBLB5 blb5 0 {c_bl}
CQD5 q5 0 1.81f
XQW5 q5 0 cparasitic c=20f
.ic v(bl5)={vdd} v(blb5)={vdd - split_v} v(xsa5.qi)=0 v(xsa5.qib)={vdd}
XSA6 bl6 blb6 pre_n sae q6 vddm 0 islant_sense
CBL6 bl6 0 {c_bl}
CBLB6 blb6 0 {c_bl}
CQD6 q6 0 1.81f
XQW6 q6 0 cparasitic c=20f
.ic v(bl6)={vdd} v(blb6)={vdd - split_v} v(xsa6.qi)=0 v(xsa6.qib)={vdd}
XSA7 bl7 blb7 pre_n sae q7 vddm 0 islant_sense
CBL7 bl7 0 {c_bl}
CBLB7 blb7 0 {c_bl}
CQD7 q7 0 1.81f
XQW7 q7 0 cparasitic c=20f
.ic v(bl7)={vdd} v(blb7)={vdd - split_v} v(xsa7.qi)=0 v(xsa7.qib)={vdd}
XSA8 bl8 blb8 pre_n sae q8 vddm 0 islant_sense
CBL8 bl8 0 {c_bl}
CBLB8 blb8 0 {c_bl}
CQD8 q8 0 1.81f
XQW8 q8 0 cparasitic c=20f
.ic v(bl8)={vdd - split_v} v(blb8)={vdd} v(xsa8.qi)={vdd} v(xsa8.qib)=0
XSA9 bl9 blb9 pre_n sae q9 vddm 0 islant_sense
CBL9 bl9 0 {c_bl}
CBLB9 blb9 0 {c_bl}
CQD9 q9 0 1.81f
XQW9 q9 0 cparasitic c=20f
.ic v(bl9)={vdd - split_v} v(blb9)={vdd} v(xsa9.qi)={vdd} v(xsa9.qib)=0
XSA10 bl10 blb10 pre_n sae q10 vddm 0 islant_sense
CBL10 bl10 0 {c_bl}
CBLB10 blb10 0 {c_bl}
CQD10 q10 0 1.81f
XQW10 q10 0 cparasitic c=20f
.ic v(bl10)={vdd - split_v} v(blb10)={vdd} v(xsa10.qi)={vdd} v(xsa10.qib)=0
XSA11 bl11 blb11 pre_n sae q11 vddm 0 islant_sense
CBL11 bl11 0 {c_bl}
CBLB11 blb11 0 {c_bl}
CQD11 q11 0 1.81f
XQW11 q11 0 cparasitic c=20f
.ic v(bl11)={vdd - split_v} v(blb11)={vdd} v(xsa11.qi)={vdd} v(xsa11.qib)=0
XSA12 bl12 blb12 pre_n sae q12 vddm 0 islant_sense
CBL12 bl12 0 {c_bl}
CBLB12 blb12 0 {c_bl}
CQD12 q12 0 1.81f
XQW12 q12 0 cparasitic c=20f
.ic v(bl12)={vdd - split_v} v(blb12)={vdd} v(xsa12.qi)={vdd} v(xsa12.qib)=0
XSA13 bl13 blb13 pre_n sae q13 vddm 0 islant_sense
CBL13 bl13 0 {c_bl}
CBLB13 blb13 0 {c_bl}
CQD13 q13 0 1.81f
XQW13 q13 0 cparasitic c=20f
.ic v(bl13)={vdd - split_v} v(blb13)={vdd} v(xsa13.qi)={vdd} v(xsa13.qib)=0
XSA14 bl14 blb14 pre_n sae q14 vddm 0 islant_sense
CBL14 bl14 0 {c_bl}
CBLB14 blb14 0 {c_bl}
CQD14 q14 0 1.81f
XQW14 q14 0 cparasitic c=20f
.ic v(bl14)={vdd - split_v} v(blb14)={vdd} v(xsa14.qi)={vdd} v(xsa14.qib)=0
XSA15 bl15 blb15 pre_n sae q15 vddm 0 islant_sense
CBL15 bl15 0 {c_bl}
CBLB15 blb15 0 {c_bl}
CQD15 q15 0 1.81f
XQW15 q15 0 cparasitic c=20f
.ic v(bl15)={vdd - split_v} v(blb15)={vdd} v(xsa15.qi)={vdd} v(xsa15.qib)=0
.control
set wr_singlescale
set wr_vecnames
save v(rbl) v(trip) v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
tran 20p @TSTOP@
wrdata sense.txt v(rbl) v(trip) v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.endc
.end
