VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/juris.toml
RTL := rtl/juris_sar.sv
COSIM := benches/cosim/juris_sar_cosim.sv

.PHONY: all setup logic test convert signoff clean

all: logic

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

test: $(PYTHON) logic
	$(PYTHON) -m pytest -q tests

convert: $(PYTHON) logic
	signoff sim $(CONFIG) convert --corner tt
	@cat build/signoff/juris.sim.convert/spec/convert/tt/command.log

signoff: $(PYTHON) logic
	signoff run $(CONFIG)

clean:
	rm -rf build
