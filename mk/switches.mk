# ============================================================================
# switches.mk    on-resistance sweep of the transmission gates
# ============================================================================
# A 1 uA test current enters the capacitor side of each gate while its source
# side is swept over the range that the gate passes: 0.3 V to 1.5 V for the
# input gate, 0.1 V either side of VREFP and VREFN for the single-device
# reference switches, and 0.3 V to 0.7 V around VCMI for the top-plate nfet.
# The DAC gates are swept inside the DAC.
# The top-plate switch is taken line by line from integrator1.sp, because a DC
# sweep of the whole integrator has floating nodes and barely converges.

.PHONY: ron-sweep

RON_DIR     := build/ron
RON_CORNERS := tt ss_cold ss_hot ff_hot
KIT         = $(PDK_ROOT)/sky130A/libs.tech/combined

# corner       process  supply  temperature  resistors and capacitors
RON_tt      := tt       1.8     27           res_typical__cap_typical
RON_ss_cold := ss       1.7     -40          res_high__cap_high
RON_ss_hot  := ss       1.7     85           res_high__cap_high
RON_ff_hot  := ff       1.9     85           res_low__cap_low

# Loads in pF: one DAC unit with its plate and gate junctions, and the seven
# units of one side on a top-plate gate.
RON_LOAD_UNIT := 0.165
RON_LOAD_TOP  := 1.12

define RON_DECK
ron_$(1): on-resistance of the transmission gates
.lib $(KIT)/sky130.lib.spice $(word 1,$(RON_$(1)))
.include $(KIT)/rescap/$(word 4,$(RON_$(1))).spice
.temp $(word 3,$(RON_$(1)))
.include ../../circuits/dac.sp
.include topgate.sp
.param vdd=$(word 2,$(RON_$(1)))

Vdd   VDD 0 {vdd}
Vs    vs  0 0.9
Vp1   p1  0 0
Vp1b  p1b 0 {vdd}
Vp1e  p1e 0 0
Vp1eb p1eb 0 {vdd}
Vup   up  0 0
Vupb  upb 0 {vdd}
Vdn   dn  0 0
Vdnb  dnb 0 {vdd}

* DAC unit 0 (input and both reference gates share the swept node)
xdac  VDD 0 vs vs vs vs tpd tnd up 0 0 0 0 0 0 upb VDD VDD VDD VDD VDD VDD
+     dn 0 0 0 0 0 0 dnb VDD VDD VDD VDD VDD VDD p1 p1b dac
Id    0 xdac.bp0 DC 1u

* top-plate gate of integrator 1
xtop  VDD 0 tpt vs p1e p1eb topgate
Ct    tpt 0 1.05p
It    0 tpt DC 1u

.control
alter vp1 dc = $(word 2,$(RON_$(1)))
alter vp1b dc = 0
dc vs 0.3 1.5 0.01
let ron = (v(xdac.bp0) - v(vs)) / 1u
let worst = vecmax(ron)
echo "ron $(1) dac_input $$&worst"
alter vp1 dc = 0
alter vp1b dc = $(word 2,$(RON_$(1)))
alter vupb dc = 0
dc vs 1.3 1.5 0.01
let ron = (v(xdac.bp0) - v(vs)) / 1u
let worst = vecmax(ron)
echo "ron $(1) dac_vrefp $$&worst"
alter vupb dc = $(word 2,$(RON_$(1)))
alter vdn dc = $(word 2,$(RON_$(1)))
dc vs 0.3 0.5 0.01
let ron = (v(xdac.bp0) - v(vs)) / 1u
let worst = vecmax(ron)
echo "ron $(1) dac_vrefn $$&worst"
alter vp1e dc = $(word 2,$(RON_$(1)))
alter vp1eb dc = 0
dc vs 0.3 0.7 0.01
let ron = (v(tpt) - v(vs)) / 1u
let worst = vecmax(ron)
echo "ron $(1) top_plate $$&worst"
.endc
.end
endef

ron-sweep:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(shell mkdir -p $(RON_DIR))
	@{ echo '.subckt topgate VDD VSS TOPP VCMI P1E P1EB'; \
	   grep -E '^XMtcp[np] ' circuits/integrator1.sp | sed 's/[$$].*//'; \
	   echo '.ends topgate'; } > $(RON_DIR)/topgate.sp
	@[ $$(grep -c '^XMtcp' $(RON_DIR)/topgate.sp) -eq 1 ] || { echo "top-plate switch not found in integrator1.sp"; exit 1; }
	@printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(RON_DIR)/.spiceinit
	$(foreach c,$(RON_CORNERS),$(file >$(RON_DIR)/ron_$(c).sp,$(call RON_DECK,$(c))))
	@for c in $(RON_CORNERS); do \
	  (cd $(RON_DIR) && ngspice -b ron_$$c.sp > ron_$$c.log 2>&1) || { echo "ngspice failed at $$c"; exit 1; }; \
	  n=$$(grep -c '^ron ' $(RON_DIR)/ron_$$c.log); \
	  [ "$$n" -eq 4 ] || { echo "sweep incomplete at $$c"; exit 1; }; \
	done
	@printf '%-8s %-10s %12s %12s %6s\n' corner gate worst_ohm ron_load_ns limit
	@cat $(RON_DIR)/ron_*.log | awk '/^ron / { load = ($$3 == "top_plate") ? $(RON_LOAD_TOP) : $(RON_LOAD_UNIT); \
	  t = $$4 * load * 1e-3; printf "%-8s %-10s %12.0f %12.3f %6s\n", $$2, $$3, $$4, t, (t < 3 ? "pass" : "FAIL"); \
	  if (t >= 3) bad = 1 } END { exit bad }'
