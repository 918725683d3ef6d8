# macrosigma-monitor

macrosigma-monitor is a second-order, 3-bit, fully differential
switched-capacitor delta-sigma modulator IP for SKY130. It digitises the
output of a monitor-photodiode transimpedance amplifier in an optical
transceiver: the average receive power and low-frequency pilot tones. It
samples at 16 MHz and resolves a 125 kHz band (OSR 64). Full scale is
+/-1.0 V differential, set by VREFP = 1.4 V and VREFN = 0.4 V from the test
equipment, on a 1.7 V to 1.9 V supply from -40 C to 85 C, with no trim.

The loop is the input-feedforward (low-distortion) topology with two delaying
integrators. A passive capacitive adder forms Vin + 4 Vo1 + 2 Vo2 from the
scaled integrator outputs (Vin + 2 X1 + X2 of the unscaled loop) in front of a
seven-latch flash, so NTF = (1 - z^-1)^2 and STF = 1, and the integrators
carry only shaped quantization error. The seven DAC units of each side also
sample the input. Data weighted averaging (DWA) logic in SystemVerilog
rotates their selection and drives their reference switches in P2.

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
                    | UP, UPB, DN, DNB      +------------------------+                   |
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
| dac | circuits/dac.sp | seven cap_mim_m3_1 units per side with lvt transmission gates, whose reference switches the DWA logic drives |
| integrator1, integrator2 | circuits/integrator1.sp, integrator2.sp | the two integrators with their switches and reset |
| adder | circuits/adder.sp | passive adder, units equal to the DAC unit |
| latch, ladder, flash | circuits/latch.sp, ladder.sp, flash.sp | 3-bit flash quantizer |
| clockgen | circuits/clockgen.sp | non-overlapping phases, early phases, strobe and logic clock |
| dwa | rtl/dwa.sv | pointer register and rotation, and the reference switch drive gated by P2, co-simulated through d_cosim |
| modulator | circuits/modulator.sp | top level, with the d_cosim instance and its bridges. The testbench defines the d_cosim model dwa_logic with delay=1e-12 |
| model | macrosigma/model.py | period-by-period behavioural model, its parameters from block simulations in benches/model.py |

## 2. Results

Every figure below comes from the schematic netlists (no layout is extracted
yet), and the sndr rows from the behavioural model with the parameters that
its block simulations of the same netlists gave. "CI" in the Run column is
the clean-clone run of `.ci/run` on commit d2682f3 (`make check`, 8 cores),
which ended SIGNOFF OPEN for signoff/macrosigma.toml (28 of 35 rows met,
every failing row on signoff/pending, all three planted faults caught) and
SIGNOFF PASS for signoff/crossed.toml ("crossed"). signoff/macrosigma.toml
took 2071 s wall (14,247 CPU seconds), signoff/crossed.toml 388 s beside
it, and the whole run 35 minutes. Worst means the worst value over the
corners, points and samples that the row names.

The specification's rows stand as follows.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| dc_mean_tt: mean of 256 codes, tt, inputs -0.5, 0, +0.5 FS | 1 % FS | 0.11 % FS | tt, -0.5 and +0.5 FS | CI | met |
| dc_mean: every corner | 1 % FS | 0.22 % FS | ff_hot, 0 FS | CI | met |
| dc_mean_mismatch: 5 samples at tt | 1 % FS | 0.22 % FS | samples 3 and 4 | CI | met |
| power at tt, 1.8 V, 27 C | 4 mW | 2.22 mW | tt, 0 FS | CI | met |
| noise: in-band input-referred, estimate from .noise and kT/C | 45 uVrms | 28.7 uVrms | ff_hot | CI | met (stretch 35 met) |
| settling of integrator 1 to 0.1 % | 20 ns | 13.0 ns | ss_cold | CI | met (layout row open) |
| phase_margin / cm_phase_margin, integrator 1 | 60 / 45 deg | 71.9 / 88.2 deg | ss_cold | CI | met |
| phase_margin_2 / cm_phase_margin_2, integrator 2 | 60 / 45 deg | 91.1 / 85.9 deg | ff_hot | CI | met |
| startup: every bias branch and load, 1 us and 100 us ramps | 5 % | 2.33 % | ff_hot, 100 us, VBPC branch | CI | met |
| sndr: model at -3 dBFS, worst of 20 samples at each corner | 78 dB | 78.2 dB | ff_hot, sample 11 | CI (model) | open: 2 of 80 samples gave no figure; one transistor-level sine at tt reads 75.6 dB (sine-distortion) |
| model_agreement: model against transistors, 256-code mean | 0.5 % FS | 0.22 % FS | ff_hot, 0 FS | CI (model and schematic) | met |
| dwa_bench, dwa_reset, dwa_slack_slow, dwa_slack_fast, dwa_route | | | | not built | open |

