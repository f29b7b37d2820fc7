# ------------------------------------------------------------------------
# Makefile
# Build, layout and test targets of dasil
# ------------------------------------------------------------------------
BLOCK   ?= coupled_vco_8g7
BUILD   ?= build
RECORD  ?= design/sized/$(BLOCK).toml
VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
KLAYOUT ?= klayout

export PDK          := ihp-sg13g2
export PDK_ROOT     ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

TABLE_SOURCES := dasil/tables.py dasil/spice.py dasil/mim.py dasil/charts.py dasil/netlist.py \
                 templates/tables_sweep.sp.j2 templates/tables_cmim.sp.j2

SIZER_SOURCES := design/family.toml dasil/sizer.py dasil/sweep.py dasil/tank.py dasil/family.py dasil/mim.py dasil/tables.py \
                 dasil/netlist.py dasil/estimate.py dasil/wiring.py design/wiring_estimate.toml \
                 templates/sized_record.toml.j2 signoff/$(BLOCK).limits.toml signoff/$(BLOCK).toml

.PHONY: all install tables size check-tables check-fo check-sizer netlist benches layout check-layout \
        check-wiring check-extracted estimate test clean

# ---------------------------------------------------------------- default block
# The block is sized into build/sized, and built from its committed record.
all: tables size netlist benches layout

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

# ---------------------------------------------------------------- sizer and its proof
size: $(BUILD)/sized/$(BLOCK).toml

$(BUILD)/sized/$(BLOCK).toml: $(SIZER_SOURCES) $(BUILD)/tables/manifest.json
	$(PYTHON) -m dasil.sizer $(BLOCK) --family design/family.toml --tables $(BUILD)/tables --build $(BUILD)

check-sizer: $(VENV)/installed | $(BUILD)/tables/manifest.json
	$(PYTHON) -m dasil.check_fo --label check-sizer --tables $(BUILD)/tables --work $(BUILD)/check-fo \
		--cases tests/cases/sizer_cases.toml tests/cases/fo_cases.toml

# ---------------------------------------------------------------- netlists and benches
netlist: install
	$(PYTHON) -m dasil --family $(RECORD) netlist $(BLOCK)

benches: install
	$(PYTHON) -m dasil --family $(RECORD) benches $(BLOCK)

# ---------------------------------------------------------------- layout
# The kit's PCell library writes its preprocessed modules under a fixed name
# in the temporary folder and deletes them, so layouts built side by side
# (the faults of one signoff run) each take a temporary folder of their own.
layout: install
	scratch=$$(mktemp -d) && \
	TMPDIR=$$scratch $(KLAYOUT) -zz -r dasil/layout/templates.py -rd block=$(BLOCK) -rd family=$(RECORD) \
		-rd out=$(BUILD)/layout && \
	$(PYTHON) -m dasil.layout.generator $(BLOCK) --family $(RECORD) --templates $(BUILD)/layout/templates.json && \
	TMPDIR=$$scratch $(KLAYOUT) -zz -r dasil/layout/finish.py -rd block=$(BLOCK) -rd build=$(BUILD); \
	status=$$?; rm -rf $$scratch; exit $$status

# Rings, mirror symmetry, LU.b and the wide-metal spaces of the built GDS,
# measured by the project's own script
check-layout:
	$(KLAYOUT) -zz -r dasil/layout/checks.py -rd block=$(BLOCK) -rd gds=$(BUILD)/gds/$(BLOCK).gds \
		-rd out=$(BUILD)/layout/$(BLOCK).checks.json

# ---------------------------------------------------------------- layout estimate and its checks
# The estimate is fitted outside CI on the layout size cases and committed;
# RUN names the run in the file it writes.
estimate: $(VENV)/installed
	$(PYTHON) -m dasil.estimate fit --run $(RUN)

# Each tank and source net of the built layout against the estimate
check-wiring: $(VENV)/installed
	signoff extract signoff/$(BLOCK).toml --to $(BUILD)/wiring
	$(PYTHON) -m dasil.estimate check $(BLOCK) --netlist $(BUILD)/wiring/$(BLOCK).spice --family $(RECORD)

# The equations with the estimate against signoff's extracted benches, after a signoff run
check-extracted: $(VENV)/installed | $(BUILD)/tables/manifest.json
	$(PYTHON) -m dasil.check_extracted $(BLOCK) --tables $(BUILD)/tables \
		--values $(BUILD)/signoff/$(BLOCK)/spec/values.csv --family $(RECORD)

# ---------------------------------------------------------------- tests
test: install tables netlist benches
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
