.. Written by scripts/dwa_trace.py from the modulator runs under build/run-corners-x3 (commit 46dad56).

Input edges of the DWA logic
============================

Each run below is a whole-modulator run (schematic) with the logic image
that writes every input change it receives. After RST_N rises, every
LCLK rising crossing of the waveform must reach the logic as exactly one
clock edge within 1 ns of the crossing plus the 2 ns bridge delay.
Setup and hold are the smallest gaps, in ns, between a received clock
edge and the thermometer changes before and after it. Offset is the
largest distance of a received edge from its expected time, in ns.

=============================== ======== ======== ======== ======== ======== ======== ========= ========== ===============
run                             edges    missing  extra    offset   setup    hold     reversals dwa_errors decision_errors
=============================== ======== ======== ======== ======== ======== ======== ========= ========== ===============
ff_hot_dc_input_0.0_vin_cm_0.9  269      0        0        0.051    30.87    31.40    612       0          0
ss_cold_dc_input_0.0_vin_cm_0.9 269      0        0        0.028    30.50    31.72    141       0          0
=============================== ======== ======== ======== ======== ======== ======== ========= ========== ===============
