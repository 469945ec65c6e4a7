* islant_sense: one column's bitline precharge and equalise, cross-coupled latch sense amplifier with
* PMOS isolation, and the Q latch that only SAE loads (architecture: islant_sense; R3, R10).
*
* PRE_N low: BL, BLB precharged to VDD and equalised. SAE low: the isolation devices let SL, SLB
* follow BL, BLB. SAE high: isolation off (the latch sees only its own nodes), tail on, the latch
* resolves, and the lower side's inverted output sets or resets the Q latch through a NAND gated by
* SAE. With SAE low (precharge, and every write, since the replica keeps SAE from the sense
* amplifiers in writes) both NANDs are high and the latch holds, so nothing but a read moves Q (R3).
* Data: a cell holding 1 leaves BL high, so SLB falls, NB rises, SETN falls, QI rises, QIB falls and
* Q goes high.
*
* Junctions: each device's own diffusion is W x 0.34 um; the stacks' middle nodes and the pairs'
* common sources are shared (half).
.subckt islant_sense BL BLB PRE_N SAE Q VDD VSS
* precharge: restores a 20 fF bitline from 0 V (after a write) before the next cycle; 0.5 um gives
* about 100 uA at typ, so about 0.25 ns for the first 1.2 V (an estimate, I = C dV/dt; not measured
* on its own, but every read after a write in benches read, write and rw reads right)
XPC1 BL  PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPC2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
* equalise: removes the precharge devices' mismatch before the wordline opens
XEQ  BL  PRE_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
* isolation: PMOS pass the near-VDD levels of the split; 0.5 um is meant to let SL (about 4 fF,
* estimated) follow BL during development, and opens as SAE rises so the latch need not discharge
* 20 fF
XIS1 BL  SAE SL  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XIS2 BLB SAE SLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
* latch pair: set by the sizer (make size, runs/size.md: the point chosen and why, DESIGN_NOTES.md
* "Sizer: the chosen point"). The first cut's 1.0/0.2 um gave an offset sigma of 16.2 mV at typ and
* 16.6 mV at ss 1.08 V -40 C (bench sense, 20 fixed-seed samples), against the budget's 12 mV
* untrimmed; the sizer's strong constraint scales that by 1/sqrt(W L) (Pelgrom) and asks W of at
* least 1.91 um at L 0.2 um, which it holds at 2.18 um (11.3 mV estimated; bench sense measures it).
* L 0.2 um rather than minimum for matching, at a small cost in speed.
* make size (runs/size.md, lhs point 52): W 2.179 um, was 1 um
XLN1 SL SLB TAIL VSS sg13_lv_nmos w=2.17881u l=0.2u ng=1 ad=0.740795p as=0.370398p pd=5.03762u ps=2.51881u m=1
* make size (runs/size.md, lhs point 52): W 2.179 um, was 1 um
XLN2 SLB SL TAIL VSS sg13_lv_nmos w=2.17881u l=0.2u ng=1 ad=0.740795p as=0.370398p pd=5.03762u ps=2.51881u m=1
* latch loads: half the NMOS width, so the NMOS pair decides and the PMOS only restore the high side
* make size (runs/size.md, lhs point 52): W 1.089 um, was 0.5 um
XLP1 SL SLB VDD VDD sg13_lv_pmos w=1.0894u l=0.2u ng=1 ad=0.370398p as=0.185199p pd=2.85881u ps=1.4294u m=1
* make size (runs/size.md, lhs point 52): W 1.089 um, was 0.5 um
XLP2 SLB SL VDD VDD sg13_lv_pmos w=1.0894u l=0.2u ng=1 ad=0.370398p as=0.185199p pd=2.85881u ps=1.4294u m=1
* tail: set by the sizer (runs/size.md, lhs point 52); about 0.7x a latch device now. A wider tail
* speeds the latch but leaks in standby with SAE low (the Kriging search's best point, 2.77 um with
* an 18.5 um SAE driver, gave 3.72 uA at fast_hot against 3.48; DESIGN_NOTES.md, "Sizer: the chosen
* point")
* make size (runs/size.md, lhs point 52): W 1.562 um, was 1.5 um
XTL TAIL SAE VSS VSS sg13_lv_nmos w=1.56165u l=0.13u ng=1 ad=0.265481p as=0.530961p pd=1.90165u ps=3.8033u m=1
* output inverters: equal loads on SL and SLB; equal widths put the trip point below VDD/2 (the PMOS
* is about half as strong), so the winning side's dip during resolution never reads as a low
XON1 NB SLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XOP1 NB SLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XON2 NA SL  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XOP2 NA SL  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
* Q latch: a set-reset latch of NAND gates, loaded only while SAE is high (R3): SETN = NAND(SAE, NB)
* falls for a 1, RSTN = NAND(SAE, NA) for a 0; QI = NAND(SETN, QIB), QIB = NAND(RSTN, QI). Ratioless,
* so it holds and switches alike at every corner and at 1.0 V; the first cut's NMOS stacks against a
* weak keeper gave a Q fall 0.5 ns slower than its rise (DESIGN_NOTES.md, "Q latch").
* SAE-gating NAND2s: series NMOS 0.6 um, PMOS 0.45 um; each drives one latch NAND input (about 2 fF)
XSN1 SETN NB  SX  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=1.02e-13 pd=1.88e-6 ps=0.94e-6 m=1
XSN2 SX   SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=1.02e-13 as=2.04e-13 pd=0.94e-6 ps=1.88e-6 m=1
XSP1 SETN NB  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=0.765e-13 pd=1.58e-6 ps=0.79e-6 m=1
XSP2 SETN SAE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=0.765e-13 pd=1.58e-6 ps=0.79e-6 m=1
XRN1 RSTN NA  RX  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=1.02e-13 pd=1.88e-6 ps=0.94e-6 m=1
XRN2 RX   SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=1.02e-13 as=2.04e-13 pd=0.94e-6 ps=1.88e-6 m=1
XRP1 RSTN NA  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=0.765e-13 pd=1.58e-6 ps=0.79e-6 m=1
XRP2 RSTN SAE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=0.765e-13 pd=1.58e-6 ps=0.79e-6 m=1
* latch NAND2s: QIB also drives the output inverter's 2.5 um of gate, so its NAND is twice as wide
XQN1 QI  SETN QX  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=1.02e-13 pd=1.88e-6 ps=0.94e-6 m=1
XQN2 QX  QIB  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=1.02e-13 as=2.04e-13 pd=0.94e-6 ps=1.88e-6 m=1
XQP1 QI  SETN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=0.765e-13 pd=1.58e-6 ps=0.79e-6 m=1
XQP2 QI  QIB  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=0.765e-13 pd=1.58e-6 ps=0.79e-6 m=1
XBN1 QIB RSTN BX  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=2.04e-13 pd=3.08e-6 ps=1.54e-6 m=1
XBN2 BX  QI   VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=2.04e-13 as=4.08e-13 pd=1.54e-6 ps=3.08e-6 m=1
XBP1 QIB RSTN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=3.06e-13 as=1.53e-13 pd=2.48e-6 ps=1.24e-6 m=1
XBP2 QIB QI   VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=3.06e-13 as=1.53e-13 pd=2.48e-6 ps=1.24e-6 m=1
* output driver: one flip-flop D pin and 20 fF of wire (the architecture's load), about 2x the
* kit's sg13g2_inv_1
XQN  Q QIB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=1
XQP  Q QIB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-6 ps=3.68e-6 m=1
.ends islant_sense
