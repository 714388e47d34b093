# Omtile: `make` rebuilds the PLB and runs its whole sign-off; `make test` runs all tests.
SHELL := /bin/bash
PY312 ?= $(shell PYENV_VERSION=3.12.1 pyenv which python3.12 2>/dev/null || command -v python3.12)
VENV  := .venv
PY    := $(VENV)/bin/python
B     := build
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/src
CELL  := omtile_plb

.PHONY: all venv gds drc lvs pex sim char views xor balance compare datasheet unmet test clean

all: venv
	$(PY) -m omtile.flow all

venv: $(VENV)/.done
$(VENV)/.done: Makefile
	rm -rf $(VENV)
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv
	$(VENV)/bin/uv pip install -q --python $(PY) 'klayout-pex==0.6.12' 'networkx>=3.3' 'pytest>=8'
	touch $@

gds drc lvs pex sim char views xor balance compare datasheet: venv
	$(PY) -m omtile.flow $@

unmet: venv
	$(PY) -m omtile.unmet

test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(B)
