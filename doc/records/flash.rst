Adder and flash quantizer
=========================

1. Design
---------

The passive adder forms the quantizer input from Vin, Vo1 and Vo2 on
cap_mim_m3_1 units of 8.5 um (about 150 fF), one, four and two units a side.
In P1 the bottom plates sit on the inputs and the top plates (SUMP, SUMN)
float onto the latch inputs. In P2 both plates are reset to VCM. The
differential sum at the strobe is g (Vin + 4 Vo1 + 2 Vo2) with g close to
0.133, set by the seven units and the latch input load.

The ladder is a string of 52 equal res_high_po units (W = 1 um, L = 2 um)
from VREFN to VREFP, so one unit is 1/52 V and the tap pairs T1, T2 and T3
lie 2, 4 and 6 units apart, symmetric about VCM. Because 2/52 V equals
(2/7) g for g = 7/52 = 0.1346, the thresholds fall at the ideal loop values
(2i - 6)/7 V. VCMI is taken five units above VREFN (0.496 V). VCM and VCMI
carry about 9 pF of MIM capacitance and every threshold tap about 3.6 pF.

Each latch is a StrongARM comparator with a signal pair and a reference pair
of low-Vt nfet_01v8_lvt (W = 6.4 um, L = 0.5 um, the same gate area as 3.2 um
by 1 um) on one clocked tail. The low-Vt pairs keep about twice the overdrive
of standard ones at ss_cold, where the sum sits near 0.85 V. XA and XB have no precharge devices of their own,
because both are pulled to 0 V at the end of every decision and come up
alike through the regeneration nfets. A falling output sets its side of an
SR latch of two NAND gates, of which QB's also takes RST_N. OA and OB each
drive the bottom nfet of a stack, whose drain sits at VSS while the core
precharges, so their load hardly follows the state that the SR latch holds.
Each reference gate sits behind about 50 kohm (res_high_po, W = 0.5 um,
L = 75 um) and a MIM capacitor of 4 um by 4 um, so its common mode drops with
the gate charge drawn at the strobe as the sum nodes do. A latch has 21
MOSFETs, as before the change to low-Vt pairs.

The flash gates STROBE with RST_N in one buffer (a NAND and an inverter of
16 um pfet) that clocks the seven cores, so the flash has 153 MOSFETs.

The flash holds seven latches on the ladder. D3 compares the sum with the
VCM pair, D4 to D6 with T1, T2 and T3, and D0 to D2 with the same pairs
reversed, so D[i] is high when V > (2i - 6)/7 V and the output is a
thermometer code.

2. Ports
--------

The flash and the adder have the ports below, in order.

======  ==========================================================================
Cell    Ports
======  ==========================================================================
adder   VDD VSS VINP VINN V1P V1N V2P V2N VCM SUMP SUMN P1 P1B P2 P2B
flash   VDD VSS SUMP SUMN VREFP VREFN STROBE RST_N VCM VCMI D0 D1 D2 D3 D4 D5 D6
latch   VDD VSS INP INN REFP REFN STROBE RST_N Q QB
ladder  VSS VREFP VREFN VCM VCMI T1P T1N T2P T2N T3P T3N
======  ==========================================================================

Q is high when (INP - INN) > (REFP - REFN). The latch's STROBE port clocks
its core directly, and its RST_N port sets Q low and QB high only while the
core is in precharge. Inside the flash the core clock is STROBE gated by
RST_N, so at the flash ports D0 to D6 are low while RST_N is low, whatever
STROBE does. The latches precharge while STROBE is low. STROBE rises ahead
of the end of P1, so the latches decide while the adder's bottom plates still
hold the sum. It must fall inside P2, because the precharge kicks charge onto
the sum nodes and only the adder reset in P2 removes it. The testbench raises
STROBE 2 ns before P1 falls and lets it fall about 1 ns after P2 rises.

3. Corners
----------

``make flash-corners`` wrote this section from schematic runs of commit e003581. The table gives the figures of benches/flash_check.sp at each corner, without mismatch. Thresholds are referred to the unscaled loop value V and found on a staircase of 8 mV a period, so each is known to 4 mV. The ideal thresholds are (2i - 6)/7 V. Scale is the smallest and largest threshold over its ideal value, D3 left out.

