* ctrl_small: GENERATED FILE, do not edit.
* Written by ctrl/write_spice.py (Yosys's write_spice, ctrl/spice.tcl) from the structural
* netlist tests/cases/ctrl_small.v, synthesised from the RTL tests/cases/ctrl_small.sv.
* Kit cells of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice,
* port order from its .subckt lines; that file is not included here (the deck includes it).
* Instances: 1 sg13g2_and2_1, 1 sg13g2_buf_1, 1 sg13g2_dfrbpq_1, 1 sg13g2_inv_1, 1 sg13g2_nand2_1, 1 sg13g2_tiehi.

.subckt ctrl_small CK X0 X1 EN Y0 Y1 Q VDD VSS
X0 1 VDD VSS sg13g2_tiehi
X1 Y1 X1 VDD VSS sg13g2_buf_1
X2 Y0 EN X0 VDD VSS sg13g2_and2_1
X3 Q CK u.n1 1 VDD VSS sg13g2_dfrbpq_1
X4 u.n1 _0_ VDD VSS sg13g2_inv_1
X5 _0_ X0 X1 VDD VSS sg13g2_nand2_1
.ends ctrl_small
