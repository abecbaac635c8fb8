# ==============================================================================
# Makefile  Icarus build, Verilator lint and Yosys check of the logic
# ==============================================================================

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/rtl
SOURCES := $(sort $(wildcard $(ROOT)/rtl/*.sv))

IVERILOG  ?= iverilog
VERILATOR ?= verilator
YOSYS     ?= yosys

COSIM_IMAGE      ?= $(BUILD)/jasil_cosim.vvp
COSIM_PARAMETERS ?=

.PHONY: all cosim lint synth clean FORCE
.DELETE_ON_ERROR:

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
	$(VERILATOR) --lint-only -Wall --top-module jasil_logic $(SOURCES)

# ------------------------------------------------------------------------------
# Synthesis check
# ------------------------------------------------------------------------------

# Generic cells only; the flow maps to the kit's library later. abc hangs
# here when TMPDIR is long or TERM is unset, so both are set for the run.
SYNTH_LOG    := $(BUILD)/synth.log
SYNTH_SCRIPT := read_slang $(SOURCES) --top jasil_logic; \
                synth -top jasil_logic; \
                select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_*; \
                select -assert-none t:* t:$$_*_ %d; \
                tee -o $(BUILD)/synth_stat.txt stat

synth: $(SYNTH_LOG)

$(SYNTH_LOG): $(SOURCES)
	mkdir -p $(dir $@)
	TMPDIR=/tmp TERM=dumb $(YOSYS) -q -l $@ -p '$(SYNTH_SCRIPT)'

clean:
	rm -rf $(BUILD)
