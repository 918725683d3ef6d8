.. ===========================================================================
.. modulator.rst    whole-circuit runs of the modulator
.. ===========================================================================

Whole-circuit runs
==================

1. Bench
--------

benches/modulator.py runs benches/modulator_dc.sp under signoff at one corner,
DC input and mismatch sample. The deck holds the whole modulator as
transistors, with the DWA logic co-simulated in Icarus through d_cosim. The
input comes through 100 ohm per side, the references through 10 ohm, and CLK
at 16 MHz with 1 ns edges through 50 ohm. RST_N is held low for two periods
and released in P1, and the flash outputs start at mid-rail. The run covers
16 settling and 256 counted periods (17 us).

The bench prints the figures in the table below.

================= ==========================================================
Figure            Meaning
================= ==========================================================
mean_error_pct    abs(mean of the 256 output levels - input), in % FS
code_mean         mean of the 256 output codes (0 to 7)
power_mw          power from VDD, VREFP and VREFN over the counted periods
dwa_errors        periods after reset with a wrong selection, wrong code bits,
                  a unit use spread over one, or an unknown bit
dwa_unknowns      periods after reset with a bit between 0.3 and 0.7 of VDD
dwa_use_spread    largest spread of the cumulative use counts of the units
ref_pins_v        mean VREFP - VREFN at the pins
ref_drop_mv       how far that lies below the source difference, in mV
ladder_ua         mean current in the bottom resistor of the ladder
cosim_reversals   time reversals reported by the Icarus shim
cpu_s             CPU time of the ngspice run
time_points       accepted time points
================= ==========================================================

The DWA check follows the pointer register as the logic defines it. The
pointer leaves reset at the third LCLK edge after RST_N rises, because its
reset is released through a two-stage synchronizer, and then steps by the
code modulo 7 at every LCLK edge.

2. Results
----------

The runs below are schematic runs. The first table comes from the CI run of
commit 8aabc60 (``.ci/run`` on a clean clone, 8 cores), the second from
``make modulator-fs02`` on commit 7e703bc, an earlier circuit, which has
not been run again since.

The CI run gave the following, worst over the three inputs (-0.5, 0 and
+0.5 FS) at each point, with power_mw over its range.

==================== ============== ============ =============== ========== ============
Point                mean_error_pct power_mw     decision_errors dwa_errors cpu_s
==================== ============== ============ =============== ========== ============
tt                   0.00           2.21         0               0          1006 to 1030
ss_cold              0.11           1.29         1 (+0.5 FS)     0          1015 to 1028
ss_hot               0.00           2.07 to 2.08 0               0          931 to 953
ff_hot               0.11           3.61         0               0          968 to 998
tt, 5 samples        0.45           2.09 to 2.17 0               0          967 to 1080
ss_cold, +0.5 FS,    0.11           1.29         28 (0.8 V),     0          701, 708
0.8 V and 1.0 V                                  1 (1.0 V)
input common mode
==================== ============== ============ =============== ========== ============

Every run read dwa_errors = 0. The decision error at ss_cold is the one after
reset of design notes, 5.13, and the 28 at 0.8 V input common mode stand on
the list of open items (decisions-input-cm).

``make modulator-fs02`` gave the following at 0.9 V input common mode.

========== ========= ============== ========= ==========
Corner     Input     mean_error_pct code_mean dwa_errors
========== ========= ============== ========= ==========
tt         -0.2 FS   0.02           2.8008    0
tt         +0.2 FS   0.02           4.1992    0
ss_cold    -0.2 FS   0.20           2.7930    0
ss_cold    +0.2 FS   0.02           4.1992    0
========== ========= ============== ========= ==========

In the CI run of commit 8aabc60 the ladder drew 17.3 uA (ss_hot) to 22.3 uA
(ff_hot), within the 30 uA of the plan, and the reference difference at the
pins lay 0.48 mV to 0.59 mV below 1.0 V. The figure is read from the bottom resistor of the
ladder, which also carries the VCMI tap's switched load.

3. Simulation time
------------------

3.1 Set-up of the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut ran with ``xtrtol=7`` and made wrong decisions (design notes,
5.6). The set-ups below were tried on short runs of 38 periods (16 settling,
22 counted) at tt, +0.5 FS and at ff_hot, 0 FS, as plain ngspice runs of the
deck with the corner's models, schematic netlists of commit cac3687. Several
ran at once on the 8 cores, so cpu_s depends on the load of the moment;
accepted points, rejected points and Newton iterations do not. The codes are
compared with those of ngspice's own choice for a circuit with XSPICE
devices (``xtrtol=1``, no bypass).

The table lists the short runs.

