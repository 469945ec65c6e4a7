* ctrl_small: GENERATED FILE, do not edit.
* Written by ctrl/v2spice.py from the structural netlist tests/cases/ctrl_small.v
* synthesised from the RTL tests/cases/ctrl_small.sv.
* Kit cells of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice,
* port order from its .subckt lines; that file is not included here (the deck includes it).
* Instances: 1 sg13g2_and2_1, 1 sg13g2_buf_1, 1 sg13g2_dfrbpq_1, 1 sg13g2_inv_1, 1 sg13g2_nand2_1, 1 sg13g2_tiehi.

.subckt ctrl_small CK X0 X1 EN Y0 Y1 Q VDD VSS
X_1_ _0_ X0 X1 VDD VSS sg13g2_nand2_1
X_2_ u_n1 _0_ VDD VSS sg13g2_inv_1
X_3_ Q CK u_n1 tie_hi VDD VSS sg13g2_dfrbpq_1
X_4_ Y0 EN X0 VDD VSS sg13g2_and2_1
X_5_ Y1 X1 VDD VSS sg13g2_buf_1
Xv2s_sg13g2_tiehi tie_hi VDD VSS sg13g2_tiehi
.ends ctrl_small
