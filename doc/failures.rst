Design failures
===============

Elerin's integrators are bottom-plate-sampled switched-capacitor integrators, each with one
ring amplifier per side. In the present design the top plates of every branch capacitor form
the virtual ground itself, an nmos resets it to vcmx (a quarter of the supply) while the
early phase is high, and the ring amplifier's stage one is AC-coupled from it through a
1.5 pF capacitor and auto-zeroed in reset. The failures below are kept with their cause and
fix. Figures name the run that gave them. Unless stated, every run is a schematic run of
``signoff sim signoff/elerin.toml BENCH --samples 0`` at the corner named, one run a corner.

Attempts at rows that are still missed
--------------------------------------

Settling (row settling), attempt 1
    The restructured first integrator (stage one 6/12 um at 0.18 um from the full supply,
    output pair 3/2.4 um, stage two 1.2/2.4 um at 0.3 um, input and bottom-plate switches
    50/100 um) gave a settled error at 4.0 ns of 2.20 mV at tt, 14.6 mV at ss_hot,
    0.72 mV at ss_cold and 0.17 mV at ff_cold (integrator_step). At ss_hot the amplifier
    locks by 3 ns with the output 14.6 mV short and then creeps toward its 20 ns value,
    about 10 mV in 15 ns: the output pair conducts in weak inversion at the dead-zone edge,
    and at 85 C its subthreshold slope lets the creep run that far. Kept, row open.

Settling, attempt 2
    The auto-zero, offset-set and clamp switches of the ring amplifier were lengthened from
    0.13 um to 0.3 um to cut their leakage at 85 C. Settled error 13.8 mV at ss_hot
    (2.19, 0.75 and 0.04 mV at the other corners), so switch leakage is not the cause. Not
    kept.

Settling, attempt 3
    Vos was raised by half (offset resistors 12 um instead of 8 um) to hold the output pair
    further from conduction after lock. 9.7 mV at ss_hot, but 7.0 mV at ss_cold, where the
    wider dead zone leaves the lock further out and it creeps in the other way (0.08 mV at
    tt, 0.63 mV at ff_cold). Halving Vos instead gave 14.1 mV at ss_hot and a record at
    ss_cold that the extractor refused (35.8 mV of movement in reset). Not kept. After
    three attempts the row stays open at 14.6 mV (ss_hot); the creep at 85 C needs a
    defined idle state of the output pair, which is not built.

Settling over mismatch (row settling_mismatch), attempt 1
    Six of the 20 samples at ss_cold gave no figure: the settling extractor judged the held
    output over the whole reset phase and saw the kick of the virtual-ground reset as it
    starts (about 38 mV for 0.5 ns) and the first move of the amplifier while a slow p2 edge
    rises (about 35 mV). Fix in the extractor: the hold is judged from 1.5 ns into the reset
    phase to 0.5 ns before the active phase, with a test for each case. All 20 samples are
    then met, the worst 2.41 mV at ss_cold (integrator_step, 10 samples at ss_cold and
    ff_cold).

THD, gain at 10 MHz, noise and lock (rows thd, gain_10mhz, noise, ringamp_lock), attempt 1
    With the restructured ring amplifier and virtual ground, the clean-clone CI run of
    2026-12-23 gave THD of -31.3, -32.7, -28.7 and -34.2 dBc (tt, ss_hot, ss_cold,
    ff_cold), a 10 MHz gain of -2.99, -3.35, -2.05 and -3.19 dB (met except at ss_cold), a
    noise estimate of 531 to 580 uV, and a lock peak-to-peak of 3.7 to 6.3 mV, which is
    creep after lock, not oscillation. The
    first cut's 81 mV limit cycle at ss_cold is gone. The distortion and the gain error at
    ss_cold follow the residue spread of 6 to 11 mV, since no one-sided lock is built. All
    four rows stay open.

Gain at 10 MHz (row gain_10mhz), attempt 2
    The 10 MHz gain spread over the corners from -2.05 dB (ss_cold) to -3.35 dB (ss_hot),
    so only ss_cold fell outside -3.8 to -2.2 dB. The damping capacitor Cd of the second
    integrator was raised by 2%, from 29.2 um to 29.5 um square, which lowers the loop's Q
    and its corner slightly at every corner. filter_gain then read -3.34 dB at tt,
    -3.65 dB at ss_hot, -2.46 dB at ss_cold and -3.51 dB at ff_cold, with the 1 MHz gain
    at -0.32, -0.19, +0.24 and -0.53 dB. The row is met at the four corners. The noise
    estimate at ss_hot fell from 580 to 570 uV and cm_decay at tt stayed at 0.943.

