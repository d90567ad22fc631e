Design review
=============

The plan was reviewed against the specification before design work, and a second set of
cases was read against it later. Each finding is kept below with its failing case, its
severity, the fix taken into the design (or the reason for none) and the row or run that
covers it. Rows named as ``bench.figure`` are in the project's sign-off configuration; their
state at every corner is in the sign-off report, and rows not yet met are on the pending
list. Figures given for the restructured design are from the clean-clone
CI run of 2026-12-23 on the schematic, unless the row names another run; those of the first
cut are from its own CI run. The third review was read against the measured restructure, and
the figures of its rows come from single-corner runs of the design with the fine path, each
named in the failures log.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 2 mV dead zone every lock of the 1.953 MHz tone stops at the near edge, so the
       residue follows the step sign and gives about -41 dBc.
     - serious
     - Planned: every lock enters the dead zone from one side. A dead-zone shift, a late
       threshold shift and a defined idle current were tried (see the failures log) and
       none is kept. The residue still follows the step sign.
     - ``ringamp.vg_residue_spread_mv`` at tt (at most 0.3 mV; open), ``filter_thd.thd_dbc``
   * - R2
     - In reset the output pair idles near threshold and its current moves the held output
       by more than -50 dBc allows.
     - serious
     - Output-pair gates clamped to their rails while rst is asserted.
     - ``hold.drift_mv``: outputs preset to 0.3 V and 0.9 V, drift over 16 ns of a 20 ns
       reset, at tt, ss_hot and ff_cold (at most 0.3 mV); in the CI run 0.57 mV at tt and
       2.36 mV at ss_hot on the first integrator, which follows its virtual ground while the
       auto-zero settles (open)
   * - R3
     - With cross-coupled loops the common-mode matrix has an eigenvalue of 1.35, and a
       plain damping pair in the first integrator costs too much noise.
     - serious
     - Common-mode-only leak in both integrators: per side one capacitor to its own output
       and one to the other side's output, reset in the reset phase, so the difference
       cancels. Designed leak factors 0.70 (first integrator) and 0.50 (second), slowest
       eigenvalue 0.81. The caps sit in the noise and load figures. Their reset nodes are
       not shared between the sides yet.
     - ``cm_step.cm_decay``: both inputs stepped by 50 mV, fitted with two decay modes (at
       most 0.9); 0.942 at tt after the second integrator was scaled (open)
   * - R4
     - The window judges the trip-point mismatch of the two sides, so healthy parts fail.
     - serious
     - The window is auto-zeroed on the settled virtual-ground difference at the end of each
       non-inject cycle.
     - ``window.threshold_high_mv`` and ``window.threshold_low_mv`` over 40 samples, and
       ``test_mode.failures``: the whole circuit in test mode, eight injections, no failure
       at any corner. The run with a slow ring amplifier is not built yet (pending)
   * - R5
     - Stage-two trip mismatch removes the dead zone in 11% to 27% of ring amplifiers.
     - serious
     - Vos of about 37 mV against a stage-two trip difference sigma of about 8 mV
       (0.6/1.2 um at 0.3 um).
     - ``settling_mismatch`` and ``ringamp_lock_mismatch`` (10 samples at ss_cold and ff_cold)
   * - R6
     - About 350 transistors at 700 timepoints a cycle give 9 to 23 minutes for the THD run.
     - serious
     - One two-tone gain record, start from an operating point with the common mode at
       mid-rail, a measured time limit for the THD run.
     - ``filter_thd.cpu_s`` at tt (at most 900 s); 477 s at reltol 1e-3 against 969 s for
       the reference at 1e-4, which moved THD by 0.08 dB, and the CI log's CPU time
   * - R7
     - A 10/10 um gate passing 0.57 V measures 1.9 kohm at ss_cold, a 0.76 ns time constant
       on 0.4 pF.
     - serious
     - With the top plates now the virtual ground, the bottom-plate gates are 50/100 um
       (their charge lands on driven nodes) and the virtual-ground reset is a 16 um nmos at
       vcmx near 0.23 V. Measured at ss_cold on wcs capacitors: 0.235 ns on Cs, 0.47 ns on
       C12, 0.45 ns for the reset on the 3.1 pF virtual ground and 1.67 ns for the damping
       reset (open for those three).
     - ``switch_ron.tau_*_ns`` at ss_cold (at most 0.25 ns; open)
   * - R8
     - Lock error and switch tracking share a phase, so distortion adds as amplitudes.
     - serious
     - Budget taken as amplitudes.
     - ``filter_thd.thd_dbc`` at every corner; the model with the two errors apart and
       together is not built yet
   * - R9
     - N = 0.4 ns and L = 0.25 ns leave 4.1 ns from p2 rise to p2e fall.
     - minor
     - N + L at most 0.5 ns, and each phase's rise to its early fall at least 4.25 ns.
     - ``clkgen.overhead_ns``, ``clkgen.p1_to_p1e_ns``, ``clkgen.p2_to_p2e_ns`` at every corner
   * - R10
     - kT/C and dead-zone error were referred through two different factors.
     - minor
     - One referral from charge conservation at each virtual ground, in the noise estimate.
     - ``noise.ringamp_noise_uvrms`` printed apart from the capacitor shares

