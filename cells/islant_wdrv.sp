* islant_wdrv: one column's write driver (architecture: islant_wdrv). While WEN is high it pulls BL
* low for D = 0 or BLB low for D = 1 through a two-NMOS stack; with WEN low both stacks are off and
* the column belongs to the sense amplifier. WEN comes from WE & WLEN (R2) and ends on RWL_FAR
* falling (R5), in islant_timing.
* Sizes: the stacks' width is the sizer's (make size, runs/size.md, lhs point 52: 0.864 um, was
* 1.0 um). A stack of two 0.86 um devices (about 130 uA at typ) takes a 20 fF bitline from 1.2 V to
* near 0 V in about 0.2 ns (an estimate, I = C dV/dt), well inside the far cell's flip time (0.93 to
* 2.0 ns over the corners, write bench, CI run of 93d1afe); it then holds the bitline against the
* 7 uA of the cell's access device. The write bench at every corner confirms it.
* Junctions: the stack's middle node is shared (half); the bitline drain is the device's own.
.subckt islant_wdrv D WEN BL BLB VDD VSS
* D inverter: DB selects the BL stack
XIN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XIP DB D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* BL stack (writes 0): enable device at the bitline, so the data device's switching stays behind it
* make size (runs/size.md, lhs point 52): W 0.864 um, was 1 um
XB1 BL WEN NBL VSS sg13_lv_nmos w=0.863989u l=0.13u ng=1 ad=0.293756p as=0.146878p pd=2.40798u ps=1.20399u m=1
* make size (runs/size.md, lhs point 52): W 0.864 um, was 1 um
XB2 NBL DB VSS VSS sg13_lv_nmos w=0.863989u l=0.13u ng=1 ad=0.146878p as=0.293756p pd=1.20399u ps=2.40798u m=1
* BLB stack (writes 1)
* make size (runs/size.md, lhs point 52): W 0.864 um, was 1 um
XC1 BLB WEN NBLB VSS sg13_lv_nmos w=0.863989u l=0.13u ng=1 ad=0.293756p as=0.146878p pd=2.40798u ps=1.20399u m=1
* make size (runs/size.md, lhs point 52): W 0.864 um, was 1 um
XC2 NBLB D VSS VSS sg13_lv_nmos w=0.863989u l=0.13u ng=1 ad=0.146878p as=0.293756p pd=1.20399u ps=2.40798u m=1
.ends islant_wdrv
