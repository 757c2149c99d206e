SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
FLOW_CORES ?= 2

CORNER ?= tt
VDD ?=
T ?=
SEEDS ?= 30
ARRAY_SEEDS ?= 2

# Short process names map onto the named corners of the specification
corner_name = $(or $(filter $(1),tt ss_cold ss_cold_rhigh ff_hot),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot))
AT = $(if $(VDD),--at vdd=$(VDD) --at dvdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: all setup build typ corners mc model model-check trim array crossings pdphase sines flow logic check test stimulus datasheet clean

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

# ROUTED DECODER
# The stock flow at 20 MHz, then its gate netlist on the PDK's transistor cells for the standby and power benches
FLOW_SOURCES := rtl/stadac_decoder.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/figures.py)

build/flow/stadac_decoder.v: $(FLOW_SOURCES)
	PDK_ROOT=$(PDK_ROOT) NUM_CORES=$(FLOW_CORES) flow/run.sh build/flow

build/flow/stadac_decoder.sp: build/flow/stadac_decoder.v flow/spice_netlist.py
	$(PYTHON) -m flow.spice_netlist build/flow/stadac_decoder.cdl $< $@ --spef build/flow/stadac_decoder.spef \
		--supply VDD=DVDD --supply VSS=VSS

flow: build/flow/stadac_decoder.sp

build: build/.setup build/stadac_decoder.vvp build/array/stadac_array.gds build/flow/stadac_decoder.sp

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

# Model against the transistors for each fixed seed, worst INL difference and SFDR
model: build
	@test -n "$(call corner_name,$(CORNER))" || { echo "CORNER must be tt, ss, ff or a corner's name"; exit 2; }
	signoff sim signoff/stadac.toml model --corner $(call corner_name,$(CORNER)) $(AT) --samples $(SEEDS) -j $(JOBS) \
		--out build/model | tee build/model.log
	$(PYTHON) -m stadac_measure.worst build/model $(SEEDS) model

# The sine bench and the model on the nominal device at one corner: the model's copy of the sine bench's record
# against the transistors'
CHECK_CORNER = $(call corner_name,$(CORNER))

model-check: build
	@test -n "$(CHECK_CORNER)" || { echo "CORNER must be tt, ss, ff or a corner's name"; exit 2; }
	rm -rf build/model-check/$(CHECK_CORNER)
	@mkdir -p build/model-check
	signoff sim signoff/stadac.toml sine model --corner $(CHECK_CORNER) $(AT) --samples 0 -j 2 --out build/model-check/$(CHECK_CORNER) \
		| tee build/model-check/$(CHECK_CORNER).log
	$(PYTHON) -m stadac_measure.model compare build/model-check/$(CHECK_CORNER)

# The trim search on 30 seeds at the four corners, then each corner's codes, worst residual and worst drift. The
# summary runs even where a seed failed or a row is missed, and the target then fails.
TRIM_CORNERS := tt,ss_cold,ss_cold_rhigh,ff_hot

trim: build
	signoff sim signoff/stadac.toml trim --corner $(TRIM_CORNERS) --samples 30 -j $(JOBS) --out build/trim \
		| tee build/trim.log; status=$$?; \
		$(PYTHON) -m stadac_measure.trim summary build/trim 30 $(TRIM_CORNERS) | tee -a build/trim.log && exit $$status

# DRAWN ARRAY
build/array/stadac_array.gds: layout/stadac_array.py build/.setup
	@mkdir -p build/array
	$(PYTHON) layout/stadac_array.py $@

# The array's own checks, then the static sweep on the extracted array at one corner
array: build
	@test -n "$(call corner_name,$(CORNER))" || { echo "CORNER must be tt, ss, ff or a corner's name"; exit 2; }
	signoff run signoff/array.toml -j $(JOBS)
	signoff sim signoff/stadac.toml static --corner $(call corner_name,$(CORNER)) $(AT) --samples $(ARRAY_SEEDS) \
		-j $(JOBS) --out build/array/static | tee build/array/static.log
	$(PYTHON) -m stadac_measure.worst build/array/static $(ARRAY_SEEDS)

# CLOSING RUNS, ONCE OUTSIDE CI
CLOSING := signoff/extra/closing.toml
CROSSINGS := ss_hot_rlow,ss_hot_rhigh,ff_low_hot_rlow,ff_low_hot_rhigh,ff_cold_rlow,ff_cold_rhigh
PHASES := 0,6.25e-9,12.5e-9,18.75e-9,25e-9,31.25e-9,37.5e-9,43.75e-9

crossings: build
	signoff sim $(CLOSING) loop static function wakeup startup --corner $(CROSSINGS) --samples 2 -j $(JOBS) \
		--out build/crossings | tee build/crossings.log

pdphase: build
	signoff sim $(CLOSING) pdphase --corner tt,ss_cold --at pd_phase=$(PHASES) -j $(JOBS) \
		--out build/pdphase | tee build/pdphase.log

# The sine at the other corners, at the crossings and on seeds 1 to 3 at tt, each row at its own corners
sines: build
	signoff sim $(CLOSING) sine -j $(JOBS) --out build/sines | tee build/sines.log

# DATASHEET
# From the last `make check`: its sign-off runs leave their folders and figures under build/signoff
SIGNOFF_RUNS ?= build/signoff

datasheet: build/.setup
	$(PYTHON) doc/plots.py $(SIGNOFF_RUNS)/stadac/spec
	$(PYTHON) doc/datasheet.py $(SIGNOFF_RUNS)

# LOGIC
# The benches compile rtl/ afresh in their own folder rather than reuse build/stadac_decoder.vvp, so a patched copy
# tests its own decoder
logic:
	SIGNOFF_DIR=build/logic benches/logic/run.sh
	$(MAKE) flow

# CHECKS
test: build/.setup
	$(PYTHON) -m pytest -q tests

# Each configuration's wall and CPU time is printed, because CI's time is part of the design
check: build test
	@status=0; for config in $(CONFIGS); do \
		TIMEFORMAT="CPU: signoff run $$config: %R s wall, %U s user, %S s system"; \
		time signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
