PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv test signoff check pending lock crossings runs compression strong ripple nf-band selftest plots layout layout-png

all: venv signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

# every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff: venv layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test pending signoff

# refresh the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# short benches at crossed corners, outside CI
crossings: venv
	runs/crossings.sh

# recorded runs for the design review, outside CI
runs: venv layout crossings
	$(PY) runs/input_sweeps.py
	$(PY) runs/noise_contributions.py
	$(PY) runs/gate_resistance.py
	runs/cpu.sh

# long transient sweeps, recorded under runs/ and outside CI
compression: venv layout
	$(PY) runs/compression.py

strong: venv layout
	$(PY) runs/strong.py

ripple: venv layout
	$(PY) runs/ripple.py

nf-band: venv layout
	$(PY) runs/nf_band.py

# self-test fault campaign on the schematics, hours of CPU; JOBS sets the workers, each one
# single-threaded ngspice run at a time
JOBS ?= 3
selftest: venv layout
	$(PY) runs/selftest.py -j $(JOBS)

layout: build/layout/lna_core.gds build/layout/lna_bias.gds build/layout/lna_die.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl

build/layout/lna_bias.gds: layout/lna_bias.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_bias.tcl

# the die reads both blocks' .mag files, written beside their GDS
build/layout/lna_die.gds: layout/lna_die.tcl build/layout/lna_core.gds build/layout/lna_bias.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_die.tcl

layout-png: build/layout/lna_core.gds build/layout/lna_bias.gds build/layout/lna_die.gds
	$(PYTHON_EXE) doc/layout_png.py build/layout/lna_core.gds doc/layout.png
	$(PYTHON_EXE) doc/layout_png.py build/layout/lna_bias.gds doc/layout_bias.png 500
	$(PYTHON_EXE) doc/layout_png.py build/layout/lna_die.gds doc/layout_die.png 700

plots: venv
	$(PY) doc/plots.py
	$(PY) doc/tables.py
