* islant_periph: everything of the macro outside the drawn core: 16 sense amplifiers, 16 write
* drivers, the decoder, the timing block, the footer and the replica's logic (islant_rlogic: RBL's
* precharge, trip, SAE driver, DONE and the write replica's drivers), with the estimated wire loads of the
* nets that run between them (cells/README.md: Metal2 at 0.15 fF/um over the run stated beside each).
* RWL leaves the decoder into the core; RWL_FAR is the same net taken at the replica column's end
* (the core's drawn RWL), back to the timing block; RBL comes from the core's replica column, WBL1 to
* WQB2 from its write replica.
* islant_macro joins it to islant_core; the critical deck (benches/islant_crit.sp) joins it to the
* critical row and column, so both views share this one netlist of the periphery.
* VSSA is the array's switched ground: islant_footer ties it to VSS in every access (on PRE_N) and
* clamps it at its retention level in standby.
.include islant_sense.sp
.include islant_wdrv.sp
.include islant_decoder.sp
.include islant_timing.sp
.include islant_footer.sp
.include islant_rlogic.sp
.subckt islant_periph BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL PRE_N SAE RWL_FAR RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE GO DONE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSSA VSS
XDEC A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL PRE_N VDD VSS islant_decoder
XTIM GO WE RWL_FAR WLEN WEN PRE_N VDD VSS islant_timing
XFOOT PRE_N VSSA VDD VSS islant_footer
XRL RBL PRE_N WE WEN SAE DONE WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSS islant_rlogic
XSA0 BL0 BLB0 PRE_N SAE Q0 VDD VSS islant_sense
XSA1 BL1 BLB1 PRE_N SAE Q1 VDD VSS islant_sense
XSA2 BL2 BLB2 PRE_N SAE Q2 VDD VSS islant_sense
XSA3 BL3 BLB3 PRE_N SAE Q3 VDD VSS islant_sense
XSA4 BL4 BLB4 PRE_N SAE Q4 VDD VSS islant_sense
XSA5 BL5 BLB5 PRE_N SAE Q5 VDD VSS islant_sense
XSA6 BL6 BLB6 PRE_N SAE Q6 VDD VSS islant_sense
XSA7 BL7 BLB7 PRE_N SAE Q7 VDD VSS islant_sense
XSA8 BL8 BLB8 PRE_N SAE Q8 VDD VSS islant_sense
XSA9 BL9 BLB9 PRE_N SAE Q9 VDD VSS islant_sense
XSA10 BL10 BLB10 PRE_N SAE Q10 VDD VSS islant_sense
XSA11 BL11 BLB11 PRE_N SAE Q11 VDD VSS islant_sense
XSA12 BL12 BLB12 PRE_N SAE Q12 VDD VSS islant_sense
XSA13 BL13 BLB13 PRE_N SAE Q13 VDD VSS islant_sense
XSA14 BL14 BLB14 PRE_N SAE Q14 VDD VSS islant_sense
XSA15 BL15 BLB15 PRE_N SAE Q15 VDD VSS islant_sense
XWD0 D0 WEN BL0 BLB0 VDD VSS islant_wdrv
XWD1 D1 WEN BL1 BLB1 VDD VSS islant_wdrv
XWD2 D2 WEN BL2 BLB2 VDD VSS islant_wdrv
XWD3 D3 WEN BL3 BLB3 VDD VSS islant_wdrv
XWD4 D4 WEN BL4 BLB4 VDD VSS islant_wdrv
XWD5 D5 WEN BL5 BLB5 VDD VSS islant_wdrv
XWD6 D6 WEN BL6 BLB6 VDD VSS islant_wdrv
XWD7 D7 WEN BL7 BLB7 VDD VSS islant_wdrv
XWD8 D8 WEN BL8 BLB8 VDD VSS islant_wdrv
XWD9 D9 WEN BL9 BLB9 VDD VSS islant_wdrv
XWD10 D10 WEN BL10 BLB10 VDD VSS islant_wdrv
XWD11 D11 WEN BL11 BLB11 VDD VSS islant_wdrv
XWD12 D12 WEN BL12 BLB12 VDD VSS islant_wdrv
XWD13 D13 WEN BL13 BLB13 VDD VSS islant_wdrv
XWD14 D14 WEN BL14 BLB14 VDD VSS islant_wdrv
XWD15 D15 WEN BL15 BLB15 VDD VSS islant_wdrv
* estimated wires between the blocks
* (WLEN, WEN and PRE_N carry their wires inside islant_timing, the predecode lines inside
* islant_decoder.)
* SAE: the replica's logic to the 16 sense amplifiers, 60 um along the sense row
XCSAE SAE VSS cparasitic c=9f
* bitlines and RBL from the core's edge to the sense amplifiers, write drivers and the replica's
* logic: 8 um of Metal2 at 0.2 fF/um (the core's own bitline wire is in its extraction)
XCE_BL0 BL0 VSS cparasitic c=1.6f
XCE_BLB0 BLB0 VSS cparasitic c=1.6f
XCE_BL1 BL1 VSS cparasitic c=1.6f
XCE_BLB1 BLB1 VSS cparasitic c=1.6f
XCE_BL2 BL2 VSS cparasitic c=1.6f
XCE_BLB2 BLB2 VSS cparasitic c=1.6f
XCE_BL3 BL3 VSS cparasitic c=1.6f
XCE_BLB3 BLB3 VSS cparasitic c=1.6f
XCE_BL4 BL4 VSS cparasitic c=1.6f
XCE_BLB4 BLB4 VSS cparasitic c=1.6f
XCE_BL5 BL5 VSS cparasitic c=1.6f
XCE_BLB5 BLB5 VSS cparasitic c=1.6f
XCE_BL6 BL6 VSS cparasitic c=1.6f
XCE_BLB6 BLB6 VSS cparasitic c=1.6f
XCE_BL7 BL7 VSS cparasitic c=1.6f
XCE_BLB7 BLB7 VSS cparasitic c=1.6f
XCE_BL8 BL8 VSS cparasitic c=1.6f
XCE_BLB8 BLB8 VSS cparasitic c=1.6f
XCE_BL9 BL9 VSS cparasitic c=1.6f
XCE_BLB9 BLB9 VSS cparasitic c=1.6f
XCE_BL10 BL10 VSS cparasitic c=1.6f
XCE_BLB10 BLB10 VSS cparasitic c=1.6f
XCE_BL11 BL11 VSS cparasitic c=1.6f
XCE_BLB11 BLB11 VSS cparasitic c=1.6f
XCE_BL12 BL12 VSS cparasitic c=1.6f
XCE_BLB12 BLB12 VSS cparasitic c=1.6f
XCE_BL13 BL13 VSS cparasitic c=1.6f
XCE_BLB13 BLB13 VSS cparasitic c=1.6f
XCE_BL14 BL14 VSS cparasitic c=1.6f
XCE_BLB14 BLB14 VSS cparasitic c=1.6f
XCE_BL15 BL15 VSS cparasitic c=1.6f
XCE_BLB15 BLB15 VSS cparasitic c=1.6f
XCE_RBL RBL VSS cparasitic c=1.6f
XCE_WBL1 WBL1 VSS cparasitic c=1.6f
XCE_WBLB1 WBLB1 VSS cparasitic c=1.6f
XCE_WBL2 WBL2 VSS cparasitic c=1.6f
XCE_WBLB2 WBLB2 VSS cparasitic c=1.6f
* the write replica's taps: 8 um of Metal2 from the core's edge to the restore device and the gate
* each feeds (0.15 fF/um)
XCE_WQB1 WQB1 VSS cparasitic c=1.2f
XCE_WQB2 WQB2 VSS cparasitic c=1.2f
* RWL_FAR: replica column to the timing block, 20 um
XCRWF RWL_FAR VSS cparasitic c=3f
* A, D, WE and GO: about 20 um from the macro's pins to the decoder, write drivers and timing block
XCA0 A0 VSS cparasitic c=3f
XCA1 A1 VSS cparasitic c=3f
XCA2 A2 VSS cparasitic c=3f
XCA3 A3 VSS cparasitic c=3f
XCD0 D0 VSS cparasitic c=3f
XCD1 D1 VSS cparasitic c=3f
XCD2 D2 VSS cparasitic c=3f
XCD3 D3 VSS cparasitic c=3f
XCD4 D4 VSS cparasitic c=3f
XCD5 D5 VSS cparasitic c=3f
XCD6 D6 VSS cparasitic c=3f
XCD7 D7 VSS cparasitic c=3f
XCD8 D8 VSS cparasitic c=3f
XCD9 D9 VSS cparasitic c=3f
XCD10 D10 VSS cparasitic c=3f
XCD11 D11 VSS cparasitic c=3f
XCD12 D12 VSS cparasitic c=3f
XCD13 D13 VSS cparasitic c=3f
XCD14 D14 VSS cparasitic c=3f
XCD15 D15 VSS cparasitic c=3f
XCWE WE VSS cparasitic c=3f
XCGO GO VSS cparasitic c=3f
.ends islant_periph
