# ============================================================================
# modulator.mk    recorded whole-circuit runs outside CI
# ============================================================================
# Each run leaves signoff's spec/table.md and spec/values.csv in its own
# output folder under build/.

.PHONY: modulator-fs02

# small inputs, where switch on-resistance errors would show most
modulator-fs02: rtl
	signoff sim $(CONFIG) modulator --corner tt,ss_cold --at dc_input=-0.2,0.2 --at vin_cm=0.9 --samples 0 \
	    -j 4 --out build/modulator-fs02

# ----------------------------------------------------------------------------
# Logic input edges
# ----------------------------------------------------------------------------
# Whole runs with the trace image of the logic, whose log holds every input
# change that the logic received. The script holds the clock edges against
# the LCLK crossings of the waveform and writes doc/records/dwa_trace.rst.

TRACE_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
TRACE_INPUTS  ?= 0

.PHONY: dwa-trace

dwa-trace: rtl build/rtl/dwa_trace.vvp
	-DWA_IMAGE=build/rtl/dwa_trace.vvp signoff sim $(CONFIG) modulator --corner $(TRACE_CORNERS) \
	    --at dc_input=$(TRACE_INPUTS) --at vin_cm=0.9 --samples 0 -j 4 --out build/dwa-trace
	$(PYTHON) scripts/dwa_trace.py build/dwa-trace

# ----------------------------------------------------------------------------
# Set-up against ngspice's own choice
# ----------------------------------------------------------------------------
# Whole runs with the deck's set-up and with trtol 1 and no device bypass,
# compared in doc/records/modulator_setup.rst. Each reference run costs about
# twice a deck run, so the points are set by SETUP_CORNERS and SETUP_INPUTS.

SETUP_CORNERS ?= tt,ff_hot
SETUP_INPUTS  ?= 0

.PHONY: modulator-setup

modulator-setup: rtl
	-signoff sim $(CONFIG) modulator --corner $(SETUP_CORNERS) --at dc_input=$(SETUP_INPUTS) --at vin_cm=0.9 --samples 0 \
	    -j 2 --out build/setup-deck
	-MODULATOR_REFERENCE=1 signoff sim $(CONFIG) modulator --corner $(SETUP_CORNERS) --at dc_input=$(SETUP_INPUTS) --at vin_cm=0.9 \
	    --samples 0 -j 2 --out build/setup-reference
	$(PYTHON) scripts/setup_compare.py build/setup-deck build/setup-reference

# ----------------------------------------------------------------------------
# Run cost
# ----------------------------------------------------------------------------
# Short runs of 36 periods (12 settling, 24 counted) as plain ngspice, three
# at a time, each under build/run-cost/COST_LABEL/. The table gives the CPU
# time, the solver's counts and the checks of every run. A run of
# scripts/run_cost.py steps, one point at a time, adds the rejected steps and
# Newton iterations to scripts/run_cost.py histogram.

COST_CORNERS ?= tt
COST_INPUTS  ?= 0.5
COST_LABEL   ?= present

.PHONY: run-cost run-cost-test

run-cost: rtl
	$(PYTHON) scripts/run_cost.py --corners $(COST_CORNERS) --inputs $(COST_INPUTS) --label $(COST_LABEL) --jobs 3

run-cost-test:
	$(PYTHON) -m pytest -q tests/test_run_cost.py tests/test_periods.py
