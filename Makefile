# Axle: one entry point.
#   make lib    builds every view of every cell into build/ (the main job)
#   make test   runs the gates in the order of the specification's CI paragraph
#   make update copies the built LEF, Liberty and Verilog into lib/ to commit
# The cells are the folders under cells/ that hold a cell.yaml; no cell is
# named here.  Independent cells build in parallel (JOBS, default: the cores).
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
# getconf, not nproc: nproc follows OMP_NUM_THREADS, which is 1 here
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
MAKEFLAGS += --jobs=$(JOBS) --output-sync=target

VENV  ?= $(CURDIR)/build/venv
PY    := $(VENV)/axle/bin/python
BUILD := $(CURDIR)/build
CELLS := $(patsubst cells/%/cell.yaml,%,$(sort $(wildcard cells/*/cell.yaml)))
# the cells characterised into Liberty: those whose description lists the view
# (a flip-flop has layout, LEF and its hand model before its Liberty arcs)
LIB_CELLS := $(shell python3 -m axle.cells --view liberty || echo MAKE_CELL_LIST_FAILED)
ifneq ($(filter MAKE_CELL_LIST_FAILED,$(LIB_CELLS)),)
$(error cannot read the cell list: python3 -m axle.cells --view liberty failed)
endif
VDDL  := 0.60
CORNER := tt
# klayout-pex needs Python 3.12: the one on PATH, else pyenv's (PYENV_ROOT)
PY312 ?= $(firstword $(shell python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null) \
                     $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12))
PY311 ?= $(shell command -v python3.11)

GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
PEX     := $(CELLS:%=$(BUILD)/pex/%.spice)
CHAR    := $(LIB_CELLS:%=$(BUILD)/char/%_$(CORNER).json)
LEF     := $(BUILD)/lef/axle.lef
LIBERTY := $(BUILD)/lib/axle_typ_1p20V_25C.lib
VERILOG := $(BUILD)/verilog/axle.v

# what every cell's views are made from, besides its own folder
LAYOUT_SRC := $(wildcard axle/*.py)
CHAR_SRC   := $(wildcard axle/char/*.py) axle/views/liberty.py axle/cells.py
DESCRIPTIONS := $(CELLS:%=cells/%/cell.yaml) axle/cells.py

.PHONY: venv lib gds lef pex char liberty verilog update block test clean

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

.SECONDEXPANSION:

gds: $(GDS)
$(BUILD)/gds/%.gds: $(VENV)/.done $(LAYOUT_SRC) cells/%/cell.yaml cells/$$*/$$*.cdl
	@t0=$$SECONDS; $(PY) -m axle.layout --cell $* --out $(BUILD)/gds; \
	  echo "=== cell $* layout $$((SECONDS - t0)) s"

lef: $(LEF)
$(LEF): $(GDS) axle/views/lef.py axle/template.py
	mkdir -p $(dir $@)
	$(PY) -m axle.views.lef $(foreach c,$(CELLS),--gds $(BUILD)/gds/$(c).gds --cell $(c)) --out $@

pex: $(PEX)
$(BUILD)/pex/%.spice: $(BUILD)/gds/%.gds axle/signoff/pex.py
	@t0=$$SECONDS; $(PY) -m axle.signoff.pex --gds $< --cell $* --out $@ \
	  --kpex $(VENV)/kpex/bin/kpex --workdir $(BUILD)/pex/work/$*; \
	  echo "=== cell $* extraction $$((SECONDS - t0)) s"

char: $(CHAR)
$(BUILD)/char/%_$(CORNER).json: $(BUILD)/pex/%.spice $(CHAR_SRC) cells/%/cell.yaml
	@t0=$$SECONDS; $(PY) -m axle.char --cell $* --netlist $< --corner $(CORNER) --vddl $(VDDL) \
	  --out $@ --workdir $(BUILD)/char/runs/$*; \
	  echo "=== cell $* characterisation $$((SECONDS - t0)) s"

liberty: $(LIBERTY)
$(LIBERTY): $(CHAR) axle/views/liberty.py $(DESCRIPTIONS)
	mkdir -p $(dir $@)
	$(PY) -m axle.views.liberty --char $(CHAR) --out $@

verilog: $(VERILOG)
$(VERILOG): $(LIBERTY) axle/views/verilog.py $(DESCRIPTIONS) $(wildcard cells/*/*.v)
	mkdir -p $(dir $@)
	$(PY) -m axle.views.verilog --lib $(LIBERTY) --out $@

update: lib
	cp $(LEF) lib/axle.lef
	cp $(LIBERTY) lib/axle_typ_1p20V_25C.lib
	cp $(VERILOG) lib/axle.v

block: lib
	$(PY) -m axle.signoff.block --run-dir $(BUILD)/block

test: lib
	bash tests/run_stages.sh

clean:
	rm -rf $(BUILD)/gds $(BUILD)/lef $(BUILD)/pex $(BUILD)/lib $(BUILD)/verilog $(BUILD)/char \
	  $(BUILD)/block $(BUILD)/test $(BUILD)/postlayout
