# Omtile: `make` rebuilds every cell of the spec's cell table and runs its whole sign-off, then
# writes the datasheet; `make CELL=<name>` (and `make <step> CELL=<name>`) runs one cell;
# `make test` runs all tests.
SHELL := /bin/bash
# Python 3.12 is pyenv's 3.12.1 here (a bare python3.12 shim fails without PYENV_VERSION)
PY312 ?= $(shell PYENV_VERSION=3.12.1 pyenv which python3.12 2>/dev/null)
VENV  := .venv
PY    := $(VENV)/bin/python
B     := build
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/src
CELL  ?=
ONE   := $(if $(CELL),--cell $(CELL))

.PHONY: reference map map-bench array arrays all list venv gds drc lvs pinaccess pex sim char views sta xcheck xor balance compare chain mixed energy datasheet update-views regen-views unmet test clean

all: venv
	$(if $(CELL),,$(PY) -m omtile.mapping.bench --build $(B))
	$(if $(CELL),,$(PY) -m omtile.reference --build $(B))
	$(if $(CELL),,$(PY) -m omtile.arrays.report --build $(B))
	$(PY) -m omtile.flow all $(ONE)

list: venv
	$(PY) -m omtile.flow list

venv: $(VENV)/.done
$(VENV)/.done: Makefile
	@test -n "$(PY312)" || { echo "Python 3.12 not found (PYENV_VERSION=3.12.1 pyenv which python3.12)"; exit 2; }
	rm -rf $(VENV)
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv
	$(VENV)/bin/uv pip install -q --python $(PY) 'klayout-pex==0.6.12' 'liberty-parser==0.0.29' 'networkx==3.6.1' 'dd==0.6.0' 'pytest>=8'
	touch $@

gds drc lvs pinaccess pex sim char views sta xcheck xor balance compare chain mixed energy update-views: venv
	$(PY) -m omtile.flow $@ $(ONE)

datasheet: venv
	$(PY) -m omtile.flow datasheet

# Regenerate the committed views from the current generator in one command: layout, extraction,
# characterisation into $(B)/regen, copy LEF/Liberty/specify into cells/, then remake the two
# planted view faults in tests/faults/<cell>/ so that they apply with patch -F0 (commit the
# result). CELL=<name> for one cell; the view faults are remade for CELL or the table's first cell.
regen-views: venv
	rm -rf $(B)/regen
	$(PY) -m omtile.flow gds lvs pex char $(ONE) --build $(B)/regen
	$(PY) -m omtile.flow update-views $(ONE) --build $(B)/regen
	$(PY) tools/remake_view_faults.py $(CELL)

# The mapping flow (R3): make map EXPR='...' ORDER=a,b,c OUT=dir   (or PLA=file [ORDER=...])
# EXPR goes to the flow through the environment, so that | & ! ? : need no extra quoting
map: venv
	@test -n "$(OUT)" || { echo "make map: give OUT=dir"; exit 2; }
	$(PY) -m omtile.mapping $(if $(PLA),--pla '$(PLA)') $(if $(EXPR),--expr "$$EXPR") $(if $(ORDER),--order '$(ORDER)') $(if $(NAME),--name '$(NAME)') --out '$(OUT)'

# The via-programmed array (R4, arrays.via_array): make array EXPR='...' ORDER=a,b,c [NAME=f] [OUT=dir]
# maps the function (the mapping flow, into OUT/map), draws the array from its via map (or VIAS=file),
# writes the structural SPICE netlist from the mapping and runs the kit's DRC and LVS on it;
# SIM=1 adds klayout-pex and ngspice through the protocol against Icarus (spec [array_sim]); LIB=1 writes
# the macro's Liberty per corner into OUT/liberty (arrays.macro_lib, spec [macro_liberty])
array: venv
	@test -n "$$EXPR" || { echo "make array: give EXPR='...'"; exit 2; }
	$(PY) -m omtile.arrays.via_array --expr "$$EXPR" $(if $(ORDER),--order '$(ORDER)') --name '$(or $(NAME),f)' --out '$(or $(OUT),$(B)/arrays/$(or $(NAME),f))' $(if $(VIAS),--vias '$(VIAS)') $(if $(SIM),--sim) $(if $(LIB),--liberty)

# the mapping benchmark (printed, not gated): $(B)/results/mapping.json, read by the datasheet
map-bench: venv
	$(PY) -m omtile.mapping.bench --build $(B)

# the functions of spec [reference] as via-programmed array macros, signed off with their views:
# make arrays [FUNC=parity5]; $(B)/arrays/<id>/, $(B)/results/arrays.json, read by the datasheet
arrays: venv
	$(PY) -m omtile.arrays.report $(if $(FUNC),--func '$(FUNC)') --build $(B)

# the reference builds of R5 (Yosys and OpenROAD-flow-scripts on the kit's sg13g2_stdcell):
# make reference [FUNC=parity5]; $(B)/results/reference.json, read by the datasheet
reference: venv
	$(PY) -m omtile.reference $(if $(FUNC),--func '$(FUNC)') --build $(B)

unmet: venv
	$(PY) -m omtile.unmet

test: venv
	mkdir -p $(B)
	$(PY) -m pytest -q -p no:cacheprovider tests 2>&1 | tee $(B)/pytest.out; exit $${PIPESTATUS[0]}

clean:
	rm -rf $(B)
