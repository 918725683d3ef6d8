# ============================================================================
# clockgen.mk    clock generator check at every corner
# ============================================================================

.PHONY: clockgen-check

clockgen-check:
	signoff sim $(CONFIG) clockgen_check --corner tt,ss_cold,ss_hot,ff_hot -j 4
