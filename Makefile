# Islant: 16x16-bit self-timed SRAM macro on IHP SG13G2.
#   make            builds what the benches need: the controller netlist and the tables
#   make crit       the critical deck of the read and write benches, from the drawn core's extraction
#   make stimulus   rewrites the benches' committed stimulus (benches/stim) from benches/stimulus.py
#   make nodeset    rewrites the benches' committed operating-point guesses (benches/nodeset), after
#                   any change to a netlist, a bench deck or its stimulus (about 4 minutes, one thread)
#   make demo       the whole circuit writes and reads at typ, prints its figures (bench rw) and draws
#                   its waveforms into build/demo_rw_typ.png
#   make test       pytest, then signoff run on each configuration in signoff/, the read margin, then the pending list
#   make crossings  each block's shortest bench beyond the five corners, not in CI (runs/crossings.md)
#   make layout     draws the core (layout/core.py) into build/gds/islant_core.gds
#   make layout-png the core's two layout pictures in docs/ (KLayout's Python, $$PYTHON_EXE)
#   make flow       the controller through the kit's stock OpenROAD flow (flow/run.sh, work in build/flow):
#                   slack at the slow and fast corners, route violations, output skew (about 65 s, 2 threads)
#   make delay-chain the critical read with the replica's trip replaced by an inverter chain, beside
#                   the replica's, at the corners and crossings, not CI (runs/delay_chain.md)
#   make datasheet-plots the datasheet's curves in docs/ from a recorded run's values (VALUES)
#   make ctrl-march, make ctrl-random  the controller around the real-number model, long sequences at
#                   the model's corner parameters (make model-params), not CI (runs/ctrl_long.md)
#   make model-params the real-number model's parameters from its block runs alone (model/bench.py, no
#                   transistor read) at typ, slow_cold and fast_hot: build/model/<corner>/islant_model_params.svh
# Every target that runs Python first makes the project's own venv (.venv) from requirements.txt, so
# that on a fresh clone `make demo` and `make test` need nothing run before them.
SHELL := /bin/bash
PY ?= $(CURDIR)/.venv/bin/python
VENV := .venv/.installed
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv ctrl tables crit layout layout-png stimulus nodeset dpin margin demo test pytest signoff crossings retention clean
all: venv ctrl tables

# The project's Python: a venv of python3 (3.11 here) with the pinned packages of requirements.txt.
venv: $(VENV)
$(VENV): requirements.txt
	@python3 -c 'import venv, ensurepip' || { echo "make: python3 has no venv module (Debian: apt-get install python3-venv)" >&2; exit 1; }
	@[ -x .venv/bin/python ] || { echo "== making .venv from requirements.txt"; python3 -m venv .venv; }
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# The controller: SystemVerilog -> Yosys on the kit's cells -> SPICE on the kit's cell subcircuits
# (Yosys's write_spice).
ctrl: build/ctrl/islant_ctrl.sp build/ctrl/islant_go.sp

build/ctrl/islant_ctrl.sp: rtl/islant_ctrl.sv ctrl/synth.ys ctrl/write_spice.py ctrl/spice.tcl ctrl/build.sh $(VENV)
	bash ctrl/build.sh build/ctrl

build/ctrl/islant_go.sp: build/ctrl/islant_ctrl.sp

# The controller through the kit's stock OpenROAD flow (ORFS at $(FLOW_HOME), default /opt/orfs/flow):
# flow/run.sh prints the figures of signoff's bench flow; its work goes to build/flow.
.PHONY: flow
flow: $(VENV)
	bash flow/run.sh

# gm/ID, current density, Vth, off current and FO4 tables of sg13_lv devices at the five corners.
tables: build/tables/.done

