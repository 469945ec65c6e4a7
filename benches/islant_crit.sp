* islant_crit: the schematic critical deck, a bench view of islant_macro for lowv (row 4, which the
* specification keeps on the schematic), which the whole array would make too slow (R12: about 74 ms
* a time point for 2,000 PSP devices here). The timing benches read and write run its extracted twin,
* generated from the drawn core's extraction (R18; benches/crit_from_ext.py, build/crit/). It has
* islant_macro's ports and the very periphery netlist of the macro (islant_periph, with the replica's
* logic), the drawn replica column (islant_replica), and of the array:
*   - the critical row, row 15 (farthest from the sense amplifiers), as a real islant_row;
*   - the critical column, column 15 (farthest from the decoder, beside the replica), as real cells
*     on every row;
*   - on each other column, the rest of the bitline as one islant_blload: a cell of 15x width with
*     its gates low, whose state the bench sets (.ic on xcrit.xld<c>.q/qb) to the data that leaks
*     most against the read it measures;
*   - on each other row's wordline, the gate load of its 15 missing cells as one islant_wlload15,
*     plus that row's estimated wire.
* The drawn cells' schematics carry no wire loads since issue 7, so the wires are written out below.
* Since issue 8 they are the drawn core's own: the capacitance of each net in its extraction (make
* crit prints it, benches/crit_from_ext.py: wordlines 29.1 to 29.2 fF, bitlines 11.5 to 13.3, RBL
* 13.0, RWL 52.4, VSSA 149.3 fF), where cells/README.md's first estimates (wordline 9.6 fF, bitline
* and RBL 14.4, RWL 10.8, VSSA 106) were light on the wordlines, RWL and VSSA (DESIGN_NOTES.md,
* "Drawing the core"); islant_periph adds 1.6 fF on each bitline from the array's edge. Every cell
* and load has its pull-down sources on VSSA, the array's switched ground, and its bodies on VSS (R17).
.include ../cells/islant_row.sp
.include ../cells/islant_replica.sp
.include ../cells/islant_wreplica.sp
.include ../cells/islant_periph.sp

* The rest of one bitline pair: 15 cells as one cell of 15x width (gates low); pull-down sources on
* VSSA, bodies on VSS, as in islant_bitcell.
.subckt islant_blload BL BLB VDD VSSA VSS
XAL BL  VSS Q  VSS sg13_lv_nmos w=2.25u l=3.0u ng=1 ad=3.825e-13 as=7.65e-13 pd=7.35e-6 ps=14.7e-6 m=1
XAR BLB VSS QB VSS sg13_lv_nmos w=2.25u l=3.0u ng=1 ad=3.825e-13 as=7.65e-13 pd=7.35e-6 ps=14.7e-6 m=1
XDL Q  QB VSSA VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=3.825e-13 pd=14.7e-6 ps=7.35e-6 m=1
XDR QB Q  VSSA VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=3.825e-13 pd=14.7e-6 ps=7.35e-6 m=1
XUL Q  QB VDD VDD sg13_lv_pmos w=2.25u l=2.0u ng=1 ad=7.65e-13 as=3.825e-13 pd=14.7e-6 ps=7.35e-6 m=1
XUR QB Q  VDD VDD sg13_lv_pmos w=2.25u l=2.0u ng=1 ad=7.65e-13 as=3.825e-13 pd=14.7e-6 ps=7.35e-6 m=1
.ends islant_blload

* The wordline gate load of 15 cells (islant_wlload at 15x width).
.subckt islant_wlload15 WL VDD VSS
XG0 VSS WL VSS VSS sg13_lv_nmos w=2.25u l=3.0u ng=1 ad=3.825e-13 as=7.65e-13 pd=7.35e-6 ps=14.7e-6 m=1
XG1 VDD WL VDD VSS sg13_lv_nmos w=2.25u l=3.0u ng=1 ad=3.825e-13 as=7.65e-13 pd=7.35e-6 ps=14.7e-6 m=1
.ends islant_wlload15

