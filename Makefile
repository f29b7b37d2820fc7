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

TABLE_SOURCES := dasil/tables.py dasil/spice.py dasil/mim.py dasil/charts.py dasil/netlist.py \
                 templates/tables_sweep.sp.j2 templates/tables_cmim.sp.j2

.PHONY: all install tables check-tables check-fo netlist benches layout test clean

# ---------------------------------------------------------------- default block
all: tables netlist benches layout

# ---------------------------------------------------------------- package
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------- gm/ID and capacitance tables
# The manifest is written last, so a build that stops part-way is run again.
tables: $(BUILD)/tables/manifest.json

$(BUILD)/tables/manifest.json: $(VENV)/installed $(TABLE_SOURCES)
	$(PYTHON) -m dasil --build $(BUILD) tables --plot

check-tables: tables
	$(PYTHON) -m dasil.crosscheck --tables $(BUILD)/tables --work $(BUILD)/crosscheck \
		--report $(BUILD)/tables/crosscheck.json

# ---------------------------------------------------------------- tank equations against the benches
# The tables are an order-only prerequisite, so a copy of the project with
# its build (a planted fault) runs the check without building them again.
check-fo: $(VENV)/installed | $(BUILD)/tables/manifest.json
	$(PYTHON) -m dasil.check_fo --tables $(BUILD)/tables --work $(BUILD)/check-fo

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
test: install tables netlist benches
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
