SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/hyalo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables logic test reset crossings clean

all: logic
	signoff sim $(CONFIG) calibrate --corner tt

tables: build/tables/gmid.txt build/tables/delay.txt

build/tables/gmid.txt: tools/gmid_tables.py
	$(PYTHON) tools/gmid_tables.py build/tables

build/tables/delay.txt: tools/delay_tables.py
	$(PYTHON) tools/delay_tables.py build/tables

logic: build/logic/band_select_cosim.so

# vlnggen names its output after the first argument ending in .v and exits 0
# even when verilator fails, so the link and the final test are needed
build/logic/band_select_cosim.so: rtl/band_select_cosim.sv rtl/band_select.sv
	rm -f $@
	mkdir -p build/logic
	ln -sf ../../rtl/band_select_cosim.sv build/logic/band_select_cosim.v
	cd build/logic && ngspice vlnggen -- --build-jobs 1 band_select_cosim.v ../../rtl/band_select.sv > vlnggen.log 2>&1
	test -s $@

# every configuration runs, and any failure fails the target
test: logic tables
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# icarus reset test, run by the sign-off bench "reset" in its own folder
RESET_DIR ?= build/reset
reset:
	mkdir -p $(RESET_DIR)
	iverilog -g2012 -o $(RESET_DIR)/reset_tb.vvp tests/logic/reset_tb.sv rtl/band_select.sv
	vvp -n $(RESET_DIR)/reset_tb.vvp

# shortest benches at the crossings of the ranges, outside CI
CROSSING_BENCHES := op startup tailnoise lostab holdsettle blocks loopgain tank settle model
crossings: logic
	for bench in $(CROSSING_BENCHES); do signoff sim tools/crossings.toml $$bench || exit 1; done
