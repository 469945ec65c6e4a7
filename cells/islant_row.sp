* islant_row: one wordline of the array, 16 islant_bitcell instances, each its own instance so that
* each cell draws its own mismatch (m= copies would share one draw).
* Drawn (layout/core.py), so no estimated wire load here: the extraction carries the wordline's wire.
* VSSA is the array's switched ground (the cells' pull-down sources, R17).
.include islant_bitcell.sp
.subckt islant_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL VDD VSSA VSS
XC0 BL0 BLB0 WL VDD VSSA VSS islant_bitcell
XC1 BL1 BLB1 WL VDD VSSA VSS islant_bitcell
XC2 BL2 BLB2 WL VDD VSSA VSS islant_bitcell
XC3 BL3 BLB3 WL VDD VSSA VSS islant_bitcell
XC4 BL4 BLB4 WL VDD VSSA VSS islant_bitcell
XC5 BL5 BLB5 WL VDD VSSA VSS islant_bitcell
XC6 BL6 BLB6 WL VDD VSSA VSS islant_bitcell
XC7 BL7 BLB7 WL VDD VSSA VSS islant_bitcell
XC8 BL8 BLB8 WL VDD VSSA VSS islant_bitcell
XC9 BL9 BLB9 WL VDD VSSA VSS islant_bitcell
XC10 BL10 BLB10 WL VDD VSSA VSS islant_bitcell
XC11 BL11 BLB11 WL VDD VSSA VSS islant_bitcell
XC12 BL12 BLB12 WL VDD VSSA VSS islant_bitcell
XC13 BL13 BLB13 WL VDD VSSA VSS islant_bitcell
XC14 BL14 BLB14 WL VDD VSSA VSS islant_bitcell
XC15 BL15 BLB15 WL VDD VSSA VSS islant_bitcell
.ends islant_row
