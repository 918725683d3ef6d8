# ============================================================================
# crossed.mk    short benches at the crossed corners
# ============================================================================
# The run leaves its report under build/signoff/crossed/.

.PHONY: crossed

crossed: setup
	signoff run signoff/crossed.toml -j 2
