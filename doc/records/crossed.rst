.. ============================================================================
.. crossed.rst    block benches at crossed corners
.. ============================================================================

Crossed corners
===============

1. Corners
----------

The locked corners pair slow devices with high resistance and capacitance
and fast devices with low ones, each at its matching supply.
signoff/crossed.toml runs the short block benches at five crossings that the
specified ranges also allow (supply 1.7 V to 1.9 V, -40 C to 85 C, process
tt, ss, ff, sf or fs, passives low or high). The crossings are listed below.
The references are 1.4 V and 0.4 V at every corner.

===============  =======  ==========  ===============  ========  =====================================
Corner           Process  Supply (V)  Temperature (C)  Passives  Crossing
===============  =======  ==========  ===============  ========  =====================================
ss_cold_rc_low   ss       1.7         -40              low       slow and cold with fast passives
ff_hot_1v7       ff       1.7         85               low       fast and hot at the low supply
ff_cold_rc_high  ff       1.9         -40              high      fast and cold with slow passives
sf_cold          sf       1.7         -40              high      slow nfet, fast pfet
fs_cold          fs       1.7         -40              high      fast nfet, slow pfet
===============  =======  ==========  ===============  ========  =====================================

The skewed processes run at 1.7 V and -40 C. Thresholds are highest there,
so the slow device type has its least overdrive in the transmission gates,
the cascodes and the bias start-up. They take high passives, which give the
largest capacitive loads and the lowest bias currents. The lowest gm with
both types slow is already covered by ss_hot. ff_cold_rc_high keeps the
fast corner's 1.9 V, so that only its passives and temperature leave the
fast end.

2. Benches and rows
-------------------

Only the short benches run at these corners. The whole-circuit modulator
bench does not. Each row has the limit of the specification's row for the
same figure, as the table below shows. ``make crossed`` runs the
configuration with two jobs.

==========================================  ========================  ==============
Figure                                      Bench                     Limit
==========================================  ========================  ==============
settle_ns                                   integrator1_step          at most 20 ns
pm_deg                                      integrator1_loop          at least 60 deg
cm_pm_deg                                   integrator1_loop          at least 45 deg
pm_deg                                      integrator2_loop          at least 60 deg
cm_pm_deg                                   integrator2_loop          at least 45 deg
current_error_pct, 1 us and 100 us ramps    bias_startup              at most 5 %
nonoverlap_12_ns, nonoverlap_21_ns          clockgen_check            at least 0.5 ns
strobe_lead_ns                              clockgen_check            at least 1.5 ns
inband_noise_uv (estimate)                  noise                     at most 45 uVrms
==========================================  ========================  ==============

3. Results
----------

The figures below come from the schematics of commit bbe7870, in one run of
``signoff run signoff/crossed.toml -j 2``, which ended in SIGNOFF PASS. Every
block meets every row at every crossing. The noise figure is an estimate
from .noise of OTA1 plus kT/C.

==============================  ==============  ==========  ===============  =======  =======
Figure                          ss_cold_rc_low  ff_hot_1v7  ff_cold_rc_high  sf_cold  fs_cold
==============================  ==============  ==========  ===============  =======  =======
settle_ns                       11.77           10.76       18.35            18.67    19.83
integrator 1 pm_deg             79.90           92.12       89.10            92.61    91.59
integrator 1 cm_pm_deg          87.74           96.15       89.70            89.51    87.90
integrator 2 pm_deg             105.22          93.95       90.88            99.47    96.27
integrator 2 cm_pm_deg          87.65           86.54       85.67            91.36    90.27
current_error_pct, 1 us         0.003           0.001       0.006            0.035    0.016
current_error_pct, 100 us       0.000           0.000       2.972            0.000    0.000
nonoverlap_12_ns                1.264           0.892       0.738            1.295    1.000
nonoverlap_21_ns                1.288           0.908       0.752            1.327    1.018
inband_noise_uv                 25.24           30.73       24.98            23.96    25.38
==============================  ==============  ==========  ===============  =======  =======

The row strobe_lead came with the strobe that rises ahead of the end of P1
(commit bbb9c12). ``signoff sim`` runs of clockgen_check on that commit gave
the following at the five crossings; the clock generator's other figures
there are not in the table above.

==============================  ==============  ==========  ===============  =======  =======
Figure                          ss_cold_rc_low  ff_hot_1v7  ff_cold_rc_high  sf_cold  fs_cold
==============================  ==============  ==========  ===============  =======  =======
strobe_lead_ns                  2.54            2.31        1.57             2.40     2.19
strobe_into_p2_ns               1.12            0.87        0.64             1.04     0.92
==============================  ==============  ==========  ===============  =======  =======

