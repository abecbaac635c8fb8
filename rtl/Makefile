# ==============================================================================
# Makefile  Icarus build and Verilator lint of the loop logic
# ==============================================================================

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/rtl
SOURCES := $(sort $(wildcard $(ROOT)/rtl/*.sv))

IVERILOG  ?= iverilog
VERILATOR ?= verilator

COSIM_IMAGE      ?= $(BUILD)/jasil_cosim.vvp
COSIM_PARAMETERS ?=

.PHONY: all cosim lint clean FORCE

all: cosim lint

# ------------------------------------------------------------------------------
# d_cosim image
# ------------------------------------------------------------------------------

# ngspice runs this file through its ivlng shim, which loads libvvp and
# ivlng.vpi from its own library folder, so Icarus must be the same release
# as that libvvp. The image is always rebuilt because COSIM_PARAMETERS (for
# example -Pjasil_cosim.RESET_FINE=37) may change between calls.
cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): $(SOURCES) FORCE
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall $(COSIM_PARAMETERS) -s jasil_cosim -o $@ $(SOURCES)

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

lint:
	$(VERILATOR) --lint-only -Wall --top-module jasil_cosim $(SOURCES)

clean:
	rm -rf $(BUILD)
