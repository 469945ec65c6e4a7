* islant_timing: the wordline enable WLEN, the write enable WEN and the precharge control PRE_N.
*   WLEN  = GO & GO_LATE     rises after GO by a copy of the decoder's predecode path plus the margin
*                            for the controller's output skew; falls at once when GO falls (R4)
*   WEN   = WE & (WLEN | RWL_FAR)   enabled from WLEN, never from raw GO (R2), and held until RWL_FAR
*                            falls, so the wordline closes before the write drivers let go (R5)
*   PRE_N = GO | RWL_FAR     precharge off as GO rises, back on only once RWL_FAR has fallen (R5)
* Static CMOS, sg13_lv only; junctions as cells/README.md and islant_decoder (end diffusion W x 0.34 um,
* stack middle nodes shared, half each; folded devices, ng=2/4, share their drains between fingers).
*
* Skew margin (R4). The address A and GO leave separately placed controller flops. GO_LATE is DP, the
* end of a copy of islant_decoder's worst predecode path (address inverter -> NAND2 -> line driver with
* its 72 um line and four NAND3 inputs), inverted. Between DP and WLEN stand three stages, the GO_LATE
* inverter, the WLEN NAND2 and the WLEN driver; they are the margin. With A and GO launched together,
* WLEN crosses VDD/2 at least 2.34 FO4 after the latest predecode line at every corner run (183 ps at
* typ, 288 ps at ss 1.08 V 125 C, 125 ps at ff 1.32 V -40 C; scratch runs on this schematic), so an A
* bit may reach the macro that long after GO without pulsing a wrong wordline (swept: the old row stays
* below 3 mV for skews up to 130 ps at ff -40 C, 200 ps at typ, 300 ps at ss 125 C, and pulses to 0.26 V
* at 160 ps, 0.55 V at 250 ps and 0.57 V at 400 ps respectively). The controller's
* flow must hold the output skew of A against GO below the margin (at least two FO4, as specified).
* The copy errs late by 10-24 ps: its line also carries the GO_LATE inverter.
*
* GO must stay low between cycles for longer than GO_LATE takes to fall (0.31 ns at ss 1.08 V, 0.20 ns
* at typ; allow 0.4 ns), or GO_LATE is still high when GO rises again and WLEN rises early.
*
* GO loads: the copy's address inverter, the WLEN NAND2 and the PRE_N NOR2, about 21 fF (an A pin of
* islant_decoder presents 16 fF), so the controller's buffers bring GO and A to their pins together
* (within 10 ps through sg13g2_buf_2 in the benches).
*
* Wire loads here (estimates while undrawn, Metal2 0.15 fF/um, the kit's cparasitic, cells/README.md):
* WLEN 72 um along the decoder (10.8 fF), WEN 50 um to the write drivers (7.5 fF), PRE_N 60 um along
* the sense row (9 fF).
* They are in this block; the macro must not add them again. The gate loads are in the other blocks.
.subckt islant_timing GO WE RWL_FAR WLEN WEN PRE_N VDD VSS

* --- copy of the decoder's predecode path (same devices and loads as islant_decoder: keep in step) --
* DA: copy of the address inverter (nmos 1.0 / pmos 1.6), loaded like AkB by two NAND2 inputs.
* GO rising gives DA falling, DP_N rising through one pmos and DP falling: the deselect edge of a line,
* the edge that leaves an old wordline open if it is late.
XNDA DA GO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPDA DA GO VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
* copy of a predecode NAND2 (nmos 1.6, pmos 1.5): DA on the lower input, top tied high; DP_N rises through
* the one pmos on DA, as a real Pk_N does when its line deselects
XNDPT DP_N VDD DP_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNDPB DP_S DA VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPDPT DP_N VDD VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPDPB DP_N DA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* second NAND2 on DA, a load only (AkB drives two predecode NAND2s); output DL_N unused
XNDLT DL_N VDD DL_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNDLB DL_S DA VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPDLT DL_N VDD VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPDLB DL_N DA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* copy of a predecode line driver (nmos 2.0 / pmos 3.6 ng=2) and its line DP: the 72 um Metal2 run
* (10.8 fF, as XCPk in the decoder) and four NAND3 predecode inputs (below)
XNDPI DP DP_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPDPI DP DP_N VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u m=1
XCDP DP VSS cparasitic c=10.8f
* four NAND3 loads on DP, each a row's NAND3 (nmos 3.0, pmos 1.2 / 0.4) in its standby state: the
* WLEN input low (tied to VSS), the other predecode input high; DP on the middle input; outputs unused
XNDL3T0 DL3_0_N VSS DL3_0_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XNDL3M0 DL3_0_S1 DP DL3_0_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XNDL3B0 DL3_0_S2 VDD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XPDL3E0 DL3_0_N VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPDL3M0 DL3_0_N DP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPDL3B0 DL3_0_N VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNDL3T1 DL3_1_N VSS DL3_1_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XNDL3M1 DL3_1_S1 DP DL3_1_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XNDL3B1 DL3_1_S2 VDD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XPDL3E1 DL3_1_N VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPDL3M1 DL3_1_N DP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPDL3B1 DL3_1_N VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNDL3T2 DL3_2_N VSS DL3_2_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XNDL3M2 DL3_2_S1 DP DL3_2_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XNDL3B2 DL3_2_S2 VDD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XPDL3E2 DL3_2_N VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPDL3M2 DL3_2_N DP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPDL3B2 DL3_2_N VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XNDL3T3 DL3_3_N VSS DL3_3_S1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
XNDL3M3 DL3_3_S1 DP DL3_3_S2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.34u ps=3.34u m=1
XNDL3B3 DL3_3_S2 VDD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XPDL3E3 DL3_3_N VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPDL3M3 DL3_3_N DP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPDL3B3 DL3_3_N VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1

* --- WLEN = GO & GO_LATE: the three margin stages -----------------------------------------------
* GO_LATE inverter nmos 0.8 / pmos 1.3: restores the polarity; small, since it loads the copied line
*   (3.7 fF on a 38 fF line, which makes the copy 10-24 ps later than a real line: the safe side).
*   Drives the NAND2's GO_LATE input, 5.7 fF: effort 1.5.
XNGL GO_LATE DP VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XPGL GO_LATE DP VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u m=1
* WLEN NAND2, nmos 2.0 each: the stack (1.0 um equivalent) lowers WLEN_N against the WLEN driver's
*   input (7 x 2.0 + 14 x 1.65 = 37 fF), effort 4/3 x 37 / 5.7 = 8.7: a slow stage (63 ps at typ) that
*   is part of the margin, so the three margin stages together come to about 2.3 FO4 and no more.
*   GO_LATE on top, next to WLEN_N: the later input.
* pmos on GO 3.0: WLEN must fall at once when GO falls (R4): it raises WLEN_N against the driver's
*   37 fF in 67 ps at typ, and WLEN falls 128 ps after GO (199 ps at ss 1.08 V 125 C).
* pmos on GO_LATE 1.0: only holds WLEN_N high while GO is high and GO_LATE not yet (GO_LATE falls after
*   GO in every cycle), so a small device.
XNWAT WLEN_N GO_LATE WLEN_S VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.34p pd=4.68u ps=2.34u m=1
XNWAB WLEN_S GO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.34p as=0.68p pd=2.34u ps=4.68u m=1
XPWAL WLEN_N GO_LATE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPWAG WLEN_N GO VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
* WLEN driver nmos 7.0 (ng=2) / pmos 14 (ng=4): WLEN carries the 17 NAND3 WLEN inputs of the decoder
*   (3.0 x 2.0 + 1.2 x 1.65 = 8.0 fF each, 136 fF), the WEN gate's WLEN input (7 fF) and 10.8 fF of
*   wire, about 154 fF: effort 4.2. P/N 2: the rise (the access path) and the fall (R4) about equal.
XNWD WLEN WLEN_N VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.68u ps=15.36u m=1
XPWD WLEN WLEN_N VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.38p as=3.57p pd=15.36u ps=23.04u m=1
* WLEN wire: 72 um of Metal2 along the decoder at 0.15 fF/um (estimate, cells/README.md)
XCWLEN WLEN VSS cparasitic c=10.8f

* --- WEN = WE & (WLEN | RWL_FAR): OAI21 + driver -------------------------------------------------
* nmos 1.6 each: WE in series with WLEN || RWL_FAR (0.8 um equivalent) lowers WEN_N against the driver's
*   input (2 x 2.0 + 4 x 1.65 = 10.6 fF): effort about 3. WEN rises two stages after WLEN, as the
*   wordline does (10-30 ps after it), so the write drivers open with the wordline, never before (R2).
* pmos on WLEN and on RWL_FAR 2.4 each, in series (1.2 um equivalent); RWL_FAR next to WEN_N as the later
*   falling input: WEN falls only when both are low, i.e. after RWL_FAR falls (R5).
* pmos on WE 1.2: WE changes only while WLEN and RWL_FAR are low (the cycle's start), where the series
*   pair already holds WEN_N high; this one holds it in reads.
XNWEW WEN_N WE WEN_S VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.272p pd=3.88u ps=1.94u m=1
XNWEL WEN_S WLEN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XNWER WEN_S RWL_FAR VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.272p as=0.544p pd=1.94u ps=3.88u m=1
XPWEW WEN_N WE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPWEL WEN_M WLEN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.408p as=0.816p pd=2.74u ps=5.48u m=1
XPWER WEN_N RWL_FAR WEN_M VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.408p pd=5.48u ps=2.74u m=1
* WEN driver nmos 2.0 / pmos 4.0 (ng=2): 16 write-driver enable gates (nmos 1.0/0.13, 2.0 fF each) and
*   7.5 fF of wire, 40 fF, from 10.6 fF: effort 3.8.
XNWED WEN WEN_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u m=1
XPWED WEN WEN_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u m=1
* WEN wire: 50 um of Metal2 at 0.15 fF/um (estimate, cells/README.md)
XCWEN WEN VSS cparasitic c=7.5f

* --- PRE_N = GO | RWL_FAR: NOR2 + driver ----------------------------------------------------------
* nmos 1.0 each: GO rising lowers PRE alone (one device), then PRE_N rises: precharge off within two
*   stages of GO, long before the wordline (eight stages).
* pmos 3.0 each in series (1.5 um equivalent): PRE rises only when GO and RWL_FAR are both low; RWL_FAR
*   next to PRE, as it is the later to fall. Drives the PRE_N driver's input (5 x 1.65 + 2.5 x 2.0 =
*   13 fF). PRE_N falls 134 ps after RWL_FAR (50%, typ); when it passes 90% of VDD, RWL_FAR is at
*   0.02 V at typ and at most 0.13 V (ff 1.32 V 125 C).
XNPRG PRE GO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XNPRR PRE RWL_FAR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPPRG PRE_M GO VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.51p as=1.02p pd=3.34u ps=6.68u m=1
XPPRR PRE RWL_FAR PRE_M VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u m=1
* PRE_N driver nmos 2.5 / pmos 5.0 (ng=2): 17 columns' precharge and equalise pmos gates (2 x 0.5 +
*   0.3 um a column, 22 um, 37 fF) and 9 fF of wire, 46 fF, from 13 fF: effort 3.5. PRE_N also turns
*   on the array's footer (islant_footer's buffer, 2.3 fF) and the wordline drivers' header
*   (islant_decoder's HDR_N inverter, 5.7 fF): 54 fF, effort 4.2; the footer's gate is at 90%
*   82 ps or more before the wordline is at 10% at every corner (DESIGN_NOTES.md, "Standby").
XNPRD PRE_N PRE VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.425p as=0.85p pd=3.18u ps=6.36u m=1
XPPRD PRE_N PRE VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u m=1
* PRE_N wire: 60 um of Metal2 at 0.15 fF/um (estimate, cells/README.md)
XCPRE PRE_N VSS cparasitic c=9f
.ends islant_timing
