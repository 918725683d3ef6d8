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
high and a copy of P2 delayed by two inverters of L = 0.5 um is low, and the
phase 2 window is high while CLK is low and a delayed copy of P1 is low. The
delay widens the gaps in the circuit, whose phase lines carry less than the
check bench's 0.6 pF and fall faster. The phase 1 window closes only when a copy of the inverted clock,
delayed by four long-channel inverters (L = 0.8 um), has also risen, so P1
ends about 2 ns after the CLK fall while it still starts with the CLK rise.
The window feeds an inverter and a matched transmission gate, so the
early pair P1E and P1EB is driven from complementary nodes of equal delay. The
late pair P1 and P1B is buffered from the early pair, so it follows it by two
gate delays. A weak cross-coupled inverter pair on each complementary node
pair pulls the crossings together. Because each window waits for the other
late phase to fall at its own load, the early phases can never overlap.

LCLK is the buffered phase 1 window, so it rises just ahead of P1 and falls
with the end of P1. STROBE is high while CLK and a late copy of P2 are both low.
It rises with the CLK fall, 1.9 ns to 2.9 ns before P1 falls, so the latches
decide while the adder's bottom plates still hold the sum on the integrator
outputs. It falls 0.7 ns to 1.1 ns into P2, so the charge that the latch
precharge kicks onto the adder's top plates is taken away by their P2 reset
to VCM. The late copy of P2 is an inverter of P2B with a long-channel
pull-up (L = 0.5 um). CLK holds STROBE low from its rising edge on, where the
late copy of P2 alone would let STROBE pulse.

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
p1_rise_ns               2.50    3.19    3.19    2.11
p1e_fall_ns              33.64   34.16   34.40   33.29
p1_fall_ns               34.04   34.66   34.90   33.64
strobe_rise_ns           31.88   32.12   32.01   31.72
strobe_lead_ns           2.16    2.54    2.88    1.91
p2_rise_ns               35.44   36.49   36.68   34.80
strobe_fall_ns           36.31   37.61   37.81   35.53
strobe_high_ns           4.43    5.49    5.80    3.81
strobe_into_p2_ns        0.87    1.12    1.13    0.73
p2e_fall_ns              63.19   63.34   63.39   63.09
p2_fall_ns               63.59   63.84   63.89   63.44
lclk_rise_ns             64.49   65.05   65.06   64.18
nonoverlap_12_ns         1.40    1.83    1.79    1.16
nonoverlap_21_ns         1.41    1.85    1.81    1.17
early_gap_12_ns          1.10    1.44    1.40    0.90
early_gap_21_ns          1.11    1.47    1.42    0.91
strobe_idle_max_mv       0.7     0.5     6.2     0.7
complement_skew_ps       22      62      32      31
clockgen_power_uw        232     205     207     270
======================== ======= ======= ======= =======

Each phase rises once the other has fallen and two slow inverters have
followed it, and P1 ends about 2 ns after the CLK fall, so P1 rises 2.1 ns to 3.2 ns after the
CLK rise and P2 3.6 ns to 5.4 ns after the CLK fall. P1 lasts 31.5 ns to
31.7 ns and P2 27.2 ns to 28.6 ns. The early phases fall 0.35 ns to 0.5 ns ahead
of their late phases. strobe_lead_ns is the time from STROBE rising to P1
falling. strobe_idle_max_mv is the highest STROBE level between two pulses.
The power includes the charging of the bench loads, about 195 uW of the
figure at tt.

4. How the results were produced
--------------------------------

``make clockgen-check`` runs benches/clockgen_check.sp through ``signoff
sim`` at the four corners; the table above comes from that run on the
schematic of the commit that added the non-overlap delay. The project rows
clock_nonoverlap_12 and clock_nonoverlap_21 hold both gaps to at least
0.5 ns and strobe_lead holds the strobe at least 1.5 ns ahead of P1 falling
in every sign-off run.

The phase lines in the whole circuit carry less than the bench's loads and
fall faster, so the modulator bench reads the same gaps in every whole run,
and the rows clock_nonoverlap_12_in_circuit and clock_nonoverlap_21_in_circuit
hold them to at least 0.5 ns at the points of dc_mean. Before the delay the
whole runs read 0.38 ns at ff_hot, 0.47 ns at tt and 0.62 ns at ss_cold
(P1 to P2). The table below gives the phase timing in short runs of 36
periods (schematic, plain ngspice, ``make run-cost``, 24 counted periods) at
tt (+/-0.5 FS), ss_cold (+0.5 FS) and ff_hot (0 FS), for the present
generator and for the 58-device one of commit c2a19ed, which was tried for
its run cost and not kept (Whole-circuit runs, Section 3.7). Each figure is
the range over the points and periods. Times run between mid-supply
crossings.

======================== ============== ==============
Figure (ns)              92 devices     58 devices
======================== ============== ==============
P1 rising after CLK      1.41 to 2.15   1.47 to 2.06
P1E rising ahead of P1   0.15 to 0.21   0.15 to 0.22
LCLK rising ahead of P1  0.21 to 0.32   0.19 to 0.27
strobe ahead of P1 end   1.71 to 2.33   1.76 to 2.81
P1E falling ahead of P1  0.15 to 0.22   0.16 to 0.26
P1 to P2 gap             0.77 to 1.20   0.88 to 1.18
strobe falling into P2   0.54 to 0.97   0.56 to 0.94
P2E falling ahead of P2  0.15 to 0.22   0.16 to 0.23
P2 to P1 gap             0.77 to 1.22   0.83 to 1.12
======================== ============== ==============

P1 rising is counted from the rising mid-point of the deck's CLK source. In
the circuit the early phases fall 0.15 ns to 0.26 ns ahead of the late ones,
about half the bench's figure, with either generator. Between its pulses
STROBE rose to at most 7.2 mV with 58 devices and 0.3 mV with 92.

Not run: mismatch, supply noise and a CLK duty cycle other than 50 %.
