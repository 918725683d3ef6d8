.. ===========================================================================
.. clockgen.rst    clock generator corner results
.. ===========================================================================

Clock generator
===============

1. Design
---------

The clock generator derives the two non-overlapping phases, their early
(top-plate) versions, the comparator strobe and the logic clock from CLK. It
holds 58 standard-Vt pfet_01v8 and nfet_01v8 devices, at L = 0.15 um except
where a long channel sets a delay.

Each phase starts from a window gate. The phase 1 window is high while CLK is
high and a delayed copy of P2 is low, and the phase 2 window is high while
CLK is low and a delayed copy of P1 is low. Each delayed copy is one inverter
of the other phase's complement (P2B or P1B) with a long pull-down (L =
1.2 um and 2 um), which sets the gap. The gaps are wider at the check bench
than in the circuit, whose phase lines carry less than the bench's 0.6 pF and
fall faster. The phase 1 window closes only when a slow copy of the inverted
clock has also risen, through one inverter with a long pull-up (L = 1.7 um),
so P1 ends about 2 ns after the CLK fall while it still starts with the CLK
rise.

Each window feeds an inverter and a transmission gate of equal delay, which
give the early pair (P1E and P1EB) two complementary nodes made from one
node. The late pair (P1 and P1B) is made from P1E in the same way, so it
follows the early pair by two gate delays. Nodes made from one node this way
stay aligned, so no pair has keepers. P1EB drives no device in the modulator
and is kept for the port list and the check bench. Because each window waits
for the other late phase to fall at its own load, the early phases can never
overlap.

LCLK is the phase 1 window buffered by two inverters of its own, so it rises
just ahead of P1E and falls with the end of P1. Taken from the early node
(the 58-device circuit of commit c2a19ed) it let the co-simulated logic see
one LCLK edge twice in a whole run at ss_cold (design notes, 5.22), so the
buffer came back, and the generator has 60 devices. STROBE is a NOR of the buffered
CLK and the delayed copy of P2, and drives the flash's strobe buffer
directly. It rises with the CLK fall, 1.9 ns to 3.2 ns before P1 falls, so
the latches decide while the adder's bottom plates still hold the sum on the
integrator outputs. It falls 0.8 ns to 1.3 ns into P2, so the charge that the
latch precharge kicks onto the adder's top plates is taken away by their P2
reset to VCM. CLK holds STROBE low from its rising edge on, where the delayed
P2 alone would let STROBE pulse.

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
p1_rise_ns               2.50    3.13    3.31    2.11
p1e_fall_ns              33.76   34.52   34.68   33.26
p1_fall_ns               34.15   35.01   35.17   33.60
strobe_rise_ns           31.85   32.11   31.98   31.70
strobe_lead_ns           2.30    2.90    3.20    1.90
p2_rise_ns               35.60   36.84   37.17   34.81
strobe_fall_ns           36.58   38.13   38.40   35.62
strobe_high_ns           4.74    6.02    6.42    3.93
strobe_into_p2_ns        0.99    1.29    1.23    0.81
p2e_fall_ns              63.19   63.35   63.39   63.10
p2_fall_ns               63.58   63.84   63.89   63.44
lclk_rise_ns             64.53   65.01   65.22   64.22
nonoverlap_12_ns         1.45    1.83    1.99    1.21
nonoverlap_21_ns         1.42    1.79    1.93    1.17
early_gap_12_ns          1.11    1.39    1.56    0.91
early_gap_21_ns          1.07    1.36    1.49    0.87
strobe_idle_max_mv       6.1     6.2     12.9    5.4
complement_skew_ps       29      57      25      43
clockgen_power_uw        226     199     202     263
======================== ======= ======= ======= =======

Each phase rises once the other has fallen and its delayed copy has
followed, and P1 ends about 2 ns after the CLK fall, so P1 rises 2.1 ns to
3.3 ns after the CLK rise and P2 3.6 ns to 5.9 ns after the CLK fall. P1
lasts 31.5 ns to 31.9 ns and P2 26.7 ns to 28.6 ns. The early phases fall
0.33 ns to 0.49 ns ahead of their late phases. strobe_lead_ns is the time
from STROBE rising to P1 falling. strobe_idle_max_mv is the highest STROBE
level between two pulses. The power includes the charging of the bench
loads, about 195 uW of the figure at tt.

4. How the results were produced
--------------------------------

``make clockgen-check`` runs benches/clockgen_check.sp through ``signoff
sim`` at the four corners. The table above comes from the same command with
two jobs on the schematic of commit c2a19ed, the first with 58 devices. The
project rows clock_nonoverlap_12 and clock_nonoverlap_21 hold both gaps to
at least 0.5 ns and strobe_lead holds the strobe at least 1.5 ns ahead of P1
falling in every sign-off run. At the five crossed corners (``signoff run
signoff/crossed.toml -j 2`` on the same commit, SIGNOFF PASS) the bench read
strobe_lead_ns 1.64 (ff_cold_rc_high) to 2.90 (ss_cold_rc_low), gaps of
1.05 ns to 1.83 ns and a complement skew of up to 71 ps (sf_cold).

The phase lines in the whole circuit carry less than the bench's loads and
fall faster, so the modulator bench reads the same gaps in every whole run,
and the rows clock_nonoverlap_12_in_circuit and clock_nonoverlap_21_in_circuit
hold them to at least 0.5 ns at the points of dc_mean. The table below gives
the phase timing in short runs of 36 periods (schematic, plain ngspice,
``make run-cost``, 24 counted periods) at tt (+/-0.5 FS), ss_cold (+0.5 FS)
and ff_hot (0 FS), for the 92-device generator of commit e5943b1 and the
58-device one of commit c2a19ed. Each figure is the range over the points and
periods. Times run between mid-supply crossings.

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
