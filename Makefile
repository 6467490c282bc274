# donq: 3.2 GHz quadrature clock PLL on SKY130

PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := build/venv
PY            := $(VENV)/bin/python
CONFIG        := signoff/donq.toml
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK         ?= vco
CORNER        ?= tt

.PHONY: all build venv osdi cosim layout layout-png test bench loop model swaps plots logic bands noise datasheet check clean

all: build

# BUILD
build: venv osdi cosim

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

osdi: build/model/qvco.osdi

build/model/qvco.osdi: model/qvco.va
	mkdir -p build/model
	openvaf $< -o $@

cosim: build/cosim/donq_cosim.so

build/cosim/donq_cosim.so: model/cosim/donq_cosim.sv model/cosim/build.py $(wildcard rtl/*.sv)
	$(PYTHON_SYSTEM) model/cosim/build.py build/cosim

# LAYOUT
# The script draws and extracts qvco_core. Its fingers are then merged into the schematic's
# device form, which the benches simulate. Old outputs are removed first, so a script that stops
# early leaves nothing for signoff to judge.
layout:
	rm -f build/layout/qvco_core.gds build/layout/qvco_core.pex.spice build/layout/qvco_core.sim.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/qvco_core.tcl
	$(PYTHON_SYSTEM) tools/merge_fingers.py build/layout/qvco_core.pex.spice build/layout/qvco_core.sim.spice

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py

# TESTS AND BENCHES
test: venv
	$(PY) -m pytest -q tests

bench: build layout
	$(PY) tools/bench.py $(CONFIG) $(BLOCK) $(CORNER)

loop: build layout
	$(PY) tools/bench.py $(CONFIG) tloop $(CORNER)

model: build layout
	$(PY) tools/bench.py $(CONFIG) model $(CORNER)

swaps: build
	$(PY) tools/swaps.py

logic: venv
	$(PY) benches/logic/run.py

.PHONY: flow
flow:
	flow/run.sh 2

bands: venv
	$(PY) tests/cases/make_bands.py

noise: build layout
	$(PY) -m pip install --quiet -e '.[plots]'
	$(PY) tools/noise.py

plots: build
	$(PY) -m pip install --quiet -e '.[plots]'
	$(PY) tools/plots.py

# CORNER CROSSINGS
# Outside CI. Every block's own bench once at each crossing, recorded in runs/crossings.md.
CROSSINGS_JOBS ?= 1

.PHONY: crossings
crossings: osdi layout
	$(PYTHON_SYSTEM) crossings/run.py --jobs $(CROSSINGS_JOBS)

# DATASHEET
# The last sign-off runs of donq and qvco_core must be recorded in runs/signoff.ci.txt first.
datasheet: venv
	$(PY) tools/datasheet.py

# SIGN-OFF
# Every configuration in signoff/ is run. The CPU time of each run,
# simulations included, goes to build/signoff.NAME.cpu.
# The vco, loop and model benches run two or three simulations side by side, so signoff gets
# three quarters of the cores. Given every core, the model bench at tt ran past its guard in CI.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); j=$$((n * 3 / 4)); [ $$j -lt 2 ] && j=2; echo $$j)

check: build layout test
	cat signoff/pending
	status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -f '%U %S %e' -o build/signoff.$$(basename $$config .toml).cpu signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