Review of the measured first cut
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The loop delay (749 ps at tt, 1251 ps at ss_cold) is a floor of three inverters, so
       both delay bounds stay at 4.6 to 17 and the first cut limit-cycles at ss_cold.
     - serious
     - Stage one AC-coupled from the virtual ground, from the full supply, 6/12 um at
       0.18 um. Loop delay 409 ps at tt and 653 ps at ss_cold, no limit cycle at any corner;
       both ratios stay out of reach (third attempt in the failures log).
     - ``ringamp.delay_ratio_linear``, ``ringamp.delay_ratio_deadzone``, ``ringamp.ring_pp_mv``
       at every corner, with the lag of each stage printed (open)
   * - S2
     - Every lock stops at the near dead-zone edge, so the residue follows the approach side
       (6.9 mV spread), which explains -32 dBc and the gain error at 10 MHz.
     - serious
     - Both the late threshold shift and the defined idle current were built as variants
       and compared on the ringamp bench. The shift cut the spread to 2.3 mV at tt but
       raised the settled error at ss_cold to 25.7 mV, and the idle current gave 8.1 mV.
       Neither is kept (third attempt in the failures log).
     - ``ringamp.vg_residue_spread_mv`` over a kick swept through zero in 0.2 mV steps and over
       full scale, both integrators' loads, every corner (open)
   * - S3
     - A 10/20 um gate between the 1.43 pF top plate and the virtual ground has a 3.4 ns time
       constant at ss_cold inside the loop.
     - serious
     - The top plates are the virtual-ground node; an nmos resets it to vcmx.
     - ``switch_ron.tau_top_ns`` at ss_cold (0.45 ns, open), ``integrator_step`` at every corner
   * - S4
     - Stage-one flicker is not cancelled, so the ring amplifiers give 338 of 444 uV.
     - serious
     - Correlated double sampling through the AC-coupled auto-zero, Cc of 1.5 pF, second
       integrator scaled 1.8 times. The estimate still reads 531 uV at tt, 372 uV of it
       from the first integrator's ring amplifiers.
     - ``noise.input_noise_uvrms`` with every term printed, at every corner (open)
   * - S5
     - The sign-off took 3349 s on 8 cores and about 6 CPU-hours.
     - serious
     - Gain record of 100 samples after 20 cycles, THD record of 256 after 20, reltol 1e-3
       in the whole-filter decks, no fine phases, window and strobe idle in normal mode,
       integrator_step as the first integrator with its next stage, the window bench as a
       bisection of seven trials, no kick sweep in the ring amplifier bench's mismatch
       samples. Every ngspice run prints its own CPU time and make signoff sums them. The
       CI run of commit 7b70b2c took 21.1 minutes for make test and 121.4 minutes of
       ngspice CPU time over 139 runs.
     - the wall time and the summed ngspice CPU time printed by the CI log
   * - S6
     - The common-mode extractor takes its final value too early, so 0.92 reads 0.895.
     - serious
     - Two-mode fit of the decay with its final value.
     - tests on synthetic records at the bench's own length
   * - S7
     - A factor of 2 in a noise referral, swapped outputs in the gain, worst picks in one
       order and an unchecked injection count all pass the tests.
     - serious
     - A known-answer test for each noise term, a signed gain with a delay window, worst
       picks tested in both orders, eight injections required.
     - pytest
   * - S8
     - Dead clock phases, hold presets not reached, figures from no kept run.
     - minor
     - Fine phases removed, presets reached and printed before release, the failures log
       marks the first cut's entries and quotes only kept benches for new ones.
     - ``clkgen`` at every corner, ``hold`` printing its presets

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The noise budget did not close once double sampling and the Cc kT/C are counted.
     - serious
     - Cc of 1.5 pF, second integrator 1.8 times, both new terms in the estimate. Not
       closed: 531 uV at tt.
     - ``noise.input_noise_uvrms`` (open)
   * - P2
     - A starving device leaves 0.04 V of overdrive at ss_cold.
     - serious
     - Stage one runs from the full supply with no series device.
     - ``ringamp`` at ss_cold and ff_cold
   * - P3
     - A lower stage-one gain triples the creep.
     - serious
     - Stage one gain about 22, stage two at 0.3 um. Creep after lock at 85 C still sets
       the settled error at ss_hot (14.6 mV).
     - ``integrator_step`` at every corner, ``hold.drift_mv`` (open)
   * - P4
     - A steep sinking edge does not force a one-sided lock.
     - serious
     - Compared and not kept (see S2).
     - ``ringamp.vg_residue_spread_mv`` at every corner (open)
   * - P5
     - 150 CPU-minutes did not hold the locked rows.
     - serious
     - See S5.
     - the CPU time printed by the CI log

