# Islant: 16x16-bit self-timed SRAM macro on IHP SG13G2.
#   make            builds what the benches need: the controller netlist and the tables
#   make stimulus   rewrites the benches' committed stimulus (benches/stim) from benches/stimulus.py
#   make demo       the whole circuit writes and reads at typ and prints its figures (bench rw)
#   make test       pytest, then signoff run on each configuration in signoff/, then the pending list
SHELL := /bin/bash
PY ?= $(CURDIR)/.venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all ctrl tables stimulus demo test pytest signoff clean
all: ctrl tables

# The controller: SystemVerilog -> Yosys on the kit's cells -> SPICE on the kit's cell subcircuits.
ctrl: build/ctrl/islant_ctrl.sp build/ctrl/islant_go.sp

build/ctrl/islant_ctrl.sp: rtl/islant_ctrl.sv ctrl/synth.ys ctrl/v2spice.py ctrl/build.sh
	bash ctrl/build.sh build/ctrl

build/ctrl/islant_go.sp: build/ctrl/islant_ctrl.sp

# gm/ID, current density, Vth, off current and FO4 tables of sg13_lv devices at the five corners.
tables: build/tables/.done

build/tables/.done: $(wildcard tables/*.py)
	$(PY) tables/make_tables.py --out build/tables --docs docs
	touch $@

# The benches' generated stimulus: committed, and not rewritten by `make`, so that
# tests/test_benches.py can show a stale copy.
stimulus:
	$(PY) benches/gen_stimulus.py benches/stim

demo: ctrl
	signoff sim signoff/islant.toml rw --corner typ

pytest: ctrl
	$(PY) -m pytest -q tests

# signoff run, whole, on each configuration; SIGNOFF FAIL or ERROR fails the target.
signoff: ctrl
	@mkdir -p build; set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
