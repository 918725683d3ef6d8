.. ===========================================================================
.. design_notes.rst    design failures met and their fixes
.. ===========================================================================

Design notes
============

Each design failure met on the way to the first cut is kept here with its
cause and its fix. The runs named are schematic runs at tt unless a corner is
given.

1. Kit devices
--------------

1.1 Multiplied devices carried no current.
    The bias core ran at 2 uA. On the kit's MOSFETs ``mult`` only scales the
    mismatch formula, and ``MF`` does nothing on cap_mim_m3_1. Multiplied
    devices now use ``m=N mult=N``, fingers with the total width, or separate
    instances, and every DAC, sampling and integrating unit is an instance of
    its own.

1.2 A long, narrow start-up pull-up failed in the ss models.
    pfet_01v8 at W = 0.42 um, L = 20 um stops the run with a non-positive
    Pclm at ss. The device is now L = 15 um.

2. Bias
-------

2.1 The core latched at a low current with the start-up device still on.
    The first start-up nfet sat between the pfet and nfet gate nodes of the
    core and shorted them. It now pulls the pfet gates to VSS, and the
    device that turns it off is wider.

2.2 The 100 us ramp missed the 5 % start-up limit at ff_hot (3.6 %).
    The supply is only at 1.795 V at the check time, and the L = 1 um core
    followed it. Core and mirror lengths went to 2 um, which gives 2.5 %.

2.3 The VBPC branch lost 7.8 % of its current on the 100 us ramp at ff_hot.
    Its sink XMN8, a 1:1 mirror of ncore (W = 4 um, L = 2 um), has VBPC
    for its drain, and VBPC sat at 0.25 V against a Vdsat of 0.25 V at
    1.9 V and 0.20 V at the check, so the branch carried 12.69 uA there
    against 13.77 uA at full supply. The start-up bench read only loads
    whose currents VBN and VBP set, and gave 2.47 %. It now reads every
    branch at its device and read 7.83 % before the circuit changed. VBPC
    cannot rise, because the users' pMOS cascodes need it there and it
    falls 0.1 V with the supply, so the sink now mirrors a diode of its own
    at W/L = 16, L = 4 um (Vdsat 0.11 V or less). Sinks at L = 2 um read
    4.1 % to 5.0 %. Low-Vt cascodes and replica lifted VBPC by 0.5 V but
    took 80 mV from OTA2's cascode at ff, 1.7 V, 85 C, where the loop bench
    then read no phase margin. With the branch at its full current, XRPC
    at L = 93 um left OTA2's P2 loop gain there at 33.99 dB, under the
    bench's 34 dB, so XRPC went to L = 88 um (34.20 dB). The start-up
    figure is now 2.33 % at ff_hot, and the top sources keep 32 mV or more
    over Vdsat at ss_cold (59 mV before, when the starved branch dropped
    less across XRPC). Whole runs at ss_cold and ss_hot (+/-0.5 FS) and
    ff_hot (0 and +0.5 FS) kept their means within 0.23 % FS with no DWA
    error, and the one decision after reset at ss_cold (5.13) moved from
    +0.5 FS to -0.5 FS.

3. Integrators
--------------

3.1 The summing nodes took many periods to reach VCMI after reset.
    A reset switch across Ci1 left them at VCM. Reset now puts the summing
    nodes at VCMI directly.

3.2 Reset pulled the VCM tap to 0.27 V.
    The outputs were tied to VCM during reset, through the tap's 5 kohm. They
    are now tied to CMC, which makes the sinks diodes and starts the
    switched-capacitor CMFB near its final charge.

3.3 The output common mode sat at 0.80 V.
    The widths taken from the bias contract did not give the contract
    currents at the OTA's own drain voltages. Widths now come from measured
    current densities, and the whole sink sits under CMC.

3.4 Settling took 18.6 ns at tt.
    The input pair went to W = 240 um, L = 0.35 um (84 um^2) and the tail to
    320 uA, which gives 14 ns.

3.5 The loop bench's transient stalled.
    A 1e15 H inductor that holds a capacitor charge in the AC run stopped the
    time step. The inductor and its series resistor are altered after the
    transient.

3.6 Loop-bench results of one phase were lost in the next.
    ngspice vectors belong to the plot of the analysis that made them. The
    bench keeps every result that crosses phases in a variable.

