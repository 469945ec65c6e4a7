# Islant: 16x16-bit self-timed SRAM macro on IHP SG13G2.
# make            builds everything that CI builds (controller netlist, tables)
# make demo       the whole circuit writes and reads at typ and prints its figures
# make test       pytest, then signoff run on each configuration, then the pending list
SHELL := /bin/bash
PY ?= $(CURDIR)/.venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all ctrl tables demo test clean
all: ctrl tables

# The controller: SystemVerilog -> Yosys on the kit's cells -> SPICE on the kit's cell subcircuits.
ctrl: build/ctrl/islant_ctrl.sp

build/ctrl/islant_ctrl.sp: rtl/islant_ctrl.sv ctrl/synth.ys ctrl/v2spice.py ctrl/build.sh
	bash ctrl/build.sh build/ctrl

# gm/ID, current density, Vth and FO4 tables of sg13_lv devices at the five corners.
tables: build/tables/.done

build/tables/.done: $(wildcard tables/*.py)
	$(PY) tables/make_tables.py --out build/tables --docs docs
	touch $@

clean:
	rm -rf build