Gain at 10 MHz, attempt 3
    Once the first integrator's schematic became the drawn one's (capacitors in 75 fF units,
    Ct at 375 fF, Ca and Cb at 225 fF, no estimated wire loads), the 10 MHz gain with the
    29.5 um Cd read -3.71 dB at tt, -4.08 dB at ss_hot, -2.92 dB at ss_cold and -3.75 dB at
    ff_cold, so ss_hot fell below -3.8 dB. Cd was set to 29.0 um square (1.26 pF, 1.5%
    under the LDI value). filter_gain then read -3.15, -3.52, -2.41 and -3.27 dB, with the
    1 MHz gain at -0.59, -0.46, +0.02 and -0.73 dB. The row is met at the four corners.

Settling over mismatch (row settling_mismatch), attempt 2
    The same change to the first integrator's schematic moved the settled error at 4.0 ns
    to 3.98 mV at tt, 20.3 mV at ss_hot, 1.68 mV at ss_cold and 4.46 mV at ff_cold
    (integrator_step), against 2.20, 14.6, 0.72 and 0.17 mV with the estimated wire loads.
    Over 10 samples at ss_cold and ff_cold, 12 of the 20 miss 2.5 mV, the worst 6.64 mV at
    ff_cold. The ring amplifier's lock is that sensitive to a few femtofarads on its inner
    nets, whose estimates had to leave the schematic because LVS refuses ideal capacitors.
    The row, met before, is open again.

First integrator's extraction in the whole filter
    With the extracted first integrator (attempt 2 of the layout) in place of its
    schematic, filter_gain gave a 1 MHz gain of -1.25 dB at ss_hot and -2.18 dB at ff_cold,
    outside -1 to 1 dB, and no coherent 10 MHz bin at ss_cold, ss_hot and ff_cold. The
    whole-filter benches therefore keep the schematic of the first integrator, with its
    virtual grounds' wire loads estimated at the top level, and its drawn netlist is judged
    in its own configuration. The item stays on the pending list.

Loop delay, attempt 3 (rows ringamp_delay_linear and ringamp_delay_deadzone)
    The restructured stage one (AC-coupled, full supply, 6/12 um) gave a loop delay of
    409 ps at tt, 653 ps at ss_cold and 279 ps at ff_cold, of which stage one takes 200,
    371 and 129 ps. The ratios are 6.7, 15.1 and 5.1 (linear bound) and 4.3, 5.0 and 4.4
    (dead-zone bound) from the ringamp bench. The analysis of the design review holds:
    k is 51 to 79 mS for a 3 um output pmos, so the linear bound needs about 0.06 ns of
    delay, far under the floor of three loaded inverters in this kit (about 0.55 ns at tt
    and 0.85 ns at ss_cold by hand analysis). This is the third recorded attempt on both
    rows, and both stay open with these figures.

Lock residue spread (row lock_residue_spread), attempt 2
    With the new virtual ground and no one-sided mechanism built, the residue over a kick
    swept through zero in 0.2 mV steps and over full scale spreads by 10.2 mV at tt,
    9.8 mV at ss_cold and 6.9 mV at ff_cold (ringamp bench, worst of both loads). Neither
    the late threshold shift nor the defined idle current has been built. Row open.