3.7 The loop bench read 0 degrees at 1.0 V input common mode.
    Reset parks the summing nodes at VCMI, and their common mode reaches
    VCMI + 0.9 V - vin_cm only over some ten periods, so after seven periods
    the guard saw 58 mV of error. A first fix that held the DAC units low for
    the added periods integrated a full-scale step every period and railed
    the integrator. The units now alternate low and high for ten periods
    before the pattern, which keeps the output near zero, and every point
    at 0.8 V to 1.0 V passes.

3.8 A Ron sweep through the whole integrator barely converged.
    The integrator has floating nodes in a DC sweep. The top-plate gate is
    now swept from its own lines taken out of integrator1.sp.

3.9 Settling took 19.1 ns at ss_cold.
    In integrator1_step at ss_cold and 0.8 V input common mode the full-scale
    DAC step kicked the outputs about 1.3 V differential the wrong way
    through Ci1, and slewing back at the 320 uA tail's rate took 7.5 ns. The
    tail now carries 560 uA and the nMOS cascodes are 41.2 um wide, which
    gives 13.5 ns at worst over every corner and input common mode.

3.10 A 560 uA tail took the common-mode loop gain below its 20 dB guard.
    In integrator1_loop at ff_hot and 0.8 V the hold phase read 18.5 dB, so
    cm_pm_deg read 0. In the hold phase Ci1 carries the output common mode
    onto the input pair's gates, and the output conductance of a single
    L = 0.5 um tail turned it into common-mode current, while the wider
    sinks load CMC more. The tail is now a stack of three L = 0.5 um
    segments (8 dB more) and the wider nMOS cascodes add about 1.5 dB. The
    worst figure is 28.0 dB.

3.11 A pMOS cascode left saturation in the loop bench's P2 point at ss_hot.
    integrator1_loop at ss_hot read saturated = 0 at all three input common
    modes. The clocked DAC keeps kicking the summing nodes during reset, and
    the OTA's gain into the 2 um output reset switches multiplies Ci1, which
    slows the decay of each kick. With the higher gm 66 mV of differential
    output was left at reset release, which lifted OUTP to 1.164 V, above
    the cascode's limit of about 1.15 V. The reset switches are now 4/8 um
    (summing nodes) and 8/16 um (outputs), and the residual is 1.2 mV or
    less.

4. Quantizer and adder
----------------------

4.1 A latch offset of over 3 mV followed the previous decision.
    The latch outputs drove NAND gates whose input capacitance depends on
    the stored state. They now drive a pair of equal inverters, followed by
    a NOR SR latch.

4.2 The thresholds came out 2.5 times too wide.
    The sum nodes float for about 0.3 ns while the latch gates draw charge,
    which pulled their common mode down by 137 mV while the stiff taps moved
    by 8 mV. The P1 switches are four times wider and each reference gate
    sits behind about 50 kohm and 85 fF, so both inputs drop alike. The
    outer thresholds still sit 1.22 to 1.43 times too wide, which is traced
    to kickback of the early deciders onto the shared sum nodes and stays
    open.

4.3 Precharge charge was trapped on the sum nodes (+66 mV common mode).
    STROBE fell with CLK's rising edge, after P2, so the precharge kick
    landed on the adder's top plates while they float in P1. STROBE is now
    high only while P1E, CLK and a delayed copy of P2 are all low, so it
    falls 2.4 ns to 4 ns into P2 and the adder's reset to VCM absorbs the
    kick.

4.4 A plain NOR of P1E and a delayed P2 made a second STROBE pulse.
    It would pulse between P2 falling and P1E rising. CLK is the third
    input of the gate that makes STROBE.

4.5 Every flash output fell back after its first rise at ff_hot.
    A ratioed SR latch set Q with a pfet against a weak inverter pair, and
    both outputs of the core dip before a slow decision, so the losing
    side's pfet briefly pulled Q low. The SR latch is now a NAND pair.

4.6 The flash check missed the outer thresholds.
    Its staircase spanned only +/-3/7 V, and the outer thresholds lie at
    +/-6/7 V. It now spans +/-1.3 V, in 8 mV steps, because a 32 mV step
    showed kickback from the early deciders as a false D3 offset.

4.7 The outer thresholds left the bench's range at ss_cold.
    With the new STROBE the reference gates' 6.5 um capacitors held their
    charge better than the shared sum nodes. They are now 4 um, which gives
    thresholds 0.91 to 0.97 of ideal at tt and 0.82 to 1.20 over the corners.
    No single size keeps every corner within 10 %, which stays open.

5. Whole-circuit run and co-simulation
--------------------------------------

5.1 The DWA selection came out wrong in the whole circuit.
    ngspice in batch mode ran the transient a second time after the control
    section, with the Icarus image already spent, and that run's vectors were
    the ones written. The control section now runs the transient itself and
    ends with ``quit``.

