# ==============================================================================
# Makefile : build, tests and benches of Snecta
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/snecta.toml
CORNER  ?= tt

# The layout scripts need the klayout module, which the venv does not hold.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# Kit cell models for Icarus, read as libraries so only the cells in use are
# elaborated. UNIT_DELAY is left empty: the cells switch in zero time.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS  := -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v
IVERILOG    := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=

# The benches' post scripts run as python3 and need numpy from the venv.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl synth flow ip model cdac drivers layout figures results test converter bench reltol converter_reltol crossings crossings_comparator mismatch signoff pending clean

all: venv rtl synth flow ip model cdac drivers layout

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s sar_logic -o $@ $^ $(KIT_MODELS)

# The netlist that the converter deck, the logic benches and the flow all use
synth: build/synth/sar_logic.v

build/synth/sar_logic.v: rtl/sar_logic.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c rtl/synth.tcl -- $@ build/synth/stat.txt

# The kit's stock OpenROAD flow places and routes the synthesised netlist. It
# runs from the top each time, in its own work folder, so nothing is written
# under FLOW_HOME and no stale stage is kept. The sub-make gets none of this
# make's flags or variables.
FLOW_CORES   ?= 2
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sar_logic/base
FLOW_FILES   := $(addprefix $(FLOW_RESULTS)/6_final.,v spef sdc odb)

flow: $(FLOW_FILES)

$(FLOW_FILES) &: build/synth/sar_logic.v flow/config.mk flow/sar_logic.sdc
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@echo "flow: log in $(FLOW_WORK)/flow.log"
	@start=$$(date +%s); load=$$(cut -d' ' -f1 /proc/loadavg); \
	env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) \
		> $(FLOW_WORK)/flow.log 2>&1 || { tail -n 30 $(FLOW_WORK)/flow.log; exit 1; }; \
	echo "flow: $$(( $$(date +%s) - start )) s on $(FLOW_CORES) cores, load average $$load at the start" \
		| tee $(FLOW_WORK)/wall_time.txt
	@for file in $(FLOW_FILES); do test -s $$file || { echo "flow: $$file is missing"; exit 1; }; done
	@touch $(FLOW_FILES)

# The model benches compile their own copy; this build shows that it compiles.
model: build/model/snecta_model.vvp

build/model/snecta_model.vvp: model/snecta_model.sv model/snecta_model_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

cdac: build/analog/cdac.spice
	cmp $< analog/cdac.spice

build/analog/cdac.spice: analog/cdac_gen.py
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# One flat driver netlist per bit, each parameter a number, for netgen and
# the layout: bits 8 to 0, those of bits 4 and 2 tracking the input and those
# of bits 3 and 1 grounded while sample is high
DRIVER_CELLS    := 256 128 64 32 track_16 ground_8 track_4 ground_2 1
DRIVER_NETLISTS := $(DRIVER_CELLS:%=build/analog/dac_driver_%.spice)
DRIVER_LAYOUTS  := $(DRIVER_CELLS:%=build/layout/dac_driver_%.gds)

drivers: $(DRIVER_NETLISTS)
	@for cell in $(DRIVER_CELLS); do cmp build/analog/dac_driver_$$cell.spice analog/dac_driver_$$cell.spice || exit 1; done

$(DRIVER_NETLISTS) &: analog/dac_driver_gen.py analog/dac_driver.spice
	@mkdir -p $(@D)
	$(PYTHON) $< $(@D)

layout: build/layout/comparator.gds build/layout/sampler.gds build/layout/cdac.gds $(DRIVER_LAYOUTS)

# The IP top: sar_core with the routed logic's cells on its pins
KIT_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

ip: build/ip/snecta_cosim.vvp

build/ip/snecta.spice: analog/snecta_gen.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef
	$(PYTHON) $< --netlist $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	    --liberty $(KIT_LIBERTY) --kit-spice $(KIT_SPICE) --out $(@D)

build/ip/snecta_cosim.vvp: build/ip/snecta.spice
	$(IVERILOG) -s snecta_cosim -o $@ build/ip/snecta_cosim.sv build/ip/snecta_logic.v $(KIT_MODELS)

build/layout/comparator.gds: layout/comparator.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) $< $@

build/layout/sampler.gds: layout/sampler.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) $< $@

build/layout/cdac.gds: layout/cdac.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) $< $@

build/layout/dac_driver_%.gds: layout/dac_driver.py analog/dac_driver_%.spice
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) $< $* $@

# The plots run their benches at the worst corner of each row in RUN, or at
# FIGURE_CORNER when it is given.
RUN           ?= build/signoff/snecta
FIGURE_CORNER ?=

figures: doc/figures/comparator_layout.png doc/figures/sampler_layout.png doc/figures/cdac_layout.png all
	$(PYTHON) doc/figures/figures.py --run $(RUN) $(if $(FIGURE_CORNER),--corner $(FIGURE_CORNER))

doc/figures/comparator_layout.png: build/layout/comparator.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

doc/figures/sampler_layout.png: build/layout/sampler.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

doc/figures/cdac_layout.png: build/layout/cdac.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

doc/figures/dac_driver_layout.png: build/layout/dac_driver_256.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

# The datasheet's results table from the signoff run in RUN, made on COMMIT
COMMIT ?= $(shell git rev-parse --short HEAD)

results: venv
	$(PYTHON) doc/results.py --run $(RUN) --commit $(COMMIT)

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

converter: all
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER)
	@cat build/signoff/snecta.sim.converter/spec/converter/$(CORNER)/post.log

bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The sampler deck at tt once more with reltol ten times tighter
RELTOL_DIR := build/reltol

reltol: all
	$(SIGNOFF) sim $(CONFIG) sampler_sfdr --corner tt
	rm -rf $(RELTOL_DIR)
	cp -r build/signoff/snecta.sim.sampler_sfdr/spec/sampler_sfdr/tt $(RELTOL_DIR)
	sed -i 's/^\.options reltol=1e-5$$/.options reltol=1e-6/' $(RELTOL_DIR)/run.sp
	grep -q '^\.options reltol=1e-6$$' $(RELTOL_DIR)/run.sp
	cd $(RELTOL_DIR) && SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/snecta.sim.sampler_sfdr/spice ngspice -b run.sp > run.log
	SIGNOFF_VDD=1.8 SIGNOFF_DIR=$(RELTOL_DIR) $(PYTHON) measure/sampler_post.py

# The converter at tt with reltol=1e-5, beside the deck's default
converter_reltol: all
	$(SIGNOFF) sim $(CONFIG) converter --corner tt --out build/converter_default
	$(SIGNOFF) sim bench/reltol.toml converter --corner tt --out build/converter_reltol
	@grep -h '^input' build/converter_default/spec/converter/tt/post.log build/converter_reltol/spec/converter/tt/post.log

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ------------------------------------------------------------------------------

crossings: all
	$(PYTHON) bench/crossings.py

# The comparator alone, once it is simulated from its extracted layout
crossings_comparator: all
	$(PYTHON) bench/crossings.py --benches comparator_delay --record doc/crossings_comparator.md

mismatch: all
	$(PYTHON) bench/mismatch.py

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build/rtl build/synth build/flow build/ip build/logic build/analog build/layout build/signoff
