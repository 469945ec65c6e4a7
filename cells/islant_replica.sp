* islant_replica: the replica wordline and replica bitline that time every cycle (architecture:
* islant_replica, the cycle; R3, R11).
*
* RWL enters from its decoder driver and runs the array's width with the gate load of a real
* wordline (a dummy row of 16 islant_wlload), to RWL_FAR at the far end, beside the critical column.
* There RWL_FAR opens K_REP forced cells, each the array's cell with its storage node tied low, so
* RBL falls K_REP times faster than a bitline under one cell. The other 16 - K_REP cells sit on RBL
* with their gates off, as the load that a bitline's unselected cells are. RBL carries the bitline's
* estimated wire (16 fF) and its precharge device, so C_RBL follows C_BL over corners.
* RBL -> trip inverter (TRIP) -> NAND with !WE -> SAE driver: sense enable for 16 sense tails, kept
* from the sense amplifiers in writes (R3). DONE comes from the ungated TRIP: at once in reads, and
* in writes only after the extension chain, so the write window is at least twice the flip time
* (R3). DONE falls as soon as TRIP does (precharge restored RBL), whatever WE is.
*
* Split at SAE (architecture, the cycle): (VDD - V_trip) * C_RBL/(K_REP * C_BL) * I_cell/I_rep +
* (I_cell/C_BL) * t_u. First cut K_REP = 10, chosen on a scratch column bench at K_REP 6, 8 and 10
* (DESIGN_NOTES.md, "Replica ratio"). In the macro (CI run of commit 93d1afe, runs/signoff-ci.md,
* schematic) the split is 117 mV (sf 1.08 V 125 C) to 207 mV (fs 1.08 V -40 C): inside the 70 to
* 250 mV limit, but above the 95 to 190 mV target at fs -40 C; K_REP is a sizer variable.
* Each forced cell's long access device, as its channel forms, pushes about 35 mV into its bitline
* (charge partition of a 3 um channel); RBL takes K_REP such steps and falls K_REP times faster, so
* the step cancels in the split and only delays the trip (about 0.1 ns at typ).

* The replica's forced cell: islant_bitcell's six devices, with the storage node Q tied to VSS.
* Identical devices keep the layout and the loads of the array's cell.
.subckt islant_rcell RBL RBLB RWLC VDD VSS
XAL RBL  RWLC VSS VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XAR RBLB RWLC QB  VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XDL VSS QB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XDR QB  VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XUL VSS QB  VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XUR QB  VSS VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
.ends islant_rcell

* The gate load that one cell puts on a wordline: the access device on the cell's 0 side (channel
* formed from its source at 0 V; drawn here with drain and source at VSS, which overstates that
* device's charge by up to a third, since in a read its drain end is pinched off), and the one on
* its 1 side (source and drain near VDD: no channel). The same geometry as islant_bitcell's access.
.subckt islant_wlload WL VDD VSS
XG0 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XG1 VDD WL VDD VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
.ends islant_wlload

.subckt islant_replica RWL PRE_N WE SAE DONE RWL_FAR VDD VSS
* --- replica wordline: the dummy row, 16 cells' gate load, and its estimated wire: 48 um of Metal3
* over the array and 6 um more to the replica column at 0.2 fF/um (10.8 fF) and about 27 ohm
* (Metal3, 0.2 um wide, 0.1 ohm a square), split as a pi section so RWL_FAR lags RWL as the far
* column's wordline lags its driver
XW0 RWL VDD VSS islant_wlload
XW1 RWL VDD VSS islant_wlload
XW2 RWL VDD VSS islant_wlload
XW3 RWL VDD VSS islant_wlload
XW4 RWL VDD VSS islant_wlload
XW5 RWL VDD VSS islant_wlload
XW6 RWL VDD VSS islant_wlload
XW7 RWL VDD VSS islant_wlload
XW8 RWL_FAR VDD VSS islant_wlload
XW9 RWL_FAR VDD VSS islant_wlload
XW10 RWL_FAR VDD VSS islant_wlload
XW11 RWL_FAR VDD VSS islant_wlload
XW12 RWL_FAR VDD VSS islant_wlload
XW13 RWL_FAR VDD VSS islant_wlload
XW14 RWL_FAR VDD VSS islant_wlload
XW15 RWL_FAR VDD VSS islant_wlload
XCRW1 RWL VSS cparasitic c=5.4f
* (a plain resistor: the kit's Rparasitic is the kit's form of a wire resistance, but signoff's
* netlist reader stops at it; signoff/pending, tool_rparasitic)
RRW RWL RWL_FAR 27
XCRW2 RWL_FAR VSS cparasitic c=5.4f
* --- replica bitline: K_REP = 10 forced cells on RWL_FAR, 6 load cells with gates off
XF0 RBL VDD RWL_FAR VDD VSS islant_rcell
XF1 RBL VDD RWL_FAR VDD VSS islant_rcell
XF2 RBL VDD RWL_FAR VDD VSS islant_rcell
XF3 RBL VDD RWL_FAR VDD VSS islant_rcell
XF4 RBL VDD RWL_FAR VDD VSS islant_rcell
XF5 RBL VDD RWL_FAR VDD VSS islant_rcell
XF6 RBL VDD RWL_FAR VDD VSS islant_rcell
XF7 RBL VDD RWL_FAR VDD VSS islant_rcell
XF8 RBL VDD RWL_FAR VDD VSS islant_rcell
XF9 RBL VDD RWL_FAR VDD VSS islant_rcell
XL10 RBL VDD VSS VDD VSS islant_rcell
XL11 RBL VDD VSS VDD VSS islant_rcell
XL12 RBL VDD VSS VDD VSS islant_rcell
XL13 RBL VDD VSS VDD VSS islant_rcell
XL14 RBL VDD VSS VDD VSS islant_rcell
XL15 RBL VDD VSS VDD VSS islant_rcell
* estimated wire: the same 16 fF as a data bitline (16 rows of Metal2 and 8 um to the periphery)
XCRBL RBL VSS cparasitic c=16f
* precharge: the same device as a column's, on PRE_N
XPC RBL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
* --- trip inverter: balanced (PMOS twice the NMOS width), so V_trip is near VDD/2 and follows VDD;
* it drives the SAE gate and the DONE path, about 8 fF
XTN TRIP RBL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-6 ps=1.88e-6 m=1
XTP TRIP RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-6 ps=3.08e-6 m=1
* --- write gating of SAE: WEB = !WE; SAEN = NAND(TRIP, WEB)
XWN WEB WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XWP WEB WE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* NAND2 driving the SAE driver's 7.4 um of gate: series NMOS 2x wide, effort about 4
XSN1 SAEN TRIP SN1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=2.55e-13 pd=3.68e-6 ps=1.84e-6 m=1
XSN2 SN1  WEB  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=2.55e-13 as=5.1e-13 pd=1.84e-6 ps=3.68e-6 m=1
XSP1 SAEN TRIP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-6 ps=3.08e-6 m=1
XSP2 SAEN WEB  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-6 ps=3.08e-6 m=1
* SAE driver: 16 sense amplifiers (tail 1.5 um, two isolation 0.5 um and two stack 0.6 um gates
* each, about 100 fF) and 60 um of Metal2 at 0.15 fF/um (9 fF, in islant_macro): four fingers
XDN SAE SAEN VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-6 ps=6.56e-6 m=1
XDP SAE SAEN VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-6 ps=8.84e-6 m=1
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
.ends islant_replica
