* islant_rlogic: the replica's logic, a periphery leaf beside the drawn core (issue 7's partition;
* architecture: islant_replica, the cycle; R3, R22). RBL comes from the drawn replica column
* (islant_replica, in islant_core), the write replica's two bitline pairs and taps (WQB1, WQB2) from
* islant_wreplica, in the same core.
* RBL -> trip inverter (TRIP) -> NAND with !WE -> two inverters -> SAE driver (islant_sae): sense
* enable for 16 sense tails, kept from the sense amplifiers in writes (R3). DONE = TRIP & (the second
* write-replica cell flipped | !WE): at the trip in reads, and in writes once the write replica's two
* cells have flipped one after the other, so the far cell's window is about twice its flip and
* follows the cells over the corners. DONE falls as soon as TRIP or the write replica's flag does
* (precharge restored RBL, or the restore devices the write replica), whatever WE is. RBL's and the
* write replica's precharge are the same devices as a column's, on PRE_N.

* The SAE path: RBL -> trip inverter (TRIP, also to the DONE logic) -> NAND with !WE -> two
* inverters -> SAE driver, for the 16 sense amplifiers, kept from them in writes (R3). A subcircuit
* of its own so that the sense bench (benches/sense.sp) fires its amplifier from this very path.
* The first cut went from the NAND straight to the driver (stage efforts about 4 and 12): SAE rose
* over 0.24 ns (10-90%, typ) and 0.36 ns (ss 1.08 V 125 C) with a shelf near mid-rail, where the
* sense amplifiers' isolation devices were still on while their tails turned on (DESIGN_NOTES.md,
* "SAE path"). Four stages, each skewed towards the edge that fires SAE (its other edge only ends
* the pulse), keep every stage's effort near 4: SAE's rise is 3 times faster and TRIP to SAE is
* shorter (scratch runs of the sense bench, nominal devices; the read bench's figures are in
* DESIGN_NOTES.md). The driver's width is the sizer's; XB2 is sized for it (about a sixth of its
* PMOS width).
.subckt islant_sae RBL WE TRIP SAE VDD VSS
* trip inverter: balanced (PMOS twice the NMOS width), so V_trip is near VDD/2 and follows VDD; it
* drives the NAND and the DONE path, about 6 fF
XTN TRIP RBL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-6 ps=1.88e-6 m=1
XTP TRIP RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-6 ps=3.08e-6 m=1
* write gating: WEB = !WE; SAEN = NAND(TRIP, WEB)
XWN WEB WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XWP WEB WE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* NAND2 skewed low: its NMOS stack (1.2 um each) pulls SAEN down early in TRIP's slow rise (TRIP
* follows RBL's slope: 10-90% in about 0.2 ns at typ, 0.35 ns at ss 1.08 V 125 C); PMOS 0.4 um only
* restore SAEN as the cycle ends, and keep the NAND's input (1.6 um) off TRIP's back
XSN1 SAEN TRIP SN1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=2.04e-13 pd=3.08e-6 ps=1.54e-6 m=1
XSN2 SN1  WEB  VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=2.04e-13 as=4.08e-13 pd=1.54e-6 ps=3.08e-6 m=1
XSP1 SAEN TRIP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-6 ps=1.48e-6 m=1
XSP2 SAEN WEB  VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-6 ps=1.48e-6 m=1
* XB1, skewed high (PMOS 1.6 um): SAEP rises as SAEN falls; drives XB2's 3.6 um (effort about 2)
XB1N SAEP SAEN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-6 ps=1.48e-6 m=1
XB1P SAEP SAEN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-6 ps=3.88e-6 m=1
* XB2, skewed low (NMOS 2.4 um, two fingers): SAED falls as SAEP rises; drives the driver's 18 um
* (effort about 5 on its fast edge)
XB2N SAED SAEP VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=4.08e-13 as=8.16e-13 pd=3.08e-6 ps=6.16e-6 m=1
XB2P SAED SAEP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-6 ps=3.08e-6 m=1
* SAE driver, skewed high: raises SAE: 16 sense amplifiers (tail, two isolation 0.5 um and two NAND
* 0.6 and 0.45 um gates each) and 60 um of Metal2 at 0.15 fF/um (9 fF, in islant_periph); the NMOS
* ends the pulse. Width is the sizer's (make size, runs/size.md, lhs point 52: PMOS 7.28 um, NMOS in
* the ratio 4/14 of the SAE-path mend's 14/4 um): a wider driver is faster but leaks with SAE low,
* and the point chosen keeps margin on row 6 and on the sizer's constraints (DESIGN_NOTES.md,
* "Sizer: the chosen point").
* make size (runs/size.md, lhs point 52): W 2.081 um, was 4 um
XDN SAE SAED VSS VSS sg13_lv_nmos w=2.08068u l=0.13u ng=2 ad=0.353715p as=0.70743p pd=2.76068u ps=5.52135u m=1
* make size (runs/size.md, lhs point 52): W 7.282 um, was 14 um
XDP SAE SAED VDD VDD sg13_lv_pmos w=7.28237u l=0.13u ng=4 ad=1.238p as=1.857p pd=8.64237u ps=12.9636u m=1
.ends islant_sae

