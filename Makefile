# larch — make targets. The sign-off is the machine's `signoff` command (not part of this project).
#   make sim          the whole circuit from enable at tt: figures and build/sim/function.png
#   make test         known-answer decks and pytest, signoff run on each configuration, pending list
#   make bench-NAME   one bench at one corner (CORNER=tt by default), e.g. make bench-settle CORNER=ss_cold
#   make char         the kit's gm/Id sweep behind docs/budget.md
#   make layout       the core layout from layout/larch_core.tcl into build/layout/
#   make drc-capm     the foundry's capm.10 alone on the built GDS (CAPM_GDS=... for another)
#   make layout-png   doc/larch_core_layout.png from the built GDS
SHELL := /bin/bash
CORNER ?= tt
JOBS ?= $(shell nproc)
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function gain loop clbw settle offset supply startup noise disabled kick

.PHONY: all sim test cases signoff pending char clean layout drc-capm layout-png $(addprefix bench-,$(BENCHES))

all: test

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check --no-cache-dir -q -r requirements.txt
	touch $@

sim: $(VENV)/.done
	signoff sim signoff/larch.toml function --corner tt -j 1 --out build/sim | tee build/sim.log
	$(PY) scripts/plot_function.py build/sim build/sim/function.png

test: layout cases signoff drc-capm pending

cases: $(VENV)/.done
	cd tests && ../$(PY) -m pytest -q -p no:cacheprovider .

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim signoff/larch.toml $* --corner $(CORNER) -j 1 --out build/bench/$*-$(CORNER)

char: $(VENV)/.done
	mkdir -p build/char
	cd build/char && ngspice -b ../../benches/char/gmid.sp > gmid.log 2>&1
	$(PY) benches/char/gmid_table.py build/char/gmid_tt.txt

# ---- core layout (Magic, KLayout; the kit under PDK_ROOT)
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

clean:
	rm -rf build spec
