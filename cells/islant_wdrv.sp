* islant_wdrv: one column's write driver (architecture: islant_wdrv). While WEN is high it pulls BL
* low for D = 0 or BLB low for D = 1 through a two-NMOS stack; with WEN low both stacks are off and
* the column belongs to the sense amplifier. WEN comes from WE & WLEN (R2) and ends on RWL_FAR
* falling (R5), in islant_timing.
* Sizes: each stack of two 1.0 um devices (about 150 uA at typ) takes a 20 fF bitline from 1.2 V to
* near 0 V in about 0.15 ns (an estimate, I = C dV/dt), well inside the far cell's flip time (0.93 to
* 2.0 ns over the corners, write bench, CI run of 93d1afe); it then holds the bitline against the
* 7 uA of the cell's access device.
* Junctions: the stack's middle node is shared (half); the bitline drain is the device's own.
.subckt islant_wdrv D WEN BL BLB VDD VSS
* D inverter: DB selects the BL stack
XIN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=1
XIP DB D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
* BL stack (writes 0): enable device at the bitline, so the data device's switching stays behind it
XB1 BL  WEN NBL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=1.7e-13 pd=2.68e-6 ps=1.34e-6 m=1
XB2 NBL DB  VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=1.7e-13 as=3.4e-13 pd=1.34e-6 ps=2.68e-6 m=1
* BLB stack (writes 1)
XC1 BLB WEN NBLB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=1.7e-13 pd=2.68e-6 ps=1.34e-6 m=1
XC2 NBLB D  VSS  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=1.7e-13 as=3.4e-13 pd=1.34e-6 ps=2.68e-6 m=1
.ends islant_wdrv