====================================== ======= ======== ======== ========== ===================================
Set-up                                 cpu_s   accepted rejected iterations codes
====================================== ======= ======== ======== ========== ===================================
tt, xtrtol 7 (first cut)               174     4876     1290     28537      5 3 7 7 4 at periods 12 to 16
tt, xtrtol 1 (ngspice's own choice)    358     10883    4176     57838      reference
tt, xtrtol 3                           233     6901     2347     40149      same as the reference
tt, xtrtol 3, device bypass            200     6948     2351     40250      counted periods as the reference
tt, xtrtol 3, bypass, 0.5 ns SEL edges 159     6919     2348     39652      two counted periods differ
tt, xtrtol 3, bypass, itl4 20          167     6948     2351     40250      as xtrtol 3 with bypass
tt, xtrtol 7, chgtol 1e-15             232     7418     2366     39964      wrong from period 25
tt, xtrtol 7, chgtol 1e-16             320     10792    3712     53159      wrong at periods 18 to 21
tt, xtrtol 7, gear                     254     7303     2419     43929      4 7 at periods 10 and 11
tt, no logic, trtol 7                  145     4102     1121     24435      (cost of the events only)
ff_hot, xtrtol 7                       194     4867     1221     32705      1 6 at periods 12 and 13, 0 7
ff_hot, xtrtol 1                       342     10876    3885     58902      reference
ff_hot, xtrtol 3                       259     7102     2339     45779      same as the reference
====================================== ======= ======== ======== ========== ===================================

The deck now runs with ``xtrtol=3`` and device bypass. The run without the
logic replaced SEL by the thermometer code, so it shows that the
co-simulation events cost about a sixth of the time points.

3.2 Device changes
~~~~~~~~~~~~~~~~~~

Switches that pass a voltage near one rail were drawn as one device: the
DAC's reference switches (one pfet to VREFP, one nfet to VREFN, 28 devices
fewer) and integrator 2's top-plate and reset switches at VCMI and CMC (8
fewer). Their on-resistance at the voltages they pass is in the Ron record.

3.3 Whole runs
~~~~~~~~~~~~~~

Whole runs at tt with the trace image of the logic (schematic, commit
8d34879, three runs at once on a loaded machine) gave the following.

========= ===== =========== ======== ========== ========= =============== ==============
Input     cpu_s time_points rejected iterations reversals decision_errors mean_error_pct
========= ===== =========== ======== ========== ========= =============== ==============
-0.5 FS   1302  49032       17395    287250     415       36              0.1116
0 FS      1294  48451       17144    281012     352       0               0.0000
+0.5 FS   1360  49878       18033    294809     309       36              0.1116
========= ===== =========== ======== ========== ========= =============== ==============

The first cut took 852 s to 870 s at tt in its CI run, with the set-up that
flips the latches. The right set-up costs about 1.4 times the iterations,
and device bypass and fewer devices win back less than a fifth of that, so
a tt run takes about 1300 s against the 600 s aimed at. The decision errors
at +/-0.5 FS are not flips. They come from the flash itself (design notes,
5.7).

In the CI run of commit 62a2d12 (clean clone, 8 cores, merged OTA1 with a
560 uA tail) the whole runs took 1084 s to 1382 s each, tt 1139 s to 1147 s.
Every run read dwa_errors = 0. decision_errors read 0 at 0 FS at every
corner and in every sample, and 2 to 203 periods at +/-0.5 FS, worst at
ss_cold (200) and in mismatch sample 4 (203). The code sequences at tt and
ss_cold hold no jump of three codes or more. At ff_hot and ss_hot they
hold short bursts (3 3 3 6 1 5 3 3 5 2 4 4 in 256 periods of 3 and 4 at
ff_hot, 0 FS) that agree with the sum at the strobe, so the loop state
itself moves there. The cause is not found yet and stands with the flash
thresholds on the list of open items.

Whole runs of the circuit with the strobe ahead of the end of P1 (the
circuits of commit bbb9c12, plain ngspice runs of the deck, 16 settling and
256 counted periods) gave the figures below. Eight to eleven runs shared the
8 cores, so cpu_s is high against a CI run. The mismatch samples draw the
kit's tt mismatch models with seeds 1 to 5.

================== ======= ========= =========== =========== ============= =============== ==============
Point              Input   cpu_s     time_points rejected    iterations    decision_errors mean_error_pct
================== ======= ========= =========== =========== ============= =============== ==============
tt                 -0.5 FS 1273      53312       19468       326371        0               0.0000
tt                 +0.5 FS 1283      53607       20377       330590        0               0.0000
ss_cold            -0.5 FS 1292      54956       21383       341077        0               0.0000
ss_cold            +0.5 FS 1298      55088       21292       338435        1 (period 4)    0.0000
ff_hot             0 FS    1251      51415       18444       325164        0               0.2232
ff_hot             +0.5 FS 1260      51528       17830       322833        0               0.0000
tt, samples 1 to 5 -0.5 FS 1147-1278 53406-53967 19267-19624 325455-327342 0               0.0000-0.3348
tt, samples 1 to 5 +0.5 FS 1160-1246 54210-54734 19320-19617 328754-331536 0               0.1116-0.3348
================== ======= ========= =========== =========== ============= =============== ==============

Every run read dwa_errors = 0. The one decision error came in the fourth
period after reset, while the integrators' common mode was still settling
(design notes, 5.13). In the CI run of commit 3be3cfa the 256 counted codes at
tt hold no step of three codes or more (0 FS alternates 3 3 4 4, +0.5 FS
runs on 4, 5 and 6). At ff_hot they hold 32 such steps at 0 FS (bursts of
2 4 4 2 5 3 4) and 43 at +0.5 FS (4 7 3 7), each agreeing with the sum at
the strobe, so the loop state itself swings there. The thresholds that the
loop sees at ff_hot lie 15 % or more inside their taps, which raises the
quantizer's gain; the model has not yet shown what that does to the SNDR. The iterations are about 13 % above those of the
first cut's whole runs at tt (281,012 to 294,809).

