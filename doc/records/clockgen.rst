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
when CLK falls. STROBE is high while P1E, CLK and a late copy of P2 are all
low. It rises just after P1E falls and falls 2.4 ns to 4 ns into P2, so the
charge that the latch precharge kicks onto the adder's top plates is taken
away by their P2 reset to VCM. The late copy of P2 is an inverter of P2B with
a long-channel pull-up (L = 2 um). CLK holds STROBE low from its rising edge
until P1E rises, where the late copy of P2 alone would let STROBE pulse.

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
p1_rise_ns               1.99    2.58    2.52    1.68
p1e_fall_ns              31.86   32.05   32.01   31.74
p1_fall_ns               32.26   32.55   32.51   32.09
strobe_rise_ns           32.23   32.57   32.48   32.02
p2_rise_ns               33.19   33.81   33.67   32.85
strobe_fall_ns           36.03   37.37   37.71   35.24
strobe_high_ns           3.79    4.79    5.23    3.22
strobe_into_p2_ns        2.83    3.55    4.04    2.39
p2e_fall_ns              63.14   63.29   63.34   63.06
p2_fall_ns               63.54   63.80   63.84   63.41
lclk_rise_ns             63.98   64.43   64.38   63.74
nonoverlap_12_ns         0.93    1.26    1.16    0.76
nonoverlap_21_ns         0.95    1.29    1.18    0.78
early_gap_12_ns          0.63    0.88    0.77    0.50
early_gap_21_ns          0.65    0.90    0.79    0.51
strobe_idle_max_mv       0.6     0.5     6.0     0.7
complement_skew_ps       22      64      30      33
clockgen_power_uw        230     202     205     268
======================== ======= ======= ======= =======

Every phase ends one gate chain after the CLK edge that causes it, so the
edges sit 1 ns to 2.5 ns later than the nominal times of the phase plan. The
phase widths and the gaps between them are as planned. The early phases fall
0.35 ns to 0.5 ns ahead of their late phases. STROBE is high for 3.2 ns to
5.2 ns, which leaves the decision and the SR latch at least 2 ns beyond the
1 ns budget of a decision. strobe_idle_max_mv is the highest STROBE level
between two pulses. The power
includes the charging of the bench loads, about 195 uW of the figure at tt.

4. How the results were produced
--------------------------------

``make clockgen-check`` runs benches/clockgen_check.sp through ``signoff sim``
at the four corners. The project rows clock_nonoverlap_12 and
clock_nonoverlap_21 hold both gaps to at least 0.5 ns in every sign-off run.

Not run: mismatch, supply noise, a CLK duty cycle other than 50 % and the
generator inside the whole modulator with the new STROBE.