Second review, cases
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The virtual-ground kick at the start of phase 2 includes the discharged C12 of the
       second integrator, about 60 mV for v1 at its peak, so a fixed placement below the
       dead zone cannot keep the lock on one side. It holds here: in the whole-filter step
       run at tt the first virtual ground kicks by about 120 mV as phase 2 starts, from C12
       and the common-mode caps together.
     - serious
     - Still open. Two shift pulses were tried and withdrawn (failures log), so no
       placement is used.
     - ``ringamp.vg_residue_spread_mv`` (open)
   * - 2
     - No clock edge is assigned to a phase, so a sequencer can read the non-inject result on
       every cycle and pass a dead filter.
     - serious
     - Timing fixed for the sequencer to follow. Phase 1 is clk high. tinj and tpol change
       only just after a rising clk edge, so they hold through phase 1 (Ct samples a rail)
       and phase 2 (Ct dumps) of the inject cycle. The window auto-zeroes while az
       (inverted tinj) is high and p2e is high, and it compares at the fall of p2e. The
       latches hold their decision while strobe (p2eb) is high, which covers phase 1 of the
       next cycle, so the sequencer reads win_hi and win_lo at the falling clk edge one cycle
       after the inject cycle. rtl/elerin_selftest.sv follows this timing.
     - ``test_mode.failures`` with the sequencer driving the whole circuit in d_cosim,
       ``sequencer_bench.failures``, and the planted fault selftest_reads_inject_cycle
   * - 3
     - With Ct of one 25 fF unit a stuck first integrator moves each virtual ground by 7 mV
       only, inside the window, while a larger Ct kicks healthy parts across the dead zone.
     - serious
     - Ct is 350 fF, so a dead ring amplifier leaves its virtual ground about 68 mV from
       where a healthy one brings it, over twice the largest allowed threshold.
     - ``test_mode.failures`` for the healthy filter at every corner, and the planted fault
       int1_ringamp_held_in_reset, which must make it count failures
   * - 4
     - At the kit's flop delays the drawn INT1 failed 19 of 32 healthy injections at
       ff_cold, as vcm ran up and tinj released Ct in phase 2.
     - serious
     - Test-mode vcm divider, tinj latched while p1e is high.
     - ``test_mode.failures``, both configurations
   * - 5
     - No document named what outp and outn drive, though the gain rows depend on it.
     - minor
     - The datasheet names the benches' switched 0.4 pF sampling capacitor per side.
     - ``filter_gain`` with that load