In the CI run of commit b9186a0 (with the non-overlap delay of design notes,
5.15) the 256 counted codes at tt again hold no step of three codes or more
(0 FS alternates 3 3 4 4, +0.5 FS runs on 4, 5 and 6, -0.5 FS on 1, 2 and
3). At ff_hot they hold 28 such steps at 0 FS (3 5 2 4 4 2 5) and 48 at
+0.5 FS (4 7 3 7, 4 7 4 5), with no decision error. At ss_cold, +0.5 FS the
first periods after reset read 5 7 1 7 7 6 4 5, where the 1 is the decision
error of design notes, 5.13, and the counted codes hold no such step. A tt
run took 1258 s to 1282 s and every run 1189 s to 1417 s.

In the CI run of commit 8aabc60 (the DAC drive in the logic, the 92-device
clock generator) the tt codes hold 2 steps of three codes or more at +0.5 FS
(4 7 4) and 4 at -0.5 FS (3 0 3), and none at 0 FS, with no decision error.
The model, run from reset at the same inputs with the parameters that its
block simulations gave at tt (make model-levels, same commit), holds 2, 4
and 0, and its codes equal the transistors' for the first 28, 20 and 50
periods after reset, so these steps are the loop's own at these inputs
(design notes, 8.5). At ff_hot the transistor codes run on eight-period
cycles with steps of three codes or more, 35 at 0 FS (3 5 2 4 4 2 5), 44 at
+0.5 FS (4 7 3 7 5 5 5 6) and 71 at -0.5 FS (3 0 4 0 2 2 2 1), with no
decision error. The model at the flash bench's threshold scale for ff_hot
(0.987) holds 0, 12 to 20 and 12 to 24 such steps over four seeds; with the
scale set to 0.84 to 0.86, where threshold_error_pct puts the thresholds
that the loop sees (13.8 % to 16.3 % narrow), it holds 21 to 26, 61 to 87
and 70 to 95, makes the same cycles, and its SNDR at -3 dBFS stays at 84.2
dB to 84.4 dB against 84.6 dB (seed 0 in each). So the ff_hot cycles come from the narrowed
thresholds and cost the model no SNDR; the flash bench, whose sum sits at
0.9 V, does not see that narrowing (Behavioural model, Section 4). At
ss_cold the first periods after reset read 5 7 1 7 7 6 4 5 at +0.5 FS, where
the 1 is the decision error of design notes, 5.13, and 4 2 6 0 7 2 3 4 at
0 FS. The codes were sampled from the runs' digital.txt 55 ns into each
period, as the bench samples them.

3.4 Phase timing and latch pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strobe now rises with the CLK fall, before P1 releases the adder, and
the latches' input pairs are low-Vt devices (design notes, 5.10 to 5.12).
These changes were chosen in short runs of 36 periods (12 settling, 24
counted) of the deck with the corner's models, as plain ngspice runs of the
schematic. Up to nine ran at once on the 8 cores, so cpu_s is comparable
only within a batch run at the same time.

The first table gives the decision errors of the reference gate capacitor
and input pair choices, with the new strobe timing.

============== ============ ============ ============== ============== ==============
Input pairs    Capacitor    ss_cold,     tt, -0.5 FS    ff_hot,        ss_hot,
                            -0.5 FS                     +0.5 FS        +0.5 FS
============== ============ ============ ============== ============== ==============
standard       8.5 um       20           0              0              1
low-Vt         8.5 um       20           1              0              not run
low-Vt         5.5 um       7            0              0              not run
standard       5.5 um       6            0              0              not run
standard       4 um         1 (reset)    0              0              0
standard       3 um         1 (reset)    0              5              0
low-Vt         4 um         0            0              0              0
============== ============ ============ ============== ============== ==============

The errors marked reset fell in the fourth period, while the integrators'
common mode was still settling after reset. The chosen low-Vt pairs with
4 um capacitors also read no decision error at tt and ss_cold (0 FS) and at
ff_hot (-0.5 FS and 0 FS).

The second table compares the first cut's timing with the new one at tt,
-0.5 FS. The three runs ran at the same time. The first row with the new
timing lets the strobe fall 2.3 ns into P2 and gives the logic's clock the
2 ns bridge delay. The final one lets the strobe fall about 1 ns into P2,
within the burst of P2 rising, and gives the clock and reset bridges no
delay, so the pointer's events fall within the CLK edge's time steps.

=================================== ======= ======== ======== ========== ===============
Circuit                             cpu_s   accepted rejected iterations decision_errors
=================================== ======= ======== ======== ========== ===============
first cut                           142.9   6562     2261     37868      12
new timing, strobe 2.3 ns into P2   159.2   7356     2670     45026      0
new timing, final                   145.0   7108     2562     43338      0
=================================== ======= ======== ======== ========== ===============

With the final circuit the runs at ss_cold (-0.5 FS), ss_hot (+0.5 FS)
and ff_hot (0 FS and +0.5 FS) took 139 s to 173 s and read no decision or
DWA error.

Looser tolerances were tried again on the new timing (strobe 2.3 ns into
P2), at tt, +0.5 FS unless named. Each made a decision error in 36 periods,
so the deck keeps ``xtrtol=3``.

