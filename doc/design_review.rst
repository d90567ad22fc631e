Design review
=============

The plan was reviewed against the specification before design work, and a second set of
cases was read against it later. Each finding is kept below with its failing case, its
severity, the fix taken into the design (or the reason for none) and the row or run that
covers it. Rows named as ``bench.figure`` are in the project's sign-off configuration; their
state at every corner is in the sign-off report, and rows not yet met are on the pending
list.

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
     - Planned: every lock enters the dead zone from one side. Not built: a withdrawn
       dead-zone shift was tried and missed the settling time (see the failures log).
       The residue still follows the step sign.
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
     - ``cm_step.cm_decay``: both inputs stepped by 50 mV (at most 0.9); in the CI run
       0.897 at tt and 0.936 at ss_cold, so the slow mode is not yet the designed one (open)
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
     - ``filter_thd.cpu_s`` at tt (at most 900 s); 1457 s in a run alone, 1959 s in the
       CI run with every core busy (open)
   * - R7
     - A 10/10 um gate passing 0.57 V measures 1.9 kohm at ss_cold, a 0.76 ns time constant
       on 0.4 pF.
     - serious
     - Not taken: gates sized for 0.25 ns at ss_cold (44/88 um, 87/174 um at the top plate)
       put their gate charge on the virtual ground (see the failures log). The gates stay
       10/20 um, which leaves about 0.85 ns on Cs and 2.7 ns on the top plate at ss_cold.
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

Second review
-------------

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
     - Still open. The withdrawn shift pulse was tried (failures log); no placement is used.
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
       after the inject cycle. The sequencer is not built.
     - ``test_mode.failures`` drives the real timing from bench sources; the sequencer's
       own bench is pending
   * - 3
     - With Ct of one 25 fF unit a stuck first integrator moves each virtual ground by 7 mV
       only, inside the window, while a larger Ct kicks healthy parts across the dead zone.
     - serious
     - Still open. Ct is 50 fF, so a stuck integrator moves each virtual ground by about
       11.5 mV (23 mV differential), which is outside 20 mV but inside the 32 mV allowed
       for the upper threshold. A run with a ring amplifier disabled is not built yet.
     - ``test_mode.failures`` for the healthy filter; the disabled-amplifier case is pending