5.2 d_cosim dropped output events.
    With its default delay of 1 ns, a change of a logic output was lost when
    the flash latches resolved within that window, so some SEL bits never
    rose. The logic delay of 2 ns now sits in the input bridge and the model's
    own delay is 1 ps. d_cosim cannot abandon a time step, so Icarus then
    reports the steps that ngspice rejects as time reversals of some tens of
    ps. They are counted (cosim_reversals), and the DWA check of every period
    judges the outputs.

5.3 The d_cosim vectors reached the logic in reverse order.
    d_cosim connects the first node of a bracketed list to the leftmost bit.
    The wrapper declares both vectors with ascending ranges, so index i is
    the i-th node, D0 is the lowest threshold, thermo[i] = D[i] and
    SEL[i] = sel[i].

5.4 A whole-circuit period cost about 10 CPU seconds.
    ngspice cut the truncation tolerance from 7 to 1 because XSPICE devices
    are present, chose the sparse solver, and the flash's seven strobe
    buffers and 35-device latches took 60 % of every Newton iteration. The
    deck now uses KLU and the flash shares one strobe buffer. Restoring trtol
    to 7 with ``xtrtol`` halved the time but made wrong decisions (5.6), so
    the deck sets ``xtrtol=3``.

5.5 The DWA check counts pointer slips at ff_hot and in one mismatch sample.
    In the CI run of commit 7e703bc the check of every period reads 0 at tt
    and ss_cold, which the row dwa_in_circuit holds, but 28 periods at ff_hot
    (0 FS) and 38 and 222 periods in mismatch sample 2 at tt (0 and +0.5 FS).
    In each case the selection is a correct rotation from a pointer one or
    two units away from the one the check expects, and every later period
    then counts, so each count comes from one slip. Those runs also report
    the most Icarus time reversals (241 to 478). The cause is not found: a
    flash output that changes near an LCLK edge and an input event that the
    co-simulation applies out of order after a rejected time step are both
    open. The mean error of those runs stays within 0.23 % FS. With
    ``xtrtol=3`` (5.6) the CI run of commit 62a2d12 read no DWA error at any
    corner or in any sample, sample 2 included, and the traced runs at
    ss_cold and ff_hot saw exactly one clock edge for every LCLK crossing, so
    the slips followed the latch flips. The rows dwa_in_circuit and
    dwa_in_circuit_mismatch now hold them at every point.

5.6 Whole runs made wrong decisions every few tens of periods.
    With ``xtrtol=7`` the codes of whole runs held bursts such as 5 3 7 7 4
    at tt and jumps between 0 and 7 at ff_hot, while the 256-code mean still
    read 0.22 % FS. The latch clock's edges are timed inside the clock
    generator, so no breakpoint announces them, and in 15-period runs with
    every time point kept the solver carried the latch clock through its
    swing in single steps of up to 0.27 ns (rising, ff_hot) and 0.47 ns to
    0.5 ns (falling). Inside such a step the regeneration or the precharge
    of the cores is one quasi-static Newton problem for which both latch
    states are solutions. At tt two cores re-decided on the sum that P2 had
    just reset to VCM as the strobe fell, so code 5 became 3. At ff_hot the
    decision itself fell in a 0.27 ns step and gave code 1 where the sum
    called for 2. A charge tolerance of 1e-15 or 1e-16 left the wrong
    codes in place and gear integration changed the codes at 1.5 times the
    time. With ``xtrtol=3`` the same edges take steps of at most 28 ps
    rising and 149 ps falling, and 38-period runs at tt and ff_hot give
    exactly the codes of ngspice's own choice (``xtrtol=1``) at 65 % of its
    CPU time. The deck sets ``xtrtol=3``, and the modulator bench counts
    every decision that lies two codes or more from the sum at the strobe
    (decision_errors).

5.7 The flash decided two codes off the sum at +/-0.5 FS.
    With the flips gone, whole runs at tt still counted 36 decision errors
    at -0.5 FS and at +0.5 FS (none at 0 FS). A 12-period run at -0.5 FS
    with every time point kept showed two causes. The latch clock pulls the
    floating sum nodes' common mode down by about 200 mV and the reference
    gates only by about 120 mV, so the reference pairs run with more
    overdrive than the signal pairs and the outer thresholds act about 1.3
    times too wide (D0 said 1 for a sum of -125 mV against its -115 mV tap).
    Latches whose effective overdrive is small then decide slowly, and P2
    resets the sum to VCM about 0.3 ns after the latch clock rises at tt,
    so they finish on the reset sum. D1 said 1 for a sum of -125 mV against
    its -77 mV tap that way. The adder's bottom plates are also released by
    P1 some 0.1 ns before the latch clock, which moves the sum by up to 40 %
    for a moment before the kickback brings it back.
    The phase timing of 5.10 and the low-Vt pairs of 5.11 remove both
    causes.

