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

Every figure below comes from the schematic netlists (no layout is extracted
yet) in the CI run of commit 7e703bc on this machine (`signoff run
signoff/macrosigma.toml`, 8 cores), except where a row names another run.
Worst means the worst value over the corners and points that the row names.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| dc_mean_tt: mean of 256 codes, tt, inputs -0.5, 0, +0.5 FS | 1 % FS | 0.22 % FS | tt, -0.5 and +0.5 FS | schematic, CI | met |
| dc_mean: every corner | 1 % FS | 0.22 % FS | tt and ff_hot | schematic, CI | met |
| dc_mean_mismatch: 5 samples at tt | 1 % FS | 0.78 % FS | sample 4, -0.5 FS | schematic, CI | met |
| power at tt, 1.8 V, 27 C | 4 mW | 1.79 mW | tt, 0 FS | schematic, CI | met |
| noise: in-band input-referred, estimate from .noise and kT/C | 45 uVrms | 30.9 uVrms | ff_hot | schematic, CI | met (stretch 35 met) |
| settling of integrator 1 to 0.1 % | 20 ns | 19.0 ns | ss_cold | schematic, CI | met (layout row open) |
| phase_margin / cm_phase_margin, integrator 1 | 60 / 45 deg | 88.2 / 87.1 deg | ff_hot / ss_cold | schematic, CI | met |
| phase_margin_2 / cm_phase_margin_2, integrator 2 | 60 / 45 deg | 91.0 / 85.3 deg | ff_hot | schematic, CI | met |
| startup, 1 us and 100 us ramps | 5 % | 2.47 % | ff_hot, 100 us | schematic, CI | met |
| sndr: model, worst of 20 seeds | 78 dB | | | model not built | open |
| model_agreement | 0.5 % FS | | | model not built | open |
| dwa_bench, dwa_reset, dwa_slack_slow, dwa_slack_fast, dwa_route | | | | not built | open |

The project's own rows hold the following, in the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dwa_in_circuit: periods with a wrong DWA selection, tt and ss_cold | 0 | 0 | every point | met |
| settling_input_cm at 0.8 V and 1.0 V input common mode | 20 ns | 19.1 ns | ss_cold, 0.8 V | met |
| phase_margin_input_cm / cm_phase_margin_input_cm | 60 / 45 deg | 88.2 / 86.9 deg | ff_hot / ss_cold | met |
| dc_mean_input_cm, ss_cold, +0.5 FS | 1 % FS | 0.11 % FS | ss_cold, 1.0 V | met |
| clock_nonoverlap_12 / clock_nonoverlap_21 | 0.5 ns | 0.76 / 0.78 ns | ff_hot | met |

A whole-circuit run of 272 periods takes 14 to 19 CPU minutes (cpu_s, printed
by every modulator run), against the 3 CPU minutes of the plan's budget, and
the CI run took 91 minutes on 8 cores. doc/records/modulator.rst says what
was tried, and holds the recorded runs at +/-0.2 FS. The ladder draws 16 uA
to 22 uA and the references at the pins lie 0.5 mV to 0.6 mV below the
source difference of 1.0 V. Outside the points of dwa_in_circuit, the DWA
check counts one pointer slip at ff_hot and one in a mismatch sample at tt,
which is open (doc/design_notes.rst).

## 3. Getting started

`signoff` is a tool that this project needs: it is the project's sign-off and
judges every row of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list of open items, signoff/pending, which CI prints.

Two commands do all the set-up on a fresh machine with ngspice, Icarus,
Yosys, the SKY130 kit and signoff installed:

    make modulator-tt       # the whole modulator at typical, three DC inputs
    make check              # pytest, then signoff run on every configuration in signoff/

`make check` is the command that CI runs (.ci/run). It runs
signoff/macrosigma.toml (the locked rows and the project's own) and
signoff/crossed.toml (the short block benches at five crossed corners), and
prints the wall and CPU time of each. Recorded runs that are too long for CI
are make targets: `make ron-sweep`, `make flash-mismatch`, `make
flash-corners`, `make clockgen-check`, `make modulator-fs02`, `make
dwa-trace` (every input edge that the logic receives, against the LCLK
crossings) and `make modulator-setup` (whole runs with the deck's set-up and
with ngspice's own). Their results are in doc/records/.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | SPICE subcircuits, one block a file |
| rtl/ | DWA logic and its d_cosim wrapper |
| benches/ | ngspice testbenches and the scripts of the command benches |
| macrosigma/ | measurement code of the benches (code mean, decisions, DWA check, logic edges, power, noise estimate) |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review, design notes and records of recorded runs |