.subckt islant_rlogic RBL PRE_N WE WEN SAE DONE WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSS
* precharge: the same device as a column's, on PRE_N
XPC RBL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
* --- the SAE path (islant_sae, above): trip inverter, write gating, SAE driver
XSAE RBL WE TRIP SAE VDD VSS islant_sae

* --- WRITE REPLICA: PRECHARGE, DRIVERS, RESTORE
* precharge and equalise of both pairs, islant_sense's devices. The second pair's stay on until its
* own write starts (WEN2): open on RWL through the first stage, its cell would discharge WBL2 as in a
* read, and a bitline near VSS on the side that must rise holds Q down through the access device (the
* second cell then took 6 ns to flip at ff 1.32 V 125 C against the first cell's 3 ns, DESIGN_NOTES.md).
* A column's bitlines are precharged until its write starts, so this is the far cell's own condition.
XPW1A WBL1  PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPW1B WBLB1 PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEW1  WBL1  PRE_N WBLB1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XPW2A WBL2  WEN2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XPW2B WBLB2 WEN2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XEW2  WBL2  WEN2 WBLB2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
* drivers: the columns' own, D high, so each write pulls WBLB low and QB falls
XWD1 VDD WEN  WBL1 WBLB1 VDD VSS islant_wdrv
XWD2 VDD WEN2 WBL2 WBLB2 VDD VSS islant_wdrv
* the second driver waits for the first cell: WEN2 = WEN & W1D, W1D = !WQB1 by a PMOS-heavy detector.
* It trips at 0.33 of VDD on WQB1 at ss 1.08 V -40 C and 0.48 at ff 1.32 V 125 C, and WEN2 follows in
* 0.07 to 0.2 ns, against the first cut's NOR's 0.34 to 0.75 ns after WQB1's 50% point; 1.3 fF of
* gate on WQB1, as the NOR had (bench wrep; DESIGN_NOTES.md, "Closing the write's timing")
XD1N W1D WQB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XD1P W1D WQB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-6 ps=1.88e-6 m=1
XW2N1 WEN2N W1D W2S VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=1.02e-13 pd=1.88e-6 ps=0.94e-6 m=1
XW2N2 W2S WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=1.02e-13 as=2.04e-13 pd=0.94e-6 ps=1.88e-6 m=1
XW2P1 WEN2N W1D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
XW2P2 WEN2N WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
XW2DN WEN2 WEN2N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XW2DP WEN2 WEN2N VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-6 ps=3.08e-6 m=1
* restore (R22): each cell's QB pulled to VDD while precharge is on, against the cell's own pull-down
* (W 0.15 um), so the write replica starts every write from QB high: after power-up, after a write
* that reset cut and after every write. Off in every access, so it never meets the driver.
XRS1 WQB1 PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XRS2 WQB2 PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1

* --- DONE: XW = NAND(WQB2, WE) = second cell past the NAND's trip | !WE; DONE = TRIP & XW
* NMOS 0.15 on WQB2 (0.8 fF with the PMOS): XW rises on WQB2's fall as before, and falls in the
* restore only once WQB2 is near VDD, so DONE's fall waits for the replica's restore or RBL's
XXN1 XW WQB2 XN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XXN2 XN1 WE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.55e-14 as=2.04e-13 pd=0.49e-6 ps=1.88e-6 m=1
XXP1 XW WQB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XXP2 XW WE  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* DONE_N = NAND(TRIP, XW), its NMOS 1.0 for DONE's rise, the edge that ends the window
XDDN1 DONEN TRIP DN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=1.7e-13 pd=2.68e-6 ps=1.34e-6 m=1
XDDN2 DN1 XW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=1.7e-13 as=3.4e-13 pd=1.34e-6 ps=2.68e-6 m=1
XDDP1 DONEN TRIP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
XDDP2 DONEN XW VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* DONE driver: the controller's clear gate and about 40 um of wire to it (6 fF, in islant_macro)
XON DONE DONEN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6 m=1
XOP DONE DONEN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6 m=1
.ends islant_rlogic