=================================== ======= ======== ======== ========== ===============
Set-up                              cpu_s   accepted rejected iterations decision_errors
=================================== ======= ======== ======== ========== ===============
xtrtol 7                            106.0   4667     1250     28994      2
xtrtol 5                            152.0   5837     1950     38535      1
xtrtol 4                            159.6   6316     2179     39222      0
xtrtol 4, ss_cold, -0.5 FS          170.6   6383     2374     41587      1
reltol 2e-3, tt, -0.5 FS            140.5   5292     1570     34053      2
=================================== ======= ======== ======== ========== ===============

With xtrtol 7 the thermometer words themselves broke (0011110 at tt), so
the latch regeneration, not only the hold, needs the tighter step.

3.5 Step control and solver options on the present circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below are short runs of 36 periods (12 settling, 24 counted) of
the deck with the corner's models, plain ngspice runs of the schematic of
commit bf555af. Eight ran at once on the 8 cores, so the iterations are the
figure to compare; cpu_s is comparable only within one batch. The deck's
own set-up is ``xtrtol=3`` with device bypass.

The first batch looked at the latches' regeneration. With a small node
capacitance the local truncation error of a latch's nodes is bounded by
chgtol rather than by reltol, so the step control hardly sees their
decision. Each latch got a probe in the testbench: a voltage-controlled
source copying a differential voltage of the latch onto a 1 pF capacitor,
whose charge the step control does weigh. The probes draw no current from
the circuit.

==================================== ======= ======== ======== ========== ===============
Set-up, tt, +0.5 FS unless named     cpu_s   accepted rejected iterations decision_errors
==================================== ======= ======== ======== ========== ===============
xtrtol 3 (the deck)                  135.0   7134     2676     43705      0
xtrtol 7                             94.8    4524     1263     28898      5
xtrtol 7, probes on OA - OB          102.1   4923     1353     29925      2
xtrtol 7, probes on OA - OB, Q - QB  103.0   4937     1385     30169      2
xtrtol 7, the above and XA - XB      116.5   5631     1626     33473      3
xtrtol 10, probes on OA - OB, Q - QB 78.6    3639     839      23262      15
xtrtol 3, ss_cold, -0.5 FS           147.0   7197     2808     44687      0
xtrtol 7, probes, ss_cold, -0.5 FS   105.5   5116     1513     30961      1
==================================== ======= ======== ======== ========== ===============

The first row ran alone before the batch. The probes did not bring the
decisions right. After each wrong decision the loop took several periods
to recover, so the codes at xtrtol 7 strayed as far as 3 3 7 7 7 where the
deck alternates 5 and 6, and the count of decision errors understates the
damage.

The second batch tried to damp the trapezoidal rule's ringing on lightly
loaded nodes (the LCLK node rings for six steps after each edge), with
ngspice's cshunt option, which adds a capacitor from every node to ground,
and with xmu below 0.5, which mixes backward Euler into the rule.

==================================== ======= ======== ======== ========== =============== ==============
Set-up                               cpu_s   accepted rejected iterations decision_errors mean_error_pct
==================================== ======= ======== ======== ========== =============== ==============
cshunt 1 fF, tt, +0.5 FS             154.7   7163     2650     42771      0               0.0000
cshunt 5 fF, tt, +0.5 FS             160.0   7594     2877     43441      0               0.0000
xmu 0.45, tt, +0.5 FS                156.5   7126     2676     44944      0               0.0000
cshunt 1 fF, ss_cold, -0.5 FS        154.9   7166     2761     44155      0               0.0000
xmu 0.45, ss_cold, -0.5 FS           152.5   7070     2583     43588      0               1.1905
==================================== ======= ======== ======== ========== =============== ==============

Neither saved iterations against the deck's set-up, so neither was kept.

A time histogram of the accepted points of the deck at tt (+0.5 FS, 24
periods) puts about 65 points of each period within 4 ns of the CLK rise and
about 115 within 7 ns of the CLK fall, with steps of about 20 ps along
every edge and under 1 ps after each co-simulation event. The edges follow
one another (CLK buffer, P2 falling, the DAC gating, LCLK, SEL, P1 rising,
and at the other edge the strobe, the latch decisions, P1 falling, the
delay line, P2 rising and the precharge). By the trapezoidal rule's error
estimate the step along an edge scales with its rise time, so the points an
edge costs hardly depend on its speed. The run cost follows the number of
separate edges a period, which the non-overlap and the phase order set.

3.6 Set-up against ngspice's own choice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Whole runs of 272 periods with ngspice's own choice for a circuit with
XSPICE devices (xtrtol 1, no device bypass, MODULATOR_REFERENCE=1) were
started through ``signoff sim`` at tt (-0.5, 0 and +0.5 FS), ss_cold
(-0.5 and +0.5 FS), ff_hot (0 and +0.5 FS) and ss_hot (+0.5 FS), on the
circuit of commit 3be3cfa. Ten simulations then shared the 8 cores, and
seven of the eight runs stopped at the bench's 45-minute limit, so only
ss_hot finished. tt and ff_hot at 0 FS were rerun as plain ngspice runs of
the bench, and the deck's own set-up at the same three points as well.
The record Modulator set-up against ngspice's own choice holds the
comparison. The other CI points,
and the circuit with the non-overlap delay, have no reference run.

Both set-ups made no decision error at the three points. At tt, 0 FS and
ss_hot, +0.5 FS their means agree. At ff_hot, 0 FS the deck's mean read
0.2232 % FS and the reference's 0.1116 % FS, so the code sums differ by
one count in 256, more than the 0.05 % FS allowed, and the deck's set-up
does not stand there. The reference runs took 1.46 to 1.51 times the deck's
CPU time and 1.41 to 1.44 times its iterations.


