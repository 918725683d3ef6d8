# ============================================================================
# flash.mk    recorded runs and tests of the adder and flash
# ============================================================================

.PHONY: flash-corners flash-crossed flash-mismatch flash-test

# Every run takes the models from $PDK_ROOT and rewrites its own section of
# doc/records/flash.rst, failures included.

flash-corners:
	$(PYTHON) scripts/flash_offset.py corners

flash-crossed:
	$(PYTHON) scripts/flash_offset.py crossed

flash-mismatch:
	$(PYTHON) scripts/flash_offset.py mismatch --seeds 20

flash-test:
	$(PYTHON) -m pytest -q tests/test_flash_offset.py
