# scant: build, views, tests and sign-off

# Python 3.11 where it is on PATH, so that a newer python3 does not stop the build
PYTHON ?= $(shell command -v python3.11 2>/dev/null || echo python3)
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CELLS := CLKINV_1 CLKBUF_4 DLY4 FILL_1 FILL_2 TAP TIEHL
SIGNOFF ?= signoff
# cells laid out at once, one process each
JOBS ?= $(shell nproc)

.DELETE_ON_ERROR:
.PHONY: all library layouts characterise views div2-width test widest widest-layouts bootstrap mu starts stated compare block block-report \
	layout-bench signoff check pending clean

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/sky130A

all: block

$(VENV)/installed: pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11) and "scant needs Python 3.11; set PYTHON=python3.11")'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# A cell is laid out again only when its sizes or the code that draws it change. The drawn form is written
# last, so a cell whose build failed is built again on the next run.
LAYOUT_SOURCES := $(wildcard scant/layout/*.py scant/cells/*.py) scant/template.py scant/build.py
LAYOUTS := $(CELLS:%=$(BUILD)/layout/%.json)

# draw every cell and write its views under build/, the cells in parallel
library: $(VENV)/installed
	@$(MAKE) --no-print-directory -j$(JOBS) layouts

layouts: $(LAYOUTS)

$(BUILD)/layout/%.json: cells/sizes/%.toml $(LAYOUT_SOURCES) $(VENV)/installed
	$(PY) -m scant.build --build $(BUILD) --jobs 1 $*

# extract every cell, characterise it at each corner and write Liberty and Verilog
CHAR_SOURCES := $(wildcard scant/char/*.py) scant/spice.py
LIBERTY := $(BUILD)/views/lib/scant_tt_025C_1v80.lib $(BUILD)/views/lib/scant_ss_100C_1v60.lib
characterise: library
	@$(MAKE) --no-print-directory $(LIBERTY)

$(LIBERTY) &: $(LAYOUTS) $(CHAR_SOURCES)
	$(PY) -m scant.char --build $(BUILD)

# copy the built views and the placer's reports into the committed folders
views: characterise
	mkdir -p lef lib verilog cells/spice reports/layout
	cp $(BUILD)/views/lef/*.lef lef/
	cp $(BUILD)/views/lib/*.lib lib/
	cp $(BUILD)/views/verilog/*.v verilog/
	cp $(BUILD)/views/spice/*.spice cells/spice/
	cp $(BUILD)/reports/layout/*.txt reports/layout/

# DIV2 laid out by its blocks and drawn under build/div2 beside the tap, its report copied, and the drawn checks
# run on it alone; where the layout stops, the report says where
DIV2 := $(BUILD)/div2
div2-width: $(VENV)/installed
	rm -rf $(DIV2)
	mkdir -p reports/layout
	$(PY) -m scant.build --build $(DIV2) --jobs 2 --record-stopped DIV2 TAP; status=$$?; \
		cp $(DIV2)/reports/layout/DIV2.txt reports/layout/ || exit 1; \
		if [ $$status != 0 ]; then echo "div2-width: DIV2 was not laid out; reports/layout/DIV2.txt says where it stopped"; exit 1; fi
	$(SIGNOFF) run signoff/div2.toml --only drc,lvs,lef

# the block tests read the routed block and the extracted cells
test: block
	$(PY) -m pytest -v

# the drawn checks and logic on cells built under another folder; their function, and so the
# committed Verilog and Liberty that logic reads, does not change with the sizes
drawn = $(SIGNOFF) run signoff/scant.toml --only drc,abutment,lvs,lef,logic \
	-D mag=$(1)/mag -D spice=$(1)/views/spice -D lef=$(1)/views/lef

# the cells at the widest fingers of the template, beside copies of the library's other cells
WIDEST := $(BUILD)/widest
WIDEST_CELLS := CLKINV_1 TIEHL CLKBUF_4
WIDEST_LAYOUTS := $(WIDEST_CELLS:%=$(WIDEST)/layout/%.json)
widest: library
	@$(MAKE) --no-print-directory -j$(JOBS) widest-layouts
	mkdir -p $(WIDEST)/mag $(WIDEST)/views/spice $(WIDEST)/views/lef
	for cell in $(filter-out $(WIDEST_CELLS),$(CELLS)); do \
		cp $(BUILD)/mag/$$cell.mag $(WIDEST)/mag/ && cp $(BUILD)/views/lef/$$cell.lef $(WIDEST)/views/lef/ && \
		cp $(BUILD)/views/spice/$$cell.spice $(WIDEST)/views/spice/ || exit 1; \
	done
	$(call drawn,$(WIDEST))

widest-layouts: $(WIDEST_LAYOUTS)

$(WIDEST)/layout/%.json: tests/cases/widest/%.toml $(LAYOUT_SOURCES) $(VENV)/installed
	$(PY) -m scant.build --build $(WIDEST) --sizes tests/cases/widest --jobs 1 $*

# the bootstrap inverter of the mu fit, beside the other cells as committed
BOOTSTRAP := $(BUILD)/bootstrap
bootstrap: library
	rm -rf $(BOOTSTRAP)
	mkdir -p $(BOOTSTRAP)/views
	cp -r $(BUILD)/mag $(BOOTSTRAP)/
	cp -r $(BUILD)/views/spice $(BUILD)/views/lef $(BOOTSTRAP)/views/
	$(PY) -m scant.build --build $(BOOTSTRAP) --sizes tests/cases/bootstrap CLKINV_1
	$(call drawn,$(BOOTSTRAP))

# fit mu from the bootstrap inverter, check it by an inverter at beta = mu at FO4, and keep the figures
FIT := $(BUILD)/fit
mu: $(VENV)/installed
	$(PY) -m scant.build --build $(BOOTSTRAP) --sizes tests/cases/bootstrap CLKINV_1
	$(PY) -m scant.fit --bootstrap $(BOOTSTRAP) --build $(FIT)
	cp $(FIT)/mu.toml cells/sizes/mu.toml

# the logical-effort start sizes of the sized cells at the fitted mu
starts: $(VENV)/installed
	$(PY) -m scant.start --out $(BUILD)/sizes
	cp $(BUILD)/sizes/*.toml cells/sizes/

# DLY4's rise and fall at each corner, from its bench through signoff sim on the drawn start, as its stated delay
stated: library
	$(PY) -m scant.stated DLY4 --write

# time the layout of the library's placed cells and the bench cases, one process each, on one core at a time
layout-bench: $(VENV)/installed
	$(PY) -m scant.layout.bench --out $(BUILD)/reports/layout_bench.md

# measure each library cell beside its nearest kit cell into reports/kit_comparison.md
compare: library
	$(PY) -m scant.compare --build $(BUILD)/compare -D mag=$(BUILD)/mag

# place and route a block of every row cell, stream its GDS and time it at both corners
BLOCK := $(BUILD)/block
CORNERS := tt_025C_1v80 ss_100C_1v60
RULES_tt_025C_1v80 := nom
RULES_ss_100C_1v60 := max
define timing
	@echo "== block: timing at $(1)"
	BLOCK=$(abspath $(BLOCK)) VIEWS=$(abspath $(BUILD)/views) CORNER=$(1) \
		RULES=$(KIT)/libs.tech/openlane/rules.openrcx.sky130A.$(RULES_$(1)).calibre \
		openroad -exit -no_init block/timing.tcl > $(BLOCK)/timing_$(1).log 2>&1 || { tail -20 $(BLOCK)/timing_$(1).log; false; }
	@grep -E 'violations|wrote' $(BLOCK)/timing_$(1).log

endef

block: characterise
	@$(MAKE) --no-print-directory $(BLOCK)/done

$(BLOCK)/done: $(LAYOUTS) $(LIBERTY) $(wildcard block/*)
	rm -f $@
	@echo "== block: netlist from the built cells"
	$(PY) block/generate.py --out $(BLOCK)
	set -o pipefail; cd $(BLOCK) && BLOCK=$(abspath $(BLOCK)) VIEWS=$(abspath $(BUILD)/views) \
		openroad -exit -no_init $(CURDIR)/block/flow.tcl 2>&1 | tee flow.log | grep --line-buffered -E '^(== |\[ERROR|Error)'
	@echo "== block: each cell's GDS from Magic"
	MAG=$(abspath $(BUILD)/mag) GDS=$(abspath $(BLOCK))/gds CELLS="$(CELLS)" \
		magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/sky130A.magicrc block/cells.tcl > $(BLOCK)/cells.log 2>&1
	@grep -q '^SCANT-DONE' $(BLOCK)/cells.log || { grep -m1 SCANT-ERROR $(BLOCK)/cells.log; echo "block: Magic wrote no cell GDS, see $(BLOCK)/cells.log"; false; }
	@echo "== block: GDS of the block"
	klayout -b -r block/stream.py -rd design=$(BLOCK)/6_final.def -rd gds=$(BLOCK)/gds -rd out=$(BLOCK)/6_final.gds \
		-rd map=$(KIT)/libs.tech/klayout/tech/sky130A.map \
		-rd lefs="$(KIT)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef $(wildcard $(BUILD)/views/lef/*.lef)"
	$(foreach corner,$(CORNERS),$(call timing,$(corner)))
	$(PY) block/report.py --block $(BLOCK) --out $(BLOCK)/block_timing.md $(CORNERS)
	klayout -b -r block/picture.py -rd gds=$(BLOCK)/6_final.gds -rd lyp=$(KIT)/libs.tech/klayout/tech/sky130A.lyp -rd out=$(BLOCK)/block.png
	touch $@

# copy the block's timing report and picture into the committed folders
block-report: block
	cp $(BLOCK)/block_timing.md reports/
	cp $(BLOCK)/block.png doc/

signoff: characterise block
	$(SIGNOFF) run signoff/scant.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: characterise block test widest bootstrap signoff pending

clean:
	rm -rf $(BUILD)
