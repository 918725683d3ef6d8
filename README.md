# macrosigma-monitor

macrosigma-monitor is a second-order, 3-bit, fully differential
switched-capacitor delta-sigma modulator IP for SKY130. It digitises the
output of a monitor-photodiode transimpedance amplifier in an optical
transceiver: the average receive power and low-frequency pilot tones. It
samples at 16 MHz and resolves a 125 kHz band (OSR 64). Full scale is
+/-1.0 V differential, set by VREFP = 1.4 V and VREFN = 0.4 V from the test
equipment, on a 1.7 V to 1.9 V supply from -40 C to 85 C, with no trim.

The loop is the input-feedforward (low-distortion) topology with two delaying
integrators. A passive capacitive adder forms Vin + 2 Vo1 + Vo2 in front of a
seven-latch flash, so NTF = (1 - z^-1)^2 and STF = 1, and the integrators
carry only shaped quantization error. The seven DAC units of each side also
sample the input, and data weighted averaging (DWA) logic in SystemVerilog
rotates their selection.

## 1. Block diagram

```
                 Ca                              +-------+
  Vin ---+-----------------------------------+-->|       |   SUM   +--------+  D[0:6]
         |                                   |   | adder |-------->| flash  |---------+
         |   +-------------+  Vo1   4 Ca     |   | 1:4:2 |         | 7 latch|         |
         +-->| integrator1 |-------+-------->+   |       |         | ladder |         |
             | ota1, cmfb, |       |             +-------+         +--------+         |
             | dac 7 units |       |   +-------------+  Vo2  2 Ca      ^ VCM, VCMI      |
             +------^------+       +-->| integrator2 |------> adder   |                |
                    |                  +-------------+                                  |
                    | SEL[0:6]              +------------------------+                   |
                    +-----------------------| dwa (RTL, d_cosim)     |<------------------+
                                            +-----------+------------+
                                                        | CODE[2:0]
   bias: beta multiplier, VBP VBPC VBN VBNC      clockgen: P1 P2 P1E P2E STROBE LCLK
```

The blocks are hand-written SPICE subcircuits under circuits/, one a file.
The table lists them.

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.sp | constant-gm beta multiplier on res_high_po, self-contained start-up, cascode bias |
| ota1, ota2 | circuits/ota1.sp, ota2.sp | pMOS-input (lvt) folded-cascode OTAs |
| cmfb | circuits/cmfb.sp | switched-capacitor common-mode feedback |
| dac | circuits/dac.sp | seven cap_mim_m3_1 units per side with lvt transmission gates |
| integrator1, integrator2 | circuits/integrator1.sp, integrator2.sp | the two integrators with their switches and reset |
| adder | circuits/adder.sp | passive adder, units equal to the DAC unit |
| latch, ladder, flash | circuits/latch.sp, ladder.sp, flash.sp | 3-bit flash quantizer |
| clockgen | circuits/clockgen.sp | non-overlapping phases, early phases, strobe and logic clock |
| dwa | rtl/dwa.sv | pointer register and rotation, co-simulated through d_cosim |
| modulator | circuits/modulator.sp | top level, with the d_cosim instance and its bridges |

## 2. Results

RESULTS_TABLE

## 3. Getting started

`signoff` is a tool that this project needs: it is the project's sign-off and
judges every row of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items, signoff/pending, which CI prints.

Two commands do all the set-up on a fresh machine with ngspice, Icarus,
Yosys, the SKY130 kit and signoff installed:

    make modulator-tt       # the whole modulator at typical, three DC inputs
    make check              # pytest, then signoff run on signoff/macrosigma.toml

`make check` is the command that CI runs (.ci/run). Recorded runs that are
too long for CI are make targets: `make ron-sweep`, `make flash-mismatch`,
`make flash-corners`, `make clockgen-check` and `make modulator-fs02`. Their
results are in doc/records/.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | SPICE subcircuits, one block a file |
| rtl/ | DWA logic and its d_cosim wrapper |
| benches/ | ngspice testbenches and the scripts of the command benches |
| macrosigma/ | measurement code of the benches (code mean, DWA check, power, noise estimate) |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review, design notes and records of recorded runs |