The project's own rows hold the following.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| decisions_in_circuit: periods two codes or more off the sum at the strobe | 0 | 1 | ss_cold, -0.5 FS, fourth period after reset | CI | not met, open (0 at the other eleven points) |
| decisions_in_circuit_mismatch | 0 | 0 | every sample | CI | met |
| dwa_in_circuit: periods with a wrong DWA selection or drive, every corner | 0 | 0 | every point | CI | met |
| dwa_in_circuit_mismatch | 0 | 0 | every sample | CI | met |
| startup_branches: the bias branches alone, 1 us and 100 us ramps | 5 % | 2.33 % | ff_hot, 100 us, VBPC branch | CI | met |
| settling_input_cm at 0.8 V and 1.0 V input common mode | 20 ns | 13.4 ns | ss_cold, 1.0 V | CI | met |
| phase_margin_input_cm / cm_phase_margin_input_cm | 60 / 45 deg | 71.7 / 88.0 deg | ss_cold | CI | met |
| dc_mean_input_cm, ss_cold, +0.5 FS | 1 % FS | 0.11 % FS | ss_cold, 0.8 V | CI | met |
| clock_nonoverlap_12 / clock_nonoverlap_21 (check bench) | 0.5 ns | 1.16 / 1.17 ns | ff_hot | CI | met |
| clock_nonoverlap_12_in_circuit / clock_nonoverlap_21_in_circuit (whole runs) | 0.5 ns | 0.76 / 0.77 ns | ff_hot | CI | met |
| strobe_lead: strobe rising before P1 falls | 1.5 ns | 1.91 ns | ff_hot | CI | met |
| drive_release_in_circuit / drive_onset_in_circuit: the logic's reference switch drive against P1 | 0.5 ns | 0.65 / 0.86 ns | ff_hot | CI | met |
| sndr_typical: model at -3 dBFS, tt | 78 dB | 85.5 dB | tt | CI (model) | met |
| crossed corners: settling, margins, start-up, non-overlap, strobe ahead of P1, noise | as above | 14.9 ns, 66.1 / 89.1 deg, 2.97 %, 1.07 ns, 1.57 ns, 28.6 uVrms | fs_cold, ss_cold_rc_low / fs_cold, ff_cold_rc_high, ff_hot_1v7 | crossed | met (SIGNOFF PASS) |

A whole-circuit run of 272 periods took 1006 to 1030 CPU seconds at tt in
the CI run of commit 8aabc60 and 701 to 1080 s in all, with the deck's
set-up (xtrtol 3 and device bypass), against the plan's budget of 850 s at
tt and 1000 s at the worst point, so the run cost stays on the list of open
items. In the CI run of commit d2682f3 every whole run took 295 to 414 CPU
seconds, at 3.2e5 to 3.5e5 Newton iterations a run as before. The DAC's
gating moved into the DWA logic, which saved 15 % to 23 % of the CPU of
short runs; leaner clock generators were measured and not kept
(Whole-circuit runs, Sections 3.7, 3.8 and 3.10). A run's CPU time rises by
about 40 % when all 8 cores are busy. Against ngspice's own set-up (xtrtol
1, no bypass) the deck's matched at tt, 0 FS and ss_hot, +0.5 FS, and its
mean at ff_hot, 0 FS differed by one code count in 256 (0.11 % FS, over the
0.05 % FS allowed), on the circuit of commit 3be3cfa (Modulator set-up
against ngspice's own choice).

In the CI run of commit 8aabc60 the model bench took 53 to 104 CPU seconds
a run on a full machine (21 to 41 s in the CI run of commit 2cf8dc5), and
35 s at tt on a nearly idle one, against the plan's 60 s, so its cost is on the
same list. With the tt parameters of its block simulations the model gives
a peak SNDR of 86.6 dB at -1 dBFS and a dynamic range of about 89 dB
(`make model-levels`, Behavioural model, Section 3). The worst mismatch
sample, 78.2 dB at ff_hot, is set by flicker noise of the bias generator
that the sample's mismatch turns differential at OTA1 (design notes, 8.6). One transistor-level
sine run at tt (-3 dBFS, 2,048 periods, `make model-sine`) reads 75.6 dB
against the model's 86.5 dB on the same input, under the 78 dB of the sndr
row: the transistors make a third harmonic at -75.8 dBc in integrator 1
that the model has no term for, and the rest of their in-band noise agrees
with the model's within 0.2 dB (Behavioural model, Sections 5 and 6; design
notes, 8.7). It stands on the list of open items (sine-distortion).

The modulator bench also prints threshold_error_pct, a lower bound on how
far the thresholds that the loop sees lie from their taps. In the CI run of
commit 8aabc60 it read 2.8 % to 3.7 % at tt, 13.8 % to 16.3 % at ff_hot (narrow), 16.3 % to
17.7 % at ss_hot, 45 % at ss_cold (wide) and up to 40 % in the mismatch
samples. At the flash bench, whose sum sits at 0.9 V, the thresholds lie
0.97 to 1.54 times their ideal values over the locked and crossed corners
(Adder and flash quantizer, Sections 3, 6 and 8), so the flash's thresholds
stand on the list of open items. At ff_hot the loop runs on eight-period
cycles with steps of three codes; the model makes the same cycles with its
thresholds 14 % to 16 % narrow and loses no SNDR by them (Whole-circuit
runs, Section 3.3). The run at ss_cold, +0.5 FS and 0.8 V input common
mode, which the row dc_mean_input_cm judges on its mean only, read 28
decisions two codes off the sum (1 at 1.0 V). No row holds decisions at
those points yet, and they stand on the same list.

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
crossings), `make modulator-setup` (whole runs with the deck's set-up and
with ngspice's own), `make latch-record` (decision time, kickback and
hold of the flash latches in short whole runs), `make run-cost` (solver
counts, checks and phase timing of short whole runs), and `make
model-corners`, `make model-levels`, `make model-flash` and `make model-sine`
(the behavioural model at the corners and samples, against input level, with
an ideal flash, and against a transistor-level sine). Their results are in
doc/records/.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | SPICE subcircuits, one block a file |
| rtl/ | DWA logic and its d_cosim wrapper |
| benches/ | ngspice testbenches and the scripts of the command benches |
| macrosigma/ | measurement code of the benches (code mean, decisions, DWA check, logic edges, power, noise estimate), the behavioural model, its SNDR measurement and its block simulations |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review, design notes and records of recorded runs |
