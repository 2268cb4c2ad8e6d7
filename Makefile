# alyinject build and checks

KIT ?= sky130
CORNER ?= tt
VTUN ?= 10
CONFIG := signoff/alyinject.toml
LIMITS := signoff/alyinject.limits.toml
OPENVAF ?= openvaf
MAGIC ?= magic
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# The benches' measurement scripts run as python3, so the venv goes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

CORNERS := $(shell awk '/^\[\[corner\]\]/ { inside = 1; next } /^\[/ { inside = 0 } inside && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(LIMITS) 2>/dev/null)

.DEFAULT_GOAL := all
.PHONY: all va venv layout layout-plot views crossings write erase-write bench unit test signoff plots clean kit-check corner-check vtun-check

all: va rtl venv layout views

include mk/rtl.mk

va: build/va/fgcharge.osdi

build/va/fgcharge.osdi: va/fgcharge.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

venv: $(VENV)/ready

# Drawn blocks: build/layout/{block}.gds, never committed
BLOCKS := ota comparator bias level_shifter drain_switch fgcell column alyinject
LAYOUT_GDS := $(BLOCKS:%=build/layout/%.gds)

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.py layout/devices.py layout/core.py $(VENV)/ready
	$(PYTHON) -m layout.core $*

# The column draws the cell into its own layout, and the macro every block
build/layout/column.gds: layout/fgcell.py
build/layout/alyinject.gds: $(filter-out layout/alyinject.py,$(BLOCKS:%=layout/%.py))

# The macro's views for a chip's flow: its GDS and its LEF abstract, never committed
views: build/layout/alyinject.gds build/layout/alyinject.lef

# Magic waits on stdin if its script stops short, so stdin is closed. Its log
# is long and is shown only on failure.
build/layout/%.lef: build/layout/%.gds layout/%.pins layout/lef.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/lef.tcl $< $* layout/$*.pins $@ < /dev/null > build/layout/$*.lef.log 2>&1 \
	  || { tail -n 20 build/layout/$*.lef.log >&2; exit 1; }

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Arguments are checked before anything is simulated.
kit-check:
	@test "$(KIT)" = sky130 || { echo "make: no kit '$(KIT)': alyinject is built on sky130 only" >&2; exit 2; }

corner-check: kit-check
	@test -n "$(CORNERS)" || { echo "make: no corner is defined in $(LIMITS)" >&2; exit 2; }
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

vtun-check:
	@echo "$(VTUN)" | grep -Eq '^[0-9]+(\.[0-9]+)?$$' || { echo "make: VTUN is the erase voltage in volts, not '$(VTUN)'" >&2; exit 2; }

# One write of cells 2 and 5 at one corner, with its figures
write: corner-check all
	signoff sim $(CONFIG) program --corner $(CORNER) --samples 0

# An erase, then a write of cell 5 from its erased level to 1.2 V, outside CI:
# make erase-write VTUN=10.5 CORNER=ss_cold erases at 10.5 V
erase-write: corner-check vtun-check all
	signoff sim $(CONFIG) erase_write --corner $(CORNER) --at vtun_erase=$(VTUN)

# Any bench at one corner: make bench BENCH=loop_ac CORNER=ss_cold
bench: corner-check all
	@test -n "$(BENCH)" || { echo "make: give BENCH=name" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit: venv
	$(PYTHON) -m pytest -q tests

test: all unit rtl-test signoff

# Every configuration in signoff/, side by side: each run's log, then its
# verdict and wall time
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/logs
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); \
	    signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	    echo $$(( $$(date +%s) - start )) > build/logs/$$name.seconds ) & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== $$config"; cat build/logs/$$name.log; \
	done; \
	echo "==== wall time of each configuration"; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  printf '%-14s %5s s  %s\n' $$name "$$(cat build/logs/$$name.seconds)" "$$(tail -n 1 build/logs/$$name.log)"; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

# Writes doc/figures/*.png, which are committed with this generator
plots: all layout-plot
	signoff sim $(CONFIG) program --corner tt --samples 0
	signoff sim $(CONFIG) loop_ac --corner tt --at temp=27
	signoff sim $(CONFIG) read_curve --corner tt
	mkdir -p build/plots
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 || exit 1; \
	  cp build/signoff/alyinject.sim.model/spec/model/$$corner/stop_error_curve.csv build/plots/model_$$corner.csv || exit 1; \
	  cp build/signoff/alyinject.sim.model/spec/model/$$corner/erase_curve.csv build/plots/erase_$$corner.csv || exit 1; \
	  cp build/signoff/alyinject.sim.model/spec/model/$$corner/erase_bench.csv build/plots/erase_bench_$$corner.csv || exit 1; \
	done
	$(PYTHON) -m measure.plots doc/figures

# The drawn leaves, the column and the macro, rendered from the built GDS
layout-plot: layout
	$(PYTHON) -m layout.render doc/figures/leaves_layout.png
	$(PYTHON) -m layout.render doc/figures/column_layout.png column
	$(PYTHON) -m layout.render doc/figures/alyinject_layout.png alyinject

# Each block's shortest bench at the crossed corners, outside CI
crossings: all
	sweeps/crossings.sh

clean:
	rm -rf build
