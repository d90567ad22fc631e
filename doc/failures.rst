Design failures
===============

Elerin's integrators are bottom-plate-sampled switched-capacitor integrators, each with one
ring amplifier per side. In the present design the top plates of every branch capacitor form
the virtual ground itself, an nmos resets it to vcmx (about 0.22 V, under a fifth of the supply) while the
early phase is high, and the ring amplifier's stage one is AC-coupled from it through a
1.5 pF capacitor and auto-zeroed in reset. A fine path from stage one's output ends each
phase at the loop's linear equilibrium. Each ring amplifier runs while its virtual ground
floats, from the fall of its integrator's early reset phase to its rise. The failures below
are kept with their cause and fix. Figures name the run that gave them. Unless stated, every run is a schematic run of
``signoff sim signoff/elerin.toml BENCH --samples 0`` at the corner named, one run a corner.

Self-test with the sequencer's flop delays
------------------------------------------

The runs of this section are ``signoff sim`` runs of commit 9542b73 (the test-mode bench
with the kit's flop delays) and of its successor, one run a corner, and diagnostic copies of
the extracted ff_cold deck with vcm, v1, the outputs, the phases and the Ct bottom plates
saved. tinj and tpol leave the sequencer 164 and 152 ps after the clk edge at ff_cold (kit's
fast library), 245 and 221 ps at tt and 378 and 348 ps at the ss corners.

Healthy self-test fails on the extracted first integrator (rows int1_selftest_healthy and int1_selftest_pass)
    The test-mode bench on ``signoff/elerin_int1.toml`` counted 19 failures in 32
    injections at ff_cold, and none on the schematic at the same corner. The diagnostic copy
    showed two causes. In test mode the input capacitors stay on vcm in both phases, so the
    input no longer ties vcm, and the switched branches of both integrators (about 0.7 mS)
    pull it toward their common mode against the bias divider's 0.11 mS. vcm rose from 0.74 V
    when test_en rose to 1.07 V at the end, with v1's common mode at 1.15 V and the output's
    at 1.16 V on a 1.26 V supply, and the settled virtual-ground difference that the window
    compares drifted from -2 mV to -15 mV. tinj also fell 182 ps after the clk edge, while
    p2 stayed high until 405 ps and the ring amplifiers ran until p1e rose at 536 ps, so
    each Ct bottom plate left the joined midpoint for the run-up vcm while the amplifiers
    still drove. With a latch that passes tinj to the first integrator only while p1e is
    high, the copy still counted 16 failures with vcm at 1.05 V. With a 1 mS divider on vcm
    switched on by test_en, it counted none, with vcm at 0.67 V and the compared difference
    steady at -1.9 mV. Both were kept. The divider holds the test-mode operating point near
    that of normal operation, and the latch keeps the release of Ct out of phase 2 wherever
    tinj falls after the clk edge. The test-mode bench then counted no failure and set test_pass at
    all four corners on the schematic and on the extraction. The divider draws about 0.3 mA
    while test_en is high and nothing in normal operation.

Sign-off over its ngspice budget with the extracted self-test
    ``signoff run`` of both configurations on the code of commit 75daad3, one after the
    other as ``make signoff`` runs them, summed 158.7 minutes of ngspice CPU time over 143
    runs, against 150. The extracted test-mode run took 268 s a corner, the schematic one
    156 to 168 s, and the held-in-reset fault 155 s a corner. Fix: the test-mode deck steps
    by at most 0.4 ns instead of 0.1 ns. At tt on the schematic the residues that the window
    compares then moved by 0.28 mV at most, the count stayed at none, and the run took
    130.5 s against 160.8 s. A copy of the extracted ff_cold deck of commit 9542b73 with the
    longer step still counted 18 failures (19 before). The extracted rows run at ss_cold
    and ff_cold only, with the reason in their configuration, and the tt and ss_hot runs
    above stand as the record of those two corners.

Sign-off over its ngspice budget between two runs of the same design
    The CI run of commit e22260d, which changed documents only, summed 150.5 minutes of
    ngspice CPU time over 141 runs against 150, where that of d936fb6 summed 145.2. The
    same decks took up to a fifth longer (the schematic test-mode run 618 s against about
    520 s over four corners, ringamp 1348 s against about 1264 s) and others shorter (the
    window's 40 samples 881 s against about 964 s), as a deck's CPU time rises with the load
    of the runs beside it. A margin of 3% does not hold that spread. No fix is made yet, and
    the budget stands on the pending list.

Ring-amplifier reset and the common mode
----------------------------------------

The runs of this section are single-corner runs of commit 815fd2f (the reset on the early
phase) and of its successor with the switches below, unless an entry names a diagnostic
copy of a bench deck. Such a copy is the deck of a ``signoff sim`` run folder with more
nodes saved, and changed only as the entry says.

References taken while the virtual ground is kicked
    Each ring amplifier used to leave reset with phase 2, so its auto-zero, its stored
    dead zone and its fine path's zero were all taken as the bottom plates, floating since
    phase 1 fell, were switched to vcm. A diagnostic copy of the cm_step deck at tt showed
    the second integrator's stage one leaving reset with a1 160 mV below its auto-zero
    level, and the virtual ground then locked 5.7 mV above vcmx. The lock point therefore
    moved with every kick, and the kicks depend on the signal. In integrator_step at tt
    the first integrator's differential output moved by 5.2 to 5.6 mV every cycle with no
    input charge. Fix: the ring amplifiers are reset by the early phase (p1e for the first
    integrator, p2e for the second). Their references are taken while the reset switch
    still holds the virtual ground. They also drive for about 0.2 ns after phase 2 ends and
    the second integrator's input switch opens on v1, but that is too short to take the
    switch's charge off v1 (see the output common mode, attempt 2). integrator_step at tt then moved the output by
    0.01 to 0.06 mV a cycle at rest. test_mode gave no failure at tt (21 before), ss_hot
    (7) and ff_cold (28), ringamp at tt a lock residue spread of 2.38 mV (6.82 mV), and
    filter_thd at tt -43.3 dBc (-39.1 dBc) with the output common mode 140 mV high
    (187 mV). The settled error at 4.0 ns read 1.01 mV at tt, 6.92 mV at ss_hot, 3.81 mV
    at ss_cold and 2.31 mV at ff_cold (integrator_step), against 0.31, 5.88, 4.65 and
    0.10 mV. Part of the step used to be taken into the references as phase 2 began, so
    the amplifier had less to move. The pair now stops at its dead-zone edge and the fine
    path's tail covers the rest. The layout follows. DRC gives no error and LVS matches.
    The entry on stage one's auto-zero at the early phase below read the step from 50 ps
    before phase 2, after the kicks had moved the held output, so its figures do not
    judge the release time.

Integrator step over the whole cycle (row step_gain_error), attempt 2
    The step was read from 50 ps before the stretched phase, after the held output had
    been kicked by the switches of the non-overlap. That kick is part of the cycle, since
    the virtual ground's charge is fixed before it. The extractor now also gives the
    increment from the end of the active phase before, which is what the next stage
    samples, and the row is judged on it. On 815fd2f integrator_step read -1.0% at tt,
    +0.22% at ss_hot, +0.14% at ss_cold and -1.27% at ff_cold. At tt the lock point
    moves by about 1.2 mV differential for the 0.4 V step, a loop gain of about 330 set
    by the fine path's output conductance. Row open at tt and ff_cold.

Fine path's mirror and sinks at twice their length (row step_gain_error), attempt 3
    To raise the fine path's output resistance, its pmos mirror went from 0.18 to 0.36 um
    and its nmos sinks and replica from 0.3 to 0.6 um. integrator_step read the step
    0.18% low at tt, 0.83% high at ss_cold and 0.79% low at ff_cold, but settled errors
    of 4.9, 7.1 and 8.2 mV, since the mirror's pole now adds to the fine loop's delay.
    Not kept.

Output common mode (row output_cm), attempt 2: switch charge on the integrator outputs
    A diagnostic copy of the cm_step deck at tt with vcm and vcmx from ideal sources read
    the output common mode 64 mV and v1's 139 mV above mid-rail 95 ns into the run. With
    every transmission gate and reset switch made ideal, it read 10 and 24 mV. Making
    groups ideal showed most of it in two switches: the second integrator's input switch
    on v1 and the first integrator's feedback switch on the second integrator's output.
    Each opens on an output while that output's amplifier has 0.2 ns left of its active
    window, too little to answer, so the charge stays on the held output. Their pmos
    halves were twice their nmos halves, so they left net hole charge at mid-rail. Equal
    halves were built, 100/100 um for the feedback switch and 80/80 um for the input
    switch. The same copy then read 36 and 67 mV, and switch_ron at ss_cold read 0.17 ns
    for the feedback switch (0.23 ns before) and 0.34 ns for the input switch (0.47 ns).
    But integrator_step read a settled error of 7.47 mV at tt and 4.12 mV at ff_cold
    (1.01 and 2.31 mV without them), because the pair now stopped about 21 mV short of
    the end and left the rest to the fine path's tail. Either switch alone gave 1.45 or
    3.65 mV at tt. filter_gain at tt read a passband gain of +0.74 dB against +0.44 dB,
    since the equal halves leave a larger charge in proportion to the output's swing.
    Not kept. Settling at tt and ff_cold, met before, comes first.

Dummy switches on the virtual-ground resets (row output_cm)
    Half-size nmos dummies (8 um, gate on the complement of each integrator's early phase,
    drain and source on the virtual ground) were put beside the reset switches to cancel
    their channel charge. In a diagnostic copy of the cm_step deck at tt with ideal vcm and
    vcmx they lowered the output common mode from 64 to 43 mV and v1's from 139 to 98 mV
    after 95 ns. With the bias block's own dividers, vcmx rose from about 0.22 V to 0.35 V,
    because every dummy hands its channel charge to vcmx through the reset switch each
    cycle, and the output common mode did not fall (0.696 V against 0.692 V). Not kept.

Common-mode servo on the second integrator (row output_cm)
    A servo was tried in the second integrator: rhigh resistors of about 1.1 Mohm from each
    output to a sense node, a 5-transistor amplifier with an 8 uA tail against a clean rhigh
    mid-rail divider, and a 9 pF pmos capacitor integrating onto vcf, the level that Cd and
    Cb took in phase 2 in place of vcm. In a diagnostic copy of the cm_step deck at tt the
    common mode ran away: vcf and the outputs rose together to 0.9 V within 500 ns, and
    cm_step read a decay of 1.019. Cause: Cd and Cb load vcf with about 0.38 mS of switched
    capacitance toward the outputs, so the amplifier's output, a transconductance of a few
    microamperes, cannot hold vcf, and their refresh current pushed it the wrong way. A
    servo must drive its level through a low-impedance stage, and each of its poles is an
    eigenvalue of the common-mode loop that must stay under 0.9. Not kept.

vcm as a reference (row output_cm), attempt 3
    The branches that reset to vcm load it with about 0.8 mS of switched capacitance
    toward the integrators' common modes, against the divider's 0.11 mS, so vcm follows
    the filter's common mode rather than holding mid-rail. In a diagnostic copy of the
    cm_step deck at tt it rose from 0.65 to 0.71 V as the outputs settled. A divider of a
    third the resistance changed this by 6 to 15 mV. A shunt regulator was tried: the
    divider's upper rppd as a pull-up, an 8/0.5 um nmos shunt, and a 4 uA amplifier that
    holds vcm against a clean rhigh divider. It held vcm within about 20 mV of mid-rail
    and the output common mode about 26 mV high before the step, but the common-mode decay
    read 0.8995 at tt (cm_step), against 0.797 with the divider, too close to the 0.9 row.
    Not kept. A servo of the output common mode has the same limit, since each of its
    poles is an eigenvalue of the common-mode loop and must stay under 0.9.

Common-mode decay (row cm_decay), attempt 4
    With the early reset cm_step read 0.819 at tt and 0.806 at ss_hot, but 0.990 at
    ss_cold and 1.019 at ff_cold, all on the first integrator's common mode. After the
    step v1's common mode creeps by a few millivolts over 250 ns, with vcmx drifting by
    4 mV and vcm by about 1 mV a cycle. Diagnostic copies of the ss_cold deck read 0.895
    with vcmx from an ideal source, 0.828 with vcm from an ideal source, and 1.023 and a
    record that no two decays fit with the vcm divider at a half and a third of its
    resistance. In those records v1's common mode reaches 0.77 to 0.90 V at 1.14 V, where
    the ring amplifiers' outputs leave their linear range. The references carry the slow
    mode, and the common-mode offset of the first integrator drives them. Row open at
    ss_cold and ff_cold; it was met at every corner before the early reset, which is kept
    for the self-test, the fault it uncovers and the residue. In the CI run of commit
    404dabe, with the whole-filter decks on the trapezoidal rule, the decay read 0.825 at
    tt, 0.802 at ss_hot and 0.822 at ff_cold, and at ss_cold the record departed from a
    sum of two decays by 4.05 mV rms on a 72 mV step, so the bench gave no figure.

Sign-off over its ngspice budget
    The CI run of commit 7aa54b0 summed 156.2 minutes of ngspice CPU time over 139 runs,
    against 150, and took 27.6 minutes. The whole-filter decks took about a third longer
    than in the run of df53779 (filter_thd 659 to 742 s a corner against 518 to 553 s),
    and the held-in-reset fault, now caught, runs the test-mode deck at four corners
    (770 s). Single runs at tt showed the ngspice time of one deck rising by about 30%
    when eight runs share the machine. Fix: the whole-filter decks integrate with the
    trapezoidal rule. At tt filter_gain then took 242 s against 307 s with gear under the
    same load, with the passband and 10 MHz gains within 0.006 dB, and filter_thd 529 s
    against 692 s, with THD at -42.9 dBc against -43.6 dBc.

Common-mode decay (row cm_decay), attempt 5: a longer start
    To see whether the record before the step had not settled, a copy of the cm_step bench
    with the step at 300 ns instead of 100 ns (and the run to 700 ns) was run at every
    corner. It read 0.826 at tt, 0.799 at ss_hot and 1.023 at ff_cold. At ss_cold the
    output's common mode moved by only 11.9 mV, overshot and came back, so no two decays
    fit it; v1's common mode rose from 0.706 to 0.793 V and fell back to 0.788 V. At
    ff_cold the approach is about 0.8 a cycle, but the common mode still creeps by about
    1 mV over the last 15 samples, and that creep is the fitted slowest mode. The bench
    was not changed. Row open.

THD (row thd), attempt 3
    With the early reset filter_thd read -43.3 dBc at tt. A diagnostic copy of the
    filter_thd deck at tt with ideal vcm and vcmx and every switch ideal read -38.8 dBc
    with the common modes within 5 mV of mid-rail, so neither the common mode nor the
    switches' charge sets the distortion. The ringamp bench at tt points at the tail:
    after a full-scale positive kick the first integrator's virtual ground ends the phase
    1.9 mV off its lock, after a negative one 0.25 mV, and after the fine kicks within
    0.5 mV. Row open.

Healthy self-test (rows selftest_healthy and selftest_pass), attempt 2
    With the early reset test_mode counted no failure and set test_pass at tt, ss_hot and
    ff_cold, against 21, 7 and 28 failures before. The residue no longer follows the
    output level, and the outputs stay off the supply.

Model with the fine path (row model_agreement), attempt 3
    The model now carries the fine path as k_f (zero - v), with v the virtual ground one
    stage-one lag earlier, clipped at the currents that the difference of the whole
    amplifier's and the pair's V-I sweeps shows (13.5 uA sinking and 176 uA sourcing at
    tt). A linear fine path without the clip rang at the slow corners. The model bench
    read an agreement of 1.49 at tt (1.76 mV against 1.01 mV) and 3.19 at ss_hot (13.5 mV
    against 6.92 mV). The pair's model overshoots where the transistors approach without
    overshoot, and at ss_cold it keeps a limit cycle of about 40 mV at the virtual ground
    with no fine path at all. The CI run of commit 404dabe read 1.49 at tt, 3.19 at ss_hot,
    248 at ss_cold and 3.33 at ff_cold. Row open, three attempts recorded.

Linear final settling
---------------------

The ring amplifier now has a fine path beside its dead-zone pair. Stage one's output a1
drives, through a 5 um cap_cmim, the gate of a 4/0.3 um nmos whose drain current is mirrored
twice by 2/0.18 um pmos devices into the output, against two 4/0.3 um nmos sinks. In reset
the input gate is set to a local replica (the same nmos as a diode, fed about 5 uA by a
160 um rppd), and a transmission gate cuts the fine path's output off, so the hold is
unchanged. Inside the dead zone the fine path alone pulls the virtual ground back to stage
one's auto-zero point. The entries below were run on variants of the design, each described
in its entry, with ``signoff sim`` of the bench named at the corner named. Figures of the
landed design come from single-corner runs that the CI run of commit df53779 repeated to the
last digit.

Fine path as one inverter from a1
    The plan's fine path, a small inverter from a1 to the integrator output, was built first
    with its gates set to replica levels and a header and footer cutting it off in reset.
    integrator_step at tt gave a settled error of 18.6 mV and a step of 0.340 V. The record
    showed the output held at the pair's sourcing edge while the fine path sank about
    50 uA. Cause: the main path from the virtual ground to the output has three inversions
    (stage one, stage two and the output device), so one more inversion from a1 makes the
    fine path's loop positive. A self-biased inverter from a1 (auto-zeroed on itself, with
    its output cut off by a transmission gate) behaved the same, with 2.4 to 42 mV at tt and
    23 to 29 mV at ss_cold for three sizes. Fix: a1 reaches the output non-inverted, through
    a mirror.

Gate offsets from a header and footer
    In the first cut the header and footer that cut the fine path off in reset switched the
    sources of its devices, and their gate-source capacitance moved the floating gates by
    44 to 53 mV each time the phase started (integrator_step at tt, gates saved). The fine
    path's zero then lay outside the dead zone. Fix: the fine path's devices conduct in
    both phases, and only its output is switched.

Two inverters from a1
    A second inverter chain from a1 (an auto-zeroed small inverter driving a second one)
    has the right sign, but its first inverter saturates for a few millivolts at a1, so it
    acts as a relay. integrator_step gave 1.2 mV at tt and 7.4 mV at ss_cold with 0.5/1 um
    devices, and a limit cycle of 50 mV at ss_cold with 1/2 um ones. Not kept.

Mirror biased from vbn
    The mirror with its input set to vbn (the dead-zone level, about 0.58 V) carried 60 uA
    per 2/0.3 um device at tt. With a mirror of two it gave 0.61 mV at tt, 6.0 mV at ss_hot,
    6.1 mV at ss_cold and 0.37 mV at ff_cold (integrator_step), THD of -44.7 dBc and 2.87 mW
    at tt (filter_thd). Fix: a local replica fed about 5 uA from an rppd, which puts the
    input and the sinks in weak inversion (5.4 uA at tt, 4.2 uA at ss_cold, 4.5 uA at
    ss_hot and 6.5 uA at ff_cold in a one-device operating point).

Power over the line with the fine paths
    The four fine paths took about 31 uA each (63 uA for the two of the first integrator in
    the integrator_step fixture, from its supply current at tt), and the mid-rail and
    virtual-ground dividers at three times their resistance saved 56 uA (startup at tt).
    filter_thd then read 2.056 mW at tt, over the 2 mW limit. Fix: one stage-two replica in
    the bias (26 uA less in the fixture) and stage one at 5/10 um instead of 6/12 um (27 uA
    less per amplifier). filter_thd then read 1.896 mW at tt, with THD of -41.75 dBc. With the
    12 um offset resistors and Cd at 29.5 um the CI run of commit df53779 read 1.907 mW,
    7 uW over the plan's 1.9 mW and within the 2 mW row. Not mended.

Fine path at ss_cold
    With the offset resistors at 8 um the integrator rang at ss_cold after the pair locked:
    a1 swung by 150 mV, the pair's nmos came on at the sinking edge, and the settled error
    read 13.4 mV (integrator_step; 0.53 mV at tt, 2.55 mV at ss_hot, 1.00 mV at ff_cold).
    The fine loop's overshoot reached the dead-zone edge and the pair answered with its own
    delay. Offset resistors of 12, 16 and 20 um gave 5.6, 2.0 and 2.5 mV at ss_cold, but
    0.17, 1.6 and 6.0 mV at tt, 5.1, 9.4 and 15.8 mV at ss_hot and 0.17, 3.1 and 13.3 mV at
    ff_cold, since the tail then starts from a wider edge. Removing one of the two mirror
    outputs gave 11.8 mV at ss_cold and 2.05 mV at tt. Kept: 12 um, a stored offset of
    about 50 mV.

End-of-phase kick in the settling reference
    The settling extractor takes the final value 50 ps before phase 2 falls, which is after
    the early phase has opened the next stage's top-plate switch. In every record of this
    round the differential output moves by 1.6 mV at ss_cold, 3.3 mV at ss_hot and about
    0.5 to 0.7 mV at tt and ff_cold in those last 150 ps, and that move is part of every
    settled error quoted here. The extractor was not changed.

Stage one's auto-zero at the early phase (row step_gain_error, attempt 1)
    The integrated 0.4 V step reads 5.8 to 8.8% low on the design of this round, and the
    output common mode 160 to 240 mV high (see those rows). Between the early phase and
    phase 2 the bottom plates float and move by 20 to 55 mV, signal-dependent, from the
    input switches' charge, while stage one is still auto-zeroing. Releasing stage one's
    auto-zero, the offset-capacitor set switches and the fine path's set switch at the early
    phase, with the output clamps and the fine path's output gate still released at phase 2,
    was tried through a new pair of ring-amplifier ports driven by p1e and p2e.
    integrator_step then read a step 11.7% low at tt, 9.9% at ss_cold, 9.1% at ss_hot and
    12.8% at ff_cold, with settled errors of 1.16, 3.65, 7.48 and 2.06 mV, so the release
    time is not the cause. Not kept. The loss is not explained yet.

Settling (row settling), attempt 4
    The fine path with a 50 mV stored offset gave a settled error at 4.0 ns of 0.31 mV at
    tt, 5.88 mV at ss_hot, 4.65 mV at ss_cold and 0.10 mV at ff_cold (integrator_step),
    against 3.98, 20.3, 1.68 and 4.46 mV before it. The creep at 85 C is gone: at ss_hot the
    output now stops moving 10 ns into the phase, and 3.3 mV of the figure is the
    end-of-phase kick above. At the slow corners the tail takes 1.6 ns (fine_tau from the
    ringamp bench) and starts from the dead-zone edge, so it has not finished by 4.0 ns.
    Kept, row open.

Lock residue spread (row lock_residue_spread), attempt 4: fine path against a soft characteristic
    Both were compared on the ringamp bench's kick sweep. The soft characteristic was the
    pair alone with its stored offset cut to about 10 mV (offset resistors of 2 um), so
    that it idles at the current that the stage-two replica sets. It gave a spread of
    12.0 mV at tt, 6.2 mV at ss_cold and 6.6 mV at ss_hot, a lock of 3.8, 2.5 and 3.0 mV
    and a settled error of 0.18, 5.0 and 5.7 mV. The fine path gave 6.8, 5.9 and 4.6 mV
    of spread (14.5 mV at ff_cold), a lock of 0.70, 1.23 and 0.91 mV, and the settled
    errors of attempt 4 on settling. The fine kicks (0.2 mV steps through zero) now spread
    by about 0.2 mV at tt. The full-scale kicks still move the residue with the output
    level, because a 5 ns phase ends before the tail has finished. The fine path is kept
    and the soft characteristic is not. Row open.

THD (row thd), attempt 2
    filter_thd read -39.1 dBc at tt, -34.3 dBc at ss_hot, -36.4 dBc at ss_cold and
    -46.5 dBc at ff_cold, against -32.1, -30.8, -28.2 and -29.0 dBc before the fine path.
    With an 8 um offset resistor it read -41.8 dBc at tt and -30.9 dBc at ss_cold. The
    residue at the end of the phase still depends on the output level (see the lock
    residue). Row open.

Lock (row ringamp_lock), attempt 2
    0.70 mV at tt, 0.91 mV at ss_hot, 1.23 mV at ss_cold and 0.56 mV at ff_cold over the
    last 10 ns of a 20 ns phase (ringamp), against 3.96, 4.95, 1.85 and 2.78 mV. At
    ss_cold the fine loop still moves late in the phase. Row open at ss_cold.

Loop delay, attempt 4 (rows ringamp_delay_linear and ringamp_delay_deadzone)
    The bench now fits the pair alone, with the fine path left out of its V-I sweep and of
    its fast ramps. The ratios read 5.8 and 3.3 at tt and 14.8 and 4.0 at ss_cold (first
    integrator; the second reads lower). With the larger of the two currents the dead-zone
    ratio reads 5.3 at tt and 7.1 at ss_cold. At ss_cold the loop delay is 0.63 ns on
    1.05 pF with psi of 0.573 and a slope of 78 mS. The linear row needs a slope under
    pi C_load / T_d = 5.3 mS, fifteen times less, which takes a gain of about 5 from the
    virtual ground to the output gates where the creep needs 80. The dead-zone row needs
    V_dz over T_d psi I_ramp / (2 C_load) = 62 mV with the 364 uA of the smaller current,
    or 110 mV with the 642 uA of the larger. The edge error of a 62 mV dead zone is 66 mV
    at the output, and the fine path's 1.6 ns tail needs about 6.3 ns to bring it to
    1.25 mV, after the lock. Settling, the specification's accuracy row, is kept first,
    and both delay rows stay open.

Noise (row noise), attempt 2
    The estimate now splits each integrator into its capacitor, Cc and stage-one terms, and
    takes stage one's noise over the fine loop's noise bandwidth psi beta k_f / (4 C_load)
    (twice, for the auto-zero). A closed-loop .noise of the locked fine loop agrees with
    that term within about 10%. The noise bench read 374 uV at tt, 383 uV at ss_hot,
    332 uV at ss_cold and 362 uV at ff_cold, against 548, 603, 470 and 533 uV. On paper at
    ss_hot, the capacitor terms take 200 uV of the 250 uV, the Cc terms 189 uV and stage
    one 268 uV. With stage one's noise at zero the line is still not closed with Cc 3.6
    times larger and Ct, Ca and Cb off the first virtual ground (234 uV). It closes at
    about 249 uV with Cc five times larger (8.2 pF) and 4.5 times the stage-one current
    (about 680 uA per amplifier, 2.5 mW more at tt), or with Cc eight times larger and 3.5
    times the current (1.8 mW more). Neither fits the 2 mW row, so nothing was built beyond
    the split. The replica's noise on the fine path's input and the noise of the fine
    path's own devices are not in the estimate. The closed loop puts the latter near
    86 uV at ss_hot. Row open.

Healthy self-test (rows selftest_healthy and selftest_pass), attempt 1
    The two Ct now meet at the midpoint of the rails they sampled, so the injection is
    differential whatever vcm is. In the first build the gate that joins them opened as
    phase 1 fell, while the rail switches were still on, and the healthy filter failed 8
    of 32 injections at tt. The joining gate now opens on p2. With the final design the
    test-mode run gave 21 failures at tt, 7 at ss_hot, none at ss_cold and 28 at ff_cold.
    With an 8 um offset resistor it gave none at tt and 6 at ss_hot. Over the run the
    residue grows with the output swing to about +-45 mV at tt, and the first virtual
    ground's common mode rises from 0.25 to 0.38 V. The outputs reach the supply as the
    alternating steps build up on an output common mode 0.16 to 0.23 V above mid-rail.
    Rows open. The fix lies with the output common mode.

10 MHz gain (row gain_10mhz), attempt 4
    With the fine path and Cd at 29.0 um the integrators came closer to their ideal
    gain, and the 10 MHz gain read -1.96 dB at tt, -2.20 dB at ss_cold, -2.09 dB at ss_hot
    and -1.74 dB at ff_cold, so three corners left the -3.8 to -2.2 dB window
    (filter_gain). At 29.22 um (the LDI value) tt read -2.43 dB. At 29.5 um, 2% over the
    LDI value, filter_gain read -2.77 dB at tt, -3.02 dB at ss_hot, -2.77 dB at ss_cold
    and -2.49 dB at ff_cold, with the 1 MHz gain at +0.18 to +0.30 dB. Kept. Cd
    returns to its LDI value once the integrated step meets its row.

Common-mode decay (row cm_decay), attempt 3
    With the fine path the per-cycle decay read 0.843 at tt, 0.830 at ss_hot, 0.683 at
    ss_cold and 0.865 at ff_cold (cm_step). The row is met at every corner.

Output common mode (row output_cm), attempt 1
    filter_thd read the output common mode 187 mV above mid-rail at tt, 174 mV at ss_hot,
    157 mV at ss_cold and 227 mV at ff_cold, and the first integrator's 144 to 202 mV.
    At ff_cold outp reaches 1.27 V. The per-cycle common-mode charge that sets this offset
    has not been found. Row open.

Drawn first integrator (row int1_settling), attempt 3
    The layout now holds each ring amplifier's fine path in the row beside its output pair,
    with its nets on the tracks below the row. DRC gives no error and LVS matches 268
    devices and 25 ports. On the extraction the settled error read 14.9 mV at tt, 16.6 mV
    at ss_hot, 3.9 mV at ss_cold and 13.5 mV at ff_cold (``signoff sim
    signoff/elerin_int1.toml integrator_step``). Runs of the tt deck with groups of
    extracted capacitors left out show that the tail slows from 1.1 ns to 1.7 to 2.0 ns
    with the array's wiring on vg and out (about 200 fF each), and not with the fine
    path's nets. Row open, and the extraction does not replace the schematic in the whole
    filter.

Over mismatch (rows settling_mismatch, attempt 3, and ringamp_lock_mismatch, attempt 2)
    In the CI run of commit df53779 the settled error over the 10 samples at ss_cold and the
    10 at ff_cold ran from 0.06 to 10.2 mV, 9 samples over 2.5 mV, and the lock from 0.56 to
    1.40 mV, 10 samples over 1 mV, all of the misses at ss_cold. The nominal figures of the
    same run are 4.65 mV and 1.23 mV there. Rows open.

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
