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
commit 7e703bc (``signoff run signoff/macrosigma.toml`` on 8 cores), the
second from ``make modulator-fs02`` on the same commit.

The CI run gave the following, worst over the three inputs (-0.5, 0 and
+0.5 FS) at each point.

==================== ============== =========== ================ ==========
Point                mean_error_pct power_mw    dwa_errors       cpu_s
==================== ============== =========== ================ ==========
tt                   0.22           1.78        0                852 to 870
ss_cold              0.00           1.06        0                902 to 948
ss_hot               0.11           1.66        0                847 to 920
ff_hot               0.22           2.92        28 (0 FS)        1001 to 1023
tt, 5 samples        0.78           1.68 to 1.76 38, 222 (sample 2) 911 to 957
ss_cold, +0.5 FS,    0.11           1.06        0                1077, 1128
0.8 V and 1.0 V
input common mode
==================== ============== =========== ================ ==========

The DWA errors at ff_hot and in mismatch sample 2 are each one pointer slip,
after which every period counts. The row dwa_in_circuit covers tt and
ss_cold, where the check reads 0. The slips are open and described in the
design notes.

``make modulator-fs02`` gave the following at 0.9 V input common mode.

========== ========= ============== ========= ==========
Corner     Input     mean_error_pct code_mean dwa_errors
========== ========= ============== ========= ==========
tt         -0.2 FS   0.02           2.8008    0
tt         +0.2 FS   0.02           4.1992    0
ss_cold    -0.2 FS   0.20           2.7930    0
ss_cold    +0.2 FS   0.02           4.1992    0
========== ========= ============== ========= ==========

In the CI run the ladder drew 16.1 uA (ss_hot) to 21.6 uA (ff_hot), within
the 30 uA of the plan, and the reference difference at the pins lay 0.52 mV
to 0.61 mV below 1.0 V. The figure is read from the bottom resistor of the
ladder, which also carries the VCMI tap's switched load.

3. Simulation time
------------------

A whole-circuit run takes 14 to 19 CPU minutes on this machine, against the
3 CPU minutes of the plan's CI budget. The following was tried, with the time
of one clock period at tt measured on short runs:

- The KLU solver in place of the sparse solver that ngspice chose, 20 % less.
- ``set xtrtol=7``: ngspice cuts the truncation tolerance from 7 to 1 when
  XSPICE devices are present. Restoring it halved the time.
- A maximum time step of 5 ns in place of the 0.5 ns output step, 25 % less.
- One strobe buffer shared by the seven latches and a latch of 21 devices in
  place of 35, 41 % less time per Newton iteration of the flash check bench.
- A looser relative tolerance (3e-3) and a larger trtol (20 and 40) changed
  nothing, because the time steps are set by the clock and latch edges, with
  about 250 accepted points in each period, most of them within 1 ns of an
  edge.

The remaining cost is 576 MOSFETs of the kit's BSIM4 models, each with
body-resistance nodes, at about 5 ms per Newton iteration. The full CI run
takes about 90 minutes on 8 cores instead of the 30 minutes aimed at, almost
all of it in the 29 whole-circuit runs. The CI run of commit 7e703bc took 91
minutes, of which the spec check took 85 and the two planted faults 3.