3.7 Run cost of the clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clock generator of 58 devices in place of 92 (commit c2a19ed) was built for
a cheaper run, without moving a phase edge against the check bench's rows, and
was not kept (end of this section). The runs below are short runs of 36
periods (12 settling, 24 counted) of the deck as plain ngspice runs of the
schematic (``make run-cost``, scripts/run_cost.py). They take the other
circuits of commit e5943b1 and the clock generator named in each line. The
decks include only the corner's sections of the kit's library, and loading
them with the circuit takes 3.1 CPU-s of each cpu_s (``scripts/run_cost.py
load`` at tt). The gaps are the modulator bench's nonoverlap_12_ns and
nonoverlap_21_ns.

The changes were tried in the order below, each on the one before.

====== ==========================================================================
Change Clock generator
====== ==========================================================================
92     the generator of commit e5943b1
A      one delay stage (pull-up L = 1.7 um) in place of four; each non-overlap
       delay one inverter of the other phase's complement (pull-down
       L = 1.2 um); the strobe gate takes that delayed P2 in place of its own
       late copy; LCLK one inverter of the early phase 1 node; no keepers in
       the late pairs (70 devices)
B      non-overlap pull-downs of 1.7 um (P1) and 1.5 um (P2)
C      no keepers in the early pairs (62 devices)
D      the strobe gate drives STROBE without its two inverters (58 devices)
E      non-overlap pull-downs of 2 um (P1) and 1.2 um (P2), pull-up of the
       delayed P2 W = 0.84 um
F      late pairs made from P1E and P2E by an inverter and a matched gate,
       the circuit of commit c2a19ed
T      the strobe gate takes P2 itself, so STROBE falls as P2 rises (on D, E
       and F, with a P2 pull-down of 1.8 um on F); this moves an edge
====== ==========================================================================

The first table gives each change as it was tried. Up to three of these runs
and up to eight other simulations shared the 8 cores, so cpu_s compares only
between runs made at the same time. Accepted points, rejected points and
iterations do not depend on the load.

====== ================ ===== ======== ======== ========== ============ ========== ==========
Change Point            cpu_s accepted rejected iterations decisions    dwa_errors gaps (ns)
====== ================ ===== ======== ======== ========== ============ ========== ==========
92     tt, +0.5 FS      136.2 7426     2777     45731      0            0          0.92, 0.93
92     tt, -0.5 FS      132.9 7371     2735     45728      0            0          0.92, 0.93
92     ss_cold, +0.5 FS 142.1 7667     2971     47471      1 (period 4) 0          1.16, 1.20
92     ff_hot, 0 FS     132.7 7126     2671     45881      0            0          0.77, 0.77
A      tt, +0.5 FS      131.8 7166     2678     45479      0            0          0.74, 0.88
A      tt, -0.5 FS      134.6 7032     2528     44655      0            0          0.76, 0.88
A      ff_hot, 0 FS     125.5 6781     2526     43125      0            0          0.64, 0.76
B      tt, +0.5 FS      149.3 7241     2764     46734      0            0          0.94, 1.01
C      tt, +0.5 FS      141.6 7076     2560     44584      0            0          0.81, 0.92
D      tt, +0.5 FS      129.7 6975     2483     42300      0            0          0.78, 1.04
D      tt, -0.5 FS      144.5 6900     2478     42453      0            0          0.77, 1.04
D      ss_cold, +0.5 FS 141.7 6999     2519     43566      0            0          0.89, 1.19
D      ff_hot, 0 FS     134.2 6655     2388     41142      0            0          0.69, 0.89
E      tt, +0.5 FS      144.8 6845     2450     41882      0            0          0.90, 0.92
E      tt, -0.5 FS      145.1 6956     2454     42509      0            0          0.87, 0.93
E      ss_cold, +0.5 FS 147.0 6933     2505     43387      0            0          0.99, 1.06
E      ff_hot, 0 FS     128.9 6637     2335     40594      0            0          0.77, 0.79
F      tt, +0.5 FS      101.1 6990     2480     42551      0            0          1.01, 0.96
F      ss_cold, +0.5 FS 102.2 7027     2471     43327      1 (period 4) 0          1.16, 1.11
F      ff_hot, 0 FS     140.3 6742     2445     41409      0            0          0.88, 0.83
T on D tt, +0.5 FS      116.9 6636     2391     40735      0            0          0.79, 0.77
T on E tt, +0.5 FS      124.1 6684     2375     40756      0            0          0.88, 0.70
T on E ff_hot, +0.5 FS  128.2 6344     2124     38703      0            0          0.78, 0.61
====== ================ ===== ======== ======== ========== ============ ========== ==========

Every change but T keeps the order of the phase edges and meets the check
bench's rows at the four corners. In the second table the three runs of each
point ran at the same time, so their cpu_s compare.

