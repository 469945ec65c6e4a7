* islant_bitcell: the 6T storage cell of the array and of the replica column's load cells.
* Q is the storage node on the BL side: the cell holds 1 when Q is high, and a read of 1 leaves BL
* high while BLB falls.
*
* Strengths, not widths, set the ratios (architecture: islant_bitcell; design review R11). Currents
* are each device alone at |VGS| = |VDS| = VDD, from single-device ngspice decks run while sizing
* (not committed; typ and fast_hot are also in make tables' idw_*.csv, W 0.15 um):
*   access   W 0.15 L 3.0: 7.4 uA typ, 7.5 uA fast_hot, 13 uA ff 1.32 V -40 C, 3.6 uA ss 1.08 V 125 C
*   pull-down W 0.15 L 0.13: 82 uA typ, about 11x the access device (at least 1.5x for read SNM)
*   pull-up  W 0.15 L 2.0: 0.32x to 0.47x the access device over the five corners (at most 0.6x, write)
* R11: the read current of the cell (access and pull-down in series, a single-cell deck) is 7.3 uA
* at fast_hot, so on an estimated 20 fF bitline the slew is 0.37 mV/ps (at most 0.4 mV/ps). The long
* access device is also what keeps the read SNM near the hold SNM (257 mV at fs_hot, 356 mV at typ:
* bench snm, CI run of 93d1afe). Its off current, 10 nA at fast_hot (make tables, ioff_fast_hot.csv),
* was most of the first cut's standby current (long sg13_lv devices have the lower threshold;
* DESIGN_NOTES.md, "Bitcell"). In standby VSSA now sits at about 0.2 V (islant_footer's clamp), which
* cuts a cell's leakage at fast_hot from 12.6 to about 1.0 nA, its bitline share from 10.1 to 0.05 nA
* (DESIGN_NOTES.md, "Standby").
*
* Junctions: BL and BLB contacts, VSSA and VDD are shared with the mirrored neighbour cell (half
* area and perimeter each); Q and QB are the cell's own (W x 0.34 um).
*
* Grounds (R17): VSSA is the array's ground, the two pull-down sources only. islant_footer switches
* it to VSS in every access and its clamp holds it at a retention level in standby (source bias:
* DESIGN_NOTES.md, "Standby"). VSS carries every NMOS body (the substrate, tied to VSS in the layout)
* and nothing else of the cell, so the raised VSSA meets the pull-downs' body effect as drawn.
.subckt islant_bitcell BL BLB WL VDD VSSA VSS
* access devices: long channel for R11, minimum width
XAL BL  WL Q  VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
* pull-downs: minimum device is already 11x the access strength; larger only adds leakage and area
XDL Q  QB VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XDR QB Q  VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
* pull-ups: long channel so the access device wins a write (at most 0.6x its strength)
XUL Q  QB VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XUR QB Q  VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
.ends islant_bitcell
