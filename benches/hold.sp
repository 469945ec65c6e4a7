* hold: the array's hold at VSSA's retention level, and its wake, on the drawn core alone (R16; rows
* retention_cells, retention_cells_mismatch). islant_core (the 256 array cells and the replica
* column, without the replica's logic since issue 7's partition) and islant_footer in standby:
* wordlines and RWL low (the decoder's drivers hold them at VSS), the bitlines and RBL at VDD (the
* precharge devices, on in standby), the write replica's bitlines and taps at VDD (its precharge and
* restore devices), PRE_N low (footer off).
* Those are DC levels of a standby, tied to the supplies; PRE_N alone moves.
*  0 to 20 ns  the hold. The array holds a checkerboard; each cell is preloaded (.ic) on its high
*              node only, so its low node follows VSSA through its on pull-down, and VSSA itself is
*              left to the transient's initial operating point, which puts it where the cells'
*              leakage into VSSA equals what the clamp and the off footer carry: the level at which
*              the array settles after a long standby. The standby and retention benches preload
*              VSSA at this bench's level at each corner (the table in their headers).
*  20 ns       the wake: PRE_N rises, as at the start of the first access, through the kit's
*              sg13g2_buf_2 (on its own supply) from a 100 ps edge; the footer pulls VSSA to VSS.
*  30 ns       every cell is sampled.
* benches/measure.py hold prints vssa_level_mv (VSSA at 20 ns, the retention level), vssa_drift_mv
* (its change over the hold), i_core_na (the core's and footer's supply current over the hold),
* hold_diff_min_mv (the least difference between a cell's high and low nodes at 20 ns, an analog
* figure beside the count), vssa_wake_mv (VSSA at 30 ns) and cells_lost: the cells that at any time
* of the hold had their high node below 90% of VDD or their low node more than 10% of VDD above
* VSSA, or at 30 ns were not within 10% of VDD of their rails.
.include ../cells/islant_core.sp
.include ../cells/islant_footer.sp
.param vdd=1.2
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VS_pre s_pre 0 pwl(0 0 20n 0 20.1n {vdd})
XB_pre pre_n s_pre vddc 0 sg13g2_buf_2
XCORE vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vssa 0 islant_core
XFOOT pre_n vssa vdd 0 islant_footer
.ic v(xcore.xarr.xr0.xc0.qb)={vdd} v(xcore.xarr.xr0.xc1.q)={vdd} v(xcore.xarr.xr0.xc2.qb)={vdd} v(xcore.xarr.xr0.xc3.q)={vdd}
.ic v(xcore.xarr.xr0.xc4.qb)={vdd} v(xcore.xarr.xr0.xc5.q)={vdd} v(xcore.xarr.xr0.xc6.qb)={vdd} v(xcore.xarr.xr0.xc7.q)={vdd}
.ic v(xcore.xarr.xr0.xc8.qb)={vdd} v(xcore.xarr.xr0.xc9.q)={vdd} v(xcore.xarr.xr0.xc10.qb)={vdd} v(xcore.xarr.xr0.xc11.q)={vdd}
.ic v(xcore.xarr.xr0.xc12.qb)={vdd} v(xcore.xarr.xr0.xc13.q)={vdd} v(xcore.xarr.xr0.xc14.qb)={vdd} v(xcore.xarr.xr0.xc15.q)={vdd}
.ic v(xcore.xarr.xr1.xc0.q)={vdd} v(xcore.xarr.xr1.xc1.qb)={vdd} v(xcore.xarr.xr1.xc2.q)={vdd} v(xcore.xarr.xr1.xc3.qb)={vdd}
.ic v(xcore.xarr.xr1.xc4.q)={vdd} v(xcore.xarr.xr1.xc5.qb)={vdd} v(xcore.xarr.xr1.xc6.q)={vdd} v(xcore.xarr.xr1.xc7.qb)={vdd}
.ic v(xcore.xarr.xr1.xc8.q)={vdd} v(xcore.xarr.xr1.xc9.qb)={vdd} v(xcore.xarr.xr1.xc10.q)={vdd} v(xcore.xarr.xr1.xc11.qb)={vdd}
.ic v(xcore.xarr.xr1.xc12.q)={vdd} v(xcore.xarr.xr1.xc13.qb)={vdd} v(xcore.xarr.xr1.xc14.q)={vdd} v(xcore.xarr.xr1.xc15.qb)={vdd}
.ic v(xcore.xarr.xr2.xc0.qb)={vdd} v(xcore.xarr.xr2.xc1.q)={vdd} v(xcore.xarr.xr2.xc2.qb)={vdd} v(xcore.xarr.xr2.xc3.q)={vdd}
.ic v(xcore.xarr.xr2.xc4.qb)={vdd} v(xcore.xarr.xr2.xc5.q)={vdd} v(xcore.xarr.xr2.xc6.qb)={vdd} v(xcore.xarr.xr2.xc7.q)={vdd}
.ic v(xcore.xarr.xr2.xc8.qb)={vdd} v(xcore.xarr.xr2.xc9.q)={vdd} v(xcore.xarr.xr2.xc10.qb)={vdd} v(xcore.xarr.xr2.xc11.q)={vdd}
.ic v(xcore.xarr.xr2.xc12.qb)={vdd} v(xcore.xarr.xr2.xc13.q)={vdd} v(xcore.xarr.xr2.xc14.qb)={vdd} v(xcore.xarr.xr2.xc15.q)={vdd}
.ic v(xcore.xarr.xr3.xc0.q)={vdd} v(xcore.xarr.xr3.xc1.qb)={vdd} v(xcore.xarr.xr3.xc2.q)={vdd} v(xcore.xarr.xr3.xc3.qb)={vdd}
.ic v(xcore.xarr.xr3.xc4.q)={vdd} v(xcore.xarr.xr3.xc5.qb)={vdd} v(xcore.xarr.xr3.xc6.q)={vdd} v(xcore.xarr.xr3.xc7.qb)={vdd}
.ic v(xcore.xarr.xr3.xc8.q)={vdd} v(xcore.xarr.xr3.xc9.qb)={vdd} v(xcore.xarr.xr3.xc10.q)={vdd} v(xcore.xarr.xr3.xc11.qb)={vdd}
.ic v(xcore.xarr.xr3.xc12.q)={vdd} v(xcore.xarr.xr3.xc13.qb)={vdd} v(xcore.xarr.xr3.xc14.q)={vdd} v(xcore.xarr.xr3.xc15.qb)={vdd}
.ic v(xcore.xarr.xr4.xc0.qb)={vdd} v(xcore.xarr.xr4.xc1.q)={vdd} v(xcore.xarr.xr4.xc2.qb)={vdd} v(xcore.xarr.xr4.xc3.q)={vdd}
.ic v(xcore.xarr.xr4.xc4.qb)={vdd} v(xcore.xarr.xr4.xc5.q)={vdd} v(xcore.xarr.xr4.xc6.qb)={vdd} v(xcore.xarr.xr4.xc7.q)={vdd}
.ic v(xcore.xarr.xr4.xc8.qb)={vdd} v(xcore.xarr.xr4.xc9.q)={vdd} v(xcore.xarr.xr4.xc10.qb)={vdd} v(xcore.xarr.xr4.xc11.q)={vdd}
.ic v(xcore.xarr.xr4.xc12.qb)={vdd} v(xcore.xarr.xr4.xc13.q)={vdd} v(xcore.xarr.xr4.xc14.qb)={vdd} v(xcore.xarr.xr4.xc15.q)={vdd}
.ic v(xcore.xarr.xr5.xc0.q)={vdd} v(xcore.xarr.xr5.xc1.qb)={vdd} v(xcore.xarr.xr5.xc2.q)={vdd} v(xcore.xarr.xr5.xc3.qb)={vdd}
.ic v(xcore.xarr.xr5.xc4.q)={vdd} v(xcore.xarr.xr5.xc5.qb)={vdd} v(xcore.xarr.xr5.xc6.q)={vdd} v(xcore.xarr.xr5.xc7.qb)={vdd}
.ic v(xcore.xarr.xr5.xc8.q)={vdd} v(xcore.xarr.xr5.xc9.qb)={vdd} v(xcore.xarr.xr5.xc10.q)={vdd} v(xcore.xarr.xr5.xc11.qb)={vdd}
.ic v(xcore.xarr.xr5.xc12.q)={vdd} v(xcore.xarr.xr5.xc13.qb)={vdd} v(xcore.xarr.xr5.xc14.q)={vdd} v(xcore.xarr.xr5.xc15.qb)={vdd}
.ic v(xcore.xarr.xr6.xc0.qb)={vdd} v(xcore.xarr.xr6.xc1.q)={vdd} v(xcore.xarr.xr6.xc2.qb)={vdd} v(xcore.xarr.xr6.xc3.q)={vdd}
.ic v(xcore.xarr.xr6.xc4.qb)={vdd} v(xcore.xarr.xr6.xc5.q)={vdd} v(xcore.xarr.xr6.xc6.qb)={vdd} v(xcore.xarr.xr6.xc7.q)={vdd}
.ic v(xcore.xarr.xr6.xc8.qb)={vdd} v(xcore.xarr.xr6.xc9.q)={vdd} v(xcore.xarr.xr6.xc10.qb)={vdd} v(xcore.xarr.xr6.xc11.q)={vdd}
.ic v(xcore.xarr.xr6.xc12.qb)={vdd} v(xcore.xarr.xr6.xc13.q)={vdd} v(xcore.xarr.xr6.xc14.qb)={vdd} v(xcore.xarr.xr6.xc15.q)={vdd}
.ic v(xcore.xarr.xr7.xc0.q)={vdd} v(xcore.xarr.xr7.xc1.qb)={vdd} v(xcore.xarr.xr7.xc2.q)={vdd} v(xcore.xarr.xr7.xc3.qb)={vdd}
.ic v(xcore.xarr.xr7.xc4.q)={vdd} v(xcore.xarr.xr7.xc5.qb)={vdd} v(xcore.xarr.xr7.xc6.q)={vdd} v(xcore.xarr.xr7.xc7.qb)={vdd}
.ic v(xcore.xarr.xr7.xc8.q)={vdd} v(xcore.xarr.xr7.xc9.qb)={vdd} v(xcore.xarr.xr7.xc10.q)={vdd} v(xcore.xarr.xr7.xc11.qb)={vdd}
.ic v(xcore.xarr.xr7.xc12.q)={vdd} v(xcore.xarr.xr7.xc13.qb)={vdd} v(xcore.xarr.xr7.xc14.q)={vdd} v(xcore.xarr.xr7.xc15.qb)={vdd}
.ic v(xcore.xarr.xr8.xc0.qb)={vdd} v(xcore.xarr.xr8.xc1.q)={vdd} v(xcore.xarr.xr8.xc2.qb)={vdd} v(xcore.xarr.xr8.xc3.q)={vdd}
.ic v(xcore.xarr.xr8.xc4.qb)={vdd} v(xcore.xarr.xr8.xc5.q)={vdd} v(xcore.xarr.xr8.xc6.qb)={vdd} v(xcore.xarr.xr8.xc7.q)={vdd}
.ic v(xcore.xarr.xr8.xc8.qb)={vdd} v(xcore.xarr.xr8.xc9.q)={vdd} v(xcore.xarr.xr8.xc10.qb)={vdd} v(xcore.xarr.xr8.xc11.q)={vdd}
.ic v(xcore.xarr.xr8.xc12.qb)={vdd} v(xcore.xarr.xr8.xc13.q)={vdd} v(xcore.xarr.xr8.xc14.qb)={vdd} v(xcore.xarr.xr8.xc15.q)={vdd}
.ic v(xcore.xarr.xr9.xc0.q)={vdd} v(xcore.xarr.xr9.xc1.qb)={vdd} v(xcore.xarr.xr9.xc2.q)={vdd} v(xcore.xarr.xr9.xc3.qb)={vdd}
.ic v(xcore.xarr.xr9.xc4.q)={vdd} v(xcore.xarr.xr9.xc5.qb)={vdd} v(xcore.xarr.xr9.xc6.q)={vdd} v(xcore.xarr.xr9.xc7.qb)={vdd}
.ic v(xcore.xarr.xr9.xc8.q)={vdd} v(xcore.xarr.xr9.xc9.qb)={vdd} v(xcore.xarr.xr9.xc10.q)={vdd} v(xcore.xarr.xr9.xc11.qb)={vdd}
.ic v(xcore.xarr.xr9.xc12.q)={vdd} v(xcore.xarr.xr9.xc13.qb)={vdd} v(xcore.xarr.xr9.xc14.q)={vdd} v(xcore.xarr.xr9.xc15.qb)={vdd}
.ic v(xcore.xarr.xr10.xc0.qb)={vdd} v(xcore.xarr.xr10.xc1.q)={vdd} v(xcore.xarr.xr10.xc2.qb)={vdd} v(xcore.xarr.xr10.xc3.q)={vdd}
.ic v(xcore.xarr.xr10.xc4.qb)={vdd} v(xcore.xarr.xr10.xc5.q)={vdd} v(xcore.xarr.xr10.xc6.qb)={vdd} v(xcore.xarr.xr10.xc7.q)={vdd}
.ic v(xcore.xarr.xr10.xc8.qb)={vdd} v(xcore.xarr.xr10.xc9.q)={vdd} v(xcore.xarr.xr10.xc10.qb)={vdd} v(xcore.xarr.xr10.xc11.q)={vdd}
.ic v(xcore.xarr.xr10.xc12.qb)={vdd} v(xcore.xarr.xr10.xc13.q)={vdd} v(xcore.xarr.xr10.xc14.qb)={vdd} v(xcore.xarr.xr10.xc15.q)={vdd}
.ic v(xcore.xarr.xr11.xc0.q)={vdd} v(xcore.xarr.xr11.xc1.qb)={vdd} v(xcore.xarr.xr11.xc2.q)={vdd} v(xcore.xarr.xr11.xc3.qb)={vdd}
.ic v(xcore.xarr.xr11.xc4.q)={vdd} v(xcore.xarr.xr11.xc5.qb)={vdd} v(xcore.xarr.xr11.xc6.q)={vdd} v(xcore.xarr.xr11.xc7.qb)={vdd}
.ic v(xcore.xarr.xr11.xc8.q)={vdd} v(xcore.xarr.xr11.xc9.qb)={vdd} v(xcore.xarr.xr11.xc10.q)={vdd} v(xcore.xarr.xr11.xc11.qb)={vdd}
.ic v(xcore.xarr.xr11.xc12.q)={vdd} v(xcore.xarr.xr11.xc13.qb)={vdd} v(xcore.xarr.xr11.xc14.q)={vdd} v(xcore.xarr.xr11.xc15.qb)={vdd}
.ic v(xcore.xarr.xr12.xc0.qb)={vdd} v(xcore.xarr.xr12.xc1.q)={vdd} v(xcore.xarr.xr12.xc2.qb)={vdd} v(xcore.xarr.xr12.xc3.q)={vdd}
.ic v(xcore.xarr.xr12.xc4.qb)={vdd} v(xcore.xarr.xr12.xc5.q)={vdd} v(xcore.xarr.xr12.xc6.qb)={vdd} v(xcore.xarr.xr12.xc7.q)={vdd}
.ic v(xcore.xarr.xr12.xc8.qb)={vdd} v(xcore.xarr.xr12.xc9.q)={vdd} v(xcore.xarr.xr12.xc10.qb)={vdd} v(xcore.xarr.xr12.xc11.q)={vdd}
.ic v(xcore.xarr.xr12.xc12.qb)={vdd} v(xcore.xarr.xr12.xc13.q)={vdd} v(xcore.xarr.xr12.xc14.qb)={vdd} v(xcore.xarr.xr12.xc15.q)={vdd}
.ic v(xcore.xarr.xr13.xc0.q)={vdd} v(xcore.xarr.xr13.xc1.qb)={vdd} v(xcore.xarr.xr13.xc2.q)={vdd} v(xcore.xarr.xr13.xc3.qb)={vdd}
.ic v(xcore.xarr.xr13.xc4.q)={vdd} v(xcore.xarr.xr13.xc5.qb)={vdd} v(xcore.xarr.xr13.xc6.q)={vdd} v(xcore.xarr.xr13.xc7.qb)={vdd}
.ic v(xcore.xarr.xr13.xc8.q)={vdd} v(xcore.xarr.xr13.xc9.qb)={vdd} v(xcore.xarr.xr13.xc10.q)={vdd} v(xcore.xarr.xr13.xc11.qb)={vdd}
.ic v(xcore.xarr.xr13.xc12.q)={vdd} v(xcore.xarr.xr13.xc13.qb)={vdd} v(xcore.xarr.xr13.xc14.q)={vdd} v(xcore.xarr.xr13.xc15.qb)={vdd}
.ic v(xcore.xarr.xr14.xc0.qb)={vdd} v(xcore.xarr.xr14.xc1.q)={vdd} v(xcore.xarr.xr14.xc2.qb)={vdd} v(xcore.xarr.xr14.xc3.q)={vdd}
.ic v(xcore.xarr.xr14.xc4.qb)={vdd} v(xcore.xarr.xr14.xc5.q)={vdd} v(xcore.xarr.xr14.xc6.qb)={vdd} v(xcore.xarr.xr14.xc7.q)={vdd}
.ic v(xcore.xarr.xr14.xc8.qb)={vdd} v(xcore.xarr.xr14.xc9.q)={vdd} v(xcore.xarr.xr14.xc10.qb)={vdd} v(xcore.xarr.xr14.xc11.q)={vdd}
.ic v(xcore.xarr.xr14.xc12.qb)={vdd} v(xcore.xarr.xr14.xc13.q)={vdd} v(xcore.xarr.xr14.xc14.qb)={vdd} v(xcore.xarr.xr14.xc15.q)={vdd}
.ic v(xcore.xarr.xr15.xc0.q)={vdd} v(xcore.xarr.xr15.xc1.qb)={vdd} v(xcore.xarr.xr15.xc2.q)={vdd} v(xcore.xarr.xr15.xc3.qb)={vdd}
.ic v(xcore.xarr.xr15.xc4.q)={vdd} v(xcore.xarr.xr15.xc5.qb)={vdd} v(xcore.xarr.xr15.xc6.q)={vdd} v(xcore.xarr.xr15.xc7.qb)={vdd}
.ic v(xcore.xarr.xr15.xc8.q)={vdd} v(xcore.xarr.xr15.xc9.qb)={vdd} v(xcore.xarr.xr15.xc10.q)={vdd} v(xcore.xarr.xr15.xc11.qb)={vdd}
.ic v(xcore.xarr.xr15.xc12.q)={vdd} v(xcore.xarr.xr15.xc13.qb)={vdd} v(xcore.xarr.xr15.xc14.q)={vdd} v(xcore.xarr.xr15.xc15.qb)={vdd}
.control
set wr_singlescale
set wr_vecnames
save v(vssa) i(vdd) v(xcore.xarr.xr0.xc0.q) v(xcore.xarr.xr0.xc0.qb) v(xcore.xarr.xr0.xc1.q) v(xcore.xarr.xr0.xc1.qb) v(xcore.xarr.xr0.xc2.q) v(xcore.xarr.xr0.xc2.qb) v(xcore.xarr.xr0.xc3.q) v(xcore.xarr.xr0.xc3.qb) v(xcore.xarr.xr0.xc4.q) v(xcore.xarr.xr0.xc4.qb) v(xcore.xarr.xr0.xc5.q) v(xcore.xarr.xr0.xc5.qb) v(xcore.xarr.xr0.xc6.q) v(xcore.xarr.xr0.xc6.qb) v(xcore.xarr.xr0.xc7.q) v(xcore.xarr.xr0.xc7.qb) v(xcore.xarr.xr0.xc8.q) v(xcore.xarr.xr0.xc8.qb) v(xcore.xarr.xr0.xc9.q) v(xcore.xarr.xr0.xc9.qb) v(xcore.xarr.xr0.xc10.q) v(xcore.xarr.xr0.xc10.qb) v(xcore.xarr.xr0.xc11.q) v(xcore.xarr.xr0.xc11.qb) v(xcore.xarr.xr0.xc12.q) v(xcore.xarr.xr0.xc12.qb) v(xcore.xarr.xr0.xc13.q) v(xcore.xarr.xr0.xc13.qb) v(xcore.xarr.xr0.xc14.q) v(xcore.xarr.xr0.xc14.qb) v(xcore.xarr.xr0.xc15.q) v(xcore.xarr.xr0.xc15.qb) v(xcore.xarr.xr1.xc0.q) v(xcore.xarr.xr1.xc0.qb) v(xcore.xarr.xr1.xc1.q) v(xcore.xarr.xr1.xc1.qb) v(xcore.xarr.xr1.xc2.q) v(xcore.xarr.xr1.xc2.qb) v(xcore.xarr.xr1.xc3.q) v(xcore.xarr.xr1.xc3.qb) v(xcore.xarr.xr1.xc4.q) v(xcore.xarr.xr1.xc4.qb) v(xcore.xarr.xr1.xc5.q) v(xcore.xarr.xr1.xc5.qb) v(xcore.xarr.xr1.xc6.q) v(xcore.xarr.xr1.xc6.qb) v(xcore.xarr.xr1.xc7.q) v(xcore.xarr.xr1.xc7.qb) v(xcore.xarr.xr1.xc8.q) v(xcore.xarr.xr1.xc8.qb) v(xcore.xarr.xr1.xc9.q) v(xcore.xarr.xr1.xc9.qb) v(xcore.xarr.xr1.xc10.q) v(xcore.xarr.xr1.xc10.qb) v(xcore.xarr.xr1.xc11.q) v(xcore.xarr.xr1.xc11.qb) v(xcore.xarr.xr1.xc12.q) v(xcore.xarr.xr1.xc12.qb) v(xcore.xarr.xr1.xc13.q) v(xcore.xarr.xr1.xc13.qb) v(xcore.xarr.xr1.xc14.q) v(xcore.xarr.xr1.xc14.qb) v(xcore.xarr.xr1.xc15.q) v(xcore.xarr.xr1.xc15.qb) v(xcore.xarr.xr2.xc0.q) v(xcore.xarr.xr2.xc0.qb) v(xcore.xarr.xr2.xc1.q) v(xcore.xarr.xr2.xc1.qb) v(xcore.xarr.xr2.xc2.q) v(xcore.xarr.xr2.xc2.qb) v(xcore.xarr.xr2.xc3.q) v(xcore.xarr.xr2.xc3.qb) v(xcore.xarr.xr2.xc4.q) v(xcore.xarr.xr2.xc4.qb) v(xcore.xarr.xr2.xc5.q) v(xcore.xarr.xr2.xc5.qb) v(xcore.xarr.xr2.xc6.q) v(xcore.xarr.xr2.xc6.qb) v(xcore.xarr.xr2.xc7.q) v(xcore.xarr.xr2.xc7.qb) v(xcore.xarr.xr2.xc8.q) v(xcore.xarr.xr2.xc8.qb) v(xcore.xarr.xr2.xc9.q) v(xcore.xarr.xr2.xc9.qb) v(xcore.xarr.xr2.xc10.q) v(xcore.xarr.xr2.xc10.qb) v(xcore.xarr.xr2.xc11.q) v(xcore.xarr.xr2.xc11.qb) v(xcore.xarr.xr2.xc12.q) v(xcore.xarr.xr2.xc12.qb) v(xcore.xarr.xr2.xc13.q) v(xcore.xarr.xr2.xc13.qb) v(xcore.xarr.xr2.xc14.q) v(xcore.xarr.xr2.xc14.qb) v(xcore.xarr.xr2.xc15.q) v(xcore.xarr.xr2.xc15.qb) v(xcore.xarr.xr3.xc0.q) v(xcore.xarr.xr3.xc0.qb) v(xcore.xarr.xr3.xc1.q) v(xcore.xarr.xr3.xc1.qb) v(xcore.xarr.xr3.xc2.q) v(xcore.xarr.xr3.xc2.qb) v(xcore.xarr.xr3.xc3.q) v(xcore.xarr.xr3.xc3.qb) v(xcore.xarr.xr3.xc4.q) v(xcore.xarr.xr3.xc4.qb) v(xcore.xarr.xr3.xc5.q) v(xcore.xarr.xr3.xc5.qb) v(xcore.xarr.xr3.xc6.q) v(xcore.xarr.xr3.xc6.qb) v(xcore.xarr.xr3.xc7.q) v(xcore.xarr.xr3.xc7.qb) v(xcore.xarr.xr3.xc8.q) v(xcore.xarr.xr3.xc8.qb) v(xcore.xarr.xr3.xc9.q) v(xcore.xarr.xr3.xc9.qb) v(xcore.xarr.xr3.xc10.q) v(xcore.xarr.xr3.xc10.qb) v(xcore.xarr.xr3.xc11.q) v(xcore.xarr.xr3.xc11.qb) v(xcore.xarr.xr3.xc12.q) v(xcore.xarr.xr3.xc12.qb) v(xcore.xarr.xr3.xc13.q) v(xcore.xarr.xr3.xc13.qb) v(xcore.xarr.xr3.xc14.q) v(xcore.xarr.xr3.xc14.qb) v(xcore.xarr.xr3.xc15.q) v(xcore.xarr.xr3.xc15.qb) v(xcore.xarr.xr4.xc0.q) v(xcore.xarr.xr4.xc0.qb) v(xcore.xarr.xr4.xc1.q) v(xcore.xarr.xr4.xc1.qb) v(xcore.xarr.xr4.xc2.q) v(xcore.xarr.xr4.xc2.qb) v(xcore.xarr.xr4.xc3.q) v(xcore.xarr.xr4.xc3.qb) v(xcore.xarr.xr4.xc4.q) v(xcore.xarr.xr4.xc4.qb) v(xcore.xarr.xr4.xc5.q) v(xcore.xarr.xr4.xc5.qb) v(xcore.xarr.xr4.xc6.q) v(xcore.xarr.xr4.xc6.qb) v(xcore.xarr.xr4.xc7.q) v(xcore.xarr.xr4.xc7.qb) v(xcore.xarr.xr4.xc8.q) v(xcore.xarr.xr4.xc8.qb) v(xcore.xarr.xr4.xc9.q) v(xcore.xarr.xr4.xc9.qb) v(xcore.xarr.xr4.xc10.q) v(xcore.xarr.xr4.xc10.qb) v(xcore.xarr.xr4.xc11.q) v(xcore.xarr.xr4.xc11.qb) v(xcore.xarr.xr4.xc12.q) v(xcore.xarr.xr4.xc12.qb) v(xcore.xarr.xr4.xc13.q) v(xcore.xarr.xr4.xc13.qb) v(xcore.xarr.xr4.xc14.q) v(xcore.xarr.xr4.xc14.qb) v(xcore.xarr.xr4.xc15.q) v(xcore.xarr.xr4.xc15.qb) v(xcore.xarr.xr5.xc0.q) v(xcore.xarr.xr5.xc0.qb) v(xcore.xarr.xr5.xc1.q) v(xcore.xarr.xr5.xc1.qb) v(xcore.xarr.xr5.xc2.q) v(xcore.xarr.xr5.xc2.qb) v(xcore.xarr.xr5.xc3.q) v(xcore.xarr.xr5.xc3.qb) v(xcore.xarr.xr5.xc4.q) v(xcore.xarr.xr5.xc4.qb) v(xcore.xarr.xr5.xc5.q) v(xcore.xarr.xr5.xc5.qb) v(xcore.xarr.xr5.xc6.q) v(xcore.xarr.xr5.xc6.qb) v(xcore.xarr.xr5.xc7.q) v(xcore.xarr.xr5.xc7.qb) v(xcore.xarr.xr5.xc8.q) v(xcore.xarr.xr5.xc8.qb) v(xcore.xarr.xr5.xc9.q) v(xcore.xarr.xr5.xc9.qb) v(xcore.xarr.xr5.xc10.q) v(xcore.xarr.xr5.xc10.qb) v(xcore.xarr.xr5.xc11.q) v(xcore.xarr.xr5.xc11.qb) v(xcore.xarr.xr5.xc12.q) v(xcore.xarr.xr5.xc12.qb) v(xcore.xarr.xr5.xc13.q) v(xcore.xarr.xr5.xc13.qb) v(xcore.xarr.xr5.xc14.q) v(xcore.xarr.xr5.xc14.qb) v(xcore.xarr.xr5.xc15.q) v(xcore.xarr.xr5.xc15.qb) v(xcore.xarr.xr6.xc0.q) v(xcore.xarr.xr6.xc0.qb) v(xcore.xarr.xr6.xc1.q) v(xcore.xarr.xr6.xc1.qb) v(xcore.xarr.xr6.xc2.q) v(xcore.xarr.xr6.xc2.qb) v(xcore.xarr.xr6.xc3.q) v(xcore.xarr.xr6.xc3.qb) v(xcore.xarr.xr6.xc4.q) v(xcore.xarr.xr6.xc4.qb) v(xcore.xarr.xr6.xc5.q) v(xcore.xarr.xr6.xc5.qb) v(xcore.xarr.xr6.xc6.q) v(xcore.xarr.xr6.xc6.qb) v(xcore.xarr.xr6.xc7.q) v(xcore.xarr.xr6.xc7.qb) v(xcore.xarr.xr6.xc8.q) v(xcore.xarr.xr6.xc8.qb) v(xcore.xarr.xr6.xc9.q) v(xcore.xarr.xr6.xc9.qb) v(xcore.xarr.xr6.xc10.q) v(xcore.xarr.xr6.xc10.qb) v(xcore.xarr.xr6.xc11.q) v(xcore.xarr.xr6.xc11.qb) v(xcore.xarr.xr6.xc12.q) v(xcore.xarr.xr6.xc12.qb) v(xcore.xarr.xr6.xc13.q) v(xcore.xarr.xr6.xc13.qb) v(xcore.xarr.xr6.xc14.q) v(xcore.xarr.xr6.xc14.qb) v(xcore.xarr.xr6.xc15.q) v(xcore.xarr.xr6.xc15.qb) v(xcore.xarr.xr7.xc0.q) v(xcore.xarr.xr7.xc0.qb) v(xcore.xarr.xr7.xc1.q) v(xcore.xarr.xr7.xc1.qb) v(xcore.xarr.xr7.xc2.q) v(xcore.xarr.xr7.xc2.qb) v(xcore.xarr.xr7.xc3.q) v(xcore.xarr.xr7.xc3.qb) v(xcore.xarr.xr7.xc4.q) v(xcore.xarr.xr7.xc4.qb) v(xcore.xarr.xr7.xc5.q) v(xcore.xarr.xr7.xc5.qb) v(xcore.xarr.xr7.xc6.q) v(xcore.xarr.xr7.xc6.qb) v(xcore.xarr.xr7.xc7.q) v(xcore.xarr.xr7.xc7.qb) v(xcore.xarr.xr7.xc8.q) v(xcore.xarr.xr7.xc8.qb) v(xcore.xarr.xr7.xc9.q) v(xcore.xarr.xr7.xc9.qb) v(xcore.xarr.xr7.xc10.q) v(xcore.xarr.xr7.xc10.qb) v(xcore.xarr.xr7.xc11.q) v(xcore.xarr.xr7.xc11.qb) v(xcore.xarr.xr7.xc12.q) v(xcore.xarr.xr7.xc12.qb) v(xcore.xarr.xr7.xc13.q) v(xcore.xarr.xr7.xc13.qb) v(xcore.xarr.xr7.xc14.q) v(xcore.xarr.xr7.xc14.qb) v(xcore.xarr.xr7.xc15.q) v(xcore.xarr.xr7.xc15.qb) v(xcore.xarr.xr8.xc0.q) v(xcore.xarr.xr8.xc0.qb) v(xcore.xarr.xr8.xc1.q) v(xcore.xarr.xr8.xc1.qb) v(xcore.xarr.xr8.xc2.q) v(xcore.xarr.xr8.xc2.qb) v(xcore.xarr.xr8.xc3.q) v(xcore.xarr.xr8.xc3.qb) v(xcore.xarr.xr8.xc4.q) v(xcore.xarr.xr8.xc4.qb) v(xcore.xarr.xr8.xc5.q) v(xcore.xarr.xr8.xc5.qb) v(xcore.xarr.xr8.xc6.q) v(xcore.xarr.xr8.xc6.qb) v(xcore.xarr.xr8.xc7.q) v(xcore.xarr.xr8.xc7.qb) v(xcore.xarr.xr8.xc8.q) v(xcore.xarr.xr8.xc8.qb) v(xcore.xarr.xr8.xc9.q) v(xcore.xarr.xr8.xc9.qb) v(xcore.xarr.xr8.xc10.q) v(xcore.xarr.xr8.xc10.qb) v(xcore.xarr.xr8.xc11.q) v(xcore.xarr.xr8.xc11.qb) v(xcore.xarr.xr8.xc12.q) v(xcore.xarr.xr8.xc12.qb) v(xcore.xarr.xr8.xc13.q) v(xcore.xarr.xr8.xc13.qb) v(xcore.xarr.xr8.xc14.q) v(xcore.xarr.xr8.xc14.qb) v(xcore.xarr.xr8.xc15.q) v(xcore.xarr.xr8.xc15.qb) v(xcore.xarr.xr9.xc0.q) v(xcore.xarr.xr9.xc0.qb) v(xcore.xarr.xr9.xc1.q) v(xcore.xarr.xr9.xc1.qb) v(xcore.xarr.xr9.xc2.q) v(xcore.xarr.xr9.xc2.qb) v(xcore.xarr.xr9.xc3.q) v(xcore.xarr.xr9.xc3.qb) v(xcore.xarr.xr9.xc4.q) v(xcore.xarr.xr9.xc4.qb) v(xcore.xarr.xr9.xc5.q) v(xcore.xarr.xr9.xc5.qb) v(xcore.xarr.xr9.xc6.q) v(xcore.xarr.xr9.xc6.qb) v(xcore.xarr.xr9.xc7.q) v(xcore.xarr.xr9.xc7.qb) v(xcore.xarr.xr9.xc8.q) v(xcore.xarr.xr9.xc8.qb) v(xcore.xarr.xr9.xc9.q) v(xcore.xarr.xr9.xc9.qb) v(xcore.xarr.xr9.xc10.q) v(xcore.xarr.xr9.xc10.qb) v(xcore.xarr.xr9.xc11.q) v(xcore.xarr.xr9.xc11.qb) v(xcore.xarr.xr9.xc12.q) v(xcore.xarr.xr9.xc12.qb) v(xcore.xarr.xr9.xc13.q) v(xcore.xarr.xr9.xc13.qb) v(xcore.xarr.xr9.xc14.q) v(xcore.xarr.xr9.xc14.qb) v(xcore.xarr.xr9.xc15.q) v(xcore.xarr.xr9.xc15.qb) v(xcore.xarr.xr10.xc0.q) v(xcore.xarr.xr10.xc0.qb) v(xcore.xarr.xr10.xc1.q) v(xcore.xarr.xr10.xc1.qb) v(xcore.xarr.xr10.xc2.q) v(xcore.xarr.xr10.xc2.qb) v(xcore.xarr.xr10.xc3.q) v(xcore.xarr.xr10.xc3.qb) v(xcore.xarr.xr10.xc4.q) v(xcore.xarr.xr10.xc4.qb) v(xcore.xarr.xr10.xc5.q) v(xcore.xarr.xr10.xc5.qb) v(xcore.xarr.xr10.xc6.q) v(xcore.xarr.xr10.xc6.qb) v(xcore.xarr.xr10.xc7.q) v(xcore.xarr.xr10.xc7.qb) v(xcore.xarr.xr10.xc8.q) v(xcore.xarr.xr10.xc8.qb) v(xcore.xarr.xr10.xc9.q) v(xcore.xarr.xr10.xc9.qb) v(xcore.xarr.xr10.xc10.q) v(xcore.xarr.xr10.xc10.qb) v(xcore.xarr.xr10.xc11.q) v(xcore.xarr.xr10.xc11.qb) v(xcore.xarr.xr10.xc12.q) v(xcore.xarr.xr10.xc12.qb) v(xcore.xarr.xr10.xc13.q) v(xcore.xarr.xr10.xc13.qb) v(xcore.xarr.xr10.xc14.q) v(xcore.xarr.xr10.xc14.qb) v(xcore.xarr.xr10.xc15.q) v(xcore.xarr.xr10.xc15.qb) v(xcore.xarr.xr11.xc0.q) v(xcore.xarr.xr11.xc0.qb) v(xcore.xarr.xr11.xc1.q) v(xcore.xarr.xr11.xc1.qb) v(xcore.xarr.xr11.xc2.q) v(xcore.xarr.xr11.xc2.qb) v(xcore.xarr.xr11.xc3.q) v(xcore.xarr.xr11.xc3.qb) v(xcore.xarr.xr11.xc4.q) v(xcore.xarr.xr11.xc4.qb) v(xcore.xarr.xr11.xc5.q) v(xcore.xarr.xr11.xc5.qb) v(xcore.xarr.xr11.xc6.q) v(xcore.xarr.xr11.xc6.qb) v(xcore.xarr.xr11.xc7.q) v(xcore.xarr.xr11.xc7.qb) v(xcore.xarr.xr11.xc8.q) v(xcore.xarr.xr11.xc8.qb) v(xcore.xarr.xr11.xc9.q) v(xcore.xarr.xr11.xc9.qb) v(xcore.xarr.xr11.xc10.q) v(xcore.xarr.xr11.xc10.qb) v(xcore.xarr.xr11.xc11.q) v(xcore.xarr.xr11.xc11.qb) v(xcore.xarr.xr11.xc12.q) v(xcore.xarr.xr11.xc12.qb) v(xcore.xarr.xr11.xc13.q) v(xcore.xarr.xr11.xc13.qb) v(xcore.xarr.xr11.xc14.q) v(xcore.xarr.xr11.xc14.qb) v(xcore.xarr.xr11.xc15.q) v(xcore.xarr.xr11.xc15.qb) v(xcore.xarr.xr12.xc0.q) v(xcore.xarr.xr12.xc0.qb) v(xcore.xarr.xr12.xc1.q) v(xcore.xarr.xr12.xc1.qb) v(xcore.xarr.xr12.xc2.q) v(xcore.xarr.xr12.xc2.qb) v(xcore.xarr.xr12.xc3.q) v(xcore.xarr.xr12.xc3.qb) v(xcore.xarr.xr12.xc4.q) v(xcore.xarr.xr12.xc4.qb) v(xcore.xarr.xr12.xc5.q) v(xcore.xarr.xr12.xc5.qb) v(xcore.xarr.xr12.xc6.q) v(xcore.xarr.xr12.xc6.qb) v(xcore.xarr.xr12.xc7.q) v(xcore.xarr.xr12.xc7.qb) v(xcore.xarr.xr12.xc8.q) v(xcore.xarr.xr12.xc8.qb) v(xcore.xarr.xr12.xc9.q) v(xcore.xarr.xr12.xc9.qb) v(xcore.xarr.xr12.xc10.q) v(xcore.xarr.xr12.xc10.qb) v(xcore.xarr.xr12.xc11.q) v(xcore.xarr.xr12.xc11.qb) v(xcore.xarr.xr12.xc12.q) v(xcore.xarr.xr12.xc12.qb) v(xcore.xarr.xr12.xc13.q) v(xcore.xarr.xr12.xc13.qb) v(xcore.xarr.xr12.xc14.q) v(xcore.xarr.xr12.xc14.qb) v(xcore.xarr.xr12.xc15.q) v(xcore.xarr.xr12.xc15.qb) v(xcore.xarr.xr13.xc0.q) v(xcore.xarr.xr13.xc0.qb) v(xcore.xarr.xr13.xc1.q) v(xcore.xarr.xr13.xc1.qb) v(xcore.xarr.xr13.xc2.q) v(xcore.xarr.xr13.xc2.qb) v(xcore.xarr.xr13.xc3.q) v(xcore.xarr.xr13.xc3.qb) v(xcore.xarr.xr13.xc4.q) v(xcore.xarr.xr13.xc4.qb) v(xcore.xarr.xr13.xc5.q) v(xcore.xarr.xr13.xc5.qb) v(xcore.xarr.xr13.xc6.q) v(xcore.xarr.xr13.xc6.qb) v(xcore.xarr.xr13.xc7.q) v(xcore.xarr.xr13.xc7.qb) v(xcore.xarr.xr13.xc8.q) v(xcore.xarr.xr13.xc8.qb) v(xcore.xarr.xr13.xc9.q) v(xcore.xarr.xr13.xc9.qb) v(xcore.xarr.xr13.xc10.q) v(xcore.xarr.xr13.xc10.qb) v(xcore.xarr.xr13.xc11.q) v(xcore.xarr.xr13.xc11.qb) v(xcore.xarr.xr13.xc12.q) v(xcore.xarr.xr13.xc12.qb) v(xcore.xarr.xr13.xc13.q) v(xcore.xarr.xr13.xc13.qb) v(xcore.xarr.xr13.xc14.q) v(xcore.xarr.xr13.xc14.qb) v(xcore.xarr.xr13.xc15.q) v(xcore.xarr.xr13.xc15.qb) v(xcore.xarr.xr14.xc0.q) v(xcore.xarr.xr14.xc0.qb) v(xcore.xarr.xr14.xc1.q) v(xcore.xarr.xr14.xc1.qb) v(xcore.xarr.xr14.xc2.q) v(xcore.xarr.xr14.xc2.qb) v(xcore.xarr.xr14.xc3.q) v(xcore.xarr.xr14.xc3.qb) v(xcore.xarr.xr14.xc4.q) v(xcore.xarr.xr14.xc4.qb) v(xcore.xarr.xr14.xc5.q) v(xcore.xarr.xr14.xc5.qb) v(xcore.xarr.xr14.xc6.q) v(xcore.xarr.xr14.xc6.qb) v(xcore.xarr.xr14.xc7.q) v(xcore.xarr.xr14.xc7.qb) v(xcore.xarr.xr14.xc8.q) v(xcore.xarr.xr14.xc8.qb) v(xcore.xarr.xr14.xc9.q) v(xcore.xarr.xr14.xc9.qb) v(xcore.xarr.xr14.xc10.q) v(xcore.xarr.xr14.xc10.qb) v(xcore.xarr.xr14.xc11.q) v(xcore.xarr.xr14.xc11.qb) v(xcore.xarr.xr14.xc12.q) v(xcore.xarr.xr14.xc12.qb) v(xcore.xarr.xr14.xc13.q) v(xcore.xarr.xr14.xc13.qb) v(xcore.xarr.xr14.xc14.q) v(xcore.xarr.xr14.xc14.qb) v(xcore.xarr.xr14.xc15.q) v(xcore.xarr.xr14.xc15.qb) v(xcore.xarr.xr15.xc0.q) v(xcore.xarr.xr15.xc0.qb) v(xcore.xarr.xr15.xc1.q) v(xcore.xarr.xr15.xc1.qb) v(xcore.xarr.xr15.xc2.q) v(xcore.xarr.xr15.xc2.qb) v(xcore.xarr.xr15.xc3.q) v(xcore.xarr.xr15.xc3.qb) v(xcore.xarr.xr15.xc4.q) v(xcore.xarr.xr15.xc4.qb) v(xcore.xarr.xr15.xc5.q) v(xcore.xarr.xr15.xc5.qb) v(xcore.xarr.xr15.xc6.q) v(xcore.xarr.xr15.xc6.qb) v(xcore.xarr.xr15.xc7.q) v(xcore.xarr.xr15.xc7.qb) v(xcore.xarr.xr15.xc8.q) v(xcore.xarr.xr15.xc8.qb) v(xcore.xarr.xr15.xc9.q) v(xcore.xarr.xr15.xc9.qb) v(xcore.xarr.xr15.xc10.q) v(xcore.xarr.xr15.xc10.qb) v(xcore.xarr.xr15.xc11.q) v(xcore.xarr.xr15.xc11.qb) v(xcore.xarr.xr15.xc12.q) v(xcore.xarr.xr15.xc12.qb) v(xcore.xarr.xr15.xc13.q) v(xcore.xarr.xr15.xc13.qb) v(xcore.xarr.xr15.xc14.q) v(xcore.xarr.xr15.xc14.qb) v(xcore.xarr.xr15.xc15.q) v(xcore.xarr.xr15.xc15.qb)
* Steps of up to 1 ns: the hold is static, and PRE_N's edge is a breakpoint. At typ the figures
* moved by at most 0.2% (i_core_na) against 100 ps steps, at 0.65 of the CPU time.
tran 100p 30n 0 1n
wrdata hold.txt v(vssa) i(vdd) v(xcore.xarr.xr0.xc0.q) v(xcore.xarr.xr0.xc0.qb) v(xcore.xarr.xr0.xc1.q) v(xcore.xarr.xr0.xc1.qb) v(xcore.xarr.xr0.xc2.q) v(xcore.xarr.xr0.xc2.qb) v(xcore.xarr.xr0.xc3.q) v(xcore.xarr.xr0.xc3.qb) v(xcore.xarr.xr0.xc4.q) v(xcore.xarr.xr0.xc4.qb) v(xcore.xarr.xr0.xc5.q) v(xcore.xarr.xr0.xc5.qb) v(xcore.xarr.xr0.xc6.q) v(xcore.xarr.xr0.xc6.qb) v(xcore.xarr.xr0.xc7.q) v(xcore.xarr.xr0.xc7.qb) v(xcore.xarr.xr0.xc8.q) v(xcore.xarr.xr0.xc8.qb) v(xcore.xarr.xr0.xc9.q) v(xcore.xarr.xr0.xc9.qb) v(xcore.xarr.xr0.xc10.q) v(xcore.xarr.xr0.xc10.qb) v(xcore.xarr.xr0.xc11.q) v(xcore.xarr.xr0.xc11.qb) v(xcore.xarr.xr0.xc12.q) v(xcore.xarr.xr0.xc12.qb) v(xcore.xarr.xr0.xc13.q) v(xcore.xarr.xr0.xc13.qb) v(xcore.xarr.xr0.xc14.q) v(xcore.xarr.xr0.xc14.qb) v(xcore.xarr.xr0.xc15.q) v(xcore.xarr.xr0.xc15.qb) v(xcore.xarr.xr1.xc0.q) v(xcore.xarr.xr1.xc0.qb) v(xcore.xarr.xr1.xc1.q) v(xcore.xarr.xr1.xc1.qb) v(xcore.xarr.xr1.xc2.q) v(xcore.xarr.xr1.xc2.qb) v(xcore.xarr.xr1.xc3.q) v(xcore.xarr.xr1.xc3.qb) v(xcore.xarr.xr1.xc4.q) v(xcore.xarr.xr1.xc4.qb) v(xcore.xarr.xr1.xc5.q) v(xcore.xarr.xr1.xc5.qb) v(xcore.xarr.xr1.xc6.q) v(xcore.xarr.xr1.xc6.qb) v(xcore.xarr.xr1.xc7.q) v(xcore.xarr.xr1.xc7.qb) v(xcore.xarr.xr1.xc8.q) v(xcore.xarr.xr1.xc8.qb) v(xcore.xarr.xr1.xc9.q) v(xcore.xarr.xr1.xc9.qb) v(xcore.xarr.xr1.xc10.q) v(xcore.xarr.xr1.xc10.qb) v(xcore.xarr.xr1.xc11.q) v(xcore.xarr.xr1.xc11.qb) v(xcore.xarr.xr1.xc12.q) v(xcore.xarr.xr1.xc12.qb) v(xcore.xarr.xr1.xc13.q) v(xcore.xarr.xr1.xc13.qb) v(xcore.xarr.xr1.xc14.q) v(xcore.xarr.xr1.xc14.qb) v(xcore.xarr.xr1.xc15.q) v(xcore.xarr.xr1.xc15.qb) v(xcore.xarr.xr2.xc0.q) v(xcore.xarr.xr2.xc0.qb) v(xcore.xarr.xr2.xc1.q) v(xcore.xarr.xr2.xc1.qb) v(xcore.xarr.xr2.xc2.q) v(xcore.xarr.xr2.xc2.qb) v(xcore.xarr.xr2.xc3.q) v(xcore.xarr.xr2.xc3.qb) v(xcore.xarr.xr2.xc4.q) v(xcore.xarr.xr2.xc4.qb) v(xcore.xarr.xr2.xc5.q) v(xcore.xarr.xr2.xc5.qb) v(xcore.xarr.xr2.xc6.q) v(xcore.xarr.xr2.xc6.qb) v(xcore.xarr.xr2.xc7.q) v(xcore.xarr.xr2.xc7.qb) v(xcore.xarr.xr2.xc8.q) v(xcore.xarr.xr2.xc8.qb) v(xcore.xarr.xr2.xc9.q) v(xcore.xarr.xr2.xc9.qb) v(xcore.xarr.xr2.xc10.q) v(xcore.xarr.xr2.xc10.qb) v(xcore.xarr.xr2.xc11.q) v(xcore.xarr.xr2.xc11.qb) v(xcore.xarr.xr2.xc12.q) v(xcore.xarr.xr2.xc12.qb) v(xcore.xarr.xr2.xc13.q) v(xcore.xarr.xr2.xc13.qb) v(xcore.xarr.xr2.xc14.q) v(xcore.xarr.xr2.xc14.qb) v(xcore.xarr.xr2.xc15.q) v(xcore.xarr.xr2.xc15.qb) v(xcore.xarr.xr3.xc0.q) v(xcore.xarr.xr3.xc0.qb) v(xcore.xarr.xr3.xc1.q) v(xcore.xarr.xr3.xc1.qb) v(xcore.xarr.xr3.xc2.q) v(xcore.xarr.xr3.xc2.qb) v(xcore.xarr.xr3.xc3.q) v(xcore.xarr.xr3.xc3.qb) v(xcore.xarr.xr3.xc4.q) v(xcore.xarr.xr3.xc4.qb) v(xcore.xarr.xr3.xc5.q) v(xcore.xarr.xr3.xc5.qb) v(xcore.xarr.xr3.xc6.q) v(xcore.xarr.xr3.xc6.qb) v(xcore.xarr.xr3.xc7.q) v(xcore.xarr.xr3.xc7.qb) v(xcore.xarr.xr3.xc8.q) v(xcore.xarr.xr3.xc8.qb) v(xcore.xarr.xr3.xc9.q) v(xcore.xarr.xr3.xc9.qb) v(xcore.xarr.xr3.xc10.q) v(xcore.xarr.xr3.xc10.qb) v(xcore.xarr.xr3.xc11.q) v(xcore.xarr.xr3.xc11.qb) v(xcore.xarr.xr3.xc12.q) v(xcore.xarr.xr3.xc12.qb) v(xcore.xarr.xr3.xc13.q) v(xcore.xarr.xr3.xc13.qb) v(xcore.xarr.xr3.xc14.q) v(xcore.xarr.xr3.xc14.qb) v(xcore.xarr.xr3.xc15.q) v(xcore.xarr.xr3.xc15.qb) v(xcore.xarr.xr4.xc0.q) v(xcore.xarr.xr4.xc0.qb) v(xcore.xarr.xr4.xc1.q) v(xcore.xarr.xr4.xc1.qb) v(xcore.xarr.xr4.xc2.q) v(xcore.xarr.xr4.xc2.qb) v(xcore.xarr.xr4.xc3.q) v(xcore.xarr.xr4.xc3.qb) v(xcore.xarr.xr4.xc4.q) v(xcore.xarr.xr4.xc4.qb) v(xcore.xarr.xr4.xc5.q) v(xcore.xarr.xr4.xc5.qb) v(xcore.xarr.xr4.xc6.q) v(xcore.xarr.xr4.xc6.qb) v(xcore.xarr.xr4.xc7.q) v(xcore.xarr.xr4.xc7.qb) v(xcore.xarr.xr4.xc8.q) v(xcore.xarr.xr4.xc8.qb) v(xcore.xarr.xr4.xc9.q) v(xcore.xarr.xr4.xc9.qb) v(xcore.xarr.xr4.xc10.q) v(xcore.xarr.xr4.xc10.qb) v(xcore.xarr.xr4.xc11.q) v(xcore.xarr.xr4.xc11.qb) v(xcore.xarr.xr4.xc12.q) v(xcore.xarr.xr4.xc12.qb) v(xcore.xarr.xr4.xc13.q) v(xcore.xarr.xr4.xc13.qb) v(xcore.xarr.xr4.xc14.q) v(xcore.xarr.xr4.xc14.qb) v(xcore.xarr.xr4.xc15.q) v(xcore.xarr.xr4.xc15.qb) v(xcore.xarr.xr5.xc0.q) v(xcore.xarr.xr5.xc0.qb) v(xcore.xarr.xr5.xc1.q) v(xcore.xarr.xr5.xc1.qb) v(xcore.xarr.xr5.xc2.q) v(xcore.xarr.xr5.xc2.qb) v(xcore.xarr.xr5.xc3.q) v(xcore.xarr.xr5.xc3.qb) v(xcore.xarr.xr5.xc4.q) v(xcore.xarr.xr5.xc4.qb) v(xcore.xarr.xr5.xc5.q) v(xcore.xarr.xr5.xc5.qb) v(xcore.xarr.xr5.xc6.q) v(xcore.xarr.xr5.xc6.qb) v(xcore.xarr.xr5.xc7.q) v(xcore.xarr.xr5.xc7.qb) v(xcore.xarr.xr5.xc8.q) v(xcore.xarr.xr5.xc8.qb) v(xcore.xarr.xr5.xc9.q) v(xcore.xarr.xr5.xc9.qb) v(xcore.xarr.xr5.xc10.q) v(xcore.xarr.xr5.xc10.qb) v(xcore.xarr.xr5.xc11.q) v(xcore.xarr.xr5.xc11.qb) v(xcore.xarr.xr5.xc12.q) v(xcore.xarr.xr5.xc12.qb) v(xcore.xarr.xr5.xc13.q) v(xcore.xarr.xr5.xc13.qb) v(xcore.xarr.xr5.xc14.q) v(xcore.xarr.xr5.xc14.qb) v(xcore.xarr.xr5.xc15.q) v(xcore.xarr.xr5.xc15.qb) v(xcore.xarr.xr6.xc0.q) v(xcore.xarr.xr6.xc0.qb) v(xcore.xarr.xr6.xc1.q) v(xcore.xarr.xr6.xc1.qb) v(xcore.xarr.xr6.xc2.q) v(xcore.xarr.xr6.xc2.qb) v(xcore.xarr.xr6.xc3.q) v(xcore.xarr.xr6.xc3.qb) v(xcore.xarr.xr6.xc4.q) v(xcore.xarr.xr6.xc4.qb) v(xcore.xarr.xr6.xc5.q) v(xcore.xarr.xr6.xc5.qb) v(xcore.xarr.xr6.xc6.q) v(xcore.xarr.xr6.xc6.qb) v(xcore.xarr.xr6.xc7.q) v(xcore.xarr.xr6.xc7.qb) v(xcore.xarr.xr6.xc8.q) v(xcore.xarr.xr6.xc8.qb) v(xcore.xarr.xr6.xc9.q) v(xcore.xarr.xr6.xc9.qb) v(xcore.xarr.xr6.xc10.q) v(xcore.xarr.xr6.xc10.qb) v(xcore.xarr.xr6.xc11.q) v(xcore.xarr.xr6.xc11.qb) v(xcore.xarr.xr6.xc12.q) v(xcore.xarr.xr6.xc12.qb) v(xcore.xarr.xr6.xc13.q) v(xcore.xarr.xr6.xc13.qb) v(xcore.xarr.xr6.xc14.q) v(xcore.xarr.xr6.xc14.qb) v(xcore.xarr.xr6.xc15.q) v(xcore.xarr.xr6.xc15.qb) v(xcore.xarr.xr7.xc0.q) v(xcore.xarr.xr7.xc0.qb) v(xcore.xarr.xr7.xc1.q) v(xcore.xarr.xr7.xc1.qb) v(xcore.xarr.xr7.xc2.q) v(xcore.xarr.xr7.xc2.qb) v(xcore.xarr.xr7.xc3.q) v(xcore.xarr.xr7.xc3.qb) v(xcore.xarr.xr7.xc4.q) v(xcore.xarr.xr7.xc4.qb) v(xcore.xarr.xr7.xc5.q) v(xcore.xarr.xr7.xc5.qb) v(xcore.xarr.xr7.xc6.q) v(xcore.xarr.xr7.xc6.qb) v(xcore.xarr.xr7.xc7.q) v(xcore.xarr.xr7.xc7.qb) v(xcore.xarr.xr7.xc8.q) v(xcore.xarr.xr7.xc8.qb) v(xcore.xarr.xr7.xc9.q) v(xcore.xarr.xr7.xc9.qb) v(xcore.xarr.xr7.xc10.q) v(xcore.xarr.xr7.xc10.qb) v(xcore.xarr.xr7.xc11.q) v(xcore.xarr.xr7.xc11.qb) v(xcore.xarr.xr7.xc12.q) v(xcore.xarr.xr7.xc12.qb) v(xcore.xarr.xr7.xc13.q) v(xcore.xarr.xr7.xc13.qb) v(xcore.xarr.xr7.xc14.q) v(xcore.xarr.xr7.xc14.qb) v(xcore.xarr.xr7.xc15.q) v(xcore.xarr.xr7.xc15.qb) v(xcore.xarr.xr8.xc0.q) v(xcore.xarr.xr8.xc0.qb) v(xcore.xarr.xr8.xc1.q) v(xcore.xarr.xr8.xc1.qb) v(xcore.xarr.xr8.xc2.q) v(xcore.xarr.xr8.xc2.qb) v(xcore.xarr.xr8.xc3.q) v(xcore.xarr.xr8.xc3.qb) v(xcore.xarr.xr8.xc4.q) v(xcore.xarr.xr8.xc4.qb) v(xcore.xarr.xr8.xc5.q) v(xcore.xarr.xr8.xc5.qb) v(xcore.xarr.xr8.xc6.q) v(xcore.xarr.xr8.xc6.qb) v(xcore.xarr.xr8.xc7.q) v(xcore.xarr.xr8.xc7.qb) v(xcore.xarr.xr8.xc8.q) v(xcore.xarr.xr8.xc8.qb) v(xcore.xarr.xr8.xc9.q) v(xcore.xarr.xr8.xc9.qb) v(xcore.xarr.xr8.xc10.q) v(xcore.xarr.xr8.xc10.qb) v(xcore.xarr.xr8.xc11.q) v(xcore.xarr.xr8.xc11.qb) v(xcore.xarr.xr8.xc12.q) v(xcore.xarr.xr8.xc12.qb) v(xcore.xarr.xr8.xc13.q) v(xcore.xarr.xr8.xc13.qb) v(xcore.xarr.xr8.xc14.q) v(xcore.xarr.xr8.xc14.qb) v(xcore.xarr.xr8.xc15.q) v(xcore.xarr.xr8.xc15.qb) v(xcore.xarr.xr9.xc0.q) v(xcore.xarr.xr9.xc0.qb) v(xcore.xarr.xr9.xc1.q) v(xcore.xarr.xr9.xc1.qb) v(xcore.xarr.xr9.xc2.q) v(xcore.xarr.xr9.xc2.qb) v(xcore.xarr.xr9.xc3.q) v(xcore.xarr.xr9.xc3.qb) v(xcore.xarr.xr9.xc4.q) v(xcore.xarr.xr9.xc4.qb) v(xcore.xarr.xr9.xc5.q) v(xcore.xarr.xr9.xc5.qb) v(xcore.xarr.xr9.xc6.q) v(xcore.xarr.xr9.xc6.qb) v(xcore.xarr.xr9.xc7.q) v(xcore.xarr.xr9.xc7.qb) v(xcore.xarr.xr9.xc8.q) v(xcore.xarr.xr9.xc8.qb) v(xcore.xarr.xr9.xc9.q) v(xcore.xarr.xr9.xc9.qb) v(xcore.xarr.xr9.xc10.q) v(xcore.xarr.xr9.xc10.qb) v(xcore.xarr.xr9.xc11.q) v(xcore.xarr.xr9.xc11.qb) v(xcore.xarr.xr9.xc12.q) v(xcore.xarr.xr9.xc12.qb) v(xcore.xarr.xr9.xc13.q) v(xcore.xarr.xr9.xc13.qb) v(xcore.xarr.xr9.xc14.q) v(xcore.xarr.xr9.xc14.qb) v(xcore.xarr.xr9.xc15.q) v(xcore.xarr.xr9.xc15.qb) v(xcore.xarr.xr10.xc0.q) v(xcore.xarr.xr10.xc0.qb) v(xcore.xarr.xr10.xc1.q) v(xcore.xarr.xr10.xc1.qb) v(xcore.xarr.xr10.xc2.q) v(xcore.xarr.xr10.xc2.qb) v(xcore.xarr.xr10.xc3.q) v(xcore.xarr.xr10.xc3.qb) v(xcore.xarr.xr10.xc4.q) v(xcore.xarr.xr10.xc4.qb) v(xcore.xarr.xr10.xc5.q) v(xcore.xarr.xr10.xc5.qb) v(xcore.xarr.xr10.xc6.q) v(xcore.xarr.xr10.xc6.qb) v(xcore.xarr.xr10.xc7.q) v(xcore.xarr.xr10.xc7.qb) v(xcore.xarr.xr10.xc8.q) v(xcore.xarr.xr10.xc8.qb) v(xcore.xarr.xr10.xc9.q) v(xcore.xarr.xr10.xc9.qb) v(xcore.xarr.xr10.xc10.q) v(xcore.xarr.xr10.xc10.qb) v(xcore.xarr.xr10.xc11.q) v(xcore.xarr.xr10.xc11.qb) v(xcore.xarr.xr10.xc12.q) v(xcore.xarr.xr10.xc12.qb) v(xcore.xarr.xr10.xc13.q) v(xcore.xarr.xr10.xc13.qb) v(xcore.xarr.xr10.xc14.q) v(xcore.xarr.xr10.xc14.qb) v(xcore.xarr.xr10.xc15.q) v(xcore.xarr.xr10.xc15.qb) v(xcore.xarr.xr11.xc0.q) v(xcore.xarr.xr11.xc0.qb) v(xcore.xarr.xr11.xc1.q) v(xcore.xarr.xr11.xc1.qb) v(xcore.xarr.xr11.xc2.q) v(xcore.xarr.xr11.xc2.qb) v(xcore.xarr.xr11.xc3.q) v(xcore.xarr.xr11.xc3.qb) v(xcore.xarr.xr11.xc4.q) v(xcore.xarr.xr11.xc4.qb) v(xcore.xarr.xr11.xc5.q) v(xcore.xarr.xr11.xc5.qb) v(xcore.xarr.xr11.xc6.q) v(xcore.xarr.xr11.xc6.qb) v(xcore.xarr.xr11.xc7.q) v(xcore.xarr.xr11.xc7.qb) v(xcore.xarr.xr11.xc8.q) v(xcore.xarr.xr11.xc8.qb) v(xcore.xarr.xr11.xc9.q) v(xcore.xarr.xr11.xc9.qb) v(xcore.xarr.xr11.xc10.q) v(xcore.xarr.xr11.xc10.qb) v(xcore.xarr.xr11.xc11.q) v(xcore.xarr.xr11.xc11.qb) v(xcore.xarr.xr11.xc12.q) v(xcore.xarr.xr11.xc12.qb) v(xcore.xarr.xr11.xc13.q) v(xcore.xarr.xr11.xc13.qb) v(xcore.xarr.xr11.xc14.q) v(xcore.xarr.xr11.xc14.qb) v(xcore.xarr.xr11.xc15.q) v(xcore.xarr.xr11.xc15.qb) v(xcore.xarr.xr12.xc0.q) v(xcore.xarr.xr12.xc0.qb) v(xcore.xarr.xr12.xc1.q) v(xcore.xarr.xr12.xc1.qb) v(xcore.xarr.xr12.xc2.q) v(xcore.xarr.xr12.xc2.qb) v(xcore.xarr.xr12.xc3.q) v(xcore.xarr.xr12.xc3.qb) v(xcore.xarr.xr12.xc4.q) v(xcore.xarr.xr12.xc4.qb) v(xcore.xarr.xr12.xc5.q) v(xcore.xarr.xr12.xc5.qb) v(xcore.xarr.xr12.xc6.q) v(xcore.xarr.xr12.xc6.qb) v(xcore.xarr.xr12.xc7.q) v(xcore.xarr.xr12.xc7.qb) v(xcore.xarr.xr12.xc8.q) v(xcore.xarr.xr12.xc8.qb) v(xcore.xarr.xr12.xc9.q) v(xcore.xarr.xr12.xc9.qb) v(xcore.xarr.xr12.xc10.q) v(xcore.xarr.xr12.xc10.qb) v(xcore.xarr.xr12.xc11.q) v(xcore.xarr.xr12.xc11.qb) v(xcore.xarr.xr12.xc12.q) v(xcore.xarr.xr12.xc12.qb) v(xcore.xarr.xr12.xc13.q) v(xcore.xarr.xr12.xc13.qb) v(xcore.xarr.xr12.xc14.q) v(xcore.xarr.xr12.xc14.qb) v(xcore.xarr.xr12.xc15.q) v(xcore.xarr.xr12.xc15.qb) v(xcore.xarr.xr13.xc0.q) v(xcore.xarr.xr13.xc0.qb) v(xcore.xarr.xr13.xc1.q) v(xcore.xarr.xr13.xc1.qb) v(xcore.xarr.xr13.xc2.q) v(xcore.xarr.xr13.xc2.qb) v(xcore.xarr.xr13.xc3.q) v(xcore.xarr.xr13.xc3.qb) v(xcore.xarr.xr13.xc4.q) v(xcore.xarr.xr13.xc4.qb) v(xcore.xarr.xr13.xc5.q) v(xcore.xarr.xr13.xc5.qb) v(xcore.xarr.xr13.xc6.q) v(xcore.xarr.xr13.xc6.qb) v(xcore.xarr.xr13.xc7.q) v(xcore.xarr.xr13.xc7.qb) v(xcore.xarr.xr13.xc8.q) v(xcore.xarr.xr13.xc8.qb) v(xcore.xarr.xr13.xc9.q) v(xcore.xarr.xr13.xc9.qb) v(xcore.xarr.xr13.xc10.q) v(xcore.xarr.xr13.xc10.qb) v(xcore.xarr.xr13.xc11.q) v(xcore.xarr.xr13.xc11.qb) v(xcore.xarr.xr13.xc12.q) v(xcore.xarr.xr13.xc12.qb) v(xcore.xarr.xr13.xc13.q) v(xcore.xarr.xr13.xc13.qb) v(xcore.xarr.xr13.xc14.q) v(xcore.xarr.xr13.xc14.qb) v(xcore.xarr.xr13.xc15.q) v(xcore.xarr.xr13.xc15.qb) v(xcore.xarr.xr14.xc0.q) v(xcore.xarr.xr14.xc0.qb) v(xcore.xarr.xr14.xc1.q) v(xcore.xarr.xr14.xc1.qb) v(xcore.xarr.xr14.xc2.q) v(xcore.xarr.xr14.xc2.qb) v(xcore.xarr.xr14.xc3.q) v(xcore.xarr.xr14.xc3.qb) v(xcore.xarr.xr14.xc4.q) v(xcore.xarr.xr14.xc4.qb) v(xcore.xarr.xr14.xc5.q) v(xcore.xarr.xr14.xc5.qb) v(xcore.xarr.xr14.xc6.q) v(xcore.xarr.xr14.xc6.qb) v(xcore.xarr.xr14.xc7.q) v(xcore.xarr.xr14.xc7.qb) v(xcore.xarr.xr14.xc8.q) v(xcore.xarr.xr14.xc8.qb) v(xcore.xarr.xr14.xc9.q) v(xcore.xarr.xr14.xc9.qb) v(xcore.xarr.xr14.xc10.q) v(xcore.xarr.xr14.xc10.qb) v(xcore.xarr.xr14.xc11.q) v(xcore.xarr.xr14.xc11.qb) v(xcore.xarr.xr14.xc12.q) v(xcore.xarr.xr14.xc12.qb) v(xcore.xarr.xr14.xc13.q) v(xcore.xarr.xr14.xc13.qb) v(xcore.xarr.xr14.xc14.q) v(xcore.xarr.xr14.xc14.qb) v(xcore.xarr.xr14.xc15.q) v(xcore.xarr.xr14.xc15.qb) v(xcore.xarr.xr15.xc0.q) v(xcore.xarr.xr15.xc0.qb) v(xcore.xarr.xr15.xc1.q) v(xcore.xarr.xr15.xc1.qb) v(xcore.xarr.xr15.xc2.q) v(xcore.xarr.xr15.xc2.qb) v(xcore.xarr.xr15.xc3.q) v(xcore.xarr.xr15.xc3.qb) v(xcore.xarr.xr15.xc4.q) v(xcore.xarr.xr15.xc4.qb) v(xcore.xarr.xr15.xc5.q) v(xcore.xarr.xr15.xc5.qb) v(xcore.xarr.xr15.xc6.q) v(xcore.xarr.xr15.xc6.qb) v(xcore.xarr.xr15.xc7.q) v(xcore.xarr.xr15.xc7.qb) v(xcore.xarr.xr15.xc8.q) v(xcore.xarr.xr15.xc8.qb) v(xcore.xarr.xr15.xc9.q) v(xcore.xarr.xr15.xc9.qb) v(xcore.xarr.xr15.xc10.q) v(xcore.xarr.xr15.xc10.qb) v(xcore.xarr.xr15.xc11.q) v(xcore.xarr.xr15.xc11.qb) v(xcore.xarr.xr15.xc12.q) v(xcore.xarr.xr15.xc12.qb) v(xcore.xarr.xr15.xc13.q) v(xcore.xarr.xr15.xc13.qb) v(xcore.xarr.xr15.xc14.q) v(xcore.xarr.xr15.xc14.qb) v(xcore.xarr.xr15.xc15.q) v(xcore.xarr.xr15.xc15.qb)
.endc
.end
