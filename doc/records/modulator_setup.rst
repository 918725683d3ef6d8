.. Written by scripts/setup_compare.py from the modulator runs under build/setup-deck and build/setup-reference (commit 3be3cfa).

Modulator set-up against ngspice's own choice
=============================================

Each point below was run twice as a whole schematic run: with the deck's
own set-up (deck) and with ngspice's own choice for a circuit with XSPICE
devices, trtol 1 and no device bypass (reference). The deck's set-up
stands at a point where it makes no decision error and its mean lies
within 0.05 % FS of the reference's, and nowhere that has no
reference run. The mean gap is in % FS.

=================== ========= ====== =========== =============== ========== =============== ========== ============== ========
point               set-up    cpu_s  time_points rejected_points iterations decision_errors dwa_errors mean_error_pct mean gap
=================== ========= ====== =========== =============== ========== =============== ========== ============== ========
ff_hot_dc_input_0.0 deck      1272.8 51415       18444           325164     0               0          0.2232         0.1116
ff_hot_dc_input_0.0 reference 1922.3 83173       32965           458976     0               0          0.1116
ss_hot_dc_input_0.5 deck      1182.3 51083       17842           300022     0               0          0.1116         0.0000
ss_hot_dc_input_0.5 reference 1758.4 80139       31453           430854     0               0          0.1116
tt_dc_input_0.0     deck      1276.9 52137       19761           321721     0               0          0              0.0000
tt_dc_input_0.0     reference 1860.1 82826       35395           458258     0               0          0
=================== ========= ====== =========== =============== ========== =============== ========== ============== ========

The deck's set-up does not stand at these points:

- ff_hot_dc_input_0.0: decision_errors 0, mean gap 0.1116 % FS