5.8 The first trace of the logic's inputs lost lines.
    The trace image printed each input change on stdout, where the Icarus
    shim also prints its time-reversal messages. In whole runs at tt some
    lines were cut into those messages, so three clock edges seemed never to
    reach the logic. The image now writes its own file (dwa_trace.txt) and
    flushes every line.

5.9 Single nfets in the CMFB slowed integrator 1.
    The CMFB's switches to VBN and CMC were drawn as single nfets, as those
    nodes lie below 0.7 V. Integrator 1 then settled in 19.45 ns at ss_cold
    and 0.8 V input common mode, 0.3 ns slower, so the CMFB keeps its
    transmission gates. Single nfets stay where they tie a node to VCMI or
    CMC only: integrator 1's P1 top-plate switches, and integrator 2's
    top-plate and reset switches. Integrator 1's reset switches keep their
    pfets, because its outputs can sit above 1.1 V while reset (3.11).

5.10 The latches decided on a floating sum.
    In the first cut the strobe rose as P1E fell, so the latch clock came
    about 0.1 ns after P1 had released the adder's bottom plates and 0.3 ns
    before P2 reset the sum. The strobe now rises with the CLK fall, and only
    the closing edge of the P1 window waits for a delay of four long-channel
    inverters, so P1 falls 1.9 ns (ff_hot) to 2.9 ns (ss_hot) after the
    strobe, P2 follows by the usual non-overlap, and P1's start and P2's end
    stay where they were. In a 12-period run at ss_cold the latches had
    decided about 0.6 ns after the strobe, while the integrator outputs still
    drove the sum, and the project row strobe_lead holds that margin at 1.5 ns
    or more. P2 is about 1.8 ns shorter, which the settling budget of 20 ns
    from P2 rising leaves untouched. The clock generator gains ten devices
    and loses two.

5.11 Standard input pairs left the ss_cold thresholds wide.
    With the new timing, and reference gate capacitors of one adder unit
    (8.5 um), a 12-period run at ss_cold, -0.5 FS, still read code 2 for
    sums of -130 mV to -157 mV (ideal code 0). During the decision the sum's
    common mode fell about 80 mV and the reference gates' about 35 mV, and
    the six latches that decided quickly pulled the differential sum 27 mV
    towards zero before the outer two had decided. D1 decided 1 for a sum of
    -109 mV at that moment against its -73 mV reference difference, so its
    threshold acted about 1.5 times wide. At ss_cold a standard pair starts
    the decision with about 0.1 V of overdrive, and low-Vt pairs (vth
    0.62 V against 0.73 V there) with about twice that, so the same
    common-mode gap moves their thresholds about half as much. The
    reference gate capacitor was swept in 36-period runs. With standard
    pairs, 3 um narrowed the thresholds at ff_hot until D6 fired for 72 mV
    against its 115 mV tap, 5.5 um and 8.5 um left decisions two codes off
    at ss_cold, and 4 um still made one there while the integrators' common
    mode settled after reset. With low-Vt pairs and 4 um no run read a
    decision error, at eight points over the four corners and at five more
    with the final clock generator (Whole-circuit runs, Section 3.4). The
    thresholds still act wide at ss_cold: in whole runs of commit 53b2f54
    D5 separated the sums at 111 mV against its 76.9 mV tap and D1 at
    -111 mV, 1.44 times their ideal values, against 1.02 to 1.05 at tt. So
    the decisions at ss_cold miss by one code near the outer thresholds, and
    the flash's thresholds stand on the list of open items. With 0.8 V of
    input common mode the sum's common mode sits about 13 mV lower, and the
    CI run of commit 3be3cfa read 30 decisions two codes off at ss_cold,
    +0.5 FS (threshold_error_pct 62 %), where no row holds decisions yet.

5.12 A strobe that fell with the CLK rise narrowed the thresholds.
    Falling with the CLK rise, the strobe merged its precharge burst of
    time steps into the clock edge and saved 10 % of the CPU, but the latch
    precharge then kicked the sum nodes within 0.3 ns of P2 ending. The
    charge left on the floating sum raised its common mode in P1, and at
    ff_hot the outer latches fired for sums of 74 mV against their 77 mV
    tap (six decision errors in 36 periods). The strobe falls about 1 ns into
    P2 again.

