# cells: one hand-written SPICE subcircuit a block

Each file `cells/NAME.sp` holds `.subckt NAME` with the ports of ../docs (architecture: the
partition table). Devices are the kit's sg13_lv_nmos / sg13_lv_pmos only. Bus bit n of a port X is
written Xn (A0..A3, D0..D15, WL0..WL15, BL0..BL15, BLB0..BLB15, Q0..Q15).

## Junction areas

Every device carries ad, as, pd, ps. A diffusion at a device's end is W x 0.34 um with perimeter
2 (W + 0.34 um), as the kit's own standard cells draw it; a diffusion shared with a neighbour
(a mirrored cell's bitline contact, a stack's middle node) is half of that, and says so.

## The drawn core, and estimated wire loads of what is not drawn

Since issue 7 islant_core (islant_array with islant_row and islant_bitcell, the replica column
islant_replica and, since issue 13, the write replica's two columns islant_wreplica) is drawn
(layout/core.py) and its schematics carry no wire loads: signoff simulates its extraction, and the
timing benches a critical deck generated from that extraction (benches/crit_from_ext.py). The
replica's and the write replica's logic is islant_rlogic, in islant_periph. Extracted wires (make
crit, build/crit/islant_critcore_ext.sp's table): a wordline 29 fF, RWL 65 fF (its line runs down
to the write replica's row 0 since issue 13), a bitline 11.5 to 13.3 fF, RBL 11.5 fF, VSSA 149 fF;
the drawn cell is 3.11 um by 4.01 um.

The periphery is not drawn, and its wires stay estimated, as do the array's wires in the two views
that still run the schematic array: the schematic critical deck (benches/islant_crit.sp, for lowv)
and the sizer's column deck, which take them from that deck. The estimates come from an assumed
floorplan and the metal capacitances of the kit's Magic extraction rules
(libs.tech/magic/ihp-sg13g2-extract.tech: Metal2 18 aF/um2 area and 35 aF/um fringe to substrate,
41 aF/um sidewall term, 67 aF/um2 over Metal1):

| item | assumed | capacitance used |
|---|---|---|
| bitcell pitch | 3.0 um along the wordline (x) by 4.5 um along the bitline (y) | |
| bitline, Metal2, min width, between neighbours | 4.5 um a cell | 0.2 fF/um: 0.9 fF a cell |
| wordline, Metal3 strap over the cell's poly | 3.0 um a cell | 0.2 fF/um: 0.6 fF a cell |
| array | 16 x 16 cells: 48 um wide, 72 um tall; replica and dummy columns add 6 um | |
| bitline end, array edge to the sense amplifier | 8 um | 1.6 fF |
| periphery signal wire (predecode, WLEN, PRE_N, SAE, WEN), Metal2 | its run along the array | 0.15 fF/um |

Wire loads are the kit's wire parasitics, `cparasitic` (and `Rparasitic` where a resistance is
kept), so they follow the corner's cap (and res) setting: 0.9x at bcs, 1.1x at wcs.

Wire resistance of these metals (about 0.1 ohm a square) is a few ohms along 60 um, below 1% of any
driver's output resistance, and is left out except where a block names it.

## Grounds: VSS and the array's VSSA (since issue 6; R17)

Every cell of the array and of the replica column has two grounds: VSSA, the sources of its two
pull-down devices, and VSS, every NMOS body (the substrate, tied to VSS in the layout) and nothing
else. islant_footer joins VSSA to VSS through a 16 um NMOS while PRE_N is high (every access), and
its diode clamp holds VSSA at a retention level in standby (about 0.19 to 0.29 V over the corners:
benches/hold.sp), where the cells' off access devices see a negative VGS and leak little. Benches
preload VSSA at that level (R16). The wordline drivers of the 16 data rows share a 24 um header
PMOS gated from PRE_N (islant_decoder); RWL's driver stays on VDD.
