* islant_footer: the array's ground switch and its standby clamp (architecture: the standby paragraph;
* design review R16, R17). VSSA is the ground of every cell's two pull-down sources, in the array and
* in the replica column; the cells' NMOS bodies stay on VSS.
*   access:  PRE_N is high from GO's rise until RWL_FAR has fallen (islant_timing, R5), so it covers
*            every read and the end of every write. The footer NMOS, gated by PRE_N through a buffer
*            of its own, ties VSSA to VSS while the wordlines can be open.
*   standby and between accesses: PRE_N is low, the footer is off, and VSSA rises on the cells'
*            leakage until the clamp (a diode-connected NMOS) and the footer's own off current carry
*            it: the retention level, at which the cells' off access devices (the array's leakage)
*            see a negative VGS and a raised source, and the off pull-downs a body effect.
* Sizes by numbers (DESIGN_NOTES.md, "Standby"; schematic):
*   read current of a cell (WL, BL at VDD, Q at 0; scratch DC decks, not committed): 3.5 uA (ss
*   1.08 V 125 C) to 12.4 uA (ff 1.32 V -40 C); a row's 16 cells and the replica's K_REP = 10 forced
*   cells, 26 at once, put 90 to 323 uA through the footer in a read, and about as much in a write
*   (the written row's cells and the replica; the write drivers' current goes to VSS directly).
*   Footer W 16 um: IR drop of that current at most 10.6 mV (ff 1.32 V -40 C; 8.5 mV at fast_hot,
*   5.3 mV at ss 1.08 V 125 C), inside the 10 to 20 mV allowed; 10 um gave 17 mV at ff -40 C. Its
*   VSSA node (106 fF of wire and the cells' junctions) follows FON within tens of ps, so the
*   buffer's two stages set its turn-on: PRE_N rises two stages after GO and FON two more, against the
*   wordline's eight. In scratch runs of the critical deck's read with VSSA started at 0.3 V (the
*   wake), FON reached 90% before the wordline reached 10% at every corner, by 82 ps (ff 1.32 V
*   -40 C) to 213 ps (slow_cold); 87 ps at fast_hot.
*   Clamp W 1 um: with the footer's own off current, VSSA settles where they carry the cells' leakage
*   (bench hold): 216 mV at fast_hot, where the 272 cells of array and replica then leak about
*   0.26 uA against 3.4 uA at 0 V; 211 mV typ, 192 mV fs_hot, 291 mV sf_cold, 274 mV slow_cold. The
*   hold SNM at those levels is 299 mV (fs_hot, the least) to 408 mV (typ) (scratch butterfly decks).
*   A diode tracks the array's leakage over corners, since both are subthreshold currents of the same
*   kind of device; a narrower one raises the level about 25 mV for each halving and saves little
*   (the cells' VDD-side leakage, their off pull-downs and pull-ups, falls only from 1.0 to 0.67 nA a
*   cell from 0.2 to 0.3 V).
* Junctions as cells/README.md: an end diffusion W x 0.34 um; folded devices share their drains
* between fingers (ad = W x 0.34 um / 2), the sources are the ends and the middle (ng=4:
* as = 3 x (W/4) x 0.34 um); perimeters likewise.
.subckt islant_footer PRE_N VSSA VDD VSS
* buffer PRE_N -> FON: keeps the footer's gate off PRE_N, whose driver carries 17 columns'
* precharge gates (islant_timing), so the precharge edges stay as they were (2.3 fF added to 46 fF).
* Second stage nmos 2 / pmos 4 drives the footer's 32 fF of gate (effort 3); the first, 0.5 / 0.8,
* its 10.6 fF (effort 4.6).
XBN1 FON_N PRE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XBP1 FON_N PRE_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-6 ps=2.28e-6 m=1
XBN2 FON FON_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 m=1
XBP2 FON FON_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68e-6 ps=9.36e-6 m=1
* footer: minimum length (sg13_lv's threshold falls with length, so a longer device leaks more)
XFT VSSA FON VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72e-12 as=4.08e-12 pd=17.36e-6 ps=26.04e-6 m=1
* clamp: diode-connected NMOS, VSSA to VSS, minimum length for the same reason
XCL VSSA VSSA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=1
.ends islant_footer
