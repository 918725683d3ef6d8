.. ===========================================================================
.. clockgen.rst    clock generator corner results
.. ===========================================================================

Clock generator
===============

1. Design
---------

The clock generator derives the two non-overlapping phases, their early
(top-plate) versions, the comparator strobe and the logic clock from CLK. It
is built from standard-Vt pfet_01v8 and nfet_01v8 logic at L = 0.15 um.

Each phase starts from a NOR window. The phase 1 window is high while CLK is
high and P2 is low, and the phase 2 window is high while CLK is low and P1 is
low. The window feeds an inverter and a matched transmission gate, so the
early pair P1E and P1EB is driven from complementary nodes of equal delay. The
late pair P1 and P1B is buffered from the early pair, so it follows it by two
gate delays. A weak cross-coupled inverter pair on each complementary node
pair pulls the crossings together. Because each window waits for the other
late phase to fall at its own load, the early phases can never overlap.

LCLK is the buffered phase 1 window, so it rises as P2 falls and is low again
when CLK falls. STROBE is high while both P1E and CLK are low. It rises just
after P1E falls and falls as CLK rises.

2. Ports
--------

The block has the following ports.

========== ========= =========================================
Port       Direction Load in the check bench
========== ========= =========================================
VDD, VSS   supply
CLK        input     16 MHz, 1 ns edges, through 50 ohm
P1, P1B    output    0.6 pF each
P2, P2B    output    0.6 pF each
P1E, P1EB  output    0.3 pF each
P2E, P2EB  output    0.3 pF each
STROBE     output    0.15 pF
LCLK       output    20 fF
========== ========= =========================================

3. Timing
---------

Edge times are mid-supply crossings read in the fourth period of the check
bench, measured from the rising mid-point of CLK. P2, P2E and LCLK fall or
rise just after the next CLK edge, so their times exceed the 62.5 ns period.
The early gap is the time between one early phase falling below 10 % of the
supply and the other rising above it. The table below holds the results of
``make clockgen-check``.

======================== ======= ======= ======= =======
Figure                   tt      ss_cold ss_hot  ff_hot
======================== ======= ======= ======= =======
p1_rise_ns               1.98    2.57    2.51    1.68
p1e_fall_ns              31.86   32.05   32.00   31.74
p1_fall_ns               32.26   32.55   32.51   32.09
strobe_rise_ns           32.20   32.53   32.44   32.00
p2_rise_ns               33.19   33.81   33.67   32.86
p2e_fall_ns              63.13   63.28   63.33   63.05
p2_fall_ns               63.54   63.78   63.83   63.40
lclk_rise_ns             63.97   64.42   64.37   63.74
nonoverlap_12_ns         0.93    1.26    1.16    0.76
nonoverlap_21_ns         0.95    1.29    1.18    0.78
early_gap_12_ns          0.63    0.88    0.77    0.50
early_gap_21_ns          0.65    0.90    0.79    0.51
complement_skew_ps       22      62      31      31
clockgen_power_uw        228     201     203     264
======================== ======= ======= ======= =======

Every phase ends one gate chain after the CLK edge that causes it, so the
edges sit 1 ns to 2.5 ns later than the nominal times of the phase plan. The
phase widths and the gaps between them are as planned. The early phases fall
0.35 ns to 0.5 ns ahead of their late phases. The power includes the charging of
the bench loads, about 195 uW of the figure at tt.

4. How the results were produced
--------------------------------

``make clockgen-check`` runs benches/clockgen_check.sp through ``signoff sim``
at the four corners. The project rows clock_nonoverlap_12 and
clock_nonoverlap_21 hold both gaps to at least 0.5 ns in every sign-off run.

Not run: mismatch, supply noise, a CLK duty cycle other than 50 % and the
generator inside the whole modulator.
