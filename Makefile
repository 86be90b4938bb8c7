# ==============================================================================
# Makefile -- build, simulate and test the huira macro
# ==============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  := $(if $(VIRTUAL_ENV),$(VIRTUAL_ENV)/bin/python3,python3)
JOBS    ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FIGURES := grep -E '^[[:space:]]*[A-Za-z_][A-Za-z0-9_.]*[[:space:]]*=[[:space:]]*[-+0-9.]'

DEVICES := sg13_hv_nmos sg13_hv_pmos sg13_lv_pmos
CORNERS := tt ss_cold ff_hot
TABLES  := $(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),build/gmid/$(device)_$(corner).csv))

.PHONY: all build gmid layout plot plot-layout plots records check crossings cap-range sequences clean

# ------------------------------------------------------------------------------
# Typical figures
# ------------------------------------------------------------------------------

all: build
	signoff sim signoff/huira.toml dc --corner tt | $(FIGURES)
	signoff sim signoff/huira.toml iq --corner tt | $(FIGURES)

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: gmid layout

layout:
	$(PYTHON) scripts/core_arrays.py --check
	$(PYTHON) layout/huira_core.py --out build/gds/huira_core.gds
	$(PYTHON) scripts/layout_rules.py build/gds/huira_core.gds

gmid: $(TABLES)

$(TABLES) &: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --jobs $(JOBS) --output build/gmid

plot: $(TABLES)
	$(PYTHON) scripts/plot_gmid.py --tables build/gmid --output doc/gmid.png

plot-layout: layout
	$(PYTHON) scripts/plot_layout.py build/gds/huira_core.gds --out doc/huira_core_layout.png

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------

plots: layout records
	$(PYTHON) scripts/plots.py --simulate

# ------------------------------------------------------------------------------
# Model records, outside check
# ------------------------------------------------------------------------------

records: layout
	$(PYTHON) model/records.py --simulate --samples 1000 --seed 20261225

# ------------------------------------------------------------------------------
# Test
# ------------------------------------------------------------------------------

check: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Corner crossings, rail capacitor range and sequences, outside check
# ------------------------------------------------------------------------------

crossings:
	$(PYTHON) scripts/crossings.py --simulate

cap-range:
	$(PYTHON) scripts/cap_range.py --simulate

sequences: layout
	$(PYTHON) scripts/sequences.py --simulate --jobs 8

clean:
	rm -rf build