5.13 One decision after reset at ss_cold is two codes off.
    In the whole run at ss_cold, +0.5 FS, the fourth period after reset read
    code 1 for a sum of -38.2 mV, where the thresholds call for 3. Reset
    ties both integrators' outputs to their CMFB node, and at ss_cold the
    sum's common mode sat at 0.69 V to 0.81 V during reset, overshot to
    1.01 V two periods after release and was back within 35 mV of 0.90 V
    only in the eighth period. With the references at 0.90 V
    the gm ratio of the two pairs then narrows the thresholds, as in 5.11.
    No other period of the whole runs at tt, ss_cold and ff_hot (both signs
    of 0.5 FS and 0 FS at ff_hot) made a decision error. A reset that leaves
    the outputs at VCM, or a flash whose thresholds do not follow the sum's
    common mode, would remove it; neither is built yet. With the non-overlap
    delay of 5.15 the CI run of commit b9186a0 read the mirror case at
    -0.5 FS as well (code 6 for a sum of +38.3 mV in the fourth period).

5.14 The logic's clock bridge carries no delay.
    The 2 ns of logic delay stood in every input bridge, so the pointer's
    events came 2 ns after LCLK and their SEL edges made a burst of time
    steps of their own at the start of P1. SEL is read only in P2, so the
    clock path's delay changes no selection. The clock and reset bridges now
    have 1 ps of delay and the thermometer bridge keeps the 2 ns that the
    flash-to-SEL path must fit. With the strobe change this brought a tt
    run back to within 2 % of the first cut's CPU time (Whole-circuit runs,
    Section 3.4). The input-edge record of the logic was made before this
    change, with the 2 ns clock bridge; scripts/dwa_trace.py now expects
    the clock edges 1 ps after the LCLK crossings.

5.15 The whole circuit has less non-overlap than the check bench.
    The clock generator's check bench loads P1 and P2 with 0.6 pF each and
    reads 0.76 ns (ff_hot) to 1.26 ns (ss_cold) from P1 falling to P2
    rising. In the latch record's whole runs P1 falls in about 70 ps and the
    gaps between the mid-supply crossings are 0.38 ns at ff_hot, 0.47 ns at
    tt and 0.63 ns at ss_cold (P1 to P2), and 0.39 ns, 0.48 ns and 0.65 ns
    (P2 to P1). The phases still never overlap, but the rows
    clock_nonoverlap_12 and clock_nonoverlap_21 judge the bench, whose load is
    heavier than the circuit's. Each phase window now waits for a copy of
    the other phase delayed by two inverters of L = 0.5 um, which gives
    1.16 ns to 1.83 ns at the bench and 0.77 ns (ff_hot) to 1.20 ns
    (ss_hot) in short whole runs. The modulator bench measures both gaps
    in every whole run, and two rows hold them at the circuit's own load.
    The delay adds 5 % to 6 % to the iterations of a short whole run.

5.16 The threshold figure stopped the bench at 0 FS.
    The modulator bench first called the threshold estimate on every run,
    and it raises when no outer latch decided both ways. At 0 FS the loop
    at tt, ss_cold and ss_hot only alternates codes 3 and 4, so only the
    middle latch toggles, and those runs failed in the first CI run of the
    figure. The bench now prints threshold_error_pct only when an outer
    latch toggled, and says so in a comment line when none did.

5.17 Two other integrator resets brought the common mode back no better.
    Reset ties both integrators' outputs to CMC, and the common mode then
    overshoots after release (5.13). Two other resets were tried in short
    runs of 36 periods (schematic, plain ngspice, circuits of commit
    bf555af with the change). Shorting the two outputs with a transmission
    gate and leaving the CMFB running made no decision error at ss_cold,
    +0.5 FS, where the unchanged circuit made one in the same run. But the
    first operating point leaves the CMFB's sense capacitors with an
    arbitrary charge, so integrator 1's outputs sat at 0.10 V at ss_cold and
    1.90 V at ff_hot through reset, and the sum's common mode stood at
    0.82 V and 1.13 V at the first decisions. The circuit would start from
    whatever the supply ramp leaves on those capacitors. Tying the outputs to
    VCM and CMC to VBN, which charges the sense capacitors to the refresh
    voltage, pulled the VCM tap down to 0.10 V at ss_cold and 0.23 V at tt,
    because with CMC at VBN the sinks carry far more than the sources. That
    run made two to four decision errors at ss_cold in the first periods
    after release. Both were dropped, and the tie to CMC stays.