The strobe is closest to P1 falling at ff_cold_rc_high, 0.07 ns above its
limit, where the latches are also fastest.

The 58-device clock generator of commit c2a19ed, tried for its run cost and
not kept (Whole-circuit runs, Section 3.7), was run through the same
configuration, ``signoff run
signoff/crossed.toml -j 2``, which again ended in SIGNOFF PASS. Its
clockgen_check figures are given below. The other benches' circuits did not
change, and their figures are not repeated.

==============================  ==============  ==========  ===============  =======  =======
Figure                          ss_cold_rc_low  ff_hot_1v7  ff_cold_rc_high  sf_cold  fs_cold
==============================  ==============  ==========  ===============  =======  =======
nonoverlap_12_ns                1.83            1.43        1.06             1.62     1.50
nonoverlap_21_ns                1.79            1.39        1.05             1.59     1.49
strobe_lead_ns                  2.90            2.42        1.64             2.77     2.45
strobe_into_p2_ns               1.29            1.01        0.73             1.26     1.06
complement_skew_ps              57              39          43               71       29
==============================  ==============  ==========  ===============  =======  =======

The same run printed the figures below, which have no row. Loop gains and
crossovers are given for P1 and P2.

===================================  ==============  ==========  ===============  ===========  ===========
Figure                               ss_cold_rc_low  ff_hot_1v7  ff_cold_rc_high  sf_cold      fs_cold
===================================  ==============  ==========  ===============  ===========  ===========
integrator 1 step_mv                 498.84          495.63      499.23           499.28       499.18
integrator 1 DC loop gain (dB)       57.2, 51.2      47.2, 35.4  59.9, 55.4       60.5, 55.9   59.4, 54.6
integrator 1 crossover (MHz)         702, 243        331, 195    199, 121         291, 133     248, 112
integrator 1 saturated               1               0           1                1            1
integrator 1 tail_headroom_v         0.431           0.718       0.892            0.455        0.752
integrator 2 DC loop gain (dB)       50.5, 45.3      40.0, 34.1  54.7, 49.4       54.0, 48.6   54.8, 49.4
integrator 2 tail_headroom_v         0.295           0.549       0.741            0.312        0.604
bias vbn_ref_held_ua                 11.27           15.58       7.39             7.16         7.14
ktc_uv                               14.85           18.41       12.98            12.98        12.98
===================================  ==============  ==========  ===============  ===========  ===========

4. Margins
----------

No row is missed. The figures that come closest to their limits, and the
causes seen, are listed here. The comparisons with ss_cold and ff_hot come
from ``signoff sim signoff/macrosigma.toml`` runs of the same benches and
commit at those corners.

- Settling is 19.83 ns at fs_cold, 0.17 ns inside the limit and 0.8 ns
  slower than at ss_cold (19.01 ns), although ss slows both device types.
  The cause was not traced.
- At ff_hot_1v7 the pMOS cascode of the OUTP side of OTA1 (XM7) leaves
  saturation in P2, with |Vds| = 0.266 V against |Vdsat| = 0.314 V, while
  the output holds the last +0.5 V step. The DC loop gain of integrator 1
  falls to 35.4 dB in P2 (40.5 dB at ff_hot, 1.9 V), below the 36 dB design
  value, and the full-scale step reaches 495.6 mV. The low resistors raise
  the bias current and the heat raises Vdsat, so the 1.7 V supply leaves too
  little room above the output. The figure comes from a copy of the run's
  deck that also printed every OTA1 device.
- At the same corner integrator 2 keeps every device saturated, but its P2
  DC loop gain is 34.09 dB (37.26 dB at ff_hot), 0.09 dB above the bench's
  34 dB floor, below which the margin reads 0 and phase_margin_2 would fail.
  Its OUTP-side cascode (XM7) has 40 mV and its top source (XM9) 25 mV
  between |Vds| and |Vdsat| there.
- The differential margin of integrator 1 in P1 drops to 79.9 deg at
  ss_cold_rc_low (89.0 deg at ss_cold), as the crossover moves from 446 MHz
  to 702 MHz. The low resistors raise the bias current and the low
  capacitances lighten the load.
- The 100 us ramp leaves 2.97 % of current error at ff_cold_rc_high, the
  only crossing where it is above 0.04 %.
- The non-overlap gaps are least at ff_cold_rc_high (0.74 ns and 0.75 ns).
