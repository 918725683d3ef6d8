# ============================================================================
# Makefile    build, tests and recorded runs of macrosigma-monitor
# ============================================================================

CONFIG  := signoff/macrosigma.toml
PYTHON  ?= python3

.PHONY: all rtl test signoff modulator-tt clean

all: rtl

# Block makefiles
include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf build