5.18 Bottom plates shorted in pairs let the adder's common mode drift.
    To make the sum's common mode independent of the integrators' output
    common mode and of the input's, the adder's bottom plates were shorted in
    pairs in P2 in place of being reset to VCM (short runs of 36 periods,
    schematic, circuits of commit bf555af with the change). The floating
    bottom plates then follow the top plates when these are reset to VCM,
    so the sum's common mode keeps about 0.97 of its offset from one period
    to the next and adds every step of the sources' common mode. It drifted
    to 0.79 V at tt within 14 periods, the thresholds that the loop sees
    opened to three times their taps, and 20 to 23 decisions a run were
    wrong at every corner. The bottom plates stay reset to VCM.

5.19 Signal gates behind the reference gates' resistors narrowed the spread in part.
    Each latch's signal gates were put behind the same 50 kohm resistor as
    its reference gates, and the reference capacitors were removed, so that
    both pairs of a latch see only that latch's charge through equal
    networks (same short runs, +0.5 FS). The thresholds that the loop sees
    moved from 43 % to 31 % wide at ss_cold against the present latch in
    the same runs, and were 8 % wide at ss_hot (15 % to 18 % in the whole
    runs of the CI run of commit 3be3cfa), 13 % narrow at ff_hot (14 % with
    the present latch) and 3 % off at tt (0 %). In that CI run the sum's
    common mode before the strobe sat at 0.948 V at ff_hot, 0.922 V at tt
    and ss_hot and 0.896 V at ss_cold, because the passive adder passes on
    the integrators' output common mode. A higher sum common mode narrows
    the thresholds, as the input common-mode points at ss_cold show (open
    items, decisions-input-cm), so part of the ff_hot narrowing is likely
    to come from the 48 mV offset. The run at ss_cold also made two gross
    decision errors in the fourth and fifth periods after reset (code 7 for
    a sum of 72 mV, code 0 for -75 mV), so the change was not kept. A latch whose threshold does not rest on the gm
    ratio of two pairs (one pair fed through capacitors preset to the taps
    in P2) would remove both causes, but needs P2 at the flash and a ladder
    rescaled to the capacitive gain.

5.20 A slow window pull-up never raised P1.
    Before the delay inverters of 5.15, the non-overlap was to be widened
    without new switching nodes, by giving each window's series pfet (the
    one gated by the other phase) L = 0.8 um or 1.5 um at W = 1 um. At the
    check deck (tt, ss_cold and ff_hot) P1 never rose. The early pair's weak
    cross-coupled keepers hold the old state, and the window node, now
    driven by a weak pfet through the transmission gate of the pair, could
    not overturn them. The delay went into two inverters ahead of each
    window instead, and the window devices stayed as they were.

5.21 One delay stage of L = 1 um ended P1 too soon after the strobe.
    The first clock generator with one delay stage in place of the four
    long-channel inverters gave that stage a pull-up of W = 0.42 um and
    L = 1 um. At the check bench the strobe then led the end of P1 by
    1.27 ns at ff_hot and 1.55 ns at tt, where the row strobe_lead asks for
    1.5 ns, so that one stage was about 0.6 ns faster than the four. A
    pull-up of L = 1.7 um gives 1.90 ns at ff_hot and 1.64 ns at
    ff_cold_rc_high, the closest crossed corner.

5.22 The lean clock generators changed the code sequences at tt.
    The 58-device clock generator of commit c2a19ed (Whole-circuit runs,
    Section 3.7) met every row of the check bench at the locked and crossed
    corners and made no decision or DWA error in whole runs. But at tt its
    256 counted codes held single periods three codes off their neighbours,
    4 7 4 three times at +0.5 FS and 3 0 3 three times at -0.5 FS, and the
    mean at +0.5 FS read one count above that of the 92-device generator.
    Four whole runs of the 92-device generator at tt (+0.5 and -0.5 FS, two
    of them with 0.5 fF more on the phase 1 window) held no such period, nor
    did the CI run of commit b9186a0 (Whole-circuit runs, Section 3.3). Each
    excursion followed a period whose sum lay within 1.4 mV of the D2 or D4
    threshold (+/-38.5 mV at the latch input) and whose code was the one
    nearer mid-scale, which the decision check allows. The variants read 2
    and 5 such periods with the strobe's two inverters back, 1 with a strobe
    gate of twice the width, 0 and 1 with every keeper back, and 0, 0 and 1
    for the 92-device generator with only its delay stages, only its non-
    overlap delays or only its pairs made as in the 58-device one (-0.5 FS).
    No single change accounts for them, so the cause is not found, and the
    92-device generator stays. Note 8.5 later showed these steps to be the
    loop's own, so this reason does not stand.

