# memwrite-swing-tile: build, sign off and characterize the low-swing SRAM test tile.
# `make` signs off everything that exists and writes the datasheet; `make test` is the CI short form.
SHELL := /bin/bash
TCL   := tclsh
CELLS :=
DRC_TOPS :=
LVS_PAIRS :=
PEX_TOPS :=
AREA_TOPS :=
KLAYOUT_TOPS :=
BENCHES :=
-include $(sort $(wildcard cells/*/cell.mk))
-include tile/tile.mk
PEX_TOPS += $(CELLS)

.PHONY: all help setup check-env layout device-data drc lvs pex sim mc spec-check faults datasheet test clean

all: check-env drc lvs pex area sim spec-check datasheet ## build and sign off everything, write the datasheet

help: ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | column -t -s $$'\t'

setup: ## install what a fresh machine lacks (gnuplot for plots)
	@command -v gnuplot >/dev/null || (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null) || echo "warning: gnuplot not installed, plots skipped"

check-env: ## stop with a clear error when the tools or $PDK_ROOT are missing
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (it must point at the folder holding sky130A)"; exit 2; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT=$$PDK_ROOT holds no sky130A kit"; exit 2; }
	@for t in magic netgen ngspice klayout tclsh; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH"; exit 2; }; done

layout: ## designer step: redraw every leaf layout from its cells/*/*_draw.tcl (overwrites the .mag sources)
	@for d in cells/*/; do n=$$(basename $$d); if [ -f $$d$${n}_draw.tcl ]; then (cd $$d && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $${n}_draw.tcl </dev/null >/dev/null) && echo "drew $$n"; fi; done

device-data: check-env ## device figures for the hand analysis (build/devices/device_table.md)
	$(TCL) cells/devices/device_data.tcl
	$(TCL) scripts/splice_device_table.tcl

drc: check-env ## Magic drc(full) on every leaf context and the tile
	@rc=0; for t in $(DRC_TOPS); do $(TCL) scripts/signoff.tcl drc $$t || rc=1; done; \
	for t in $(KLAYOUT_TOPS); do $(TCL) scripts/signoff.tcl klayout $$t || rc=1; done; exit $$rc

lvs: check-env ## netgen LVS of every leaf and the tile (pins, sizes, no property errors)
	@rc=0; for p in $(LVS_PAIRS); do top=$${p%%:*}; schs=$${p#*:}; $(TCL) scripts/signoff.tcl lvs $$top $${schs//,/ } || rc=1; done; exit $$rc

pex: check-env ## R+C extracted netlists of every leaf and the tile
	@rc=0; for t in $(PEX_TOPS); do $(TCL) scripts/signoff.tcl pex $$t || rc=1; done; exit $$rc

area: check-env ## repeated-unit area of the cells the spec's area row measures, and every leaf's size (datasheet)
	@rc=0; for t in $(AREA_TOPS); do $(TCL) scripts/signoff.tcl area $$t || rc=1; done; \
	for t in $(filter-out $(AREA_TOPS),$(CELLS)); do $(TCL) scripts/signoff.tcl size $$t || rc=1; done; exit $$rc

sim: check-env ## every bench over the full sign-off coverage, schematic and extracted views
	$(TCL) scripts/run_benches.tcl -profile signoff

mc: check-env ## the Monte Carlo benches only
	$(TCL) scripts/run_benches.tcl -profile signoff -benches "$(wildcard cells/*/bench/*mc*.spice bench/*mc*.spice)"

spec-check: ## hold the measured figures against spec/spec.tcl (non-zero on any failure or missing row)
	$(TCL) scripts/spec_check.tcl -profile signoff -out build/spec_check.txt

faults: check-env ## plant the faults of tests/cases/faults and prove each check catches its fault
	$(TCL) scripts/faults.tcl

PROFILE ?= signoff
datasheet: ## write docs/datasheet.md from the results in build/
	$(TCL) scripts/datasheet.tcl -profile $(PROFILE)

test: setup check-env ## CI short form: checker cases, DRC/LVS/PEX, short benches, spec check, faults
	DRC_TOPS="$(DRC_TOPS)" LVS_PAIRS="$(LVS_PAIRS)" PEX_TOPS="$(PEX_TOPS)" AREA_TOPS="$(AREA_TOPS)" KLAYOUT_TOPS="$(KLAYOUT_TOPS)" $(TCL) scripts/test.tcl

clean: ## remove build/
	rm -rf build