====== ================ ===== ======== ======== ========== ============ ========== ==========
Change Point            cpu_s accepted rejected iterations decisions    dwa_errors gaps (ns)
====== ================ ===== ======== ======== ========== ============ ========== ==========
92     tt, +0.5 FS      151.5 7426     2777     45731      0            0          0.92, 0.93
F      tt, +0.5 FS      131.0 6990     2480     42551      0            0          1.01, 0.96
T on F tt, +0.5 FS      122.8 6740     2310     40925      0            0          1.01, 0.91
92     tt, -0.5 FS      123.3 7371     2735     45728      0            0          0.92, 0.93
F      tt, -0.5 FS      118.5 6986     2475     42561      0            0          1.01, 0.96
T on F tt, -0.5 FS      121.1 6655     2371     40786      0            0          1.01, 0.91
92     ss_cold, +0.5 FS 154.1 7667     2971     47471      1 (period 4) 0          1.16, 1.20
F      ss_cold, +0.5 FS 131.0 7027     2471     43327      1 (period 4) 0          1.16, 1.11
T on F ss_cold, +0.5 FS 121.3 6751     2316     41232      1 (period 4) 0          1.16, 1.04
92     ff_hot, 0 FS     150.4 7126     2671     45881      0            0          0.77, 0.77
F      ff_hot, 0 FS     131.5 6742     2445     41409      0            0          0.88, 0.83
T on F ff_hot, 0 FS     120.5 6471     2238     39853      0            0          0.89, 0.80
====== ================ ===== ======== ======== ========== ============ ========== ==========

Against the 92-device generator, F took 6.9 % to 9.7 % fewer iterations and
3.9 % to 15.0 % less CPU time, and T on F 10.5 % to 13.1 % fewer iterations
and 1.8 % to 21.3 % less CPU time. Every run made no DWA error, and the one
decision error at ss_cold is the one after reset (design notes, 5.13). The 24
counted codes of F follow those of the 92-device generator for 15 periods at
tt, +0.5 FS, 23 at tt, -0.5 FS, 4 at ss_cold and 6 at ff_hot, and their sums
differ by one count or none. T on F gives exactly the codes of the 92-device
generator at tt, +0.5 FS.

The rejected steps and Newton iterations of a period were counted through
ngspice's shared library (``scripts/run_cost.py steps``, tt, +0.5 FS). Its
runs accept the same points as the plain runs to within 0.1 %, and reject 2 %
to 3 % more steps and take about 1 % more iterations. The table gives the
accepted points of the plain run and the rejected steps and iterations of the
shared-library run, a period each, in each window from the CLK source's rise,
averaged over the 24 counted periods.

============= ============================ =============== =============== ===============
Window (ns)   Edges                        92              D               T on D
============= ============================ =============== =============== ===============
0 to 0.8      CLK rise, clock buffer       6 / 1 / 40      6 / 1 / 41      6 / 1 / 41
0.8 to 1.6    P2E and P2 fall              29 / 15 / 191   32 / 18 / 209   32 / 19 / 211
1.6 to 2.6    LCLK, SEL, P1E and P1 rise   32 / 10 / 188   27 / 8 / 168    30 / 11 / 182
31.6 to 33.0  strobe rises, latches decide 27 / 13 / 234   26 / 10 / 196   26 / 11 / 208
33.0 to 33.8  delay stages                 6 / 2 / 33      3 / 1 / 20      3 / 0 / 16
33.8 to 34.5  P1E, P1 and LCLK fall        21 / 12 / 162   16 / 11 / 145   16 / 11 / 148
34.5 to 34.85 thermometer events, SEL      10 / 3 / 51     12 / 2 / 48     10 / 2 / 44
34.85 to 35.5 P2E and P2 rise              23 / 11 / 141   21 / 10 / 136   25 / 13 / 161
35.5 to 36.5  strobe falls, precharge      22 / 10 / 124   18 / 8 / 94     9 / 1 / 39
elsewhere                                  33 / 2 / 129    36 / 3 / 136    29 / 1 / 97
period                                     210 / 80 / 1292 196 / 72 / 1192 186 / 69 / 1146
============= ============================ =============== =============== ===============

The iterations come in bursts after the phase edges, where the integrators,
the adder, the latches and the logic's events respond. From 92 devices to D
the strobe's rise with the latch decisions went from 234 to 196 iterations a
period, the delay stages' window from 33 to 20 and the strobe's fall from 124
to 94, while the other windows moved by 20 or less each way. The strobe
falling with P2 rising (T) takes the precharge into the burst of P2 rising and
saves another 55 there, of which the burst of P2 rising gives back 25. The
bursts of the two phase edges at the CLK rise, of the latch decisions and of
P1 falling and P2 rising stay, as the non-overlap and the strobe's lead over
P1 keep them apart.

Whole runs of 272 periods with F (``signoff sim signoff/macrosigma.toml
modulator``, schematic of commit c2a19ed, 0.9 V input common mode) gave the
table below. The tt runs ran three at a time. The runs at ff_hot and ss_cold
ran with one run of the 92-device generator at tt, +0.5 FS, and up to eight
other simulations shared the 8 cores throughout, so cpu_s compares only within
a batch. The last column counts the steps of three codes or more in the 256
counted codes.

