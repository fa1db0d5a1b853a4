PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= typ
CELLS ?= sg13g2_inv_1 sg13g2_o21ai_1
LIB := build/lib/gale_sg13g2_$(CORNER)_1p20V_25C.lib

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: venv lib test kit-logic confirm report check signoff clean

$(BIN)/gale: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e .
	touch $@

venv: $(BIN)/gale

# CHARACTERISATION
lib: venv
	$(BIN)/gale --corner $(CORNER) run $(CELLS)
	$(BIN)/gale --corner $(CORNER) merge $(CELLS)

# TESTS
test: venv
	$(BIN)/python -m pytest -q tests

# the reader's functions against the kit's typ Liberty, for every first-release cell
kit-logic: venv
	$(BIN)/gale --corner $(CORNER) compare-logic

# every vector of every first-release cell through a short ngspice transient
confirm: venv
	$(BIN)/gale --corner $(CORNER) confirm

# arcs, senses and when strings against the kit's typ Liberty
report: venv
	$(BIN)/gale --corner $(CORNER) compare-arcs

signoff: lib
	signoff run signoff/gale.toml

check: test kit-logic confirm report signoff

clean:
	rm -rf build
