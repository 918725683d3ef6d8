# ============================================================================
# clockgen.mk    clock generator check at every corner
# ============================================================================
# The bench is not registered with signoff, so each corner is run here in
# plain ngspice with the kit's corner sections from $(PDK_ROOT). Results go
# to build/clockgen/summary.txt. A corner that prints no value for one of the
# figures fails the target.

CLOCKGEN_DIR     := build/clockgen
CLOCKGEN_CORNERS := tt ss_cold ss_hot ff_hot
CLOCKGEN_FIGURES := p1_rise_ns p1_fall_ns p1e_fall_ns p2_rise_ns p2_fall_ns \
                    p2e_fall_ns strobe_rise_ns lclk_rise_ns nonoverlap_12_ns \
                    nonoverlap_21_ns early_gap_12_ns early_gap_21_ns \
                    complement_skew_ps clockgen_power_uw
CLOCKGEN_MODELS   = $(PDK_ROOT)/sky130A/libs.tech/combined

.PHONY: clockgen-check

clockgen-check:
	@test -n "$(PDK_ROOT)" || { echo "clockgen-check: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(CLOCKGEN_DIR)
	@rm -f $(CLOCKGEN_DIR)/summary.txt
	@for corner in $(CLOCKGEN_CORNERS); do \
	  case $$corner in \
	    tt)      process=tt; rc=nom;  rescap=typical; temp=27;  vdd=1.8 ;; \
	    ss_cold) process=ss; rc=high; rescap=high;    temp=-40; vdd=1.7 ;; \
	    ss_hot)  process=ss; rc=high; rescap=high;    temp=85;  vdd=1.7 ;; \
	    ff_hot)  process=ff; rc=low;  rescap=low;     temp=85;  vdd=1.9 ;; \
	  esac; \
	  dir=$(CLOCKGEN_DIR)/$$corner; mkdir -p $$dir; \
	  printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$dir/.spiceinit; \
	  { echo "clockgen_check at $$corner"; \
	    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"; \
	    echo ".param process_mc_factor=1 mismatch_factor=1"; \
	    for part in parameters_fet_$$process parameters_res_$$rc parameters_cap_$$rc \
	                models_global models_fet models_bjt models_diodes \
	                models_resistors models_capacitors; do \
	      echo ".include $(CLOCKGEN_MODELS)/continuous/$$part.spice"; \
	    done; \
	    echo ".include $(CLOCKGEN_MODELS)/corners/$$process.spice"; \
	    echo ".include $(CLOCKGEN_MODELS)/corners/$$process/specialized_cells.spice"; \
	    echo ".include $(CLOCKGEN_MODELS)/rescap/res_$${rescap}__cap_$${rescap}.spice"; \
	    echo ".include $(CLOCKGEN_MODELS)/rescap/res_$${rescap}__cap_$${rescap}__lin.spice"; \
	    echo ".temp $$temp"; \
	    tail -n +2 benches/clockgen_check.sp \
	      | sed -e 's#^\.include \.\./circuits/#.include ../../../circuits/#' -e '/^\.end$$/d'; \
	    echo ".param vdd=$$vdd"; \
	    echo ".end"; } > $$dir/run.sp; \
	  (cd $$dir && ngspice -b run.sp > run.log 2>&1); \
	  for figure in $(CLOCKGEN_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = \([-+0-9.eE]*\)$$/\1/p" $$dir/run.log | tail -n 1); \
	    test -n "$$value" || { echo "clockgen-check: $$corner gave no $$figure, see $$dir/run.log"; exit 1; }; \
	    printf '%-8s %-20s %s\n' $$corner $$figure $$value >> $(CLOCKGEN_DIR)/summary.txt; \
	  done; \
	done
	@cat $(CLOCKGEN_DIR)/summary.txt
