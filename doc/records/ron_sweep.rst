.. ============================================================================
.. ron_sweep.rst    on-resistance of the transmission gates
.. ============================================================================

1. Transmission-gate on-resistance
==================================

1.1 Design
----------

Every gate that passes a voltage between 0.4 V and 1.4 V is a pair of
nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um). Standard-Vt
devices are not used there, because at ss, -40 C and 1.7 V their thresholds
with body effect leave a gap near mid-rail where neither device conducts well.
The table below lists the gates and the load that each one charges.

=================  ==================  ==============  ==========
Gate               Devices (W, um)     Load (pF)       Block
=================  ==================  ==============  ==========
DAC input          n 2, p 4            0.165           dac
DAC reference      n 2, p 4            0.165           dac
Top plate          n 16, p 16          1.12            integrator1
=================  ==================  ==============  ==========

The DAC load is one 8.5 um unit with its plate estimate and the junctions of
its three gates. The top-plate load is the seven units of one side.

1.2 Method
----------

``make ron-sweep`` writes one plain ngspice deck for each corner into
build/ron and runs it with the kit's corner sections. A 1 uA test current
enters the capacitor side of the gate while the source side is swept from
0.3 V to 1.5 V in 10 mV steps, with the gate fully on. The DAC gates are
swept inside the DAC block. The top-plate gate is taken line by line from
integrator1.sp. The target prints the worst on-resistance of each gate, its
product with the load, and fails when any product reaches 3 ns.

1.3 Results
-----------

The run below was made on the schematic netlists of this revision. Worst
on-resistance is the highest value over the sweep.

=========  ===============  =================  ==================  =======
Corner     Gate             Worst Ron (ohm)    Ron x load (ns)     Result
=========  ===============  =================  ==================  =======
tt         DAC input        2051               0.338               pass
tt         DAC reference    2051               0.338               pass
tt         Top plate        448                0.502               pass
ss_cold    DAC input        5009               0.826               pass
ss_cold    DAC reference    5009               0.826               pass
ss_cold    Top plate        928                1.039               pass
ss_hot     DAC input        3070               0.507               pass
ss_hot     DAC reference    3071               0.507               pass
ss_hot     Top plate        646                0.724               pass
ff_hot     DAC input        1481               0.244               pass
ff_hot     DAC reference    1481               0.244               pass
ff_hot     Top plate        341                0.382               pass
=========  ===============  =================  ==================  =======

The DAC reference row is the worse of the VREFP and VREFN gates, which have
the same size. The worst case of every gate is ss_cold, where the largest
product is 1.04 ns against the 3 ns limit. The CMFB and reset gates pass
only VCM, VBN and VCMI and are not part of the sweep.