Lock residue spread, attempt 3 (late threshold shift against a defined idle current)
    Both mechanisms were built as variants of the present design and compared on the
    ringamp bench, whose kick sweep is the half-integrator comparison. Neither is kept, and
    the variants are not in the project. The figures below come from the project's ringamp,
    clkgen, integrator_step, filter_gain and filter_thd benches run on them.

    The late threshold shift put a 4.2 um cap_cmim (about 26 fF) from a shift line to the
    stage-one input of each ring amplifier, which moves both thresholds by about 25 mV at
    the virtual ground. The clock generator raised the line with each active phase and
    released it through an rppd and MIM delay, 1.06 ns later at tt (1.40 ns at ss_cold and
    0.80 ns at ff_cold). The spread became 2.28 mV at tt, 7.13 mV at ss_cold, 8.80 mV at
    ss_hot and 12.1 mV at ff_cold. After the release the amplifier crosses the lower edge
    with k beta T_d / C_load near 6.7 at tt and 15 at ss_cold, far above the 1/e that a
    monotonic approach needs, so it overshoots into the dead zone and creeps back. The
    release also moves the output by about 50 mV late in the phase. The settled error at
    4.0 ns rose from 0.75 to 25.7 mV at ss_cold and from 0.17 to 6.2 mV at ff_cold
    (integrator_step). At tt the THD read -30.6 dBc and the power 2.004 mW (filter_thd),
    which is over the 2 mW limit. The 10 MHz gain at ss_cold came inside its limits
    (-2.43 dB, filter_gain).

    The defined idle current was tried by lowering Vos, with offset resistors of 6, 5, 2 and
    1 um in place of 8 um, so that the output pair idles with a growing current inside the
    dead zone. At 1 um the spread was 8.1 mV at tt and 7.6 mV at ss_cold. The idle
    transconductance that a tail needs to converge within 4 ns again puts
    k beta T_d / C_load above 1/e, so at this loop delay the tail cannot be both fast and
    monotonic.

    With the release time set by hand in the bench, releases of 0.7 to 2.0 ns and shift
    capacitors of 3, 4.2 and 6 um were swept at tt and ss_cold. The best was 1.0 ns with
    4.2 um, which gave 1.95 mV at tt and 6.8 mV at ss_cold. This is the third recorded
    attempt. The row stays open at 10.8 mV (tt). By the analysis above it is out of reach
    while the loop delay keeps k beta T_d / C_load above 1/e.

Common-mode decay (row cm_decay), attempt 2
    The second integrator's capacitors were scaled 1.8 times with its cross-coupled
    capacitor, which carries the larger part of the common-mode leak. The decay factor read
    0.942 at tt (cm_step, fitted with two modes). The slow mode follows the first
    integrator's own leak (Ca and Cb, factor 0.70 by hand), which was not changed. Row open.

Hold drift (row hold_drift), attempt 1
    With the presets now reached (within 0.03 mV at tt), both integrators drift by 0.7 to
    2.0 mV at tt, 2.8 mV at ss_hot and 4.7 mV at ff_cold over 15.5 ns of reset (hold). Both
    sides move the same way, so most of it is common mode. Row open.

Drawn first integrator (row int1_settling), attempt 1
    The first layout placed every transistor in one row and ran each net along its own
    metal3 track in a channel above it. The extracted ring amplifiers carried 22 fF on a1,
    11 to 14 fF on in2p and in2n and 9 to 12 fF on gp and gn, against the 2 to 3 fF that
    the schematic had estimated. The settled error at 4.0 ns on the extracted integrator
    was 1.40 mV at tt, 17.1 mV at ss_hot, 4.15 mV at ss_cold and 6.36 mV at ff_cold
    (``signoff run signoff/elerin_int1.toml``). At ss_cold the integrator did not lock and
    kept a limit cycle of about 90 mV peak to peak. With the extracted capacitors of those
    inner nets left out of the same netlist, ss_cold settled to 2.30 mV, so the extra delay
    on them broke the lock. Fix: attempt 2.

Drawn first integrator, attempt 2
    The inner nets of each ring amplifier were moved to short tracks right below the
    device row, with the offset capacitors below them, and a1 was moved onto the middle
    strip of the stage-one nmos and the drains of the auto-zero switches. The loads became
    9.4 fF on a1, 7.2 to 7.7 fF on in2p and in2n and 4.6 to 5.1 fF on gp and gn. The
    settled error was 2.11 mV at tt, 15.6 mV at ss_hot, 0.31 mV at ss_cold and 10.7 mV at
    ff_cold (same run). The limit cycle at ss_cold is gone, but the output still rings
    there (about 19 mV at 3 ns and 10 mV at 4.5 ns), so the 0.31 mV falls near a zero
    crossing of that ringing. Runs of the extracted netlist with single nets' capacitors
    removed point to a1, which now sits mostly in the device strips themselves. With every
    extracted capacitor removed, ff_cold still gives 7.9 mV of slow creep, so the rise at
    ff_cold comes from the extracted devices, most likely the diffusion areas that the
    terminal swap moved between nets. That cause has not been isolated. Row open.

