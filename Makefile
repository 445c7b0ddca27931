# scant: build, views, tests and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CELLS := CLKINV_1 TAP TIEHL
SIGNOFF ?= signoff

.PHONY: all library views test widest signoff check pending clean

all: library

$(VENV)/installed: pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11) and "scant needs Python 3.11; set PYTHON=python3.11")'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# draw every cell and write its views under build/
library: $(VENV)/installed
	$(PY) -m scant.build --build $(BUILD) $(CELLS)

# copy the built views into the committed folders
views: library
	mkdir -p lef verilog cells/spice
	cp $(BUILD)/views/lef/*.lef lef/
	cp $(BUILD)/views/verilog/*.v verilog/
	cp $(BUILD)/views/spice/*.spice cells/spice/

test: $(VENV)/installed
	$(PY) -m pytest -v

# the cells at the widest fingers of the template, through the drawn checks and logic
WIDEST := $(BUILD)/widest
widest: $(VENV)/installed
	$(PY) -m scant.build --build $(WIDEST) --sizes tests/cases/widest $(CELLS)
	$(SIGNOFF) run signoff/scant.toml --only drc,abutment,lvs,lef,logic \
		-D mag=$(WIDEST)/mag -D spice=$(WIDEST)/views/spice -D lef=$(WIDEST)/views/lef -D verilog=$(WIDEST)/views/verilog

signoff: library
	$(SIGNOFF) run signoff/scant.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: library test widest signoff pending

clean:
	rm -rf $(BUILD)
