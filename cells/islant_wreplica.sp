* islant_wreplica: the write replica, drawn in the replica column region of islant_core beside the
* read replica (layout/core.py). Two columns, each a bitline pair of its own with a real column's 16
* cells: one write-replica cell on RWL in row 0 and 15 load cells with their gates off. The drivers,
* precharge, restore devices and detectors sit in islant_rlogic; the cells' QB nodes leave the core
* as the taps WQB1 and WQB2.
*
* Row 0 keeps each tap's wire to the core's edge short (about 2 um of Metal2): a storage node carries
* every femtofarad of its tap, and the flip follows it. Row 0 against row 15 changes nothing else,
* since the extraction holds capacitance only.

* The write-replica cell: islant_bitcell's six devices and drawing, with QB as a port (the tap)
.subckt islant_wcell BL BLB WL QB VDD VSSA VSS
XAL BL  WL Q  VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=3.0u ng=1 ad=2.55e-14 as=5.1e-14 pd=0.49e-6 ps=0.98e-6 m=1
XDL Q  QB VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XDR QB Q  VSSA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XUL Q  QB VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
XUR QB Q  VDD VDD sg13_lv_pmos w=0.15u l=2.0u ng=1 ad=5.1e-14 as=2.55e-14 pd=0.98e-6 ps=0.49e-6 m=1
.ends islant_wcell

.subckt islant_wreplica RWL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS
* --- first stage: written by WEN
XW1 WBL1 WBLB1 RWL WQB1 VDD VSSA VSS islant_wcell
XL1_1 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_2 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_3 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_4 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_5 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_6 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_7 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_8 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_9 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_10 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_11 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_12 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_13 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_14 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
XL1_15 WBL1 WBLB1 VSS VDD VSSA VSS islant_rcell
* --- second stage: written once the first cell has flipped
XW2 WBL2 WBLB2 RWL WQB2 VDD VSSA VSS islant_wcell
XL2_1 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_2 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_3 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_4 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_5 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_6 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_7 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_8 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_9 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_10 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_11 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_12 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_13 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_14 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
XL2_15 WBL2 WBLB2 VSS VDD VSSA VSS islant_rcell
.ends islant_wreplica
