# ============================================================================
# model.mk    recorded runs of the behavioural model
# ============================================================================
# Each target rewrites its own section of doc/records/model.rst.

MODEL_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
MODEL_SAMPLES ?= 20

.PHONY: model-corners model-levels model-flash model-sine model-test

# the sndr rows' runs: every corner without mismatch, with the latches' memory
# sweeps, and the mismatch samples as CI runs them
model-corners: rtl
	-MODEL_FLASH_MEMORY=1 signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model-corners
	-signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples $(MODEL_SAMPLES) -j $(JOBS) --out build/model-samples
	$(PYTHON) scripts/model_record.py corners build/model-corners build/model-samples

# SNDR against input level and the DC transfer at typical
model-levels: rtl
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-levels
	$(PYTHON) scripts/model_record.py levels build/model-levels

# flash variants at the worst corner and seed of model-corners, with the gaps
# of whole runs at the corner points
model-flash: rtl
	-signoff sim $(CONFIG) modulator --corner $(MODEL_CORNERS) --at dc_input=-0.5,0,0.5 --at vin_cm=0.9 \
	    --samples 0 -j $(JOBS) --out build/model-whole
	$(PYTHON) scripts/model_record.py flash build/model-samples build/model-whole

# one transistor-level sine run of 2048 periods at typical, several CPU hours
model-sine: rtl
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-levels
	$(PYTHON) scripts/sine_record.py build/model-levels

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_spectrum.py tests/test_blocks.py tests/test_model_record.py
