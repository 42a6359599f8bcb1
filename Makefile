PYTHON ?= python3

include rtl/seq.mk

.PHONY: all build test chart signoff main crossings clean

all: build

build: seq-netlist seq-cosim

test: build seq-test seq-gatesim
	$(PYTHON) -m pytest -q tests

chart:
	$(PYTHON) tools/gmro_chart.py --out doc/plots/gmro_chart.png

main: build
	signoff sim signoff/indmux.toml scan --corner tt

signoff: build
	signoff run signoff/indmux.toml

crossings: build
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
