* onecell: the far cell of the critical column written and read, for its storage nodes and flip
* This body is composed by benches/onecell.py with signoff's header and netlist, the access device's
* form (islant_access, islant_pullup: the kit's quasi-static card or the generated non-quasi-static
* wrapper) and the extraction's capacitors on the deck's nets (benches/onecell.py, loads). Its
* sources, preloads and stop are filled in for each run.
*
* The far cell XFAR is islant_bitcell's devices with its access devices (and, in one form, its
* pull-ups) as islant_access and islant_pullup. It sits on the critical column's pair bl, blb with
* the 15 other cells of column 15 (XC0 to XC14 on wl0 to wl14, held low) and one real islant_sense
* and islant_wdrv. The 15 other cells of row 15 share one bitline pair blx, blbx, which carries their
* 15 bitlines' capacitance, their 15 write drivers and a precharge 15 times a column's, so the
* wordline and WEN see their real loads. islant_decoder (row 15 selected), islant_timing and
* islant_footer are the macro's own blocks; GO, WE and D come from PWL sources through the kit's
* buffers, as in the read and write benches. The replica column's wordline load on RWL is its 48
* access gates and the extraction's wire.

* CELL: islant_bitcell's devices and junctions, pre_layout=0 as the extraction gives them, since the
* extraction's wires are added on the nodes
.subckt onecell_bitcell BL BLB WL Q QB VDD VSSA VSS
XAL BL  WL Q  VSS islant_access w=0.15u l=3.0u ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6
XAR BLB WL QB VSS islant_access w=0.15u l=3.0u ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6
XDL Q  QB VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1 pre_layout=0
XDR QB Q  VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1 pre_layout=0
XUL Q  QB VDD VDD islant_pullup w=0.15u l=2.0u ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6
XUR QB Q  VDD VDD islant_pullup w=0.15u l=2.0u ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6
.ends onecell_bitcell

VDD vdd 0 {vdd}

* SOURCES: 100 ps PWL edges through sg13g2_buf_2
@GO@
@WE@
@D@
XBGO go sgo vdd 0 sg13g2_buf_2
XBWE we swe vdd 0 sg13g2_buf_2
XBD d sd vdd 0 sg13g2_buf_2

* PERIPHERY: row 15 selected
XDEC vdd vdd vdd vdd wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl rwl pre_n vdd 0 islant_decoder
XTIM go we rwl wlen wen pre_n vdd 0 islant_timing
XFOOT pre_n vssa vdd 0 islant_footer
XREP vdd rwl vdd 0 sg13_lv_nmos w=0.15u l=3u ng=1 ad=2.55e-14 as=2.55e-14 pd=0.49e-6 ps=0.49e-6 m=48

* CRITICAL COLUMN: sense amplifier (SAE held low, as in every write) and write driver
XSA bl blb pre_n 0 qout vdd 0 islant_sense
XWD d wen bl blb vdd 0 islant_wdrv
CQOUT qout 0 21.8f
CEBL bl 0 1.6f
CEBLB blb 0 1.6f

* FAR CELL AND COLUMN 15
XFAR bl blb wl q qb vdd vssa 0 onecell_bitcell
XC0 bl blb wl0 cq0 cqb0 vdd vssa 0 onecell_bitcell
XC1 bl blb wl1 cq1 cqb1 vdd vssa 0 onecell_bitcell
XC2 bl blb wl2 cq2 cqb2 vdd vssa 0 onecell_bitcell
XC3 bl blb wl3 cq3 cqb3 vdd vssa 0 onecell_bitcell
XC4 bl blb wl4 cq4 cqb4 vdd vssa 0 onecell_bitcell
XC5 bl blb wl5 cq5 cqb5 vdd vssa 0 onecell_bitcell
XC6 bl blb wl6 cq6 cqb6 vdd vssa 0 onecell_bitcell
XC7 bl blb wl7 cq7 cqb7 vdd vssa 0 onecell_bitcell
XC8 bl blb wl8 cq8 cqb8 vdd vssa 0 onecell_bitcell
XC9 bl blb wl9 cq9 cqb9 vdd vssa 0 onecell_bitcell
XC10 bl blb wl10 cq10 cqb10 vdd vssa 0 onecell_bitcell
XC11 bl blb wl11 cq11 cqb11 vdd vssa 0 onecell_bitcell
XC12 bl blb wl12 cq12 cqb12 vdd vssa 0 onecell_bitcell
XC13 bl blb wl13 cq13 cqb13 vdd vssa 0 onecell_bitcell
XC14 bl blb wl14 cq14 cqb14 vdd vssa 0 onecell_bitcell