Model agreement (row model_agreement), attempt 1
    The model takes the ring amplifier as its piecewise V-I characteristic with the loop
    delay of the fast-ramp fixture as a pure transport delay, integrated as the delay
    differential equation inside the charge balance of each virtual ground. With the
    measured delays (369 ps at tt, 590 ps at ss_cold, 553 ps at ss_hot, 251 ps at ff_cold)
    it rings in a limit cycle where the transistors lock by about 2 ns. The model bench gave
    settle_agreement of 219 at tt (model 265.6 mV, transistors 3.98 mV), 407 at ss_cold
    (206.4 against 1.68 mV), 35 at ss_hot (235.5 against 20.3 mV) and 309 at ff_cold
    (418.9 against 4.46 mV). With the tt fit held and the delay alone changed, the model
    locks up to 200 ps and gives -3.3 mV at 30 ps. The fast-ramp record shows why: the
    source current falls 0.1 to 0.2 ns after the input crosses the low edge, while the sink
    current reaches half of its slew value only 0.37 ns after the high edge, so most of the
    measured delay is a lag that smooths the drive rather than a dead time. Row open.

Model agreement, attempt 2
    The pure loop delay was replaced by two halves of the output stage, source and sink.
    Each half follows its share of the V-I characteristic after its own turn-on or turn-off
    delay and through a first-order lag, and the six values are fitted by least squares to
    the fast-ramp record at the corner, without reading the transistor step. At tt the fit
    gives a turn-on delay of 285 ps (source) and 280 ps (sink), a turn-off delay of 150 and
    125 ps and a lag of 55 and 60 ps. The model then locks at tt, ss_hot and ff_cold, and
    settle_agreement fell to 3.32 at tt, 2.29 at ss_hot and 3.28 at ff_cold, and to 226 at
    ss_cold, where the fitted turn-off delays of 305 and 275 ps still carry the virtual
    ground past the far edge of the dead zone and the model keeps a limit cycle of 72 mV
    peak to peak. Where it locks, the model settles inside the dead zone, where the tail
    current barely moves it (0.02 mV at tt and 0.07 mV at ff_cold against 3.98 and
    4.46 mV from the transistors, 6.33 against 20.3 mV at ss_hot). The transistor step at
    tt, read only after the fit, locks by about 2.5 ns and then drifts at a nearly constant
    0.2 mV/ns, which takes about 0.2 uA per side against the 1.2 nA dead-zone floor of the
    V-I sweep. Two causes remain. The ramp comes from a saturated first stage, so its delays
    are large-signal values that overstate the loop's delays near lock (this breaks
    ss_cold), and a steady current after lock that the V-I sweep with its output held at
    mid-rail does not show sets the transistors' error at 4.0 ns. Kept, row open.

Self-test of a healthy filter at ff_cold (rows selftest_healthy and selftest_pass)
    With the sequencer driving the whole filter through its 64 cycles, a healthy filter gave
    22 failures in 32 injections at ff_cold and none at tt, ss_hot and ss_cold (CI run of
    commit 8c6ad0a). The earlier test-mode bench, with eight injections from bench sources,
    gave none at every corner. The first eight injections leave residues of 4 to 10 mV, as
    before. The alternating steps repeat every four cycles, where the loop raises the first
    integrator's swing to about 1.7 times that of a single step, and from the tenth
    injection on the end-of-phase virtual-ground difference follows the output level, up to
    +-29 mV, while the virtual-ground common mode falls from 0.276 V to 0.216 V. The window
    auto-zeroes on one level and judges the other, so it sees about 57 mV. A rerun of the
    same bench at ff_cold with the integrator outputs saved (``signoff sim`` on a copy of
    commit fa0078f) shows the cause: the common mode of both integrators climbs through the
    test until the outputs reach the supply. v1p and v1n end at 1.03 V and 1.25 V and outp
    and outn at 1.26 V and 1.17 V, against 1.26 V of supply, so the ring amplifiers of the
    first integrator drive into the rail and leave the residue. The injections are not
    neutral in common mode, and at ff_cold their charge outruns the common-mode feedback
    (0.939 per cycle). No fix has been tried. The likely one is a common-mode-neutral
    injection, with each Ct returned to the midpoint of the two rails it samples. Row open.

Restructured ring amplifier
---------------------------

Auto-zero released at the early phase
    The ring amplifier of the first integrator was first reset by p1e, so that it was already
    active when the bottom-plate switches opened. The held output then moved by about 35 mV
    before phase 2 (integrator_step at tt), since the amplifier answered the bottom-plate
    charge injection at the end of phase 1. Fix: reset by p2b again, so the amplifier
    leaves reset as phase 2 starts.

