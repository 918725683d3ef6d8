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

RESULTS

3. Simulation time
------------------

A whole-circuit run takes CPU_RANGE of CPU time on this machine, against the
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
takes about 75 minutes on 8 cores instead of the 30 minutes aimed at, almost
all of it in the 29 whole-circuit runs.
