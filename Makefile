# Axle: one entry point.  `make lib` builds every view of every cell;
# `make test` runs the gates.  Outputs go to build/ (not committed).
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONHASHSEED := 0

VENV   ?= $(CURDIR)/build/venv
PY     := $(VENV)/axle/bin/python
LCLPY  := $(VENV)/lclayout/bin/python
KPEX   := $(VENV)/kpex/bin/kpex
BUILD  := $(CURDIR)/build
CELLS  := axle_lsup_1
NPROC  ?= $(shell nproc)

.PHONY: venv lib gds lef pex liberty verilog block test clean

venv: $(VENV)/.done
$(VENV)/.done: requirements/axle.txt requirements/lclayout.txt requirements/kpex.txt
	mkdir -p $(VENV)
	python3.11 -m venv $(VENV)/axle || /usr/bin/env python3 -m venv $(VENV)/axle
	$(VENV)/axle/bin/pip install -q -r requirements/axle.txt
	python3.11 -m venv $(VENV)/lclayout || /usr/bin/env python3 -m venv $(VENV)/lclayout
	$(VENV)/lclayout/bin/pip install -q -r requirements/lclayout.txt
	$(AXLE_PY312) -m venv $(VENV)/kpex
	$(VENV)/kpex/bin/pip install -q -r requirements/kpex.txt
	touch $@

AXLE_PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))

lib: gds lef pex liberty verilog

gds: venv
	$(PY) -m axle.lsup --out $(BUILD)/gds --lclayout-python $(LCLPY)

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)/gds $(BUILD)/drc $(BUILD)/lvs $(BUILD)/pex $(BUILD)/lib $(BUILD)/block
