* islant_decoder: 4-to-16 row decoder with wordline drivers, and the replica wordline RWL.
* Static CMOS, sg13_lv only. Address complements by inverters; two 2-to-4 AND2 predecoders (NAND2 +
* INV, active-high lines, design review R1): P0..P3 from A1 A0, P4..P7 from A3 A2; each row r a NAND3
* (P[r&3], P[4+(r>>2)], WLEN) and an inverter driver. RWL: the same NAND3 and driver with both predecode
* inputs tied to VDD, so RWL rises and falls with the wordlines on WLEN alone.
*
* WLEN comes from islant_timing, which delays its rise past this block's worst predecode path (a copy of
* the path A -> AnB -> Pk_N -> Pk below) plus the controller's skew margin (R4). The wordline loads are
* not here: each WL (and RWL, inside the replica) carries 16 access gates, 4.2 fF of gate charge each
* at typ, plus 0.6 fF of wire a cell, about 77 fF (cells/README.md).
*
* Sizing (reasons beside each device), from scratch runs on sg13_lv at typ: switching gate capacitance
* about 2.0 fF/um (nmos) and 1.65 fF/um (pmos) with Miller; Ion 400 uA/um (nmos), 212 uA/um (pmos);
* FO4 (inverter 0.74/1.12 with its junctions) 78 ps at typ, 121 ps at ss 1.08 V 125 C, 58 ps at ff
* 1.32 V 125 C, 53 ps at ff 1.32 V -40 C. The predecode stages run at efforts of 2.3-3.8 for a short
* A-to-P delay with an A pin of 16 fF (GO presents 21 fF at islant_timing, so the controller's buffers
* launch both alike); the NAND3 and driver give a wordline 10-90% rise near 100 ps at typ. Timings
* quoted here come from scratch benches on this schematic (inputs through sg13g2_buf_2, wordlines
* loaded by rows of 16 islant_bitcell plus wire); see DESIGN_NOTES.md.
*
* Junctions (cells/README.md): an end diffusion W x 0.34 um, perimeter 2 (W + 0.34 um); a stack's
* middle node is shared by its two devices (half each). Folded devices (ng=2, 4): the drains are inner
* diffusions shared by two fingers, ad = W x 0.34 um / 2; the sources are the two ends (and for ng=4 the
* middle), as = (ng/2 + 1) x (W/ng) x 0.34 um; perimeters likewise.
*
* Internal nodes: AkB address complement; Pk_N predecode NAND2 output, Pk_S its stack node; Pk the
* predecode line; WLr_N the row's NAND3 output, WLr_S1 / WLr_S2 its stack nodes (S1 under WLEN);
* VWL the wordline drivers' headed supply, HDR_N the header's gate.
.subckt islant_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 RWL PRE_N VDD VSS

* --- address complements ------------------------------------------------------------------------
* AkB drives two predecode NAND2 inputs (2 x 5.7 fF) and a few um of local wire, about 12 fF; the
* inverter's input is 4.6 fF, an effort of 2.6. P/N 1.6: near equal rise and fall (Ion ratio 1.9, the
* kit's cells use 1.5), since both edges of AkB start a predecode edge.
XNAI0 A0B A0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPAI0 A0B A0 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XNAI1 A1B A1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPAI1 A1B A1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XNAI2 A2B A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPAI2 A2B A2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XNAI3 A3B A3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPAI3 A3B A3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1

