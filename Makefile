# ------------------------------------------------------------------
# Makefile  larch simulation, test and sign-off targets
# ------------------------------------------------------------------
SHELL := /bin/bash

# ---- make settings ----
CORNER ?= tt
JOBS ?= $(shell nproc)
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function gain loop clbw settle offset supply startup noise disabled kick

.PHONY: all sim test cases signoff pending char clean $(addprefix bench-,$(BENCHES))

all: test

# ---- python packages ----
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check --no-cache-dir -q -r requirements.txt
	touch $@

# ---- whole circuit at tt ----
sim: $(VENV)/.done
	signoff sim signoff/larch.toml function --corner tt -j 1 --out build/sim | tee build/sim.log
	$(PY) scripts/plot_function.py build/sim build/sim/function.png

# ---- tests and sign-off ----
test: cases signoff pending

cases: $(VENV)/.done
	cd tests && ../$(PY) -m pytest -q -p no:cacheprovider .

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# ---- one bench, one corner ----
$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim signoff/larch.toml $* --corner $(CORNER) -j 1 --out build/bench/$*-$(CORNER)

# ---- kit gm/Id sweep ----
char: $(VENV)/.done
	mkdir -p build/char
	cd build/char && ngspice -b ../../benches/char/gmid.sp > gmid.log 2>&1
	$(PY) benches/char/gmid_table.py build/char/gmid_tt.txt

# ---- build removal ----
clean:
	rm -rf build spec
