# rolux: main job, tests and sign-off. Every simulation goes through `signoff` (the project's
# sign-off command; it supplies the kit's models, corners and seeds).
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all dc_step test unit signoff bench clean

# main job: the whole channel's DC step at the typical corner, printing its codes and errors
all: dc_step
dc_step:
	$(SIGNOFF) sim signoff/rolux.toml dc_step --corner tt --samples 0

# the project's own tests, then `signoff run` whole on every configuration in signoff/
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c 2>&1 | tee build/signoff.$$n.log; \
	done

# one bench at one corner while designing: make bench BENCH=tia_ac CORNER=ss_cold
BENCH ?= dc_step
CORNER ?= tt
bench:
	$(SIGNOFF) sim signoff/rolux.toml $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build