* --- predecoders: Pk = AND2 (NAND2 + INV), active high (R1) --------------------------------------
* NAND2 nmos 1.6 each: the stack (0.8 um equivalent) pulls Pk_N down against the line driver's input
*   (2.0 x 2.0 + 3.6 x 1.65 = 10 fF), effort 4/3 x 10 / 5.7 = 2.3. Higher-order bit on top.
* NAND2 pmos 1.5 each: one pmos alone raises Pk_N about as fast as the stack lowers it (Ion ratio
*   1.9): a line's deselect edge is within 15 ps of its select edge, the later of the two, and it is
*   the edge islant_timing copies (a late deselect is what would pulse the old wordline).
* line driver nmos 2.0 / pmos 3.6 (ng=2): drives the line's 10.8 fF of wire (below) and four NAND3
*   predecode inputs (3.0 x 2.0 + 0.4 x 1.65 = 6.7 fF each), 38 fF, from a 10 fF input: effort 3.8.
*   P/N 1.8 for equal edges on the line.
* XCPk: the line runs the 72 um height of the array on Metal2 at 0.15 fF/um: 10.8 fF (estimate while
*   undrawn, cells/README.md), as the kit's cparasitic so it follows the corner's cap setting; its four
*   NAND3 gate loads are the real devices of the rows.
* P0 = A1B & A0B: rows 0, 4, 8, 12
XNPT0 P0_N A1B P0_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB0 P0_S A0B VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT0 P0_N A1B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB0 P0_N A0B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI0 P0 P0_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI0 P0 P0_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP0 P0 VSS cparasitic c=10.8f
* P1 = A1B & A0: rows 1, 5, 9, 13
XNPT1 P1_N A1B P1_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB1 P1_S A0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT1 P1_N A1B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB1 P1_N A0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI1 P1 P1_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI1 P1 P1_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP1 P1 VSS cparasitic c=10.8f
* P2 = A1 & A0B: rows 2, 6, 10, 14
XNPT2 P2_N A1 P2_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB2 P2_S A0B VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT2 P2_N A1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB2 P2_N A0B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI2 P2 P2_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI2 P2 P2_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP2 P2 VSS cparasitic c=10.8f
* P3 = A1 & A0: rows 3, 7, 11, 15
XNPT3 P3_N A1 P3_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB3 P3_S A0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT3 P3_N A1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB3 P3_N A0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI3 P3 P3_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI3 P3 P3_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP3 P3 VSS cparasitic c=10.8f
* P4 = A3B & A2B: rows 0, 1, 2, 3
XNPT4 P4_N A3B P4_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB4 P4_S A2B VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT4 P4_N A3B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB4 P4_N A2B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI4 P4 P4_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI4 P4 P4_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP4 P4 VSS cparasitic c=10.8f
* P5 = A3B & A2: rows 4, 5, 6, 7
XNPT5 P5_N A3B P5_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB5 P5_S A2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT5 P5_N A3B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB5 P5_N A2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI5 P5 P5_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI5 P5 P5_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP5 P5 VSS cparasitic c=10.8f
* P6 = A3 & A2B: rows 8, 9, 10, 11
XNPT6 P6_N A3 P6_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB6 P6_S A2B VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT6 P6_N A3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB6 P6_N A2B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI6 P6 P6_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI6 P6 P6_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP6 P6 VSS cparasitic c=10.8f
* P7 = A3 & A2: rows 12, 13, 14, 15
XNPT7 P7_N A3 P7_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNPB7 P7_S A2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPPT7 P7_N A3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPPB7 P7_N A2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNPI7 P7 P7_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPPI7 P7 P7_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCP7 P7 VSS cparasitic c=10.8f

