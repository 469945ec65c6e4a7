* islant_rlogic: the replica's logic, a periphery leaf beside the drawn core (issue 7's partition;
* architecture: islant_replica, the cycle; R3). RBL comes from the drawn replica column
* (islant_replica, in islant_core).
* RBL -> trip inverter (TRIP) -> NAND with !WE -> two inverters -> SAE driver (islant_sae): sense
* enable for 16 sense tails, kept from the sense amplifiers in writes (R3). DONE comes from the
* ungated TRIP: at once in reads, and in writes only after the extension chain, so the write window
* is at least twice the flip time (R3). DONE falls as soon as TRIP does (precharge restored RBL),
* whatever WE is. RBL's precharge is the same device as a column's, on PRE_N.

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

.subckt islant_rlogic RBL PRE_N WE SAE DONE VDD VSS
* precharge: the same device as a column's, on PRE_N
XPC RBL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
* --- the SAE path (islant_sae, above): trip inverter, write gating, SAE driver
XSAE RBL WE TRIP SAE VDD VSS islant_sae
* --- DONE with the write extension: TDN = !TRIP delayed by nine slow inverters (long channels, so
* the delay follows the corner as the cell's flip does); X = NAND(TDN, WE) = TRIP_delayed | !WE;
* DONE = TRIP & X. Five such inverters left the far cell's window (wordline and WEN both high) at
* 1.6x its flip time at ff 1.32 V 125 C, where the flip is slowest against the chain (write bench;
* DESIGN_NOTES.md, "Write window"); nine aim at 2x there. A chain that follows the cell's write
* current (a write replica) is the sizer's and the next issue's.
XE1N E1 TRIP VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE1P E1 TRIP VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE2N E2 E1 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE2P E2 E1 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE3N E3 E2 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE3P E3 E2 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE4N E4 E3 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE4P E4 E3 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE5N E5 E4 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE5P E5 E4 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE6N E6 E5 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE6P E6 E5 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE7N E7 E6 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE7P E7 E6 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE8N E8 E7 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE8P E8 E7 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XE9N TDN E8 VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6 m=1
XE9P TDN E8 VDD VDD sg13_lv_pmos w=0.3u  l=0.8u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
* X = NAND(TDN, WE)
XXN1 XW TDN XN1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=1.02e-13 pd=1.88e-6 ps=0.94e-6 m=1
XXN2 XN1 WE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=1.02e-13 as=2.04e-13 pd=0.94e-6 ps=1.88e-6 m=1
XXP1 XW TDN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
XXP2 XW WE  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* DONE_N = NAND(TRIP, XW)
XDDN1 DONEN TRIP DN1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=1.02e-13 pd=1.88e-6 ps=0.94e-6 m=1
XDDN2 DN1 XW VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=1.02e-13 as=2.04e-13 pd=0.94e-6 ps=1.88e-6 m=1
XDDP1 DONEN TRIP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
XDDP2 DONEN XW  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* DONE driver: the controller's clear gate and about 40 um of wire to it (6 fF, in islant_macro)
XON DONE DONEN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6 m=1
XOP DONE DONEN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6 m=1
.ends islant_rlogic