========= ================ ===== =========== ======== ========== ============ ========== ============== ============ ==========
Generator Point            cpu_s time_points rejected iterations decisions    dwa_errors mean_error_pct gaps (ns)    steps of 3
========= ================ ===== =========== ======== ========== ============ ========== ============== ============ ==========
F         tt, -0.5 FS      825.6 52674       18513    320098     0            0          0.0000         1.009, 0.959 6
F         tt, 0 FS         799.7 50692       17749    310047     0            0          0.0000         1.007, 0.961 0
F         tt, +0.5 FS      871.9 52885       18560    321312     0            0          0.1116         1.008, 0.959 6
F         ff_hot, 0 FS     874.9 50270       18369    310600     0            0          0.1116         0.878, 0.826 28
F         ss_cold, +0.5 FS 914.4 53313       18607    328736     1 (period 4) 0          0.1116         1.155, 1.104 0
92        tt, +0.5 FS      993.3 55970       21268    347910     0            0          0.0000         0.915, 0.926 0
========= ================ ===== =========== ======== ========== ============ ========== ============== ============ ==========

Every run made no DWA error, and the decision error at ss_cold is the one
after reset. F took 7.6 % fewer iterations than the 92-device generator at tt,
+0.5 FS, and in the batch of the last three rows an iteration of F cost 1 % to
3 % less CPU time, so a tt run costs about 9 % to 10 % less at the same load.
On a machine loaded as in the runs of Section 3.3, where a tt run took about
1,270 s, that is about 1,150 s. The steps at ff_hot are the bursts that the
92-device generator also shows there (Section 3.3). The first counted codes
were the following.

========= ================ ===========================================================
Generator Point            First 30 counted codes
========= ================ ===========================================================
F         tt, -0.5 FS      1 2 2 1 3 1 1 3 1 2 2 1 3 1 1 3 1 2 2 1 3 1 1 3 1 2 2 2 1 2
F         tt, 0 FS         4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3 3 4 4 3
F         tt, +0.5 FS      6 5 5 6 4 6 6 4 6 5 5 5 6 5 5 6 5 5 5 5 6 5 5 6 5 5 5 5 6 5
F         ff_hot, 0 FS     5 3 3 5 2 4 4 2 5 3 3 5 2 4 4 2 5 3 3 5 2 4 4 2 5 3 4 2 5 3
F         ss_cold, +0.5 FS 5 4 6 6 5 5 5 5 6 5 5 6 5 5 5 5 6 5 5 6 5 5 5 5 6 5 5 6 5 5
92        tt, +0.5 FS      6 5 5 6 4 6 6 4 6 5 5 6 4 6 6 4 6 5 5 6 4 6 6 4 6 5 5 6 4 6
========= ================ ===========================================================

At tt the codes of F hold single periods three codes off their neighbours
(4 7 4 at +0.5 FS, 3 0 3 at -0.5 FS, three of each), and the mean at +0.5 FS
reads one count above that of the 92-device generator. The runs below looked for the
cause, all at tt, in four batches of three with up to eight other simulations.
Every one made no decision or DWA error.

============================ =========== ====== =========== ======== ========== ============== ==========
Generator                    Point       cpu_s  time_points rejected iterations mean_error_pct steps of 3
============================ =========== ====== =========== ======== ========== ============== ==========
92                           tt, -0.5 FS 1240.5 55648       20809    346216     0.0000         0
92, 0.5 fF on the window     tt, +0.5 FS 1248.5 56378       21139    348649     0.0000         0
92, 0.5 fF on the window     tt, -0.5 FS 1225.7 55670       20743    345917     0.0000         0
92, delay stage of A         tt, -0.5 FS 1170.3 54117       19502    342249     0.1116         0
92, non-overlap delays of E  tt, -0.5 FS 1198.0 55752       20930    350746     0.0000         0
92, pairs of F               tt, -0.5 FS 1100.4 54593       19344    335423     0.0000         2
92, pairs of F               tt, +0.5 FS 1265.1 54796       19748    337566     0.0000         0
F, strobe inverters back     tt, +0.5 FS 1099.2 54021       20289    342528     0.0000         4
F, strobe inverters back     tt, -0.5 FS 1093.3 53726       19943    341141     0.0000         10
F, strobe gate twice as wide tt, +0.5 FS 1030.9 54189       19414    323749     0.0000         2
F, every keeper back         tt, +0.5 FS 1274.3 53424       19247    331341     0.0000         0
F, every keeper back         tt, -0.5 FS 1267.7 53091       18996    329494     0.0000         2
============================ =========== ====== =========== ======== ========== ============== ==========

The 92-device generator held no such period in four runs. F held them with its
strobe inverters back, with a wider strobe gate and with every keeper back,
and the 92-device generator held one with only its pairs made as in F, so no
single change accounts for them (design notes, 5.22). F is therefore not kept,
and the circuit keeps the 92-device generator. Cutting a third of the clock
generator's devices and most of its internal edges saved about a tenth of the
run cost, so a tt run below 850 s at the load of Section 3.3 needs more than
the clock generator.

3.8 Reference switch drive from the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC gated each unit's selection with P2 in 12 MOSFETs of its own, 84 in
all, while the DWA logic's selection reached it through a bridge. The logic
now takes P2 through a bridge without delay and drives the four reference
switch lines of every unit itself (UP, UPB, DN and DNB, each gated by P2).
The selection settles before P2 rises, so the drive lines change only with
P2, inside the time steps of its own edges, where SEL changed twice a period
on its own. The modulator bench checks the drive in every period: in P2 every
unit goes exactly one way with both complements right, and in P1 no unit is
driven.

The runs below are 36-period runs (12 settling, 24 counted) of the
modulator bench through ``signoff sim`` on the schematic, before (commit
e5943b1) and after the change. Four to six ran at once on the 8 cores, so
cpu_s is comparable only within the table.

