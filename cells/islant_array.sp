* islant_array: 16 x 16 cells as 16 islant_row instances (256 separate bitcell instances). Row 0 is
* nearest the sense amplifiers, row 15 the farthest (the critical row); column 15 is farthest from
* the decoder, beside the replica column (the critical column). VSSA is the cells' switched ground
* (pull-down sources only, R17); VSS their bodies.
* Bitline wire load, estimated (cells/README.md): Metal2, 4.5 um a cell at 0.2 fF/um over 16 rows
* (14.4 fF) plus 8 um from the array edge to the sense amplifier (1.6 fF): 16 fF a bitline, lumped
* at the sense end; its resistance (about 35 ohm) is left out.
.include islant_row.sp
.subckt islant_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSSA VSS
XR0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 VDD VSSA VSS islant_row
XR1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL1 VDD VSSA VSS islant_row
XR2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL2 VDD VSSA VSS islant_row
XR3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL3 VDD VSSA VSS islant_row
XR4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL4 VDD VSSA VSS islant_row
XR5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL5 VDD VSSA VSS islant_row
XR6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL6 VDD VSSA VSS islant_row
XR7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL7 VDD VSSA VSS islant_row
XR8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL8 VDD VSSA VSS islant_row
XR9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL9 VDD VSSA VSS islant_row
XR10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL10 VDD VSSA VSS islant_row
XR11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL11 VDD VSSA VSS islant_row
XR12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL12 VDD VSSA VSS islant_row
XR13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL13 VDD VSSA VSS islant_row
XR14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL14 VDD VSSA VSS islant_row
XR15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL15 VDD VSSA VSS islant_row
* estimated VSSA wire (cells/README.md): a Metal1 line of 48 um along each pair of mirrored rows
* (8 lines) and a Metal2 strap of 72 um at each side of the array, at 0.2 fF/um: 106 fF to VSS
XCVSSA VSSA VSS cparasitic c=106f
* estimated bitline wires, 16 fF each
XCBL0 BL0 VSS cparasitic c=16f
XCBLB0 BLB0 VSS cparasitic c=16f
XCBL1 BL1 VSS cparasitic c=16f
XCBLB1 BLB1 VSS cparasitic c=16f
XCBL2 BL2 VSS cparasitic c=16f
XCBLB2 BLB2 VSS cparasitic c=16f
XCBL3 BL3 VSS cparasitic c=16f
XCBLB3 BLB3 VSS cparasitic c=16f
XCBL4 BL4 VSS cparasitic c=16f
XCBLB4 BLB4 VSS cparasitic c=16f
XCBL5 BL5 VSS cparasitic c=16f
XCBLB5 BLB5 VSS cparasitic c=16f
XCBL6 BL6 VSS cparasitic c=16f
XCBLB6 BLB6 VSS cparasitic c=16f
XCBL7 BL7 VSS cparasitic c=16f
XCBLB7 BLB7 VSS cparasitic c=16f
XCBL8 BL8 VSS cparasitic c=16f
XCBLB8 BLB8 VSS cparasitic c=16f
XCBL9 BL9 VSS cparasitic c=16f
XCBLB9 BLB9 VSS cparasitic c=16f
XCBL10 BL10 VSS cparasitic c=16f
XCBLB10 BLB10 VSS cparasitic c=16f
XCBL11 BL11 VSS cparasitic c=16f
XCBLB11 BLB11 VSS cparasitic c=16f
XCBL12 BL12 VSS cparasitic c=16f
XCBLB12 BLB12 VSS cparasitic c=16f
XCBL13 BL13 VSS cparasitic c=16f
XCBLB13 BLB13 VSS cparasitic c=16f
XCBL14 BL14 VSS cparasitic c=16f
XCBLB14 BLB14 VSS cparasitic c=16f
XCBL15 BL15 VSS cparasitic c=16f
XCBLB15 BLB15 VSS cparasitic c=16f
.ends islant_array