Held outputs at 0 V after the operating point
    The first runs of the restructured integrator began with both outputs near 0 V, and
    the common mode took most of the record to recover. Cause: the decks started with clk
    low, so the first integrator was active at the operating point with its virtual ground
    floating, and only rshunt set its level. Fix: every deck starts with clk high, the
    first integrator in reset, its outputs set to mid-rail by .ic, and the clock
    generator's latch given the matching .nodeset values.

Slew against ringing
    With the first cut's output pair (1/0.8 um) the restructured integrator slewed at about
    70 mV/ns and locked only after 6 ns at ss_cold. With 4/3.2 um it locked by 3 ns at tt
    but rang until 12 ns at ss_cold. Fix: output pair 3/2.4 um with stage one at 6/12 um,
    which locks by 3 ns at every corner (integrator_step at tt, ss_cold and ff_cold).

Tolerance of the whole-filter runs
    A reference THD run at tt with reltol 1e-4 gave -31.59 dBc in 969 s of ngspice time;
    the same run with reltol 1e-3 gave -31.52 dBc in 477 s (both run side by side with other
    runs, times from the run folder). The whole-filter decks use reltol 1e-3.

Window input at 0.3 V
    No change was needed. The window's preamplifier is AC-coupled through cap_cmim, so no
    device sees the input common mode at DC; the window bench gave the same thresholds at
    0.25, 0.30 and 0.35 V at every corner.

First cut
---------

The entries below are from the first cut, whose virtual ground sat behind a series switch.
Where they quote a half-integrator bench, that was a single-ended deck of the first cut
that is not kept; the present ringamp bench replaces it.

Ring amplifier limit cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut (output pair 3/6 um, stage one 1/2 um at 0.2 um) oscillated for three of four
kicks in a single-ended half integrator at tt. Cause: 6 um of output pmos slews about
0.7 V/ns into 1.5 pF, so the virtual ground overshoots the 15 mV dead zone within one loop
delay (the second delay bound). Fix: output pair cut to 0.8/1 um.

Slow stage one
~~~~~~~~~~~~~~
With stage one at 0.3 um channel length and 38 fF offset capacitors, lock took over 5 ns at
tt. Cause: stage one charges about 80 fF at a1 with a few microamperes near its trip point.
Fix: offset capacitors cut to 12 fF, stage one at 2/4 um and 0.18 um.

Stage-two drive too weak at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_cold a 10 mV kick took 5 ns to leave the dead zone. Cause: stage one at 1/2 um carries
too little current near threshold at 1.14 V and -20 C. Fix: stage one doubled to 2/4 um.

Creep after lock
~~~~~~~~~~~~~~~~
With short-channel stage two the output crept by 1 to 2 mV between 4 ns and 20 ns after lock
(half-integrator bench at tt and ss_hot). Cause: the output device stays in weak inversion
after lock, so the output moves by about nVt/(G beta) per e-fold of time, and the loop gain G
from the virtual ground to the output gates was about 30. Fix: stage two at 0.3 um, which
raises G to about 80 and kept the creep under 0.7 mV except at ss_cold.