build/tables/.done: $(wildcard tables/*.py) $(VENV)
	$(PY) tables/make_tables.py --out build/tables --docs docs
	touch $@

# The critical deck of the timing benches read and write (R18): signoff extracts the drawn core (after
# make layout), and benches/crit_from_ext.py keeps its critical row and column, replica column and
# dummy row as extracted and sums every other cell into loads, writing build/crit/islant_critcore_ext.sp
# (generated, never committed), which benches/islant_crit_ext.sp includes. Seconds.
crit: venv layout
	signoff extract signoff/islant_core.toml
	$(PY) benches/crit_from_ext.py build/extracted/islant_core.spice build/crit/islant_critcore_ext.sp

# The drawn core (issue 7): one gdstk script; signoff/islant_core.toml reads the GDS.
layout: build/gds/islant_core.gds

build/gds/islant_core.gds: layout/core.py $(VENV)
	$(PY) layout/core.py --out $@

# Its pictures for the datasheet (committed): one cell and the whole core, by KLayout's Python.
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
layout-png: build/gds/islant_core.gds
	$(KLAYOUT_PY) layout/png.py build/gds/islant_core.gds docs

# The benches' generated stimulus: committed, and not rewritten by `make`, so that
# tests/test_benches.py can show a stale copy.
stimulus: $(VENV)
	$(PY) benches/gen_stimulus.py benches/stim

# The operating-point guesses of the benches that start from preloads (benches/nodeset.py):
# committed, and not rewritten by `make`; tests/test_nodeset.py shows a stale copy by its digest.
nodeset: venv ctrl crit
	$(PY) benches/nodeset.py

# The D-pin capacitance of sg13g2_dfrbpq_1 that the critical-deck benches load each Q with.
dpin: venv
	$(PY) benches/dpin_cap.py

# The read margin (R13) at each corner: least split minus 4 sigma of the sense offset, from the values
# signoff wrote for a run (VALUES: one or more values.csv; the default is `signoff run`'s).
VALUES ?= build/signoff/islant/spec/values.csv
margin: $(VENV)
	$(PY) benches/margin.py $(VALUES)

demo: venv ctrl crit
	@echo "== make demo: bench rw at typ (tt, 1.2 V, 25 C): the whole circuit, controller included, as"
	@echo "   transistors in ngspice (one thread), the drawn core as extracted, reads words 0, 5, 10 and"
	@echo "   15 from their preloads, writes their inverse and reads that back (12 cycles of 10 ns). It"
	@echo "   takes about 11 minutes here (10.8 minutes for make demo on a fresh clone of d11a448, set-up"
	@echo "   included); the"
	@echo "   waveforms go to build/demo_rw_typ.png."
	signoff sim signoff/islant.toml rw --corner typ
	$(PY) benches/plot_waves.py build/signoff/islant.sim.rw/spec/rw/typ/rw.txt build/demo_rw_typ.png

# One BLAS thread: the sizer's Kriging test took 389 s with the default threads beside busy ngspice
# runs, 54 s on one thread (issue 8).
pytest: venv ctrl layout
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) -m pytest -q tests

# signoff run, whole, on each configuration; SIGNOFF FAIL or ERROR fails the target.
signoff: venv ctrl crit
	@mkdir -p build; set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest signoff
	@echo "== the read margin (R13) at each corner, from signoff run's values (benches/margin.py)"
	$(PY) benches/margin.py build/signoff/islant/spec/values.csv
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# Outside CI: the crossings of the specification's last paragraph of "The check", recorded in
# runs/crossings.md (generated by crossings/run.py).
crossings: venv ctrl crit
	$(PY) crossings/run.py --jobs $${JOBS:-6}

# Outside CI: the sizer (sizer/README.md): Kriging with constrained expected improvement and a plain
# Latin hypercube, 80 column-deck points each at six corner runs, on WORKERS ngspice processes (3 by
# default); writes runs/size.md and runs/size.csv. It does not change cells/ (sizer/apply.py does,
# run by hand).
.PHONY: size
size: venv ctrl
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) -m sizer --workers $${WORKERS:-3}

# Outside CI: standby as a mode at the four corners that CI does not run (signoff/islant.toml,
# rows retention_errors and retention_q_rail; CI runs fs_hot). Logs in build/retention/; the figures
# are recorded in runs/retention.md. The four runs go in parallel (a configuration each that only
# includes signoff/islant.toml, so that each has a run folder of its own).
retention: venv ctrl
	@mkdir -p build/retention; for corner in typ slow_cold fast_hot sf_cold; do \
	  echo 'include = "signoff/islant.toml"' > build/retention/$$corner.toml; \
	  echo "== signoff sim build/retention/$$corner.toml retention --corner $$corner"; \
	  signoff sim build/retention/$$corner.toml retention --corner $$corner > build/retention/$$corner.log 2>&1 & \
	done; wait; for corner in typ slow_cold fast_hot sf_cold; do cat build/retention/$$corner.log; done

# --- Issue 8, parts 3 and 4: the controller's long sequences (outside CI, runs/ctrl_long.md) -------
# ctrl/tb/run.py --only bench around the real-number model with make model-params' parameter files
# (build/model/CORNER/islant_model_params.svh; run make model-params first). ctrl-march: March C-
# over all 16 words, five data backgrounds and their inverses, at typ, slow_cold and fast_hot.
# ctrl-random: CTRL_CYCLES random cycles (default 100000, seed CTRL_SEED, default 1) at slow_cold and
# fast_hot. Logs in build/ctrl_long/. A failure fails the target after every corner has run.
CTRL_SEED ?= 1
CTRL_CYCLES ?= 100000
.PHONY: ctrl-march ctrl-random
ctrl-march: venv
	@fail=0; for corner in typ slow_cold fast_hot; do \
	  f=build/model/$$corner/islant_model_params.svh; \
	  [ -f $$f ] || { echo "make ctrl-march: $$f missing: run make model-params first" >&2; exit 1; }; \
	  echo "== $(PY) ctrl/tb/run.py --only bench --mode march --params-dir build/model/$$corner --out build/ctrl_long/march_$$corner"; \
	  $(PY) ctrl/tb/run.py --only bench --mode march --params-dir build/model/$$corner --out build/ctrl_long/march_$$corner || fail=1; \
	  grep -q '^result failures = 0$$' build/ctrl_long/march_$$corner/ctrl_tb.log || fail=1; \
	done; exit $$fail

ctrl-random: venv
	@fail=0; for corner in slow_cold fast_hot; do \
	  f=build/model/$$corner/islant_model_params.svh; \
	  [ -f $$f ] || { echo "make ctrl-random: $$f missing: run make model-params first" >&2; exit 1; }; \
	  echo "== $(PY) ctrl/tb/run.py --only bench --mode random --cycles $(CTRL_CYCLES) --seed $(CTRL_SEED) --params-dir build/model/$$corner --out build/ctrl_long/random_$$corner"; \
	  $(PY) ctrl/tb/run.py --only bench --mode random --cycles $(CTRL_CYCLES) --seed $(CTRL_SEED) --params-dir build/model/$$corner --out build/ctrl_long/random_$$corner || fail=1; \
	  grep -q '^result failures = 0$$' build/ctrl_long/random_$$corner/ctrl_tb.log || fail=1; \
	done; exit $$fail

# --- Issue 8, part 8: the datasheet's delay-chain comparison and curves -----------------------------
# Outside CI: delay_chain/run.py writes the chain design's netlists into build/delay_chain/ from the
# product's own files and runs benches/read.sp on both designs (about 20 minutes on JOBS x 2 cores),
# writing runs/delay_chain.md and runs/delay_chain.csv (generated, committed).
.PHONY: delay-chain datasheet-plots
delay-chain: venv ctrl crit
	$(PY) delay_chain/run.py --jobs $${JOBS:-2}

# The datasheet's PNGs (docs/datasheet_*.png, committed) from signoff's values of a run (VALUES) and
# runs/delay_chain.csv.
datasheet-plots: $(VENV)
	$(PY) benches/datasheet_plots.py $(VALUES) runs/delay_chain.csv --out docs

# The real-number model's parameter files (issue 8, model/): model/bench.py's block runs alone at
# typ, slow_cold and fast_hot, through signoff sim of bench model with MODEL_PARAMS_ONLY=1 (so through
# signoff's header and netlist), one corner after another; each writes
# build/model/<corner>/islant_model_params.svh. About 1.5 minutes a corner, one ngspice thread.
.PHONY: model-params
model-params: venv ctrl crit
	@for corner in typ slow_cold fast_hot; do \
	  rm -f build/model/$$corner/islant_model_params.svh; \
	  echo "== MODEL_PARAMS_ONLY=1 signoff sim signoff/islant.toml model --corner $$corner"; \
	  MODEL_PARAMS_ONLY=1 signoff sim signoff/islant.toml model --corner $$corner; \
	  [ -f build/model/$$corner/islant_model_params.svh ] || { echo "make model-params: the block runs at $$corner wrote no build/model/$$corner/islant_model_params.svh" >&2; exit 1; }; \
	done

# Outside CI: the one-cell deck (benches/onecell.py) at ff 1.32 V 125 C in the four PSP forms, two
# ngspice at once, about 4 minutes; its record in runs/onecell.md.
.PHONY: onecell
onecell: venv crit
	ONECELL_FORMS=qs,nqs0,nqs,nqs_pu ONECELL_CUTS=0.25,0.5,0.75,1.0 ONECELL_JOBS=2 signoff sim -j 2 signoff/islant.toml onecell \
	  --corner fast_hot --at temp=125 --samples 0 --out build/onecell
	$(PY) benches/onecell.py --record build/onecell runs/onecell.md

clean:
	rm -rf build
