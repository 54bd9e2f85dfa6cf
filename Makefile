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
BENCHES := function gain loop clbw settle offset supply startup noise disabled kick gswitch gstep wakeup psrr span model

.PHONY: all sim test cases signoff pending char clean layout drc-capm layout-png crossings offset-200 schematic model-records datasheet $(addprefix bench-,$(BENCHES))

all: test

# ---- python packages ----
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check --no-cache-dir -q -r requirements.txt
	touch $@

# ---- whole circuit at tt ----
# gain 4 and gain 8 at the five levels of 0.2 to 1.4 V (span=0), the core extracted from build/layout
sim: $(VENV)/.done layout
	rm -rf build/sim
	set -o pipefail; signoff sim signoff/larch.toml function --corner tt --at g8=0,1 --at span=0 -j 2 --out build/sim | tee build/sim.log
	$(PY) scripts/plot_function.py build/sim build/sim/function.png "larch_core extracted"

# ---- tests and sign-off ----
test: layout cases signoff drc-capm pending

cases: $(VENV)/.done
	cd tests && ../$(PY) -m pytest -q -p no:cacheprovider .
	$(PY) -m pytest -q -p no:cacheprovider model/tests

# the bench 'model' runs the venv's python
signoff: layout $(VENV)/.done
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# ---- one bench, one corner ----
$(addprefix bench-,$(BENCHES)): bench-%: $(VENV)/.done
	signoff sim signoff/larch.toml $* --corner $(CORNER) -j 1 --out build/bench/$*-$(CORNER)

# ---- kit gm/Id sweep ----
char: $(VENV)/.done
	mkdir -p build/char
	cd build/char && ngspice -b ../../benches/char/gmid.sp > gmid.log 2>&1
	$(PY) benches/char/gmid_table.py build/char/gmid_tt.txt

# ---- every bench on the schematic (README's schematic column) ----
schematic:
	mkdir -p build; set -o pipefail; signoff sim signoff/larch.toml $(BENCHES) --schematic -j $(JOBS) --out build/schematic | tee build/schematic.log

# ---- crossings: corners beyond the lock, recorded in doc/crossings.md ----
CROSS_CONFIG := sweeps/larch_crossings.toml
CROSSINGS := $(shell sed -n 's/^name = "\([a-z0-9_]*\)"$$/\1/p' $(CROSS_CONFIG))
CROSS_BENCHES := startup loop clbw settle wakeup span psrr

crossings: $(VENV)/.done
	rm -rf build/crossings
	mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  echo "signoff sim $(CROSS_CONFIG) $$b --corner $$c --samples 0 -j 1 --out build/crossings/$$c-$$b > build/crossings/$$c-$$b.log 2>&1"; \
	done; done > build/crossings/commands.txt
	-xargs -P 4 -d '\n' -n 1 sh -c < build/crossings/commands.txt
	$(PY) scripts/crossings_table.py $(CROSS_CONFIG) build/crossings doc/crossings.md $(CROSS_BENCHES)

# ---- model records: gain error at every input, settling against step size ----
# both gains in one run (the rows at g8 = 1), on the extracted core;
# MODEL_VIEW=--schematic runs it with every block a schematic
MODEL_VIEW ?=
model-records: $(VENV)/.done layout
	rm -rf build/model_records
	mkdir -p build/model_records
	-signoff sim signoff/larch.toml model --samples 0 $(MODEL_VIEW) -j 2 --out build/model_records/run > build/model_records/signoff.log 2>&1
	$(PY) -m model.records build/model_records/run doc/model_records.md

# ---- offset-200: 200 fixed-seed mismatch samples at tt, recorded in doc/offset_200.md ----
offset-200: $(VENV)/.done
	rm -rf build/offset_200
	mkdir -p build/offset_200
	-signoff sim signoff/larch.toml offset --corner tt --samples 200 -j 4 --out build/offset_200/run > build/offset_200/signoff.log 2>&1
	$(PY) scripts/offset_stats.py build/offset_200/run build/offset_200/signoff.log doc/offset_200.md

# ---- core layout ----
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/larch_core.gds
CAPM_GDS ?= $(LAYOUT_GDS)

layout:
	mkdir -p build
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/larch_core.tcl < /dev/null > build/layout.log 2>&1 \
	  || { tail -20 build/layout.log; echo "layout: magic failed, see build/layout.log"; exit 1; }
	@test -s $(LAYOUT_GDS) || { echo "layout: $(LAYOUT_GDS) not written, see build/layout.log"; exit 1; }
	@echo "layout: wrote $(LAYOUT_GDS)"

drc-capm: layout
	klayout -b -r layout/drc_capm.py -rd gds=$(CAPM_GDS)

layout-png: layout
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=doc/larch_core_layout.png

# ---- datasheet: doc/datasheet.md tables and doc/*.png ----
# sign-off run (extracted core, both gains), every block a schematic, the datasheet benches
# at both gains, the supply sweep
DS_JOBS ?= 3
DS_OUT := build/datasheet
DS_CONFIG := sweeps/larch_datasheet.toml
DS_BENCHES := noise_band overload swing enable disable
DS_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

datasheet: $(VENV)/.done layout
	rm -rf $(DS_OUT)
	mkdir -p $(DS_OUT)
	set -o pipefail; signoff run signoff/larch.toml -j $(DS_JOBS) --out $(DS_OUT)/signoff | tee $(DS_OUT)/signoff.log
	$(MAKE) schematic JOBS=$(DS_JOBS) || echo "datasheet: make schematic missed a row or failed; datasheet.py checks its values"
	set -o pipefail; signoff sim $(DS_CONFIG) $(DS_BENCHES) --corner $(DS_CORNERS) --at g8=0,1 -j $(DS_JOBS) --out $(DS_OUT)/curves | tee $(DS_OUT)/curves.log
	set -o pipefail; signoff sim $(DS_CONFIG) supply_vt --corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 \
	  -j $(DS_JOBS) --out $(DS_OUT)/supply_vt | tee $(DS_OUT)/supply_vt.log
	$(PY) scripts/datasheet.py $(DS_OUT) build/schematic doc

# ---- build removal ----
clean:
	rm -rf build spec