=======  ======  ==========  ==========  ===========  ======================  ============  ========================================================================
Corner   g       Vo1 weight  Vo2 weight  Ladder (uA)  Worst offset (mV of V)  Scale         Thresholds D0 to D6 (V)
=======  ======  ==========  ==========  ===========  ======================  ============  ========================================================================
tt       0.1334  3.958       1.982       17.9         D6 +78.9                1.08 to 1.18  -0.9280 -0.6320 -0.3360 +0.0000 +0.3360 +0.6400 +0.9360
ss_cold  failed                                                                             no threshold for latch 0, 6 (D0 high from the first step, D6 never rose)
ss_hot   failed                                                                             no threshold for latch 0 (D0 fell back after rising)
ff_hot   0.1319  3.959       1.981       20.1         D0 +25.1                0.97 to 1.01  -0.8320 -0.5600 -0.2800 +0.0000 +0.2880 +0.5600 +0.8320
=======  ======  ==========  ==========  ===========  ======================  ============  ========================================================================

4. Mismatch
-----------

``make flash-mismatch`` wrote this section from schematic runs of commit bb477c1. The thresholds of 14 seeds of the kit's mismatch models (tt_mm, 27 C, 1.8 V) give the sigmas below. The latch input is referred through the mean adder gain g = 0.1334.

=====  =====================  ===============  =========================
Latch  Mean offset (mV of V)  Sigma (mV of V)  Sigma at latch input (mV)
=====  =====================  ===============  =========================
D0     -92.6                  59.1             7.88
D1     -81.7                  91.7             12.24
D2     -39.4                  86.4             11.52
D3     +25.1                  76.0             10.13
D4     +49.1                  87.3             11.65
D5     +77.7                  77.0             10.27
D6     +72.0                  83.8             11.18
=====  =====================  ===============  =========================

The largest sigma is that of D1, 91.7 mV of V. The residue line of a 256-code mean, 4 (LSB/2 + 3 sigma) / 256, is then 6.53 mV, over its 3.7 mV budget.

These seeds failed and are left out of the sigmas: seed 2 (no threshold for latch 0, 1 (D0 high from the first step, D1 fell back after rising)), seed 10 (no threshold for latch 6 (D6 fell back after rising)), seed 11 (no threshold for latch 5 (D5 fell back after rising)), seed 14 (no threshold for latch 0 (D0 fell back after rising)), seed 15 (no threshold for latch 5 (D5 fell back after rising)), seed 16 (no threshold for latch 0 (D0 fell back after rising)).

5. Simulation cost
------------------

The table gives the counts that ngspice reports (rusage) for
benches/flash_check.sp at tt on a 16 mV staircase (ramp_step = 16 mV, 163
steps), one thread, with the previous flash (35 MOSFETs a latch, a strobe
buffer in each) and with this one. Both ran at the same time on the same
machine. The previous run lets STROBE fall at 59.5 ns, the present one 3 ns
into P2. The bench also holds the adder (28 MOSFETs) and the ladder, whose
cost did not change, so the flash's own share fell by more than the whole.

==========  =======  ====================  =================  ======================
Flash       MOSFETs  Transient iterations  Analysis time (s)  Time an iteration (ms)
==========  =======  ====================  =================  ======================
previous    245      105665                302.9              2.87
present     153      99000                 168.9              1.71
==========  =======  ====================  =================  ======================

A version with a ratioed SR latch (a pfet set against a weak inverter pair,
18 MOSFETs a latch) took 0.92 ms an iteration against 1.85 ms for the
previous flash in a pair of full-staircase runs, but its Q glitched low on
slow decisions at ff_hot (Section 6).

6. Open defects
---------------

Sections 3, 4 and 8 hold runs of the present flash, in which the strobe
rises ahead of the end of P1 and the latches have low-Vt input pairs (design
notes, 5.10 and 5.11), and Section 7 holds its whole-run figures. The probe,
the capacitor values and the strobe timing discussed after the staircase
results below, and Section 5, are of the earlier latch with standard-Vt
pairs.