One-sided lock, attempt 1 (design-review finding R1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A dead-zone shift was tried: a 2.2 fF capacitor from a pulse line to each stage-two input,
high from the start of the active phase to 2.2 ns into it, so that the final approach always
came from the nmos side. Half-integrator bench: settled error at 4.0 ns of -8 mV at tt and
-40 mV at ss_cold, against 2.5 mV. Cause: the fine approach after the edge needs more than
the 2 ns left in the phase at the slow corners, and the edge itself overshoots into the other
side. Not kept; the lock residue still follows the sign of the step (R1 stays open).

Wrong level on the top plates in a single-ended bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the half-integrator bench the integrated step came out 60% low. Cause: the replica that
made vcmx had 1.35 pF of decoupling, and the input step kicked it by 60 mV through the
sampling capacitor, which a pseudo-differential pair would cancel. Fix in the bench: vcmx
decoupled by 20 pF there. In the filter both sides share vcmx.

Large switches for the ss_cold rule (design-review finding R7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Switches sized for an on-resistance time constant of 0.25 ns at ss_cold (44/88 um at the
input, 87/174 um at the top plate) were tried in the half-integrator bench. The integrated
step then read 186 mV for 100 mV at tt. Cause: the gate charge of the 87/174 um gate lands
on the virtual ground as the phase starts. The integrators keep 10/20 um gates; R7 stays open.

Operating point of the whole filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The whole-filter decks stopped with 'Transient op failed' once the clock generator had its
cross-coupled release. Cause: the two stable states of the non-overlap latch. Fix: every
whole-filter deck gives .nodeset values for p1, p2 and their complements.

Bias replicas out of step with the ring amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
After the ring amplifier's stages were resized, the bias replicas kept the old sizes. The
dead zone became one-sided (stage-two offsets of 6 mV and 156 mV, ringamp bench at tt) and
vcmx sat 46 mV above the auto-zero level. Fix: the replicas now copy the stage-one and
stage-two sizes, and Vos is about 37 mV; the ringamp bench at tt then gave a dead zone of
8.4 mV from -3.0 to +5.4 mV.

Operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~
Every whole-filter deck stopped at ss_cold with 'Transient op failed' (gmin and source
stepping both failed), while tt, ss_hot and ff_cold converged. Cause: at DC the held
integrator outputs, the active virtual grounds and the stage-two inputs have no path to
any supply except through off devices, and at -20 C on ss their leakage is too small for
the solver; the clock generator's latch adds a second state. Fix: ``rshunt=1e12`` in the
simulator options (0.6 pA at mid-rail, about 12 uV of drift on 1 pF over 20 ns) and
.nodeset values for the clock generator's latch in the shared fixture of the whole-filter
decks.

Self-test window fired on every injection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first test-mode run at tt gave 8 failures in 8 injections, with win_hi and win_lo
high together. Cause: tinj moves just after the rising clk edge, about when p2e falls and
the window compares, so its auto-zero control az changed while the latches were
resolving. Fix: az is latched from the inverted tinj while strobe is high, so it moves only
after the comparison. The same run then gave no failure at tt, ss_hot and ff_cold.

Common-mode decay on the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The common-mode step run at tt gave a decay factor of 0.900 per cycle against 0.9, where
the plan's leak factors (0.70 in the first integrator, 0.50 in the second) predict 0.81.
The record shows the common mode still moving from its start towards an offset of about
+115 mV, with the same factor, when the step arrives. A larger leak in the first
integrator (375 fF capacitors, leak factor 0.60, predicted 0.70) gave 0.898, so the slow
mode is not the one that the leak capacitors set. Not kept; the cause is open.

Distortion far above the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The THD run at tt gave -32.0 dBc against -50 dBc, with 1.14 mW of supply power and
1457 s of ngspice analysis time. The output common mode sat about 100 mV above mid-rail,
each phase start kicks the outputs by up to 150 mV, and the lock residue follows the step
sign (R1). Not mended yet.

Loop delay, attempt 2 (rows ringamp_delay_linear and ringamp_delay_deadzone)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
About 40 sizings of the ring amplifier were run in its block bench. The best, stage one at
3.5/7 um and 0.15 um, cut the loop delay from 749 to 580 ps at tt and the ratios from 6.7
and 4.7 to 4.6 and 3.3, but raised the settled error at 4 ns at ss_hot from 20 to 28 mV and
the ring amplifier's current at tt from 70 to 109 uA. Cause of the floor: stage one lags
the input by about 0.45 ns and stage two by about 0.3 ns at tt, and stage one's current
falls four times from tt to ss_cold. Not kept; sizing alone does not meet the bounds.

Sequencer saw the clock a nanosecond late
    In a trial deck of the sequencer alone in d_cosim, driven from ideal sources and not
    kept, tinj rose about a nanosecond after the rising clk edge instead of just after it.
    Cause: the adc_bridge and d_cosim models each default to a 1 ns delay, and with a 1 ns
    time unit Icarus rounded every event up to the next nanosecond. Fix: 1 ps delays on both
    models and a 1 ps time unit in the wrapper, which is compiled ahead of the sequencer.
    In the test-mode bench tinj now moves just after the edge.

Fast-ramp record cut short
    At ff_cold the model bench's single fast ramp ended 1.3e-6 of its length short of the
    stop time it asked for, past the 1e-6 that the record check allows (``signoff sim`` of
    the model bench). Cause: the ramp deck wrote its stop time with six significant digits.
    Fix: the V-I and ramp decks write stop times in ns with six decimals.

Test-mode run twice as slow with the sequencer
    The first test-mode run with the sequencer (``signoff sim`` at tt) took 269 s of ngspice
    CPU for 700 ns, about twice the time per nanosecond of the whole-filter decks. Cause:
    ngspice lowers trtol from 7 to 1 once XSPICE devices are present. Fix: ``.option xtrtol=7`` keeps the
    analog default, and the same run took 187 s with the same figures (32 injections, no
    failure, test_pass high).
