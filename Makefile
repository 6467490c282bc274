# donq: 3.2 GHz quadrature clock PLL on SKY130

PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := build/venv
PY            := $(VENV)/bin/python
CONFIG        := signoff/donq.toml
BLOCK         ?= vco
CORNER        ?= tt

.PHONY: all build venv osdi test bench loop model swaps plots check clean

all: build

# BUILD
build: venv osdi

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

# TESTS AND BENCHES
test: venv
	$(PY) -m pytest -q tests

bench: build
	$(PY) tools/bench.py $(CONFIG) $(BLOCK) $(CORNER)

loop: build
	$(PY) tools/bench.py $(CONFIG) tloop $(CORNER)

model: build
	$(PY) tools/bench.py $(CONFIG) bloop $(CORNER)

swaps: build
	$(PY) tools/swaps.py

plots: build
	$(PY) -m pip install --quiet -e '.[plots]'
	$(PY) tools/plots.py

# SIGN-OFF
check: build test
	cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
