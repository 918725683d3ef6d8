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
