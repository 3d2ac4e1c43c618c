SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/hyalo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup plot-setup tables logic layout extracted test reset logic-bench cosim-smoke flow crossings record \
	powerup-calibrate pushing-sine clean

# the benches that signoff starts as python3 take the venv's interpreter from the path
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# gdstk and KLayout's module in one interpreter: a venv over KLayout's python
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT_PYTHON ?= $(VENV)/bin/python
PIP := $(VENV)/bin/python -m pip --disable-pip-version-check
SETUP := $(VENV)/packages.txt
PLOT_SETUP := $(VENV)/plot-packages.txt

all: setup logic extracted
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

setup: $(SETUP)

$(SETUP):
	$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "no KLayout python module in $(KLAYOUT_PYTHON)" >&2; exit 1; }
	$(KLAYOUT_PYTHON) -m venv --system-site-packages $(VENV)
	$(PIP) install --quiet --no-cache-dir "numpy>=2" scipy pytest gdstk
	$(PIP) freeze > $@

# matplotlib for the calibration record's and the datasheet's plots, which CI does not draw
plot-setup: $(PLOT_SETUP)

$(PLOT_SETUP): $(SETUP)
	$(PIP) install --quiet --no-cache-dir matplotlib
	$(PIP) freeze > $@

record: $(PLOT_SETUP)

tables: build/tables/gmid.txt build/tables/delay.txt

build/tables/gmid.txt: tools/gmid_tables.py | $(SETUP)
	$(PYTHON) tools/gmid_tables.py build/tables

build/tables/delay.txt: tools/delay_tables.py | $(SETUP)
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

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/kit.py | $(SETUP)
	$(LAYOUT_PYTHON) layout/core.py $@

# Magic's netlist with each device's fingers joined, which the models configuration simulates
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/gds/core.gds circuit/core.sp tools/merge_fingers.py | $(SETUP)
	signoff extract signoff/core.toml core
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice $@

doc/plots/core_layout.png: build/gds/core.gds tools/layout_png.py | $(SETUP)
	mkdir -p doc/plots
	$(LAYOUT_PYTHON) tools/layout_png.py $< $@ 700

# every configuration runs, and any failure fails the target
test: setup logic build/tables/gmid.txt layout extracted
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

# verilator self-checking bench, run by the sign-off bench "logic" in its own folder
LOGIC_DIR ?= build/logic-bench
logic-bench:
	mkdir -p $(LOGIC_DIR)
	verilator --binary --timing --no-sched-zero-delay -j 2 --Mdir $(LOGIC_DIR) --top-module band_select_bench \
		-o band_select_bench tests/logic/band_select_bench.sv rtl/band_select.sv \
		> $(LOGIC_DIR)/build.log 2>&1 || { cat $(LOGIC_DIR)/build.log; exit 1; }
	$(LOGIC_DIR)/band_select_bench

# the logic alone in d_cosim at typical, two searches, run by pytest in its own folder
COSIM_DIR ?= build/cosim-smoke
cosim-smoke: logic
	$(PYTHON) tests/logic/run_cosim_smoke.py $(COSIM_DIR)

# calibration record through the model over the supply range at each process corner and over
# five mismatch seeds at typical, outside CI; its table and plot go into the datasheet, misses too
RECORD_DIR ?= build/record
record: extracted
	signoff sim tools/record.toml calibration -j 2 --samples 5 --out $(RECORD_DIR); status=$$?; \
	$(PYTHON) tools/record_table.py $(RECORD_DIR) doc/calibration_record.rst doc/plots/calibration_record.png || status=1; \
	exit $$status

# shortest benches at the crossings of the ranges, outside CI
CROSSING_BENCHES := op startup tailnoise lostab holdsettle blocks loopgain tank settle quad_low_top quad quad_range calibrate_quad model
crossings: logic layout extracted
	for bench in $(CROSSING_BENCHES); do signoff sim tools/crossings.toml $$bench || exit 1; done

# one calibration from a cold supply at the slow corner, en 2 us after vdd, outside CI
powerup-calibrate: logic extracted
	signoff sim tools/outside.toml calibrate_powerup --corner slow

# the model bench's supply step against a 1 MHz sine on vdd, at the band and vtune given, outside CI
PUSHING_CORNER ?= tt
PUSHING_BAND ?= 3
PUSHING_TUNE ?= 0.46
pushing-sine: extracted
	PUSHING_BAND=$(PUSHING_BAND) PUSHING_TUNE=$(PUSHING_TUNE) signoff sim tools/outside.toml pushing_sine --corner $(PUSHING_CORNER)

# the band-select logic through the kit's stock OpenROAD flow, with its slack and violations
FLOW_DIR ?= build/flow
flow:
	flow/run.sh $(FLOW_DIR)