* --- rows: NAND3 (WLEN, P[4+(r>>2)], P[r&3]) + wordline driver -----------------------------------
* WL driver pmos 8.0 (ng=2): the wordline's rise is the access path. 77 fF (16 access gates of 4.2 fF
*   of charge, the channel forming late in the swing, plus 9.6 fF of wire) rises 10-90% in 94 ps at
*   typ (target about 100 ps) and 137 ps at ss 1.08 V 125 C, measured on a row of 16 islant_bitcell.
* WL driver nmos 0.65 (data rows): the fall ends the pulse and is off the access path. It is slow on
*   purpose: a fall faster than the 3 um access device's channel transit (about 0.3 ns) drives that
*   channel's charge into the cell's low node. With the first 3.2 um (ng=2) that node went to -0.10 V
*   after every write and to -0.27 V in a write cut at 0.75 of its flip (bench onecell,
*   non-quasi-static access devices); 0.65 holds it above -0.07 V at every corner. 0.5 held it
*   above -0.06 V but its longer fall left the cut writes at 0.5 of a cold flip without a wordline
*   pulse (GO narrower than the WLEN delay) and added 0.1 flip to the cold windows (DESIGN_NOTES.md,
*   "Closing the write's timing").
* RWL driver nmos 0.8: RWL_FAR's fall releases precharge and the write drivers (R5), so RWL, with
*   about twice a data wordline's load, must fall after it: 0.8 against the rows' 0.65 puts RWL_FAR's
*   50% fall 0.05 to 0.22 ns after the far wordline's (bench wrep, every corner and temperature;
*   0.7 let it lead by 5 ps at ff 1.32 V 125 C, 3.2 by 0.17 to 0.36 ns).
* NAND3 nmos 3.0 each: the stack (1.0 um equivalent) pulls WLr_N down against the driver's input
*   (8.0 x 1.65 + 0.65 x 2.0 = 15 fF), effort 5/3 x 15 / 8 = 3. WLEN on top (next to WLr_N): it is the
*   last input to arrive, and the predecode inputs below have already discharged S1 and S2.
* NAND3 pmos on WLEN 1.2: raises WLr_N when WLEN falls, the normal end of every wordline pulse
*   (about 0.6 of the stack's strength, so the fall is slower than the rise, which is the access path);
*   larger adds 17 x its gate to WLEN's load.
* NAND3 pmos on the predecode inputs 0.4: in a cycle they never switch with WLEN high (the address is
*   settled before WLEN rises and changes only after it falls), so they only hold WLr_N high against
*   the stack's leakage in unselected rows; small to keep the predecode lines light.
* WL0: row 0, P4 & P0
XN3T_WL0 WL0_N WLEN WL0_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL0 WL0_S1 P4 WL0_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL0 WL0_S2 P0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL0 WL0_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL0 WL0_N P4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL0 WL0_N P0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL0 WL0 WL0_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL0 WL0 WL0_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL1: row 1, P4 & P1
XN3T_WL1 WL1_N WLEN WL1_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL1 WL1_S1 P4 WL1_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL1 WL1_S2 P1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL1 WL1_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL1 WL1_N P4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL1 WL1_N P1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL1 WL1 WL1_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL1 WL1 WL1_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL2: row 2, P4 & P2
XN3T_WL2 WL2_N WLEN WL2_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL2 WL2_S1 P4 WL2_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL2 WL2_S2 P2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL2 WL2_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL2 WL2_N P4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL2 WL2_N P2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL2 WL2 WL2_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL2 WL2 WL2_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL3: row 3, P4 & P3
XN3T_WL3 WL3_N WLEN WL3_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL3 WL3_S1 P4 WL3_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL3 WL3_S2 P3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL3 WL3_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL3 WL3_N P4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL3 WL3_N P3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL3 WL3 WL3_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL3 WL3 WL3_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL4: row 4, P5 & P0
XN3T_WL4 WL4_N WLEN WL4_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL4 WL4_S1 P5 WL4_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL4 WL4_S2 P0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL4 WL4_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL4 WL4_N P5 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL4 WL4_N P0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL4 WL4 WL4_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL4 WL4 WL4_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL5: row 5, P5 & P1
XN3T_WL5 WL5_N WLEN WL5_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL5 WL5_S1 P5 WL5_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL5 WL5_S2 P1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL5 WL5_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL5 WL5_N P5 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL5 WL5_N P1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL5 WL5 WL5_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL5 WL5 WL5_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL6: row 6, P5 & P2
XN3T_WL6 WL6_N WLEN WL6_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL6 WL6_S1 P5 WL6_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL6 WL6_S2 P2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL6 WL6_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL6 WL6_N P5 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL6 WL6_N P2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL6 WL6 WL6_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL6 WL6 WL6_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL7: row 7, P5 & P3
XN3T_WL7 WL7_N WLEN WL7_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL7 WL7_S1 P5 WL7_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL7 WL7_S2 P3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL7 WL7_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL7 WL7_N P5 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL7 WL7_N P3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL7 WL7 WL7_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL7 WL7 WL7_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL8: row 8, P6 & P0
XN3T_WL8 WL8_N WLEN WL8_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL8 WL8_S1 P6 WL8_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL8 WL8_S2 P0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL8 WL8_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL8 WL8_N P6 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL8 WL8_N P0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL8 WL8 WL8_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL8 WL8 WL8_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL9: row 9, P6 & P1
XN3T_WL9 WL9_N WLEN WL9_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL9 WL9_S1 P6 WL9_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL9 WL9_S2 P1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL9 WL9_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL9 WL9_N P6 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL9 WL9_N P1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL9 WL9 WL9_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL9 WL9 WL9_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL10: row 10, P6 & P2
XN3T_WL10 WL10_N WLEN WL10_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL10 WL10_S1 P6 WL10_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL10 WL10_S2 P2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL10 WL10_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL10 WL10_N P6 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL10 WL10_N P2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL10 WL10 WL10_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL10 WL10 WL10_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL11: row 11, P6 & P3
XN3T_WL11 WL11_N WLEN WL11_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL11 WL11_S1 P6 WL11_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL11 WL11_S2 P3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL11 WL11_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL11 WL11_N P6 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL11 WL11_N P3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL11 WL11 WL11_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL11 WL11 WL11_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL12: row 12, P7 & P0
XN3T_WL12 WL12_N WLEN WL12_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL12 WL12_S1 P7 WL12_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL12 WL12_S2 P0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL12 WL12_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL12 WL12_N P7 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL12 WL12_N P0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL12 WL12 WL12_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL12 WL12 WL12_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL13: row 13, P7 & P1
XN3T_WL13 WL13_N WLEN WL13_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL13 WL13_S1 P7 WL13_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL13 WL13_S2 P1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL13 WL13_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL13 WL13_N P7 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL13 WL13_N P1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL13 WL13 WL13_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL13 WL13 WL13_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL14: row 14, P7 & P2
XN3T_WL14 WL14_N WLEN WL14_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL14 WL14_S1 P7 WL14_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL14 WL14_S2 P2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL14 WL14_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL14 WL14_N P7 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL14 WL14_N P2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL14 WL14 WL14_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL14 WL14 WL14_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* WL15: row 15, P7 & P3
XN3T_WL15 WL15_N WLEN WL15_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_WL15 WL15_S1 P7 WL15_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_WL15 WL15_S2 P3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_WL15 WL15_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_WL15 WL15_N P7 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_WL15 WL15_N P3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_WL15 WL15 WL15_N VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u m=1
XPWD_WL15 WL15 WL15_N VWL VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* RWL: replica row: both predecode inputs tied to VDD, WLEN alone
XN3T_RWL RWL_N WLEN RWL_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XN3M_RWL RWL_S1 VDD RWL_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XN3B_RWL RWL_S2 VDD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XP3E_RWL RWL_N WLEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP3M_RWL RWL_N VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XP3B_RWL RWL_N VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNWD_RWL RWL RWL_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XPWD_RWL RWL RWL_N VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u m=1
* --- shared header on the 16 wordline drivers (standby; DESIGN_NOTES.md, "Standby") ---------------
* The wordline drivers' PMOS (136 um with RWL's, off with VDS = VDD while every wordline is low)
* were 2.0 of the decoder's 2.4 uA at fast_hot. The 16 data wordline drivers' sources share VWL,
* which the header ties to VDD only while PRE_N is high, from GO's rise until RWL_FAR has fallen
* (islant_timing, R5): the whole of every access, from before WLEN rises until the wordline has
* fallen. In standby and between accesses the header is off and VWL sags (to 1.11 V at typ in the
* read bench's first 4 ns) until the header's own off current carries what the drivers leak; the
* wordlines stay low on the drivers' NMOS, their NAND3s holding WLr_N high while WLEN is low.
* RWL's driver stays on VDD: with it on VWL too, the two drivers rising at once dipped VWL by 150 mV
* and RWL's later rise (and so SAE's) cost 59 ps of access at typ with a 24 um header, 29 ps (43 ps
* at ss 1.08 V 125 C) with 48 um; with RWL on VDD, 24 um costs 2.6 ps of access and 12.8 ps of GO
* to WL at ss 1.08 V 125 C, and 3.2 mV of split, for 0.1 uA more standby than RWL headed (read and
* standby benches, scratch runs before the sizer's and the replica's changes, schematic; DESIGN_NOTES.md).
* The decoder then leaks 0.91 uA at fast_hot, most of it the six low predecode lines' driver PMOS
* (22 um) and the selected NAND2s' PMOS, RWL's driver and the header's own off current.
* HDR_N = !PRE_N, nmos 2.0 / pmos 1.0: its fall (header on) is the edge that counts, 5.7 fF on PRE_N;
*   the pmos only holds the header off. HDR_N falls about 0.3 ns after GO at typ, and VWL is back at
*   VDD before WLEN rises.
* Header pmos 24 um (ng=4), minimum length, for one driver rising at a time (3x its 8 um).
XNHI HDR_N PRE_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPHI HDR_N PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XHDR VWL HDR_N VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u m=1
.ends islant_decoder
