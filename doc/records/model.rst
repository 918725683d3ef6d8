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
b6a772a. SNDR is the model's at -3 dBFS in the 125 kHz band, and the DC
error is the worst of its 256-code means against 33 DC inputs from -0.8 FS
to +0.8 FS. CPU is that of the block simulations and the model together.

=======  ======================  =================  ===========  ==============  ===================  =========
Corner   SNDR, no mismatch (dB)  Worst sample (dB)  Median (dB)  Samples         Worst DC error (mV)  CPU (s)
=======  ======================  =================  ===========  ==============  ===================  =========
ff_hot   84.3                    80.1 (seed 15)     83.2         20              5.36                 51 to 86
ss_cold  85.7                    80.7 (seed 8)      82.3         18 (+2 failed)  4.91                 59 to 104
ss_hot   85.6                    80.3 (seed 12)     82.6         19 (+1 failed)  5.36                 56 to 99
tt       85.2                    81.7 (seed 12)     83.6         20              6.03                 66 to 98
=======  ======================  =================  ===========  ==============  ===================  =========

The runs below gave no figure, so the sndr row is not measured there.

==================  ========================================================================
Run                 Bench message
==================  ========================================================================
ss_cold, sample 10  integrator 1 output common mode = 0.8393 V, more than 50 mV from 0.899 V
ss_cold, sample 17  Vo1 and Vo2 must step in the last four periods and only there
ss_hot, sample 10   the thresholds do not rise from D0 to D6
==================  ========================================================================
