# elavo build and verification

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON := .venv/bin/python
CONFIG := signoff/elavo.toml
LIMITS := signoff/elavo.limits.toml
CORNER ?= typical
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1} c && /^name *=/{gsub(/"/,"",$$3); print $$3; c=0}' $(LIMITS))
SIM = build/signoff/elavo.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all venv test sp nf p1db power sweep crossings check corner pending clean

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

sp: corner venv
	signoff sim $(CONFIG) sp --corner $(CORNER) --samples 0
	mkdir -p build
	cp $(call SIM,sp)/lna.s2p build/sp_$(CORNER).s2p
	cp $(call SIM,sp)/sp_table.txt build/sp_$(CORNER).txt
	@echo "Touchstone: build/sp_$(CORNER).s2p  table: build/sp_$(CORNER).txt"

nf: corner venv
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0
	mkdir -p build
	cp $(call SIM,noise)/noise_table.txt build/nf_$(CORNER).txt
	@echo "noise budget: build/nf_$(CORNER).txt"

p1db: CORNER = typical
p1db: venv
	signoff sim $(CONFIG) p1db --corner $(CORNER) --samples 0
	mkdir -p build
	cp $(call SIM,p1db)/p1db_table.txt build/p1db_$(CORNER).txt
	@echo "compression table: build/p1db_$(CORNER).txt"

power: corner venv
	signoff sim $(CONFIG) power --corner $(CORNER) --samples 0

# one sweep deck at one corner, for example make sweep DECK=stage2_sp CORNER=slow
sweep: corner venv
	@test -n "$(DECK)" || { echo "give the deck, for example DECK=stage2_sp" >&2; exit 2; }
	$(PYTHON) sweeps/run_sweep.py $(DECK) $(CORNER)

# Run by hand only. The crossings take every bench outside the locked corners,
# and CI never runs them.
crossings: venv
	$(PYTHON) crossings/run_crossings.py

# tests, then every configuration, then the open items
check: venv
	$(PYTHON) -m pytest -v tests
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run "$$config"; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf build
