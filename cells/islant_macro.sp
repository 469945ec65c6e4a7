* islant_macro: the 16 x 16-bit macro: islant_core (the drawn array and replica column) and
* islant_periph (sense, write drivers, decoder, timing, footer, the replica's logic). Ports as the
* architecture's partition, bus bits in rising order. Estimated wire (cells/README.md): DONE runs
* 40 um to the controller (6 fF); the input pins' wires are in islant_periph. VSSA, the array's
* switched ground, is internal: islant_core's cells on it, islant_periph's footer switching it to VSS.
* The core's RWL is also the timing block's RWL_FAR (taken at the replica column's end).
.include islant_core.sp
.include islant_periph.sp
.subckt islant_macro VDD VSS A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
XCORE BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS islant_core
XPER BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL PRE_N SAE RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSSA VSS islant_periph
XCDONE DONE VSS cparasitic c=6f
.ends islant_macro
