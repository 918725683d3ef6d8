# ============================================================================
# Makefile    build, tests and recorded runs of macrosigma-monitor
# ============================================================================

CONFIG  := signoff/macrosigma.toml
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

RTL     := rtl/dwa.sv rtl/dwa_cosim.sv
COSIM   := build/rtl/dwa_cosim.vvp

.PHONY: all rtl test signoff check modulator-tt clean

all: rtl

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Runs and tests
# ----------------------------------------------------------------------------

# whole modulator at typical, three DC inputs
modulator-tt: rtl
	signoff sim $(CONFIG) modulator --corner tt --at dc_input=-0.5,0,0.5 -j $(JOBS)

test:
	$(PYTHON) -m pytest -q

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

# everything that CI runs
check: rtl test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Block makefiles
include $(sort $(wildcard mk/*.mk))
