PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CORNER ?= tt
VDD ?=
T ?=
SEEDS ?= 30
ARRAY_SEEDS ?= 2

# Short process names map onto the named corners of the specification
corner_name = $(or $(filter $(1),tt ss_cold ss_cold_rhigh ff_hot),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot))
AT = $(if $(VDD),--at vdd=$(VDD) --at dvdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: all setup build typ corners mc array check test stimulus clean

all: build

# SET-UP
build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

setup: build/.setup

# LOGIC FOR D_COSIM
build/stadac_decoder.vvp: rtl/stadac_decoder.sv benches/cosim/stadac_decoder_cosim.sv
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s stadac_decoder_cosim -o $@ \
		$(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v \
		rtl/stadac_decoder.sv benches/cosim/stadac_decoder_cosim.sv

build: build/.setup build/stadac_decoder.vvp build/array/stadac_array.gds

# STIMULUS FILES, COMMITTED
stimulus: build/.setup
	$(PYTHON) -m stadac_measure.stimulus

# SIMULATION
typ: build
	signoff sim signoff/stadac.toml sine --corner tt -j 1

corners: build
	@test -n "$(call corner_name,$(CORNER))" || { echo "CORNER must be tt, ss, ff or a corner's name"; exit 2; }
	signoff sim signoff/stadac.toml sine --corner $(call corner_name,$(CORNER)) $(AT) -j 1

mc: build
	@test -n "$(call corner_name,$(CORNER))" || { echo "CORNER must be tt, ss, ff or a corner's name"; exit 2; }
	signoff sim signoff/stadac.toml static --corner $(call corner_name,$(CORNER)) $(AT) --samples $(SEEDS) -j $(JOBS) \
		--out build/mc | tee build/mc.log
	$(PYTHON) -m stadac_measure.worst build/mc $(SEEDS)

# DRAWN ARRAY
build/array/stadac_array.gds: layout/stadac_array.py
	@mkdir -p build/array
	$(KLAYOUT_PYTHON) layout/stadac_array.py $@

# The static bench runs on the extracted array through a copy of the configuration that gives the array its
# layout, unless the configuration gives it already.
build/array/stadac_layout.toml: signoff/stadac.toml
	@mkdir -p build/array
	{ cat $<; grep -q '^name = "stadac_array"' $< || \
		printf '\n[[cell]]\nname = "stadac_array"\nlayout = "build/array/stadac_array.gds"\n'; } > $@

array: build build/array/stadac_layout.toml
	@test -n "$(call corner_name,$(CORNER))" || { echo "CORNER must be tt, ss, ff or a corner's name"; exit 2; }
	signoff run signoff/array.toml -j $(JOBS)
	signoff sim build/array/stadac_layout.toml static --corner $(call corner_name,$(CORNER)) $(AT) \
		--samples $(ARRAY_SEEDS) -j $(JOBS) --out build/array/static | tee build/array/static.log

# CHECKS
test: build/.setup
	$(PYTHON) -m pytest -q tests

check: build test
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
