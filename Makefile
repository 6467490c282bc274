# donq: 3.2 GHz quadrature clock PLL on SKY130

PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := build/venv
PY            := $(VENV)/bin/python
CONFIG        := signoff/donq.toml
BLOCK         ?= vco
CORNER        ?= tt

.PHONY: all build venv osdi cosim test bench loop model swaps plots logic bands noise check clean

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

# TESTS AND BENCHES
test: venv
	$(PY) -m pytest -q tests

bench: build
	$(PY) tools/bench.py $(CONFIG) $(BLOCK) $(CORNER)

loop: build
	$(PY) tools/bench.py $(CONFIG) tloop $(CORNER)

model: build
	$(PY) tools/bench.py $(CONFIG) model $(CORNER)

swaps: build
	$(PY) tools/swaps.py

logic: venv
	$(PY) benches/logic/run.py

bands: venv
	$(PY) tests/cases/make_bands.py

noise: build
	$(PY) -m pip install --quiet -e '.[plots]'
	$(PY) tools/noise.py

plots: build
	$(PY) -m pip install --quiet -e '.[plots]'
	$(PY) tools/plots.py

# SIGN-OFF
# The CPU time of the whole sign-off run, simulations included, goes to build/signoff.cpu.
check: build test
	cat signoff/pending
	/usr/bin/time -f '%U %S %e' -o build/signoff.cpu signoff run $(CONFIG)

clean:
	rm -rf build