Third review, the restructured design measured
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The settling timeline does not close at ss_cold. The output slews at psi I_ramp /
       C_load, so 150 to 200 uA move the 173 mV step in 1.6 to 2.1 ns, and a tail sized
       without psi leaves 3.7 mV at 4.0 ns.
     - serious
     - A fine path from a1 to the output beside the pair, so the phase ends at the loop's
       linear equilibrium. It had to be non-inverting (a mirror), since one inverter from
       a1 closes a positive loop (failures log). Its current comes from a local rppd
       replica of about 5 uA. The loop product stays at 0.21 to 0.27 at every corner, under
       the 0.45 of the plan, because a larger one rang against the dead zone at ss_cold, and
       stage one stays at 0.32 to 0.39 ns at the slow corners. Row open at ss_hot and
       ss_cold.
     - ``integrator_step.settle_error_mv`` and its mismatch row, ``ringamp.fine_loop_product``
       (project row, at most 0.5), ``ringamp.k_fine_ms``, ``t_fine_*``, ``fine_tau_*``
   * - U2
     - The dead-zone ratio's bound builds in a beta of one half, while the second integrator
       has 0.57, and the larger of the two currents sets the overshoot.
     - serious
     - Both integrators' ratios are printed, with the larger current beside the row's
       smaller one. At the measured loop delay the dead zone that the row needs is far wider
       than the settling row allows (failures log, attempt 4). Settling comes first. Row
       open.
     - ``ringamp.delay_ratio_deadzone`` and ``delay_ratio_deadzone_larger_*``
   * - U3
     - A fine path beside an unchanged pair leaves the linear row where it is, since the row
       holds the pair's own slope.
     - serious
     - No fix. The bench fits the pair alone (the fine path is left out of its V-I sweep),
       and the pair's slope of 38 to 78 mS stays well over pi C_load / T_d. Row open.
     - ``ringamp.delay_ratio_linear``
   * - U4
     - The noise line does not close within the power line. Stage one's noise, sampled over
       its own bandwidth, makes most of the estimate.
     - serious
     - The estimate is split into capacitor, Cc and stage-one terms for each integrator,
       and stage one's noise is taken over the fine loop's noise bandwidth, with a
       closed-loop .noise of the locked fine loop beside it. The estimate fell from about
       530 to about 375 uV. Closing 250 uV needs a Cc five to eight times larger and three
       to five times the stage-one current, 1.8 mW and more (failures log). Row open.
     - ``noise.input_noise_uvrms`` and its terms
   * - U5
     - The power budget summed over 2 mW while the noise and settling lines both ask for
       stage-one current.
     - serious
     - The fine paths are paid for by the mid-rail and virtual-ground dividers at three
       times their resistance, one stage-two replica instead of two, and stage one at
       5/10 um.
     - ``filter_thd.power_mw`` at tt
   * - U6
     - The output common mode sits 0.11 to 0.18 V above mid-rail, and the self-test's
       injections pump it at ff_cold.
     - serious
     - The output and first-integrator common modes and the extremes of each output are
       printed, and a project row holds the output common mode within 20 mV. The two Ct
       meet at the midpoint of the rails they sampled on an inject cycle, switched on p2
       after the rail switches open. The ring amplifiers run from their early phase's fall
       to its rise, so their references are taken before the switches kick the virtual
       ground. The healthy self-test then passes at every corner and the output common mode
       fell to 128 to 146 mV. vcm follows the integrators' common mode, since the branches
       load it far harder than its divider, and a regulator that held it slowed the
       common-mode decay to 0.90 (failures log). The offset row stays open, and the decay
       gives no fit at ss_cold.
     - ``filter_thd.output_cm_error_mv`` (project row), ``cm_step.cm_decay``,
       ``test_mode.failures``
   * - U7
     - The integrator's gain error is trimmed away with Cd.
     - serious
     - integrator_step prints the step against k_in times the input, and a project row holds
       it within 0.5%. The row is judged on the increment over the whole cycle, since the
       step from 50 ps before the phase missed the held output's move between the phases.
       With the early-phase reset it reads within 0.14 to 1.27%, the rest being the lock
       point's move with the output. Cd is 1.5% under its LDI value, which centres the
       10 MHz gain at -2.83 to -3.11 dB.
     - ``integrator_step.step_gain_error_pct`` (project row), ``filter_gain.gain_10m_rel_db``
   * - U8
     - The 150 MS/s record runs in every mismatch sample.
     - minor
     - The locked stretch row names its figure under the integrator_step bench, so the
       record stays in that deck, which now runs it in nominal runs only.
     - the CPU time printed by the CI log
