# ==============================================================================
# Makefile : build, tests and benches of Snecta
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/snecta.toml
CORNER  ?= tt

.PHONY: all rtl cdac test converter bench signoff pending clean

all: rtl cdac

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: rtl/sar_logic.sv rtl/sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

cdac: build/analog/cdac.spice
	cmp $< analog/cdac.spice

build/analog/cdac.spice: analog/cdac_gen.py
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

converter: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER)

bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build/rtl build/analog build/signoff
