* islant_crit (extracted): the critical deck of the timing benches read and write (R12, R18), a bench
* view of islant_macro with islant_macro's ports and the very periphery netlist of the macro
* (islant_periph, with the replica's logic and its estimated wires from the array's edge), and in
* place of islant_core the critical core generated at build time from the drawn core's extraction
* (make crit: signoff extract signoff/islant_core.toml, then benches/crit_from_ext.py writes
* build/crit/islant_critcore_ext.sp, never committed):
*   - the critical row 15, the critical column 15, the replica column and the dummy row as Magic
*     extracted them, with every capacitor between two of their nets;
*   - on each other column, its other 15 cells as one load of their summed extracted devices (gates
*     low; its storage nodes xld<c>_q and xld<c>_qb, which the bench preloads to the data that leaks
*     most against the read it measures);
*   - on each other row's wordline, the gate load of its 15 missing cells, from the same extraction;
*   - each capacitor to a removed cell's node moved to VSS, so each kept net keeps its total.
* Its nets are flat: a cell's storage node is xcrit.xcore.xarr_xr15_xc3_q, not xcrit.xcore.xr15.xc3.q
* (benches/stimulus.py, copy critext). The schematic twin with estimated wires, benches/islant_crit.sp,
* stays for lowv (row 4 is the schematic's); the two define the same subcircuits, so a deck includes
* one of them.
.include ../build/crit/islant_critcore_ext.sp
.include ../cells/islant_periph.sp

* islant_crit: islant_macro's ports, with the extracted islant_critcore in place of islant_core.
.subckt islant_crit VDD VSS A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
XCORE BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS islant_critcore
XPER BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL PRE_N SAE RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSSA VSS islant_periph
XCDONE DONE VSS cparasitic c=6f
.ends islant_crit
