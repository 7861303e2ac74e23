# rolux: main job, tests and sign-off. Every simulation goes through `signoff` (the project's
# sign-off command; it supplies the kit's models, corners and seeds).
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
SIGNOFF ?= signoff
# the project's Python: a virtual environment under build/ with requirements.txt (a Debian system
# Python refuses pip installs); the command benches of signoff/rolux.toml run it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all dc_step test unit layout gds signoff bench crossings chop-corners plots clean

# main job: the whole channel's DC step at the typical corner, printing its codes and errors
all: dc_step
dc_step: layout
	$(SIGNOFF) sim signoff/rolux.toml dc_step --corner tt --samples 0

# the project's own tests, the drawn core, then `signoff run` whole on every configuration in signoff/
test: unit layout signoff

$(PYTHON): requirements.txt
	python3 -m venv $(VENV) || { echo "make: python3 -m venv failed (Debian: apt-get install python3-venv)"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the drawn first-integrator core: one Magic script a cell (layout/), GDS into build/layout/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ota1 int1_sc
layout: $(PYTHON) gds $(LAYOUT_CELLS:%=build/extracted/%.merged.spice)
gds: $(LAYOUT_CELLS:%=build/layout/%.gds)
.SECONDARY: $(LAYOUT_CELLS:%=build/extracted/%.spice)

build/layout/%.gds: layout/%.tcl layout/lib.tcl ip/%.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || true
	@if grep -q "^Error" build/layout/$*.log || [ ! -s $@ ]; then \
	  grep -v "^Diagnostic" build/layout/$*.log | tail -20; echo "layout: $* failed"; rm -f $@; exit 1; fi

# the drawn cells as Magic extracts them for signoff (`signoff extract`, which also matches them to
# the schematic), then each cell's parallel fingers merged into one multiplied instance: the netlist
# that the whole-channel benches simulate (tools/merge_parallel.py says how)
build/extracted/%.spice: build/layout/%.gds
	$(SIGNOFF) extract signoff/int1_core.toml $*

build/extracted/%.merged.spice: build/extracted/%.spice tools/merge_parallel.py
	$(PYTHON) tools/merge_parallel.py $< $@

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the configurations run side by side (the drawn core's own run is short and mostly one thread);
# each log is printed whole when both have ended, and any failing run fails the target
signoff: $(PYTHON)
	@mkdir -p build
	@pids=""; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  $(SIGNOFF) run $$c > build/signoff.$$n.log 2>&1 & pids="$$pids $$!"; \
	done; \
	st=0; for p in $$pids; do wait $$p || st=1; done; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/signoff.$$n.log; \
	done; \
	exit $$st

# one bench at one corner while designing: make bench BENCH=tia_ac CORNER=ss_cold
BENCH ?= dc_step
CORNER ?= tt
bench: layout
	$(SIGNOFF) sim signoff/rolux.toml $(BENCH) --corner $(CORNER) --samples 0

# outside CI: each block's shortest bench once at the crossings that the specification's ranges
# allow (corners of signoff/crossings/rolux_crossings.toml); logs in build/crossings/, one job a bench
CROSS_CONFIG := signoff/crossings/rolux_crossings.toml
CROSS_CORNERS := x_ss_hv_cold x_ff_lv_hot x_tt_rhigh_clow x_tt_rlow_chigh x_ss_rclow x_ff_rchigh
CROSS_BENCHES := tia_ac trimdac_dc bias_dc ota1_ac ota2_ac int_sign clkgen_tran comparator_tran
crossings: layout $(CROSS_BENCHES:%=build/crossings/%.log)

build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	@rm -f $@
	@for c in $(CROSS_CORNERS); do \
	  echo "== $* $$c" >> $@; \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $* --corner $$c --samples 0 >> $@ 2>&1 || echo "== $* $$c: signoff sim failed" >> $@; \
	done
	@cat $@

FORCE:

# outside CI: the chopped whole channel's DC step and start-up (rows dc_step_chop, startup_chop) at the
# three corners that CI leaves out (design review C3); one log a corner in build/chop-corners/ with
# the figures the run printed (err_nominal_pct, err_corner_pct, startup_clocks), read against the
# rows' limits by hand and recorded in the run history
CHOP_CORNERS := ss_hot ss_cold ff_cold
chop-corners: layout $(CHOP_CORNERS:%=build/chop-corners/%.log)

build/chop-corners/%.log: FORCE
	@mkdir -p build/chop-corners
	$(SIGNOFF) sim signoff/rolux.toml dc_step --corner $* --samples 0 --at chop=1 --out build/chop-corners/run_$* > $@ 2>&1 || { cat $@; exit 1; }
	@cat $@

# the datasheet's pictures, after `make test` (or `signoff run signoff/rolux.toml`): the layout
# (KLayout through $$PYTHON_EXE, from the built GDS) and the curves from the sign-off run's folders
# (tools/curves.py; the TIA's curves from a run of tia_ac, the same deck as its rows)
plots: layout
	$(PYTHON_EXE) tools/plots.py layout doc/plots/layout.png
	$(SIGNOFF) sim signoff/rolux.toml tia_ac --corner tt --samples 0
	$(PYTHON) tools/curves.py --runs build/signoff/rolux.sim.tia_ac --runs build/signoff/rolux

clean:
	rm -rf build
