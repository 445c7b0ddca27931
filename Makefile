# scant: build, views, tests and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CELLS := CLKINV_1 FILL_1 FILL_2 TAP TIEHL
SIGNOFF ?= signoff

.PHONY: all library characterise views test widest bootstrap compare signoff check pending clean

all: characterise

$(VENV)/installed: pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11) and "scant needs Python 3.11; set PYTHON=python3.11")'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# draw every cell and write its views under build/
library: $(VENV)/installed
	$(PY) -m scant.build --build $(BUILD) $(CELLS)

# extract every cell, characterise it at each corner and write Liberty and Verilog
characterise: library
	$(PY) -m scant.char --build $(BUILD)

# copy the built views into the committed folders
views: characterise
	mkdir -p lef lib verilog cells/spice
	cp $(BUILD)/views/lef/*.lef lef/
	cp $(BUILD)/views/lib/*.lib lib/
	cp $(BUILD)/views/verilog/*.v verilog/
	cp $(BUILD)/views/spice/*.spice cells/spice/

test: $(VENV)/installed
	$(PY) -m pytest -v

# the drawn checks and logic on cells built under another folder; their function, and so the
# committed Verilog and Liberty that logic reads, does not change with the sizes
drawn = $(SIGNOFF) run signoff/scant.toml --only drc,abutment,lvs,lef,logic \
	-D mag=$(1)/mag -D spice=$(1)/views/spice -D lef=$(1)/views/lef

# the cells at the widest fingers of the template
WIDEST := $(BUILD)/widest
widest: $(VENV)/installed
	$(PY) -m scant.build --build $(WIDEST) --sizes tests/cases/widest $(CELLS)
	$(call drawn,$(WIDEST))

# the bootstrap inverter of the mu fit, beside the other cells as committed
BOOTSTRAP := $(BUILD)/bootstrap
bootstrap: $(VENV)/installed
	$(PY) -m scant.build --build $(BOOTSTRAP) $(filter-out CLKINV_1,$(CELLS))
	$(PY) -m scant.build --build $(BOOTSTRAP) --sizes tests/cases/bootstrap CLKINV_1
	$(call drawn,$(BOOTSTRAP))

# measure each library cell beside its nearest kit cell into reports/kit_comparison.md
compare: library
	$(PY) -m scant.compare --build $(BUILD)/compare -D mag=$(BUILD)/mag

signoff: characterise
	$(SIGNOFF) run signoff/scant.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: characterise test widest bootstrap signoff pending

clean:
	rm -rf $(BUILD)
