* islant_replica: the replica column of the drawn core (architecture: islant_replica, the cycle;
* R3, R11; issue 7's partition). It holds what is drawn beside the critical column (layout/core.py):
*   - the dummy row on RWL: 16 islant_wlload, the gate load of a real wordline, so RWL rises as a
*     data wordline does; RWL runs across it to the replica column at the far end;
*   - the replica bitline RBL: K_REP forced cells with their gates on RWL, so RBL falls K_REP times
*     faster than a bitline under one cell, and 16 - K_REP load cells with their gates off, the load
*     that a bitline's unselected cells are; RBL's wire is the drawn Metal2 of a column.
* The replica's logic (RBL's precharge, the trip inverter, the SAE path with its write gating, DONE
* and the write replica's drivers) is a periphery leaf of its own, islant_rlogic: this file holds only what is
* drawn, and no estimated wire (the extraction carries the wires). The wordline's resistance is not
* extracted (capacitance only, toolnotes); it was 27 ohm, under 2 ps (DESIGN_NOTES.md).
*
* Split at SAE (architecture, the cycle): (VDD - V_trip) * C_RBL/(K_REP * C_BL) * I_cell/I_rep +
* (I_cell/C_BL) * t_u. K_REP = 8 is the sizer's (make size, runs/size.md, lhs point 52; the first
* cut's 10 came from a scratch column bench). With the faster SAE path the untracked share fell, so
* fewer forced cells keep the split at sf 1.08 V 125 C above the 95 mV target (column deck: 97.3 to
* 169.1 mV over sf and fs at both temperatures); the first cut gave 117 to 207 mV in the macro (CI
* run of 93d1afe).
* Each forced cell's long access device, as its channel forms, pushes about 35 mV into its bitline
* (charge partition of a 3 um channel); RBL takes K_REP such steps and falls K_REP times faster, so
* the step cancels in the split and only delays the trip (about 0.1 ns at typ).

* The replica's forced cell: islant_bitcell's six devices, with the storage node Q tied to VSSA,
* the array's switched ground, so that a forced cell discharges RBL through the same footer (and
* the same IR drop) as a read cell its bitline, and the replica keeps tracking the array. Bodies on
* VSS, as in islant_bitcell (R17). Identical devices keep the layout and the loads of the array's cell.
.subckt islant_rcell RBL RBLB RWLC VDD VSSA VSS
XAL RBL  RWLC VSSA VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XAR RBLB RWLC QB  VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XDL VSSA QB  VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XDR QB  VSSA VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XUL VSSA QB  VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XUR QB  VSSA VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
.ends islant_rcell

* The gate load that one cell puts on a wordline: the access device on the cell's 0 side (channel
* formed from its source at 0 V; drawn here with drain and source at VSS, which overstates that
* device's charge by up to a third, since in a read its drain end is pinched off), and the one on
* its 1 side (source and drain near VDD: no channel). The same geometry as islant_bitcell's access.
.subckt islant_wlload WL VDD VSS
XG0 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XG1 VDD WL VDD VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
.ends islant_wlload

.subckt islant_replica RWL RBL VDD VSSA VSS
* --- the dummy row: 16 cells' gate load on RWL, as a data wordline carries
XW0 RWL VDD VSS islant_wlload
XW1 RWL VDD VSS islant_wlload
XW2 RWL VDD VSS islant_wlload
XW3 RWL VDD VSS islant_wlload
XW4 RWL VDD VSS islant_wlload
XW5 RWL VDD VSS islant_wlload
XW6 RWL VDD VSS islant_wlload
XW7 RWL VDD VSS islant_wlload
XW8 RWL VDD VSS islant_wlload
XW9 RWL VDD VSS islant_wlload
XW10 RWL VDD VSS islant_wlload
XW11 RWL VDD VSS islant_wlload
XW12 RWL VDD VSS islant_wlload
XW13 RWL VDD VSS islant_wlload
XW14 RWL VDD VSS islant_wlload
XW15 RWL VDD VSS islant_wlload
* --- replica bitline: K_REP = 8 forced cells on RWL, 8 load cells with gates off
* make size (runs/size.md, lhs point 52): K_REP = 8 of 16 cells forced, was 10
XF0 RBL VDD RWL VDD VSSA VSS islant_rcell
XF1 RBL VDD RWL VDD VSSA VSS islant_rcell
XF2 RBL VDD RWL VDD VSSA VSS islant_rcell
XF3 RBL VDD RWL VDD VSSA VSS islant_rcell
XF4 RBL VDD RWL VDD VSSA VSS islant_rcell
XF5 RBL VDD RWL VDD VSSA VSS islant_rcell
XF6 RBL VDD RWL VDD VSSA VSS islant_rcell
XF7 RBL VDD RWL VDD VSSA VSS islant_rcell
XL8 RBL VDD VSS VDD VSSA VSS islant_rcell
XL9 RBL VDD VSS VDD VSSA VSS islant_rcell
XL10 RBL VDD VSS VDD VSSA VSS islant_rcell
XL11 RBL VDD VSS VDD VSSA VSS islant_rcell
XL12 RBL VDD VSS VDD VSSA VSS islant_rcell
XL13 RBL VDD VSS VDD VSSA VSS islant_rcell
XL14 RBL VDD VSS VDD VSSA VSS islant_rcell
XL15 RBL VDD VSS VDD VSSA VSS islant_rcell
.ends islant_replica
