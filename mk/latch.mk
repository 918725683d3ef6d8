# ============================================================================
# latch.mk    latch timing record of the flash
# ============================================================================

.PHONY: latch-record latch-test

# Short whole-modulator runs at the four corners and at -0.5 and +0.5 FS, two
# at a time, with every time point kept. The script rewrites its own section
# of doc/records/flash.rst, failed runs included.

latch-record: rtl
	$(PYTHON) scripts/latch_record.py --jobs 2

latch-test:
	$(PYTHON) -m pytest -q tests/test_latch.py tests/test_latch_record.py
