# memwrite-swing-tile: build, sign off and characterize the low-swing SRAM test tile.
# `make` (= make all) signs off everything and writes the datasheet; `make test` is the CI short form.
# Every step is a file under build/ (stamps in build/stamp/) with its real prerequisites, so `make -j N all` is
# correct and a stopped `make` goes on where it stopped.
SHELL := /bin/bash
.DEFAULT_GOAL := all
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
PROFILE ?= signoff

STAMP   := build/stamp
MAGS    := $(wildcard cells/*/*.mag)
LEAFSCH := $(wildcard cells/*/*.spice)
ALLBENCH := $(sort $(wildcard cells/*/bench/*.spice bench/*.spice bench/*.inc))
SPEC    := spec/spec.tcl spec/unmet.tcl scripts/coverage.tcl
comma   := ,
# lvs_schs: the schematic netlists of LVS top $(1), from its TOP:sch1,sch2 entry in LVS_PAIRS.
lvs_schs = $(subst $(comma), ,$(patsubst $(1):%,%,$(filter $(1):%,$(LVS_PAIRS))))
LVS_TOPS := $(foreach p,$(LVS_PAIRS),$(firstword $(subst :, ,$(p))))
SIZE_TOPS := $(filter-out $(AREA_TOPS),$(CELLS))

.PHONY: all help setup check-env layout device-data drc lvs pex area sim mc spec-check faults datasheet release test clean

all: $(STAMP)/datasheet.signoff ## (default) DRC, LVS, PEX, area, every bench at sign-off coverage, spec check, datasheet
	@rc=$$(cat build/spec_check.rc); if [ "$$rc" != 0 ]; then echo "make: the sign-off spec check failed (build/spec_check.txt)"; exit 1; fi; \
	echo "make: signed off; build/spec_check.txt, docs/datasheet.md"

help: ## list the targets (the default goal is all)
	@echo "default goal: all (make = make all)"
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | column -t -s $$'\t'

setup: ## install what a fresh machine lacks (gnuplot for plots)
	@command -v gnuplot >/dev/null || (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null) || echo "warning: gnuplot not installed, plots skipped"

check-env: ## stop with a clear error when the tools or $PDK_ROOT are missing
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (it must point at the folder holding sky130A)"; exit 2; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT=$$PDK_ROOT holds no sky130A kit"; exit 2; }
	@for t in magic netgen ngspice klayout tclsh; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH"; exit 2; }; done

layout: | check-env ## designer step: redraw every leaf layout from its cells/*/*_draw.tcl (overwrites the .mag sources)
	@for d in cells/*/; do n=$$(basename $$d); if [ -f $$d$${n}_draw.tcl ]; then (cd $$d && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $${n}_draw.tcl </dev/null >/dev/null) && echo "drew $$n"; fi; done

device-data: | check-env ## device figures for the hand analysis (build/devices/device_table.md)
	$(TCL) cells/devices/device_data.tcl
	$(TCL) scripts/splice_device_table.tcl

# ---- layout sign-off: one stamp per job and top; LVS before PEX of the same top (both extract in its folder)
$(STAMP)/drc.%: $(MAGS) | check-env
	$(TCL) scripts/signoff.tcl drc $*
	@mkdir -p $(@D) && touch $@
$(STAMP)/klayout.%: build/tile/%.gds | check-env
	$(TCL) scripts/signoff.tcl klayout $*
	@mkdir -p $(@D) && touch $@
.SECONDEXPANSION:
$(STAMP)/lvs.%: $(MAGS) $$(call lvs_schs,$$*) | check-env
	$(TCL) scripts/signoff.tcl lvs $* $(call lvs_schs,$*)
	@mkdir -p $(@D) && touch $@
$(STAMP)/pex.%: $(STAMP)/lvs.% | check-env
	$(TCL) scripts/signoff.tcl pex $*
	@mkdir -p $(@D) && touch $@
# the leaves' coupling-C-only netlists too (the benches of spec.tcl's EXT_CONLY_BENCHES), after their R+C one
$(STAMP)/pexc.%: $(STAMP)/pex.% | check-env
	$(TCL) scripts/signoff.tcl pex $* -c
	@mkdir -p $(@D) && touch $@
$(STAMP)/area.%: $(MAGS) | check-env
	$(TCL) scripts/signoff.tcl area $*
	@mkdir -p $(@D) && touch $@
$(STAMP)/size.%: $(MAGS) | check-env
	$(TCL) scripts/signoff.tcl size $*
	@mkdir -p $(@D) && touch $@

DRC_STAMPS := $(addprefix $(STAMP)/drc.,$(DRC_TOPS)) $(addprefix $(STAMP)/klayout.,$(KLAYOUT_TOPS))
LVS_STAMPS := $(addprefix $(STAMP)/lvs.,$(LVS_TOPS))
PEX_STAMPS := $(addprefix $(STAMP)/pex.,$(PEX_TOPS)) $(addprefix $(STAMP)/pexc.,$(CELLS))
AREA_STAMPS := $(addprefix $(STAMP)/area.,$(AREA_TOPS)) $(addprefix $(STAMP)/size.,$(SIZE_TOPS))

drc: $(DRC_STAMPS) ## Magic drc(full) on every leaf context and the tile, the kit's KLayout deck on the tile
lvs: $(LVS_STAMPS) ## netgen LVS of every leaf and the tile (pins, sizes, no property errors)
pex: $(PEX_STAMPS) ## extracted netlists of every leaf (R+C, and C only) and the tile (C only, spec/spec.tcl PEX_C_ONLY)
area: $(AREA_STAMPS) ## repeated-unit area of the cells the spec's area row measures, and every leaf's size (datasheet)

# ---- benches: every run of every bench at sign-off coverage, in one pool of ngspice jobs
$(STAMP)/sim.signoff: $(PEX_STAMPS) build/tile/tile.spice $(ALLBENCH) $(SPEC) | check-env
	$(TCL) scripts/run_benches.tcl -profile signoff
	@mkdir -p $(@D) && touch $@
sim: $(STAMP)/sim.signoff ## every bench over the full sign-off coverage, schematic and extracted views

mc: $(PEX_STAMPS) build/tile/tile.spice | check-env ## the Monte Carlo benches only
	$(TCL) scripts/run_benches.tcl -profile signoff -benches "$(wildcard cells/*/bench/*mc*.spice bench/*mc*.spice)"

# ---- spec check and datasheet: the check's verdict is kept (build/spec_check.rc) so the datasheet is written
# either way; `make all` then exits with that verdict
$(STAMP)/spec.signoff: $(STAMP)/sim.signoff $(AREA_STAMPS) $(SPEC)
	@mkdir -p $(@D); $(TCL) scripts/spec_check.tcl -profile signoff -out build/spec_check.txt; echo $$? > build/spec_check.rc
	@touch $@
$(STAMP)/datasheet.signoff: $(STAMP)/spec.signoff $(DRC_STAMPS) $(LVS_STAMPS) $(AREA_STAMPS)
	DATASHEET_CMD="make" $(TCL) scripts/datasheet.tcl -profile signoff
	@touch $@

spec-check: ## hold the measured figures in build/results against spec/spec.tcl (PROFILE=signoff|short)
	$(TCL) scripts/spec_check.tcl -profile $(PROFILE) -out build/spec_check$(if $(filter short,$(PROFILE)),_short).txt

datasheet: ## write docs/datasheet.md from a complete result set in build/ (PROFILE=signoff|short), else stop naming what is missing
	$(TCL) scripts/datasheet.tcl -profile $(PROFILE)

faults: $(PEX_STAMPS) build/tile/tile.mag | check-env ## plant the faults of tests/cases/faults and prove each check catches its fault
	$(TCL) scripts/faults.tcl

release: ## tag VERSION (make release VERSION=v0.1); refuses while spec/unmet.tcl holds a row or the sign-off fails
	$(TCL) scripts/release.tcl $(VERSION)

test: setup check-env ## CI short form: gates, consistency, DRC/LVS/PEX, short benches, spec check, faults
	CELLS="$(CELLS)" DRC_TOPS="$(DRC_TOPS)" LVS_PAIRS="$(LVS_PAIRS)" PEX_TOPS="$(PEX_TOPS)" AREA_TOPS="$(AREA_TOPS)" KLAYOUT_TOPS="$(KLAYOUT_TOPS)" $(TCL) scripts/test.tcl

clean: ## remove build/
	rm -rf build
