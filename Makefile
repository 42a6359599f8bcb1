VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3

include rtl/seq.mk

.PHONY: all setup build test chart signoff main crossings clean

all: build

# debian packages, and a python outside HOME for the measurement code
setup: $(VENV)/bin/python3

$(VENV)/bin/python3:
	apt-get update -q
	DEBIAN_FRONTEND=noninteractive apt-get install -y -q make python3-venv python3-numpy python3-pytest python3-matplotlib
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -c "import numpy, pytest, matplotlib"

build: seq-netlist seq-cosim

test: setup build seq-test seq-gatesim
	$(PYTHON) -m pytest -q tests

chart: setup
	$(PYTHON) tools/gmro_chart.py --out doc/plots/gmro_chart.png

main: setup build
	signoff sim signoff/indmux.toml scan --corner tt

signoff: setup build
	signoff run signoff/indmux.toml

crossings: setup build
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
