"""Sizing tables of the kit's sg13_lv devices from ngspice (make tables).

measure.py  the measuring functions (derivatives, gm/ID, Vth, edge delays); pure numpy
ngspice.py  run one deck in its own folder, read its ASCII raw files, check its log
decks.py    the corners, the device geometries and the deck text of each run
plots.py    the four PNG plots of docs/
make_tables.py  the command behind `make tables`
"""
