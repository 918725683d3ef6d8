.. ============================================================================
.. ron_sweep.rst    on-resistance of the transmission gates
.. ============================================================================

1. Transmission-gate on-resistance
==================================

1.1 Design
----------

Every gate that passes a voltage anywhere between 0.4 V and 1.4 V is a pair
of nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um). Standard-Vt
devices are not used there, because at ss, -40 C and 1.7 V their thresholds
with body effect leave a gap near mid-rail where neither device conducts well.
A switch that only ever passes a voltage near one rail is a single device of
the type that conducts there: the DAC's reference switches (a pfet to VREFP,
an nfet to VREFN) and the top-plate switch of integrator 1, which stays near
VCMI. The table below lists the gates and the load that each one charges.

=================  ==================  ==============  ==========  ============
Gate               Devices (W, um)     Load (pF)       Block       Swept (V)
=================  ==================  ==============  ==========  ============
DAC input          n 2, p 4            0.165           dac         0.3 to 1.5
DAC to VREFP       p 4                 0.165           dac         1.3 to 1.5
DAC to VREFN       n 2                 0.165           dac         0.3 to 0.5
Top plate          n 16                1.12            integrator1 0.3 to 0.7
=================  ==================  ==============  ==========  ============

The DAC load is one 8.5 um unit with its plate estimate and the junctions of
its switches. The top-plate load is the seven units of one side.

1.2 Method
----------

``make ron-sweep`` writes one plain ngspice deck for each corner into
build/ron and runs it with the kit's corner sections. A 1 uA test current
enters the capacitor side of the gate while the source side is swept over
the range in the table in 10 mV steps, with the gate fully on. The DAC gates
are swept inside the DAC block. The top-plate switch is taken line by line
from integrator1.sp. The target prints the worst on-resistance of each gate,
its product with the load, and fails when any product reaches 3 ns.

1.3 Results
-----------

The run below was made with ``make ron-sweep`` on the schematic netlists of
this revision. Worst on-resistance is the highest value over the sweep.

=========  ===============  =================  ==================  =======
Corner     Gate             Worst Ron (ohm)    Ron x load (ns)     Result
=========  ===============  =================  ==================  =======
tt         DAC input        2051               0.338               pass
tt         DAC to VREFP     1608               0.265               pass
tt         DAC to VREFN     564                0.093               pass
tt         Top plate        95                 0.106               pass
ss_cold    DAC input        5009               0.826               pass
ss_cold    DAC to VREFP     1677               0.277               pass
ss_cold    DAC to VREFN     617                0.102               pass
ss_cold    Top plate        122                0.137               pass
ss_hot     DAC input        3071               0.507               pass
ss_hot     DAC to VREFP     1970               0.325               pass
ss_hot     DAC to VREFN     902                0.149               pass
ss_hot     Top plate        173                0.194               pass
ff_hot     DAC input        1481               0.244               pass
ff_hot     DAC to VREFP     1572               0.259               pass
ff_hot     DAC to VREFN     518                0.086               pass
ff_hot     Top plate        84                 0.095               pass
=========  ===============  =================  ==================  =======

The worst case of every gate is ss_cold, where the largest product is
0.83 ns (the DAC input gate) against the 3 ns limit. The CMFB and reset
switches pass only VCM, VBN, CMC and VCMI and are not part of the sweep.