* The critical row and column with the loads above, and the replica: islant_core's ports.
.subckt islant_critcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS
XR15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL15 VDD VSSA VSS islant_row
XC0 BL15 BLB15 WL0 VDD VSSA VSS islant_bitcell
XC1 BL15 BLB15 WL1 VDD VSSA VSS islant_bitcell
XC2 BL15 BLB15 WL2 VDD VSSA VSS islant_bitcell
XC3 BL15 BLB15 WL3 VDD VSSA VSS islant_bitcell
XC4 BL15 BLB15 WL4 VDD VSSA VSS islant_bitcell
XC5 BL15 BLB15 WL5 VDD VSSA VSS islant_bitcell
XC6 BL15 BLB15 WL6 VDD VSSA VSS islant_bitcell
XC7 BL15 BLB15 WL7 VDD VSSA VSS islant_bitcell
XC8 BL15 BLB15 WL8 VDD VSSA VSS islant_bitcell
XC9 BL15 BLB15 WL9 VDD VSSA VSS islant_bitcell
XC10 BL15 BLB15 WL10 VDD VSSA VSS islant_bitcell
XC11 BL15 BLB15 WL11 VDD VSSA VSS islant_bitcell
XC12 BL15 BLB15 WL12 VDD VSSA VSS islant_bitcell
XC13 BL15 BLB15 WL13 VDD VSSA VSS islant_bitcell
XC14 BL15 BLB15 WL14 VDD VSSA VSS islant_bitcell
XWL0 WL0 VDD VSS islant_wlload15
XWL1 WL1 VDD VSS islant_wlload15
XWL2 WL2 VDD VSS islant_wlload15
XWL3 WL3 VDD VSS islant_wlload15
XWL4 WL4 VDD VSS islant_wlload15
XWL5 WL5 VDD VSS islant_wlload15
XWL6 WL6 VDD VSS islant_wlload15
XWL7 WL7 VDD VSS islant_wlload15
XWL8 WL8 VDD VSS islant_wlload15
XWL9 WL9 VDD VSS islant_wlload15
XWL10 WL10 VDD VSS islant_wlload15
XWL11 WL11 VDD VSS islant_wlload15
XWL12 WL12 VDD VSS islant_wlload15
XWL13 WL13 VDD VSS islant_wlload15
XWL14 WL14 VDD VSS islant_wlload15
* wordline wires, 29.1 fF each (the extraction's 29.05 to 29.20 fF)
XCWL0 WL0 VSS cparasitic c=29.1f
XCWL1 WL1 VSS cparasitic c=29.1f
XCWL2 WL2 VSS cparasitic c=29.1f
XCWL3 WL3 VSS cparasitic c=29.1f
XCWL4 WL4 VSS cparasitic c=29.1f
XCWL5 WL5 VSS cparasitic c=29.1f
XCWL6 WL6 VSS cparasitic c=29.1f
XCWL7 WL7 VSS cparasitic c=29.1f
XCWL8 WL8 VSS cparasitic c=29.1f
XCWL9 WL9 VSS cparasitic c=29.1f
XCWL10 WL10 VSS cparasitic c=29.1f
XCWL11 WL11 VSS cparasitic c=29.1f
XCWL12 WL12 VSS cparasitic c=29.1f
XCWL13 WL13 VSS cparasitic c=29.1f
XCWL14 WL14 VSS cparasitic c=29.1f
XCWL15 WL15 VSS cparasitic c=29.1f
XLD0 BL0 BLB0 VDD VSSA VSS islant_blload
XLD1 BL1 BLB1 VDD VSSA VSS islant_blload
XLD2 BL2 BLB2 VDD VSSA VSS islant_blload
XLD3 BL3 BLB3 VDD VSSA VSS islant_blload
XLD4 BL4 BLB4 VDD VSSA VSS islant_blload
XLD5 BL5 BLB5 VDD VSSA VSS islant_blload
XLD6 BL6 BLB6 VDD VSSA VSS islant_blload
XLD7 BL7 BLB7 VDD VSSA VSS islant_blload
XLD8 BL8 BLB8 VDD VSSA VSS islant_blload
XLD9 BL9 BLB9 VDD VSSA VSS islant_blload
XLD10 BL10 BLB10 VDD VSSA VSS islant_blload
XLD11 BL11 BLB11 VDD VSSA VSS islant_blload
XLD12 BL12 BLB12 VDD VSSA VSS islant_blload
XLD13 BL13 BLB13 VDD VSSA VSS islant_blload
XLD14 BL14 BLB14 VDD VSSA VSS islant_blload
* bitline wires inside the array, 13.1 fF each (the extraction's 11.5 to 13.3 fF; the first estimate, 16
* rows of 4.5 um of Metal2 at 0.2 fF/um, was 14.4 fF)
XCBL0 BL0 VSS cparasitic c=13.1f
XCBLB0 BLB0 VSS cparasitic c=13.1f
XCBL1 BL1 VSS cparasitic c=13.1f
XCBLB1 BLB1 VSS cparasitic c=13.1f
XCBL2 BL2 VSS cparasitic c=13.1f
XCBLB2 BLB2 VSS cparasitic c=13.1f
XCBL3 BL3 VSS cparasitic c=13.1f
XCBLB3 BLB3 VSS cparasitic c=13.1f
XCBL4 BL4 VSS cparasitic c=13.1f
XCBLB4 BLB4 VSS cparasitic c=13.1f
XCBL5 BL5 VSS cparasitic c=13.1f
XCBLB5 BLB5 VSS cparasitic c=13.1f
XCBL6 BL6 VSS cparasitic c=13.1f
XCBLB6 BLB6 VSS cparasitic c=13.1f
XCBL7 BL7 VSS cparasitic c=13.1f
XCBLB7 BLB7 VSS cparasitic c=13.1f
XCBL8 BL8 VSS cparasitic c=13.1f
XCBLB8 BLB8 VSS cparasitic c=13.1f
XCBL9 BL9 VSS cparasitic c=13.1f
XCBLB9 BLB9 VSS cparasitic c=13.1f
XCBL10 BL10 VSS cparasitic c=13.1f
XCBLB10 BLB10 VSS cparasitic c=13.1f
XCBL11 BL11 VSS cparasitic c=13.1f
XCBLB11 BLB11 VSS cparasitic c=13.1f
XCBL12 BL12 VSS cparasitic c=13.1f
XCBLB12 BLB12 VSS cparasitic c=13.1f
XCBL13 BL13 VSS cparasitic c=13.1f
XCBLB13 BLB13 VSS cparasitic c=13.1f
XCBL14 BL14 VSS cparasitic c=13.1f
XCBLB14 BLB14 VSS cparasitic c=13.1f
XCBL15 BL15 VSS cparasitic c=13.1f
XCBLB15 BLB15 VSS cparasitic c=13.1f
* VSSA's wires: the extraction's 149.3 fF (the first estimate, a Metal1 line of 48 um along each pair
* of mirrored rows and a Metal2 strap of 72 um at each side at 0.2 fF/um, was 106 fF)
XCVSSA VSSA VSS cparasitic c=149.3f
* the drawn replica column, with its wires from the extraction: RBL 13.0 fF (first estimate 14.4), RWL
* across the dummy row and to the replica column 52.4 fF (first estimate 10.8: 54 um of Metal3 alone)
XREP RWL RBL VDD VSSA VSS islant_replica
XCRBL RBL VSS cparasitic c=13.0f
XCRWL RWL VSS cparasitic c=52.4f
* the write replica, its bitlines at the array's 13.1 fF
XWREP RWL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS islant_wreplica
XCWBL1 WBL1 VSS cparasitic c=13.1f
XCWBLB1 WBLB1 VSS cparasitic c=13.1f
XCWBL2 WBL2 VSS cparasitic c=13.1f
XCWBLB2 WBLB2 VSS cparasitic c=13.1f
.ends islant_critcore

* islant_crit: islant_macro's ports, with islant_critcore in place of islant_core.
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
