.. Written by scripts/setup_compare.py from the modulator runs under build/setup-deck and build/setup-reference (commit 452d66a).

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
ff_hot_dc_input_0.0 deck      1194.6 49133       16571           327790     0               0          0.1116         0.0000
ff_hot_dc_input_0.0 reference 1895.3 76613       28864           422492     0               0          0.1116
tt_dc_input_0.0     deck      1035.4 49357       17432           285007     0               0          0              0.0000
tt_dc_input_0.0     reference 1878.3 77959       29940           412552     0               0          0
=================== ========= ====== =========== =============== ========== =============== ========== ============== ========

The deck's set-up stands at every point above.
