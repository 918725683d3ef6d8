.. ===========================================================================
.. model.rst    behavioural model and its block simulations
.. ===========================================================================

Behavioural model
=================

1. Model and parameters
-----------------------

macrosigma/model.py steps the loop one period at a time. The flash decides on
V = k_in Vin + k_1 Vo1 + k_2 Vo2 against seven thresholds, the DWA rotation
of rtl/dwa.sv selects the units, and in P2 integrator 1 integrates the input
less the DAC while integrator 2 integrates Vo1. Each integrator settles by the
charge equation of its summing node at -Vo/A, then by a slew-limited single
pole in its integration window. Offsets and noise enter at the input of
integrator 1. Reset holds both integrators at zero for two periods, and the
DWA pointer first steps at the end of the fifth period, as the reset
synchronizer of the logic lets it.

benches/model.py measures every parameter in block simulations of the same
corner and mismatch sample, through the header and netlists that signoff
gives, and then runs the model. The table lists how each parameter is found.

================= =============================================================
Parameter         Block simulation and measurement
================= =============================================================
vref              mean VREFP - VREFN at the pins in the flash run (the
                  modulator bench takes it from its own run instead)
unit_ratio        capacitance of each DAC unit (mean of both sides) over Ci1,
                  read from the instances of the integrator transient
cp1_ratio         charge balance of the summing node along a full-scale
                  settling tail
ota1_gain         -1/slope of the settled summing node against the output
                  over the seven ends of P2
tau1, slew1       log-linear fit of the full-scale step's tail from 10 % to
                  0.2 %, and the slew rate that puts the tail where it lies
settle1           P2E falling less the DAC bottom plate's crossing
ota1_offset       the summing node at zero output, referred to the input
injection         constant of the DAC-step fit, less ota1_offset
cs2_ratio and the same fits at integrator 2, in the same transient
integrator 2
adder_gains       regression of the sum before each strobe on Vin, Vo1, Vo2
threshold_scale,  bisection of each latch to 10 mV in loop units, then the
latch_offsets     least-squares scale against the ideal thresholds and the
                  rest as offsets
