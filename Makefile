# ------------------------------------------------------------------------
# Makefile
# Build, layout and test targets of dasil
# ------------------------------------------------------------------------
BLOCK   ?= coupled_vco_8g7
BUILD   ?= build
VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
KLAYOUT ?= klayout

export PDK          := ihp-sg13g2
export PDK_ROOT     ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install netlist benches layout test clean

# ---------------------------------------------------------------- default block
all: netlist benches layout

# ---------------------------------------------------------------- package
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------- netlists and benches
netlist: install
	$(PYTHON) -m dasil netlist $(BLOCK)

benches: install
	$(PYTHON) -m dasil benches $(BLOCK)

# ---------------------------------------------------------------- layout
layout: install
	$(KLAYOUT) -zz -r dasil/layout/templates.py -rd block=$(BLOCK) -rd family=design/family.toml -rd out=$(BUILD)/layout
	$(PYTHON) -m dasil.layout.generator $(BLOCK)
	$(KLAYOUT) -zz -r dasil/layout/finish.py -rd block=$(BLOCK) -rd build=$(BUILD)

# ---------------------------------------------------------------- tests
test: install netlist benches
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
