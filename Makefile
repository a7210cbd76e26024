# Axle: one entry point.
#   make lib    builds every view of every cell into build/ (the main job)
#   make test   runs the gates in the order of the specification's CI paragraph
#   make update copies the built LEF, Liberty and Verilog into lib/ to commit
SHELL := /bin/bash
# PDK_ROOT (the folder holding ihp-sg13g2) and FLOW_HOME come from the
# machine's environment; there is no built-in path.
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONHASHSEED := 0
export TMPDIR ?= /tmp
export AXLE_LCLAYOUT_PYTHON ?= $(CURDIR)/build/venv/lclayout/bin/python

VENV  ?= $(CURDIR)/build/venv
PY    := $(VENV)/axle/bin/python
BUILD := $(CURDIR)/build
CELL  := axle_lsup_1
VDDL  := 0.60
# input_voltage_range of the Liberty: VDDL values at which the post-layout
# gate passes at both corners; tests/test_release.py re-runs both ends.
VDDL_RANGE := 0.35,0.80
# klayout-pex needs Python 3.12: the one on PATH, else pyenv's (PYENV_ROOT)
PY312 ?= $(firstword $(shell python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null) \
                     $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12))
PY311 ?= $(shell command -v python3.11)

GDS     := $(BUILD)/gds/$(CELL).gds
LEF     := $(BUILD)/lef/axle.lef
PEX     := $(BUILD)/pex/$(CELL).spice
LIBERTY := $(BUILD)/lib/axle_typ_1p20V_25C.lib
VERILOG := $(BUILD)/verilog/axle.v

.PHONY: venv lib gds lef pex liberty verilog update block test clean

lib: gds lef pex liberty verilog

venv: $(VENV)/.done
$(VENV)/.done: requirements/axle.txt requirements/lclayout.txt requirements/kpex.txt
	mkdir -p $(VENV)
	$(PY311) -m venv $(VENV)/axle
	$(VENV)/axle/bin/pip install -q -r requirements/axle.txt
	$(PY311) -m venv $(VENV)/lclayout
	$(VENV)/lclayout/bin/pip install -q -r requirements/lclayout.txt
	$(PY312) -m venv $(VENV)/kpex
	$(VENV)/kpex/bin/pip install -q -r requirements/kpex.txt
	touch $@

gds: $(GDS)
$(GDS): $(VENV)/.done axle/lsup.py axle/draw.py axle/template.py axle/rules.py \
  axle/lclayout_run.py axle/lclayout_tech.py cells/$(CELL)/$(CELL).cdl
	$(PY) -m axle.lsup --out $(BUILD)/gds --lclayout-python $(VENV)/lclayout/bin/python

lef: $(LEF)
$(LEF): $(GDS) axle/views/lef.py
	mkdir -p $(dir $@)
	$(PY) -m axle.views.lef --gds $(GDS) --cell $(CELL) --out $@

pex: $(PEX)
$(PEX): $(GDS) axle/signoff/pex.py
	$(PY) -m axle.signoff.pex --gds $(GDS) --cell $(CELL) --out $@ \
	  --kpex $(VENV)/kpex/bin/kpex --workdir $(BUILD)/pex/work

liberty: $(LIBERTY)
$(LIBERTY): $(PEX) axle/char/lsup.py axle/char/ngspice.py axle/views/liberty.py
	mkdir -p $(dir $@)
	$(PY) -m axle.char.lsup --netlist $(PEX) --vddl $(VDDL) \
	  --width $$($(PY) -m axle.lsup --print-width) --input-voltage-range $(VDDL_RANGE) \
	  --out $@ --workdir $(BUILD)/char/lib

verilog: $(VERILOG)
$(VERILOG): $(LIBERTY) axle/views/verilog.py
	mkdir -p $(dir $@)
	$(PY) -m axle.views.verilog --lib $(LIBERTY) --out $@

update: lib
	cp $(LEF) lib/axle.lef
	cp $(LIBERTY) lib/axle_typ_1p20V_25C.lib
	cp $(VERILOG) lib/axle.v

block: lib
	$(PY) -m axle.signoff.block --lef lib/axle.lef --lib lib/axle_typ_1p20V_25C.lib \
	  --gds $(GDS) --run-dir $(BUILD)/block

test: lib
	bash tests/run_stages.sh

clean:
	rm -rf $(BUILD)/gds $(BUILD)/lef $(BUILD)/pex $(BUILD)/lib $(BUILD)/verilog $(BUILD)/char $(BUILD)/block
