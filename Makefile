# ============================================================================
# Makefile    build, tests and recorded runs of macrosigma-monitor
# ============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/macrosigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

RTL     := rtl/dwa.sv rtl/dwa_cosim.sv
COSIM   := build/rtl/dwa_cosim.vvp
TRACE   := build/rtl/dwa_trace.vvp

.PHONY: all rtl test signoff check modulator-tt setup clean

all: rtl

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# diagnostic image that prints every input change it receives
$(TRACE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -DDWA_TRACE -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Runs and tests
# ----------------------------------------------------------------------------

# Python packages of the benches and tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "numpy>=1.24" "pytest>=7"

# whole modulator at typical, three DC inputs
modulator-tt: setup rtl
	signoff sim $(CONFIG) modulator --corner tt --at dc_input=-0.5,0,0.5 --samples 0 -j $(JOBS)

test: setup
	$(PYTHON) -m pytest -q

signoff: setup rtl
	signoff run $(CONFIG) -j $(JOBS)

# everything that CI runs; the open items are printed whatever the verdict,
# with the core count and the wall and CPU time of each sign-off run (user
# and system time include the simulators that signoff starts). The smaller
# configurations run one bench at a time beside the main one, so their work
# fills the cores that the main run's last whole-circuit round leaves idle.
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

check: setup rtl test
	@echo "cores: $$(nproc), sign-off jobs: $(JOBS)"
	@mkdir -p build/check
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	    log=build/check/$$(basename $$config .toml).log; \
	    ( TIMEFORMAT="sign-off time of $$config: wall %1R s, CPU %1U s user + %1S s system"; \
	      time signoff run $$config -j 1 ) > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; \
	TIMEFORMAT="sign-off time of $(CONFIG): wall %1R s, CPU %1U s user + %1S s system"; \
	time signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=$$?; \
	    cat $${entry#*:}; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Block makefiles
include $(sort $(wildcard mk/*.mk))