5.23 The logic saw one LCLK edge twice in a whole run at ss_cold.
    With the 58-device clock generator of 5.22 and the DAC drive of the
    logic, LCLK taken from the early phase 1 node (one inverter on the node
    that also drives P1E), the whole run at ss_cold, 0 FS read 122 DWA
    errors: from period 150 on, the logic's pointer led the check's by one
    step of the code, and the analog LCLK held one clean rise every period.
    The edge reached the logic twice through the co-simulation, where a
    rejected analog step after an input event cannot be taken back. With
    LCLK buffered from the phase 1 window again the same point and ss_cold,
    +0.5 FS and ff_hot, 0 FS read no DWA error. The 92-device generator,
    which stays, has always buffered it so.

6. Noise
--------

6.1 The in-band noise estimate was 51 uVrms at tt against 45 uVrms.
    The OTA's flicker noise over the band was 45 uVrms of it. A per-device
    noise breakdown put 93 % of the OTA's in-band output noise power in the
    flicker noise of the L = 0.5 um nMOS sinks. Each sink is now a stack of
    three 0.5 um segments and each top source a stack of two, which keeps
    the length of the bias reference devices. The estimate is now 24 to
    31 uVrms over the corners.

6.2 A single long-channel sink moved the output common mode.
    An L = 2 um sink gave the same noise, but its current no longer tracked
    the L = 0.5 um VBN diode over the corners, and the output common mode
    moved by up to 54 mV. Stacks of reference-length segments track it.

6.3 The noise bench's operating point put both outputs at the rail.
    The noiseless servo that stands in for the CMFB at DC drove CMC with the
    wrong sign. A higher CMC sinks more current and lowers the outputs, so the
    servo now raises CMC when the output common mode is above VCM.

6.4 The first stack missed the output common-mode guard at ff_hot.
    The heavier CMC load raised the CMFB's common-mode offset at ff_hot from
    15 mV to 26 mV. The sinks were widened so that they balance 13 mV below
    VBN at tt, which centres the output common mode between ss_cold and
    ff_hot.

7. Benches and crossed corners
------------------------------

7.1 The rewritten loop benches' saturation check read no device.
    In the first run of the loop benches with one loop over both phases,
    ngspice kept the braces of ``{$device}`` inside an ``if`` condition,
    reported no such device, and left ``saturated`` at 1. Each device's Vds
    and Vdsat are now read through ``let`` before the ``if``.

7.2 OTA1's pMOS cascode left saturation at ff, 1.7 V, 85 C, low passives.
    In integrator1_loop at the crossed corner ff_hot_1v7 (first-cut OTA1),
    XM7 had 0.266 V of Vds against 0.314 V of Vdsat in P2 at +0.5 V output,
    the P2 loop gain fell to 35.4 dB and the step to 495.6 mV. Low
    resistance raises the bias current and heat raises Vdsat, which leaves
    too little room at 1.7 V. The margins still met their rows, and the
    crossed configuration now holds them at that corner.

7.3 The flash thresholds spread most at sf_cold.
    The flash threshold check at the crossed corner sf_cold gave 1.09 to
    1.37 times the ideal thresholds, with D6 at +1.12 V, wider than at any
    locked corner. No fix yet, and it stands on the list of open items.


7.4 The flash bench read every threshold one step low.
    Each staircase step of benches/flash_check.sp rises 45 ns into the
    period before the one that decides on it, so period k holds one step
    more than the threshold formula assumed, and every threshold that the
    bench printed lay 8 mV of V (one step) low. The model's block
    simulation showed it when its thresholds were set beside the bench's.
    The formula now takes the midpoint of the last step below and the first
    step above. The flash record's tables predate the fix and were not
    rerun.

7.5 The flash thresholds depend on the charge tolerance.
    With ngspice's default charge tolerance of 1e-14 C, which is volts on
    the latches' femtofarad nodes, the thresholds of the flash bench moved
    by up to 70 mV of V with the inputs of earlier periods, and at ss_cold
    the staircase failed. At 1e-16 C the same sequence gave one threshold a
    latch and the ss_cold staircase completed. The model's flash run uses
    1e-16 C. A 36-period whole run at ss_cold, +0.5 FS with 1e-16 C read
    threshold_error_pct 32 % against 43 % at the default, at twice the CPU,
    so the whole runs keep the default and part of their threshold spread
    is numerical (Whole-circuit runs, Section 3.9).

