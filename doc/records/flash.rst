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
of nfet_01v8 (W = 6.4 um, L = 0.5 um, the same gate area as 3.2 um by 1 um)
on one clocked tail. The comparator clock is STROBE gated by RST_N, and an SR
latch built from NOR gates holds the decision until the next strobe. OA and
OB drive only a pair of equal inverters, because a latch that holds a state
loads its two inputs unequally. Each reference gate sits behind about
50 kohm and a small MIM capacitor, so its common mode drops with the gate
charge drawn at the strobe as the sum nodes do.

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

Q is high when (INP - INN) > (REFP - REFN). While RST_N is low, Q is low and
QB is high whatever STROBE does. The latches precharge while STROBE is low.
STROBE must fall before P2 falls, because the precharge kicks charge onto
the sum nodes and only the adder reset in P2 removes it. The testbench lets
STROBE fall at 59.5 ns.

3. Corners
----------

The table gives the figures of benches/flash_check.sp at each corner, without mismatch. Thresholds are referred to the unscaled loop value V and found on a staircase of 8 mV a period, so each is known to 4 mV. The ideal thresholds are (2i - 6)/7 V.

=======  ======  ==========  ==========  ===========  ======================  =======================================================
Corner   g       Vo1 weight  Vo2 weight  Ladder (uA)  Worst offset (mV of V)  Thresholds D0 to D6 (V)
=======  ======  ==========  ==========  ===========  ======================  =======================================================
tt       0.1329  3.971       1.987       18.3         214.9                   -1.0720 -0.7360 -0.3840 -0.0080 +0.3680 +0.7200 +1.0480
ss_cold  0.1339  3.969       1.985       16.8         270.9                   -1.1280 -0.7840 -0.4240 -0.0080 +0.4080 +0.7680 +1.1200
ss_hot   0.1342  3.973       1.986       16.0         214.9                   -1.0720 -0.7440 -0.3920 -0.0080 +0.3760 +0.7280 +1.0640
ff_hot   0.1315  3.969       1.987       20.4         174.9                   -1.0320 -0.7040 -0.3520 -0.0080 +0.3360 +0.6880 +1.0160
=======  ======  ==========  ==========  ===========  ======================  =======================================================

4. Mismatch
-----------

The mismatch run (make flash-mismatch, 20 seeds of tt_mm) has not been run
on this version.

5. Open defects
---------------

The thresholds in Section 3 lie outside the ideal ones by a factor of 1.22
to 1.29 at tt and up to 1.43 at ss_cold, while D3 stays within 8 mV of zero.
The latches that are far from their thresholds resolve first, and their
kickback moves the shared sum nodes differentially, away from the threshold
of a latch that is still resolving. D3 sees three latches on each side, so
its threshold does not move. A preamplifier or a per-latch input isolation
is needed before the mismatch run means anything.

A latch decision moves each threshold tap by 12 mV to 27 mV peak to peak in
common mode and the T1 pair by 0.5 mV to 0.7 mV differentially, against a
goal of well under 1 mV.

At ss_cold the latch alone resolves 1 mV of overdrive in 0.85 ns and 0.1 mV
in 1.15 ns. About 0.3 mV, interpolated between those two runs, meets 1 ns.