* ROW 15: the other columns on one shared pair, each with its own write driver
XR0 blx blbx wl rq0 rqb0 vdd vssa 0 onecell_bitcell
XR1 blx blbx wl rq1 rqb1 vdd vssa 0 onecell_bitcell
XR2 blx blbx wl rq2 rqb2 vdd vssa 0 onecell_bitcell
XR3 blx blbx wl rq3 rqb3 vdd vssa 0 onecell_bitcell
XR4 blx blbx wl rq4 rqb4 vdd vssa 0 onecell_bitcell
XR5 blx blbx wl rq5 rqb5 vdd vssa 0 onecell_bitcell
XR6 blx blbx wl rq6 rqb6 vdd vssa 0 onecell_bitcell
XR7 blx blbx wl rq7 rqb7 vdd vssa 0 onecell_bitcell
XR8 blx blbx wl rq8 rqb8 vdd vssa 0 onecell_bitcell
XR9 blx blbx wl rq9 rqb9 vdd vssa 0 onecell_bitcell
XR10 blx blbx wl rq10 rqb10 vdd vssa 0 onecell_bitcell
XR11 blx blbx wl rq11 rqb11 vdd vssa 0 onecell_bitcell
XR12 blx blbx wl rq12 rqb12 vdd vssa 0 onecell_bitcell
XR13 blx blbx wl rq13 rqb13 vdd vssa 0 onecell_bitcell
XR14 blx blbx wl rq14 rqb14 vdd vssa 0 onecell_bitcell
XWX0 d wen blx blbx vdd 0 islant_wdrv
XWX1 d wen blx blbx vdd 0 islant_wdrv
XWX2 d wen blx blbx vdd 0 islant_wdrv
XWX3 d wen blx blbx vdd 0 islant_wdrv
XWX4 d wen blx blbx vdd 0 islant_wdrv
XWX5 d wen blx blbx vdd 0 islant_wdrv
XWX6 d wen blx blbx vdd 0 islant_wdrv
XWX7 d wen blx blbx vdd 0 islant_wdrv
XWX8 d wen blx blbx vdd 0 islant_wdrv
XWX9 d wen blx blbx vdd 0 islant_wdrv
XWX10 d wen blx blbx vdd 0 islant_wdrv
XWX11 d wen blx blbx vdd 0 islant_wdrv
XWX12 d wen blx blbx vdd 0 islant_wdrv
XWX13 d wen blx blbx vdd 0 islant_wdrv
XWX14 d wen blx blbx vdd 0 islant_wdrv
* 15 columns' precharge and equalise (islant_sense's XPC1, XPC2, XEQ) and edge wires; the kit's m on
* the kit's own device
XPCX1 blx pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=15
XPCX2 blbx pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=15
XEQX blx pre_n blbx vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6 m=15
CEBLX blx 0 24f
CEBLBX blbx 0 24f

* WIRES: the extraction's capacitors on these nets (benches/onecell.py)
.include loads.sp

@IC@
.control
set wr_singlescale
set wr_vecnames
save v(go) v(wl) v(wen) v(pre_n) v(bl) v(blb) v(q) v(qb) v(blx) v(blbx) v(cq0) v(cqb0) v(cq1) v(cqb1) v(cq2) v(cqb2) v(cq3) v(cqb3) v(cq4) v(cqb4) v(cq5) v(cqb5) v(cq6) v(cqb6) v(cq7) v(cqb7) v(cq8) v(cqb8) v(cq9) v(cqb9) v(cq10) v(cqb10) v(cq11) v(cqb11) v(cq12) v(cqb12) v(cq13) v(cqb13) v(cq14) v(cqb14) v(rq0) v(rqb0) v(rq7) v(rqb7) v(rq14) v(rqb14)
tran 25p @TSTOP@
wrdata onecell.txt v(go) v(wl) v(wen) v(pre_n) v(bl) v(blb) v(q) v(qb) v(blx) v(blbx) v(cq0) v(cqb0) v(cq1) v(cqb1) v(cq2) v(cqb2) v(cq3) v(cqb3) v(cq4) v(cqb4) v(cq5) v(cqb5) v(cq6) v(cqb6) v(cq7) v(cqb7) v(cq8) v(cqb8) v(cq9) v(cqb9) v(cq10) v(cqb10) v(cq11) v(cqb11) v(cq12) v(cqb12) v(cq13) v(cqb13) v(cq14) v(cqb14) v(rq0) v(rqb0) v(rq7) v(rqb7) v(rq14) v(rqb14)
.endc
.end