8. Behavioural model
--------------------

8.1 The model's DC sweep cost more than its block simulations.
    The first model bench drew the flicker noise (a 2^21-point record, so
    that the band reaches 10 Hz) for every one of its 132 DC runs and took
    37 CPU s at tt. The noise of a seed is now drawn once and shared by the
    DC runs and the four flash variants, and the model takes 2 s to 3 s.

8.2 A step that settled linearly stopped the model bench.
    At ss_cold in mismatch sample 1 the tail of integrator 1's full-scale
    step extrapolated to 0.96 of the step, so no slew rate could be read
    and the bench failed. Such a step now takes its size over tau as the
    slew rate, the least at which the model's law keeps it linear.

8.3 Integrator 1's output common mode sat 56 mV below VCM in one sample.
    In mismatch sample 10 at ss_cold the model bench's integrator transient
    held the output common mode at 0.842 V against VCM at 0.898 V, steady
    from the first period, beyond the 50 mV guard that the bench shares
    with the loop benches, so the sample gives no parameters. The CMFB's
    mismatch offset at ss_cold is the likely cause (the corner itself sits
    35 mV low). Not mended yet, and it stands on the list of open items.

8.4 The flash search missed two mismatch samples.
    In ss_cold sample 17 the search used up its periods before the adder's
    calibration, and in ss_hot sample 10 it never saw latch D0 on both
    sides of its threshold, which the latches' memory of their last
    decision can hide. Both samples give no parameters. Not mended yet.

8.5 Three-code steps at tt were taken for a fault of the lean clock generators.
    Design note 5.22 dropped the 58-device clock generator because its tt
    codes held single periods three codes off their neighbours, which the
    92-device generator's runs then held none of. In the CI run of commit
    8aabc60 the 92-device generator's tt runs hold 2 such steps at +0.5 FS
    (4 7 4) and 4 at -0.5 FS (3 0 3), with no decision error. The model,
    run from reset with the parameters that its block simulations gave at
    tt (make model-levels, same commit), holds 2 and 4 at the same inputs
    and 0 at 0 FS, as the transistors do, and its codes equal theirs for
    the first 28, 20 and 50 periods after reset. The ideal loop holds none
    at +/-0.5 FS only because it sits on a threshold there: the unit ratio
    rounded at its seventh digit alone gives it 64 in 256 periods. The steps are the
    loop's own at these inputs, not a fault of either generator, so the
    reason of 5.22 does not stand; the lean generator is not rebuilt here.
    A code sequence is now held against the model at the same parameters,
    not against another circuit's runs.

8.6 The bias generator's flicker noise reaches OTA1's output in some samples.
    In the CI run of commit 8aabc60 the worst model SNDR, 80.1 dB at ff_hot
    in mismatch sample 15, rose to 84.2 dB with OTA1's flicker term taken
    out, and to no more than 81.2 dB with any other parameter made ideal.
    That sample's noise run put 66.5 uVrms of in-band flicker at OTA1's
    input, against 14 uV to 16 uV in most samples (up to 46.8 uV in ff_hot
    sample 5 and 40.5 uV in tt sample 15). The noise deck of sample 15, run
    again with ngspice's per-device noise at 100 Hz and 1 kHz, gave 95 % of
    the output noise to the bias generator's devices (the flicker of xmn1,
    xmpb and xmn6 first), and the same deck of ff_hot sample 9 (15 uV) 17 %.
    The bias noise is common to both halves of the OTA, and the sample's
    mismatch turns it into a differential one. The noise row judges the
    corners without mismatch, where it reads 28.8 uVrms at worst. Not mended
    yet: a filter on the bias lines into OTA1, or bias devices of lower
    flicker, would take it out. It stands on the list of open items.

8.7 The transistors make a third harmonic that the model lacks.
    The 2,048-period sine run at tt (-3 dBFS, 23.4 kHz, commit 8aabc60)
    read 75.6 dB against the model's 86.5 dB on the same input. The whole
    gap is a third harmonic at -75.8 dBc; the other in-band bins agree to
    0.2 dB. Integrator 1 alone, run with its input held at each DAC level
    and the matching units selected, so that its output stays put, shows an
    odd input-referred error of up to 0.196 mV a period whose cubic term
    gives -75.5 dBc. Input switches four times wider gave -77.8 dBc with an
    error of another shape, so they are part of the cause but not all of
    it. Not mended yet: the cause in integrator 1 is still to be traced, and
    the model still needs a term for it, measured by the same kind of run.