ktc_noise,        kT/C and the sampled white and flicker noise of OTA1 from
ota1_noise,       its .noise run (the noise bench's), per sample where white
ota1_flicker
================= =============================================================

The model bench prints the SNDR of a -3 dBFS coherent sine near 20 kHz over
16,384 periods (Hann window, 125 kHz band) and the worst 256-code DC error
over 33 inputs from -0.8 FS to +0.8 FS, each with the measured flash, ideal
thresholds, ideal offsets and both. It prints the CPU time of its block
simulations and of the model.

The flash search in the block simulation also brackets each threshold after
a decision of 0 and after a decision of 1. At tt and ff_hot most latches keep
their last decision over a band of 5 mV to 34 mV in loop units, which the
model's single threshold a latch does not represent. The flash runs with a
charge tolerance of 1e-16 C, because at ngspice's default of 1e-14 C the
thresholds moved by up to 70 mV of V with the inputs of earlier periods.

The model does not cover the latches' memory, an OTA gain that falls with the
output swing (the step fits at ss_hot and ff_hot leave 90 uV to 200 uV rms),
or the mismatch of switches other than through the offset and injection.
Each block simulation parses the netlist with the sample's seed on its own,
so the three decks of a sample draw their mismatch apart.

2. Model bench at the corners
-----------------------------

The model bench ran through ``signoff sim`` at each corner without mismatch
and in the mismatch samples listed, on the schematic netlists of commit
8aabc60. SNDR is the model's at -3 dBFS in the 125 kHz band, and the DC
error is the worst of its 256-code means against 33 DC inputs from -0.8 FS
to +0.8 FS. CPU is that of the block simulations and the model together.

=======  ======================  =================  ===========  ==============  ===================  =========
Corner   SNDR, no mismatch (dB)  Worst sample (dB)  Median (dB)  Samples         Worst DC error (mV)  CPU (s)
=======  ======================  =================  ===========  ==============  ===================  =========
ff_hot   84.3                    80.1 (seed 15)     83.2         20              5.36                 50 to 87
ss_cold  85.7                    80.8 (seed 3)      82.3         19 (+1 failed)  4.91                 50 to 93
ss_hot   85.5                    80.3 (seed 12)     82.8         19 (+1 failed)  5.36                 41 to 104
tt       85.2                    81.8 (seed 12)     83.6         20              6.03                 35 to 76
=======  ======================  =================  ===========  ==============  ===================  =========

The runs below gave no figure, so the sndr row is not measured there.

==================  ========================================================================
Run                 Bench message
==================  ========================================================================
ss_cold, sample 10  integrator 1 output common mode = 0.8393 V, more than 50 mV from 0.899 V
ss_hot, sample 10   the thresholds do not rise from D0 to D6
==================  ========================================================================

3. Input level and DC transfer
------------------------------

The model ran with the parameters that its block simulations gave at
tt without mismatch (schematic netlists of commit 8aabc60), on a coherent
sine near 20 kHz over 16,384 periods with a Hann window. The table gives
the SNDR in the 125 kHz band against the input level.

============  =========
Input (dBFS)  SNDR (dB)
============  =========
-90           -0.8
-80           7.5
-70           18.3
-60           28.0
-50           38.0
-40           48.0
-30           58.4
-20           67.9
-10           78.3
-6            82.4
-3            85.2
-1            86.6
0             61.0
============  =========

Peak SNDR is 86.6 dB at -1 dBFS. The SNDR reaches 0 dB at about
-89 dBFS, interpolated between the two levels around it, so the dynamic
range is about 89 dB.

The DC transfer ran over 101 inputs from -1 FS to +1 FS, each the mean of
256 codes after 16 settling periods from reset. The mean lies within
1.34 mV of the input from -0.8 FS to +0.8 FS, and the worst
error over the whole range is +1.34 mV at -0.70 FS.

4. The flash in the loop
------------------------

The worst model SNDR of the runs above came at ff_hot, seed 15, where the
block simulations put the threshold scale at 1.018 and the latch offsets at
-82 -59 +105 -78 -36 +1 -75 mV in loop units (D0 to D6). The model was run there again with
the flash made ideal in part. The DC error is the worst 256-code mean
against the 33 DC inputs of the model bench.

============================================  =========  ===================
Flash in the model                            SNDR (dB)  Worst DC error (mV)
============================================  =========  ===================
measured thresholds and offsets               80.11      5.36 at +0.70 FS
ideal thresholds (scale 1), measured offsets  80.18      5.58 at +0.00 FS
measured scale, offsets 0                     80.56      4.69 at -0.20 FS
ideal thresholds and offsets                  80.43      4.69 at -0.20 FS
============================================  =========  ===================

The gap between the model's 256-code mean and the transistors' in whole
runs (schematic, commit 8aabc60) reads as follows, in % FS, for the same
four flashes. The whole runs are those of the modulator bench at the corner
points, and the model takes the reference difference at the pins of each.

================  ========  ================  =============  ===========
Point             Measured  Ideal thresholds  Ideal offsets  Ideal flash
================  ========  ================  =============  ===========
ff_hot, -0.5 FS   0.112     0.112             0.112          0.112
ff_hot, 0.0 FS    0.112     0.112             0.112          0.112
ff_hot, 0.5 FS    0.000     0.112             0.000          0.000
ss_cold, -0.5 FS  0.112     0.000             0.112          0.000
ss_cold, 0.0 FS   0.000     0.000             0.000          0.000
ss_cold, 0.5 FS   0.000     0.000             0.000          0.000
ss_hot, -0.5 FS   0.000     0.000             0.000          0.112
ss_hot, 0.0 FS    0.000     0.000             0.000          0.000
ss_hot, 0.5 FS    0.000     0.112             0.112          0.112
tt, -0.5 FS       0.000     0.112             0.000          0.112
tt, 0.0 FS        0.000     0.000             0.000          0.000
tt, 0.5 FS        0.112     0.112             0.112          0.112
================  ========  ================  =============  ===========

5. Model against a transistor-level sine
----------------------------------------

The whole modulator ran at tt as a plain ngspice run of the modulator
deck with its DC input replaced by a differential sine of -3 dBFS at
23.44 kHz (3 cycles in 2048 periods), on the schematic
netlists of commit 8aabc60, and took 7000 CPU s. The model ran from the
same reset on the same input, sampled at the end of P1, with the parameters of
its block simulations at the same corner. Both SNDR figures use a Hann window
over the 2048 counted periods and the 16 bins of the 125 kHz band, so
the noise estimate rests on few bins.

===========  =========
Run          SNDR (dB)
===========  =========
transistors  75.6
model        86.5
===========  =========

The two code sequences agree in 1077 of the 2048 counted periods.

6. What the runs show
---------------------

This section is written by hand from the runs of Sections 2 to 4: the model
bench in the CI run of commit 8aabc60 (the mismatch samples and tt), and
``signoff sim`` runs of the model bench with ``MODEL_FLASH_MEMORY=1`` at
ff_hot, ss_cold and ss_hot without mismatch on the same commit, run one
corner at a time on a lightly loaded machine, which is why their CPU time
is lower.

The flash does not set the worst sample. At ff_hot, seed 15 the model reads
80.1 dB with the flash as measured and 80.4 dB with an ideal one. Taking
out OTA1's flicker term alone gives 84.2 dB, and making any other single
parameter ideal gives 81.2 dB at most (OTA1's white noise). That sample's
flicker term is 66.5 uVrms, four times that of most samples, and comes from
the bias generator through the sample's mismatch (design notes, 8.6). Over
the 78 samples with a figure an ideal flash gains 0.1 dB to 6.1 dB, most at
ss_cold and ss_hot, where the thresholds lie 1.31 and 1.19 times ideal at
the flash bench, and the worst of them still read 80.8 dB and 80.3 dB.

So, in the model, neither the threshold scale nor the latch offsets take
the loop under the 78 dB of the sndr row at any corner or sample that gave
a figure, the worst 256-code DC error stays at 6.0 mV or less (1 % FS is
10 mV), and the gap to the transistors' means is one code count in 256 or
none at every point, with the flash measured or made ideal. The model calls
for no change of the flash and no larger adder for these rows.

The model's flash parameters come from the flash block simulation, whose
sum sits at 0.9 V, so they miss the narrower thresholds that the loop sees
at ff_hot; with its threshold scale set where the loop's lie, the model
makes the ff_hot code cycles and loses no SNDR by them, and at tt it makes
the transistors' codes after reset and their three-code steps
(Whole-circuit runs, Section 3.3; design notes, 8.5). The first stands on
the list of open items (model-flash-cm).

The transistor-level sine of Section 5 reads 75.6 dB against the model's
86.5 dB. Its spectrum holds a third harmonic at -75.8 dBc (bins 8 to 10,
around bin 9), where the model's holds -90.6 dBc. Without those three bins
the two read 88.4 dB and 88.6 dB, so their noise agrees and the gap is this
harmonic alone, for which the model has no term. Integrator 1 on its own
makes it. The model bench's integrator deck at tt was run as plain ngspice
runs with the input held at each of the six DAC levels from -5/7 FS to
+5/7 FS and the matching units selected in every period, so that the
output stays put, at a reltol of 1e-5. The output then moved by an
input-referred error of -0.196 mV to +0.196 mV a period, odd in the input,
whose cubic term alone makes -75.5 dBc at -3 dBFS. With the input switches
four times wider the same runs gave -77.8 dBc and an error of another
shape, so the input switches take part but do not make all of it; the
cause is not traced further. The DC rows cannot see an error of this size
(0.02 % FS at 0.5 FS), and the sndr row, which the specification judges on
the model, does not see it either, while the circuit itself reads 75.6 dB
at tt and -3 dBFS, under that row's 78 dB. Both stand on the list of open
items (sine-distortion).
