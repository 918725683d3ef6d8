# ============================================================================
# flash.mk    recorded runs and tests of the adder and flash
# ============================================================================

.PHONY: flash-corners flash-mismatch flash-test

# Both runs take the models from $PDK_ROOT and rewrite their own section of
# doc/records/flash.rst, failures included.

flash-corners:
	$(PYTHON) scripts/flash_offset.py corners

flash-mismatch:
	$(PYTHON) scripts/flash_offset.py mismatch --seeds 20

flash-test:
	$(PYTHON) -m pytest -q tests/test_flash_offset.py
