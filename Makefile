VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/juris.toml
RTL := rtl/juris_sar.sv
COSIM := benches/cosim/juris_sar_cosim.sv

.PHONY: all setup logic layout core-png test convert signoff datasheet crossings clean

JOBS ?= 4
DRAWN := juris_phase juris_frontend juris_comparator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: logic layout

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

setup: $(PYTHON)

# The wrapper goes first, so that its timescale covers juris_sar.
build/cosim/juris_sar.vvp: $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(COSIM) $(RTL)

logic: build/cosim/juris_sar.vvp
	verilator --lint-only -Wall $(RTL)

# LAYOUT
# Each script draws its cell and writes build/gds/CELL.gds.
build/gds/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@

build/gds/juris_comparator.gds: layout/juris_comparator_unit.py

layout: $(DRAWN:%=build/gds/%.gds)

# The README's picture of the drawn core, doc/juris_core.png, from the built GDS.
core-png: layout
	klayout -zz -r layout/render.py

test: $(PYTHON) logic layout
	$(PYTHON) -m pytest -q tests

# The codes are shown whatever the verdict, and signoff's exit status is kept.
convert: $(PYTHON) logic layout
	signoff sim $(CONFIG) convert --corner tt; status=$$?; \
	cat build/signoff/juris.sim.convert/spec/convert/tt/command.log; exit $$status

signoff: $(PYTHON) logic layout
	signoff run $(CONFIG)

# The datasheet's plots and table of rows, from the figures of the last `make signoff`.
datasheet: $(PYTHON)
	$(PYTHON) -m juris.plots
	$(PYTHON) -m juris.datasheet

# Outside CI: each block's shortest bench at the crossings of signoff's corners. The table
# is written whatever the verdict, and the verdict is kept.
crossings: $(PYTHON) logic layout
	signoff run crossings/juris_crossings.toml --only spec -j $(JOBS); status=$$?; \
	$(PYTHON) -m juris.crossings && exit $$status

clean:
	rm -rf build