============= ======= ======= ======== ======== ========== =============== ==========
Point         Circuit cpu_s   accepted rejected iterations decision_errors dwa_errors
============= ======= ======= ======== ======== ========== =============== ==========
tt, +0.5 FS   before  145.8   7426     2777     45731      0               0
tt, +0.5 FS   after   123.3   7552     2744     46189      0               0
ss_cold, +0.5 before  156.8   7667     2971     47471      1 (reset)       0
ss_cold, +0.5 after   120.5   7779     2790     47378      1 (reset)       0
ff_hot, 0 FS  before  149.8   7126     2671     45881      0               0
ff_hot, 0 FS  after   127.9   7309     2651     46304      0               0
============= ======= ======= ======== ======== ========== =============== ==========

The codes of the two circuits are the same in every period at tt, +0.5 FS
and ss_cold, +0.5 FS, where the decision after reset (design notes, 5.13)
is the same in both. At ff_hot, 0 FS they agree for 23 periods and then
follow two different paths of the ff_hot cycle (Whole-circuit runs, Section
3.3), each decision agreeing with the sum at the strobe. The points and
iterations hardly change, so the saving of 15 % to 23 % of the CPU comes
from the devices that no longer need evaluating. The drive lines are now
charged by the logic's bridge, so their few microwatts no longer appear in
power_mw, as the SEL lines' did not before.

3.9 Charge tolerance
~~~~~~~~~~~~~~~~~~~~

The flash's block simulation for the model showed that its thresholds move
with ngspice's default charge tolerance (design notes, 7.5). Two 36-period
runs of the modulator bench through ``signoff sim`` (12 settling, 24
counted, schematic, with the DAC drive of Section 3.8) repeated the points
of that section with ``chgtol=1e-16`` added to the deck's options.

============== ============= ======= ======== ======== ========== =============== ===================
Point          Charge tol.   cpu_s   accepted rejected iterations decision_errors threshold_error_pct
============== ============= ======= ======== ======== ========== =============== ===================
tt, +0.5 FS    default       123.3   7552     2744     46189      0               2.28
tt, +0.5 FS    1e-16 C       248.4   21488    8171     99784      0               0.67
ss_cold, +0.5  default       120.5   7779     2790     47378      1 (reset)       42.99
ss_cold, +0.5  1e-16 C       274.9   23597    9750     112072     1 (reset)       31.99
============== ============= ======= ======== ======== ========== =============== ===================

At tt the codes are the same in all 36 periods but the last. At ss_cold
they agree up to period 10, including the decision error after reset, and
then follow another path of the loop, with no decision error in either. The
tighter tolerance takes about twice the CPU and three times the points, so
the deck keeps the default. About a quarter of the ss_cold threshold spread
that the whole runs read is therefore numerical, and the rest (thresholds
about 1.3 times their taps) agrees with the model's flash run at the same
corner (threshold scale 1.31).

3.10 Budget of a CI run
~~~~~~~~~~~~~~~~~~~~~~~

The plan's budget (Section 10.1 of the plan) against the CI run of commit
8aabc60: ``.ci/run`` on a clean clone with an empty HOME, ``make check`` on
8 cores, with one transistor-level sine run (Behavioural model, Section 5)
at the lowest priority beside it. CPU figures are those that the benches
print: the ngspice transient of each whole run (cpu_s), the model bench's
run_cpu_s, and the modulator bench's model_block_cpu_s and model_cpu_s.
The row of block benches is the rest of the CPU time that ``make check``
printed for signoff/macrosigma.toml once those are taken away, and the
crossed corners' row is what it printed for signoff/crossed.toml, so the
total is the sum of the two configurations.

============================================ ===== =================================== ===================================== ============
Item                                         Runs  Budget, CPU-s a run                 CI, CPU-s a run                       CI, in all
============================================ ===== =================================== ===================================== ============
whole runs (schematic, no extracted layout)  29    850 at tt, 1000 worst (aim 600)     1006 to 1030 at tt, 701 to 1080 all   28,718
model bench (sndr, 20 samples at 4 corners)  80    60 (aim 30)                         53 to 104 (78 runs with a figure)     5,630
model bench at tt (sndr_typical)             1     60 (aim 30)                         35                                    35
model inside the modulator bench             12    60                                  48 to 61                              657
block benches, faults, set-up and tools      --    5,000 with the crossed corners      --                                    2,703
crossed corners (signoff/crossed.toml)       --    (in the row above)                  --                                    786
first integrator's layout and its fault      2     600                                 not built                             --
logic bench, reset test, flow and fault      4     300                                 not built                             --
total                                        --    38,900                              --                                    38,529
============================================ ===== =================================== ===================================== ============

signoff/macrosigma.toml took 5961 s wall and 37,743 CPU-s, and
signoff/crossed.toml 1079 s wall and 786 CPU-s beside it; the whole of
``.ci/run`` took about 100 minutes. The two whole runs at 0.8 V and 1.0 V
input common mode ran last, with fewer jobs beside them, and took 701 s and
708 s at the same iteration count as the others (348,961 to 353,894 at
ss_cold), and the model bench at tt took 35 s there against 53 s to 77 s for
the tt samples on a full machine: a run's CPU time rises by about 40 % when
all 8 cores are busy. A tt whole run is over its budget of 850 CPU-s, so the
run cost stays on the list of open items. The CI run that landed the same
commit took 5478 s.
