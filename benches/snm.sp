* snm: read static noise margin of islant_bitcell (row read_snm). Two cells with the wordline high
* and both bitlines at VDD, as in a read; the loop of each is opened by forcing one storage node
* (Xa's QB, Xb's Q) from a swept source, and the other node is read: the two half-cell transfer
* curves of the butterfly. benches/measure.py snm finds the largest square in each lobe and prints
* both lobes and the smaller, read_snm_mv. The forcing sources are the measurement, not part of
* the macro. VSSA (the pull-down sources) is at VSS, as the footer holds it in an access.
.include ../cells/islant_bitcell.sp
.param vdd=1.2
.csparam vddc={vdd}
VDD vdd 0 {vdd}
Xa vdd vdd vdd vdd 0 0 islant_bitcell
Xb vdd vdd vdd vdd 0 0 islant_bitcell
Va xa.qb 0 0
Vb xb.q 0 0
.control
set wr_singlescale
set wr_vecnames
dc va 0 $&vddc 0.002
wrdata snm_a.txt v(xa.q)
dc vb 0 $&vddc 0.002
wrdata snm_b.txt v(xb.qb)
.endc
.end
