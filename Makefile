# Weilna build and checks

PYTHON ?= python3
VENV := build/venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BENCHES := sp noise startup loop clamp_loop rf clamp_dc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(wildcard layout/lna_*.py)

.PHONY: all venv gmid cells layout bench check test signoff plots compression clean

all: venv gmid cells layout bench

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# gm/ID tables
gmid: venv
	$(VENV)/bin/python scripts/gmid.py

# finger rows of the cells are up to date
cells:
	$(PYTHON) cells/fingers.py --check cells/*.spice

# drawn blocks, build/gds/CELL.gds
layout: venv
	@mkdir -p build/gds
	@for script in $(LAYOUTS); do \
		echo "layout: $$script"; \
		$(VENV)/bin/python $$script build/gds || exit 1; \
	done

# typical-corner benches and their table
bench: venv cells
	@for bench in $(BENCHES); do \
		echo "bench: $$bench at tt"; \
		signoff sim signoff/weilna.toml $$bench --corner tt || exit 1; \
	done
	@$(VENV)/bin/python scripts/results.py $(BENCHES) | tee build/results_tt.md

# tests and the whole sign-off
check: test layout signoff plots

test: venv cells
	$(VENV)/bin/python -m pytest tests -q

signoff: venv layout
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done

# datasheet plots from the last sign-off run
plots: venv layout
	$(VENV)/bin/python scripts/plots.py
	$(KLAYOUT_PYTHON) scripts/layout_plots.py

# single-tone compression, recorded in runs/
compression: venv
	$(VENV)/bin/python scripts/compression.py tt ff_cold

clean:
	rm -rf build spec
