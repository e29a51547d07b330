# elavo build and verification

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON := .venv/bin/python
CONFIG := signoff/elavo.toml
LIMITS := signoff/elavo.limits.toml
CORNER ?= typical
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1} c && /^name *=/{gsub(/"/,"",$$3); print $$3; c=0}' $(LIMITS))
SIM = build/signoff/elavo.sim.$(1)/spec/$(1)/$(CORNER)
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
GDS := build/layout/lna_core.gds
OSDI := build/model/lna.osdi
COSIM := build/logic/lna_gain_ctrl_cosim.vvp
REPORT := build/signoff/elavo/report.json
CORE_REPORT := build/signoff/elavo_core/report.json
COIL_DC_ENDS := low high
ENDS_REPORTS := $(foreach end,$(COIL_DC_ENDS),build/signoff/elavo-coil_dc_$(end)/report.json)
RUN_END = signoff run $(CONFIG) -D coil_dc=$(1) -D variant=-coil_dc_$(1)

.PHONY: all venv test layout lvs pex paths strap strap_cells plot sp nf p1db two_tone power discharge gain_switch logic cosim model cards datasheet sweep crossings check corner pending clean

all: check

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# refuse a corner that the limits do not define
corner:
	@if ! grep -qw -- "$(CORNER)" <<< "$(CORNERS)"; then \
	  echo "unknown corner '$(CORNER)'; known corners: $(CORNERS)" >&2; exit 2; fi

test: venv
	$(PYTHON) -m pytest -v tests

# draw the core: the kit's PCells first, one GDS each, then Magic places and wires them
layout: $(GDS)

$(GDS): layout/devices.py layout/lna_core.tcl
	@test -d "$(KIT)" || { echo "no IHP SG13G2 kit under PDK_ROOT" >&2; exit 1; }
	rm -rf build/layout
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -rd out=build/layout/devices -r layout/devices.py
	@echo "magic layout/lna_core.tcl (full log in build/layout/magic.log)"
	@$(MAGIC) layout/lna_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log >&2; exit 1; }
	@grep -E "^(wrote|Error|.*problems occurred)" build/layout/magic.log || true
	@test -s $(GDS) && test -s build/layout/straps.tsv && test -s build/layout/pins.tsv

lvs: layout
	signoff run signoff/elavo_core.toml --only drc,lvs

# extract the core, then rerun the S-parameters and noise on it
pex: corner venv layout
	signoff extract signoff/elavo_core.toml
	$(MAKE) --no-print-directory sp nf CORNER=$(CORNER)

# Cut the drawn paths that ride in no coil into the extracted core, one
# netlist a corner, for the configuration signoff/elavo_paths.toml
paths: venv layout
	signoff extract signoff/elavo_core.toml
	$(PYTHON) -m elavo.paths build/extracted/lna_core.spice build/layout/straps.tsv --limits $(LIMITS) --output build/paths

strap: corner venv layout
	signoff sim $(CONFIG) strap --corner $(CORNER) --samples 0

# Write the top cell's strap cell at each corner, from the drawn core's
# strap table at that corner's metal and temperature. The cells are
# committed for the user, and the tests hold them to the drawn core.
strap_cells: venv layout
	$(PYTHON) -m elavo.strap_cells build/layout/straps.tsv --limits $(LIMITS) --output cells/straps

# redraw doc/lna_core.png from the GDS (KLayout's Python)
plot: layout
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(PYTHON_EXE) layout/plot_core.py $(GDS) --cell lna_core --output doc/lna_core.png

sp: corner venv layout
	signoff sim $(CONFIG) sp --corner $(CORNER) --samples 0
	mkdir -p build
	cp $(call SIM,sp)/lna.s2p build/sp_$(CORNER).s2p
	cp $(call SIM,sp)/sp_table.txt build/sp_$(CORNER).txt
	@echo "Touchstone: build/sp_$(CORNER).s2p  table: build/sp_$(CORNER).txt"

nf: corner venv layout
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0
	mkdir -p build
	cp $(call SIM,noise)/noise_table.txt build/nf_$(CORNER).txt
	@echo "noise budget: build/nf_$(CORNER).txt"

p1db: corner venv layout
	signoff sim $(CONFIG) p1db --corner $(CORNER) --samples 0
	mkdir -p build
	cp $(call SIM,p1db)/p1db_table.txt build/p1db_$(CORNER).txt
	@echo "compression table: build/p1db_$(CORNER).txt"

two_tone: corner venv layout
	signoff sim $(CONFIG) two_tone --corner $(CORNER) --samples 0

power: corner venv layout
	signoff sim $(CONFIG) power --corner $(CORNER) --samples 0

discharge: corner venv layout
	signoff sim $(CONFIG) discharge --corner $(CORNER) --samples 0

gain_switch: corner venv layout $(COSIM)
	signoff sim $(CONFIG) gain_switch --corner $(CORNER) --samples 0

# the controller's self-checking bench and reset test in Icarus
logic: venv
	signoff sim $(CONFIG) logic --corner typical --samples 0

# compile the controller with its d_cosim wrapper for the switching bench
cosim: $(COSIM)

$(COSIM): rtl/lna_gain_ctrl.sv benches/logic/lna_gain_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -s lna_gain_ctrl_cosim -o $@ benches/logic/lna_gain_ctrl_cosim.sv rtl/lna_gain_ctrl.sv

# compile the behavioural model
model: $(OSDI)

$(OSDI): model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

# Rewrite the shipped model cards from the fits of the last sign-off run. Run
# the sign-off again afterwards, because its model_card row compares the
# cards it found with the transistors.
cards: venv
	@test -s $(REPORT) || { echo "no sign-off run in build/signoff/elavo; run signoff run $(CONFIG) first" >&2; exit 1; }
	$(PYTHON) -m elavo.cards build/signoff/elavo --output model/lna_cards.lib

# rerun the models configuration only when a source has moved
$(REPORT): $(GDS) $(COSIM) $(wildcard cells/*.sp benches/*.sp benches/logic/*.sv rtl/*.sv model/*.va model/*.lib signoff/elavo.toml signoff/elavo.limits.toml) $(filter-out elavo/datasheet.py,$(wildcard elavo/*.py)) | $(PYTHON)
	signoff run $(CONFIG)

# rerun the models configuration at an end of the coil DC-resistance range
build/signoff/elavo-coil_dc_%/report.json: $(REPORT)
	$(call RUN_END,$*)

# rerun the core's own configuration, which reports its area
$(CORE_REPORT): $(GDS) $(wildcard cells/lna_*.sp benches/sp.sp signoff/elavo_core*.toml) | $(PYTHON)
	signoff run signoff/elavo_core.toml

# write the datasheet and its plots from the last runs of both configurations
DATASHEET ?= doc/datasheet.md
PLOTS ?= doc

datasheet: venv model $(REPORT) $(CORE_REPORT) $(ENDS_REPORTS)
	$(PYTHON) -m elavo.datasheet build/signoff/elavo --output $(DATASHEET) --plots $(PLOTS) \
	  $(foreach end,$(COIL_DC_ENDS),--variant $(end)=build/signoff/elavo-coil_dc_$(end))

# one sweep deck at one corner, for example make sweep DECK=stage2_sp CORNER=slow
sweep: corner venv
	@test -n "$(DECK)" || { echo "give the deck, for example DECK=stage2_sp" >&2; exit 2; }
	$(PYTHON) sweeps/run_sweep.py $(DECK) $(CORNER)

# Run by hand only. The crossings take every bench outside the locked corners,
# and CI never runs them.
crossings: venv
	$(PYTHON) crossings/run_crossings.py

# tests, then every configuration, then the open items
check: venv layout cosim paths
	$(PYTHON) -m pytest -v tests
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run "$$config"; \
	done
	for end in $(COIL_DC_ENDS); do \
	  echo "== signoff run $(CONFIG) at the $$end end of the coil DC-resistance range"; \
	  $(call RUN_END,$$end); \
	done
	@echo "== datasheet from this run, written under build/datasheet"
	$(MAKE) --no-print-directory datasheet DATASHEET=build/datasheet/datasheet.md PLOTS=build/datasheet
	@echo "== open items (signoff/pending)"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

pending:
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

clean:
	rm -rf build