The table gives the thresholds over their ideal values at every locked and
crossed corner, from the schematic runs of ``make flash-corners`` and ``make
flash-crossed`` at commit e003581. Scale runs from the smallest to the largest
ratio, D3 left out, and the worst latch is the one furthest from its ideal
threshold in V. A latch marked with an asterisk fell back after its first
rise, so the bench printed no threshold for it, and its first rise (the up
measure in the run's log) stands in.

===============  =======  ===================  ===========  ================  ===========
Corner           Set      Scale                Worst latch  Offset (mV of V)  Within 10 %
===============  =======  ===================  ===========  ================  ===========
tt               locked   1.08 to 1.18         D6           +78.9             no
ss_cold          locked   1.41 to over 1.52    D6           over +451         no
ss_hot           locked   1.20 to 1.34         D0*          -182.9            no
ff_hot           locked   0.97 to 1.01         D0           +25.1             yes
ss_cold_rc_low   crossed  1.12 to 1.34         D5           +156.6            no
ff_hot_1v7       crossed  1.01 to 1.09         D5           +28.6             yes
ff_cold_rc_high  crossed  1.10 to 1.18         D0           -102.9            no
sf_cold          crossed  1.32 to 1.54*        D0*          -286.9            no
fs_cold          crossed  1.18* to 1.32        D6           +238.9            no
===============  =======  ===================  ===========  ================  ===========

Only ff_hot and ff_hot_1v7 lie within 10 %. On the earlier latch (the
corner record of commit 39b60a9) the spread ran from 0.82 at ff_hot to 1.20
at ss_cold, so the low-Vt pairs moved every corner wider, by about 0.15 at
ff_hot, 0.2 at tt and 0.3 at ss_cold. Slow nfets at -40 C are the worst case.
At ss_cold D6 never rose on the staircase, which ends at +1.308 V, and D0 was
already high on its first step at -1.3 V, fell back and rose for good at
-1.152 V. Neither enters the scale. D3 stays within 8 mV of zero at every
corner. The error is not a pure scale, because the inner thresholds D2 and D4
lie furthest out as a fraction (1.18 at tt), although their offsets in V
are the smallest of the six (50 mV at tt).

At ss_hot, sf_cold and fs_cold some outputs fell back after their first rise
(D0 at ss_hot and fs_cold, D0, D1, D2 and D5 at sf_cold), so those runs are
recorded as failed in Sections 3 and 8. Under mismatch at tt, 6 of the 20
seeds of ``make flash-mismatch`` failed in the same way or had D0 high from
the first step, and the sigmas of Section 4 leave them out. Those sigmas
(59 mV to 92 mV of V) are 1.4 to 2.8 times those that the same target gave
for the earlier latch at commit a72d3a9 (33 mV to 52 mV of V). Copies of the ss_hot and sf_cold
decks of commit e003581 that also wrote the D outputs (a schematic probe, not
a make target) show the decisions alternating over a band of the staircase
before they settle high. The band is 24 mV of V for D0 at ss_hot, and at
sf_cold 72 mV for D0, 32 mV for D1 and D5 and 16 mV for D2, about 10 mV at the
latch input at most. The simulation has no noise, so at these corners a
decision depends on the one before it. The cause has not been traced.

On the earlier latch, a probe was run at tt with V fixed at 1.0 V,
above the ideal D6 threshold. Within 0.1 ns of the core clock rising, the
differential sum falls from 132 mV to 107 mV and its common mode by 70 mV,
while D6's reference pair falls from 115.5 mV to 104 mV and its common mode by
45 mV, and D6 decides low. The sum nodes carry the gate charge and the
kickback of all seven latches, each reference gate only those of its own
latch. The reference capacitors set how far the reference common mode drops
and so the gm of the reference pairs against the signal pairs. At 6.5 um the
spread was 1.32 at tt and more than 1.5 at ss_cold (D0 and D6 outside the
+/-1.3 V staircase), at 4.5 um 1.01 to 1.10 at tt and 1.20 to 1.30 at
ss_cold, at 3.5 um 0.79 at tt and 1.0 at ss_cold, read on a 16 mV staircase.
No single value held every corner within 10 %. A likely cure is to place
each latch's signal gates behind the same resistor and capacitor as its
reference gates, so that every gate of a latch sees only that latch's charge.
That capacitance loads the adder and lowers g, so the ladder would have to be
rescaled to 7/g units. It has not been tried.

Moving the strobe fall from 59.5 ns to 3 ns into P2 made the spread wider at
the same capacitor (1.25 to 1.32 at tt). Before the strobe the sum common mode
then sits 13 mV lower against the reference gates, which was seen in the
probe and not traced further.

A latch decision moves each threshold tap by 12 mV to 26 mV peak to peak in
common mode and the T1 pair by 0.4 mV to 0.6 mV differentially, against a
goal of well under 1 mV.

The ratioed SR latch of Section 5 failed flash_check at ff_hot, where every
D output fell back after its first rise. Before a slow decision both OA and
OB dip together, so the losing side's set pfet turned on against the weak
inverter and pulled Q low for a moment. The NAND latch replaced it.

The hysteresis of the SR latch load (a staircase run downwards) has not
been run. The decision time at every corner is in Section 7.

In the whole runs of Section 7, at ss_cold and ss_hot the slowest latch
decided against its tap by up to 33 mV. At ss_cold, +0.5 FS, D5 (77 mV tap)
decided low for a sum of 109.8 mV, so the code was 5 where the sum called
for 6. Such one-code misses are the outer thresholds acting wide. The
bench's decision_errors counts only misses of two codes or more, and
threshold_error_pct reads the thresholds that the loop sees. The
common-mode kick of 106 mV to 144 mV and the differential kick of up to
48 mV at ss_cold are the mechanism of design notes 5.11.

7. Latch timing
---------------

``make latch-record`` wrote this section from whole-modulator runs of the
schematic at commit f96a50a. Each run is the modulator deck with 12 settling
and 6 counted periods, every time point kept and the latch nodes saved. Every
figure is the worst over the seven latches and the 6 latch clock rises of the
counted periods.

A latch decides when abs(V(OA) - V(OB)) first exceeds VDD/2, and its decision
time runs from the latch clock (CK in the flash) crossing VDD/2 upwards. The
table names the slowest latch and its margin, the differential sum less its
tap difference 0.1 ns before CK rises, positive when the decision follows the
taps. Kicks are the largest change of the differential sum and of its common
mode from 0.1 ns before CK rises until the last latch has decided. To P1 and
to P2 run from the last decision to P1 falling and to P2 rising through VDD/2.
Hold is the smallest abs(V(OA) - V(OB)) of any latch from the top of its
regeneration until CK falls through VDD/2. D changes counts the periods in
which a D output crossed VDD/2 more than once, or ended on the other side of
its latch's decision, before CK fell. Undecided counts latches that had not
decided when CK fell.

The table gives the figures of each corner and input.

=======  ==========  =============  =====  ===========  ==============  ============  ==========  ==========  ========  =========  =========  =======
Corner   Input (FS)  Decision (ps)  Latch  Margin (mV)  Kick diff (mV)  Kick CM (mV)  To P1 (ns)  To P2 (ns)  Hold (V)  D changes  Undecided  CPU (s)
=======  ==========  =============  =====  ===========  ==============  ============  ==========  ==========  ========  =========  =========  =======
tt       -0.5        241            D2     +1.3         27.9            121           1.59        2.05        1.783     0          0          73
tt       +0.5        241            D4     +1.6         27.2            122           1.59        2.05        1.784     0          0          77
ss_cold  -0.5        264            D1     -28.2        42.0            106           1.89        2.51        1.687     0          0          76
ss_cold  +0.5        451            D5     -32.6        48.1            110           1.70        2.32        1.686     0          0          79
ss_hot   -0.5        357            D1     -11.8        29.4            122           2.08        2.67        1.689     0          0          65
ss_hot   +0.5        438            D5     -12.3        29.5            123           2.01        2.60        1.689     0          0          64
ff_hot   -0.5        261            D1     +10.0        20.5            143           1.34        1.72        1.882     0          0          93
ff_hot   +0.5        228            D5     -10.1        20.8            144           1.38        1.76        1.882     0          0          89
=======  ==========  =============  =====  ===========  ==============  ============  ==========  ==========  ========  =========  =========  =======

Every latch decided in every period, and no D output changed while its latch
held. The last decision came at least 1.34 ns before P1 fell and 1.72 ns
before P2 rose.

8. Crossed corners
------------------

``make flash-crossed`` wrote this section from schematic runs of commit e003581. The table gives the figures of benches/flash_check.sp at each corner, without mismatch. Thresholds are referred to the unscaled loop value V and found on a staircase of 8 mV a period, so each is known to 4 mV. The ideal thresholds are (2i - 6)/7 V. Scale is the smallest and largest threshold over its ideal value, D3 left out.

===============  ======  ==========  ==========  ===========  ======================  ============  ==============================================================================================================================================
Corner           g       Vo1 weight  Vo2 weight  Ladder (uA)  Worst offset (mV of V)  Scale         Thresholds D0 to D6 (V)
===============  ======  ==========  ==========  ===========  ======================  ============  ==============================================================================================================================================
ss_cold_rc_low   0.1320  3.950       1.976       21.7         D5 +156.6               1.12 to 1.34  -0.9600 -0.6800 -0.3760 -0.0080 +0.3840 +0.7280 +0.9680
ff_hot_1v7       0.1319  3.956       1.978       20.1         D5 +28.6                1.01 to 1.09  -0.8640 -0.5920 -0.3040 +0.0000 +0.3120 +0.6000 +0.8720
ff_cold_rc_high  0.1345  3.964       1.985       16.0         D0 -102.9               1.10 to 1.18  -0.9600 -0.6560 -0.3360 +0.0000 +0.3360 +0.6560 +0.9440
sf_cold          failed                                                                             no threshold for latch 0, 1, 2, 5 (D0 fell back after rising, D1 fell back after rising, D2 fell back after rising, D5 fell back after rising)
fs_cold          failed                                                                             no threshold for latch 0 (D0 fell back after rising)
===============  ======  ==========  ==========  ===========  ======================  ============  ==============================================================================================================================================
