# Weilna build and checks

PYTHON ?= python3
VENV := build/venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BENCHES := sp stability noise startup loop clamp_loop rf clamp_dc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(wildcard layout/lna_*.py)

.PHONY: all venv gmid cells layout model bench touchstone example xschem-check check test signoff plots compression two-tone sleep-input s11-asleep clean

all: venv gmid cells layout model bench touchstone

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

# drawn blocks, build/gds/CELL.gds, then the macro over them
layout: venv
	@mkdir -p build/gds
	@for script in $(LAYOUTS); do \
		echo "layout: $$script"; \
		$(VENV)/bin/python $$script build/gds || exit 1; \
	done
	@$(MAKE) --no-print-directory build/gds/weilna_ip.gds

build/gds/lna_%.gds: layout/lna_%.py layout/draw.py
	@mkdir -p build/gds
	$(VENV)/bin/python $< build/gds

# the macro, build/gds/weilna_core.gds and weilna_ip.gds, and its abstract build/lef/weilna_ip.lef
build/gds/weilna_ip.gds: layout/weilna_core.py layout/draw.py $(LAYOUTS:layout/%.py=build/gds/%.gds)
	@echo "layout: layout/weilna_core.py"
	$(VENV)/bin/python layout/weilna_core.py build/gds

# compiled Verilog-A model
model: build/weilna.osdi

build/weilna.osdi: model/weilna.va
	@mkdir -p build
	openvaf $< -o $@

# typical-corner benches and their table
bench: venv cells
	@for bench in $(BENCHES); do \
		echo "bench: $$bench at tt"; \
		signoff sim signoff/weilna.toml $$bench --corner tt || exit 1; \
	done
	@$(VENV)/bin/python scripts/results.py $(BENCHES) | tee build/results_tt.md

# S-parameters and noise parameters at every sign-off corner for users, build/touchstone/weilna_CORNER.s2p,
# and weilna_CORNER_lp.s2p in the half-power mode; each run's post writes its file with the netlist note
touchstone: venv layout model
	signoff sim signoff/weilna.toml touchstone --at lp=0,1 -j 4 --out build/touchstone/runs
	@for run in build/touchstone/runs/spec/touchstone/*_lp_*/; do \
		name=$$(basename $$run); corner=$${name%_lp_*}; \
		case $${name##*_lp_} in 0|0.0) file=weilna_$$corner.s2p ;; *) file=weilna_$${corner}_lp.s2p ;; esac; \
		{ echo "! from signoff sim signoff/weilna.toml touchstone --at lp=0,1 (make touchstone)"; \
		  cat $$run/weilna.s2p; } > build/touchstone/$$file || exit 1; \
		echo "touchstone: build/touchstone/$$file"; \
	done

# the model example in doc/, run with the cards there
example: model
	cd doc && ngspice -b model_example.sp > ../build/model_example.log 2>&1
	@if grep -qi "error" build/model_example.log; then cat build/model_example.log; exit 1; fi
	@grep -A4 "^Index" build/model_example.log

# the xschem symbol: netlist the example in batch, run it at tt, check its pin order and figures
xschem-check:
	$(PYTHON) scripts/xschem_check.py

# tests and the whole sign-off
check: test layout model example xschem-check signoff plots

test: venv cells
	$(VENV)/bin/python -m pytest tests -q

signoff: venv layout model
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done

# datasheet plots from the last sign-off run
plots: venv layout
	$(VENV)/bin/python scripts/datasheet_tables.py
	$(VENV)/bin/python scripts/plots.py
	$(KLAYOUT_PYTHON) scripts/layout_plots.py

# compression and intermodulation from the last sign-off run, recorded in runs/
compression: venv model
	$(VENV)/bin/python scripts/compression.py tt ff_cold

# transistor two-tone sweep at tt and ss_hot from the last sign-off run (or RUN=folder, JOBS=runs at once), recorded in runs/
two-tone: venv
	$(VENV)/bin/python scripts/two_tone.py $(if $(RUN),--run $(RUN)) $(if $(JOBS),--jobs $(JOBS))

# input match asleep at tt, ss_cold and ff_hot, recorded in runs/
s11-asleep: venv layout model
	signoff sim signoff/weilna.toml sp_asleep --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/weilna.sim.sp_asleep
	$(VENV)/bin/python scripts/s11_asleep.py

# input level asleep, a tone from -20 to +6 dBm at tt and ff_rhigh from the powerdown bench of the last sign-off run
# (or RUN=folder of signoff sim ... powerdown, JOBS=runs at once, default 2), recorded in runs/
sleep-input: venv
	$(VENV)/bin/python scripts/sleep_input.py $(if $(RUN),--run $(RUN)) $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build spec
