# tables: sizing tables of sg13_lv devices (make tables)

`make tables` runs `tables/make_tables.py --out build/tables --docs docs`: ngspice on the kit's
schematic (pre-layout) sg13_lv_nmos and sg13_lv_pmos, at the five corners of the specification
(typ tt 1.20 V 25 C; slow_cold ss 1.08 V -40 C; fast_hot ff 1.32 V 125 C; sf_cold sf 1.08 V -40 C;
fs_hot fs 1.08 V 125 C). One deck a geometry and corner, each in build/tables/runs/NAME/ with its own
.spiceinit (one thread); two ngspice processes at once.

| file | contents |
|---|---|
| idw_C.csv | ID and ID/W against VGS 0..VDD (10 mV DC sweep), W 1 and 0.15 um, L 0.13 0.18 0.25 0.5 1 2 3 5 um, VDS VDD/2 and VDD |
| gmid_C.csv | at the same points: ID/W, gm (numerical derivative of ID(VGS)), gm/ID, gds (central difference of sweeps at VDS -/+ 10 mV), gm/gds |
| vth_C.csv | Vth by maximum-gm linear extrapolation at VDS = 50 mV: VGS(gm max) - ID/gm - VDS/2 |
| ioff_C.csv | drain current at VGS = 0, VDS = VDD |
| fo4_C.csv | FO4 delay of an sg13g2_inv_1-sized inverter (L 0.13, Wn 0.74, Wp 1.12 um, junction areas) driven by two FO4 stages: output rise (tpLH), output fall (tpHL), mean, 10-90% slews |
| summary.txt | a few figures of the run and its wall time |

pmos figures are magnitudes. Plots: docs/tables_gmid.png, tables_idw.png (typ, W 1 um),
tables_vth.png and tables_fo4.png (all five corners). The command stops with a non-zero status, and
writes no table, when a run fails, an output is missing or does not parse, or a measurement cannot be
made. Tests: tests/test_tables.py (cases in tests/cases/tables_*).

Code: measure.py (derivatives, gm/ID, Vth, edge delays), ngspice.py (run, log check, raw reader),
decks.py (corners, geometries, decks), plots.py, make_tables.py.
