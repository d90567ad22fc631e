Crossings of the operating ranges
=================================

The sign-off corners hold process, supply and temperature together (tt, ss at 1.14 V and
85 C or -20 C, ff at 1.26 V and -20 C). The crossings below are the combinations that the
specification's ranges allow and the corners leave out. ss at 1.14 V and -20 C is the
ss_cold corner itself and runs in every sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_lowv_hot
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.14 V
     - -20 C
     - bcs
   * - ff_wcs_hot
     - ff
     - 1.26 V
     - 85 C
     - wcs

Each block's shortest bench is run once at these corners by ``make crossings``
(configuration ``signoff/crossings/elerin_crossings.toml``), outside CI. The table holds the
run of 2026-12-23 on the schematic of commit 32f5e93, with the unit capacitor arrays of the
drawn first integrator, Cd of 29.0 um and the window bench's bisection search.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_lowv_hot
     - ss_bcs_cold
     - ff_wcs_hot
   * - settling (mV)
     - at most 2.5
     - 28.9 (missed)
     - 3.03 (missed)
     - 10.5 (missed)
   * - settling at 150 MS/s, stretch (mV)
     - at most 2.5
     - 35.0
     - 2.51
     - 12.7
   * - ringamp_lock (mV)
     - at most 1
     - 2.34 (missed)
     - 2.20 (missed)
     - 1.88 (missed)
   * - delay ratio, linear bound
     - at most 1
     - 3.53 (missed)
     - 13.7 (missed)
     - 3.52 (missed)
   * - delay ratio, dead-zone bound
     - at most 1
     - 4.93 (missed)
     - 4.38 (missed)
     - 6.32 (missed)
   * - lock_residue_spread (mV)
     - at most 0.3
     - 4.77 (missed)
     - 11.1 (missed)
     - 6.00 (missed)
   * - hold_drift (mV)
     - at most 0.3
     - 8.00 (missed)
     - 5.42 (missed)
     - 7.15 (missed)
   * - switch_tau_in, _cm, _fb (ns)
     - at most 0.25
     - 0.021
     - 0.192
     - 0.018
   * - switch_tau_v1 / _top / _rst (ns)
     - at most 0.25
     - 0.041 / 0.242 / 0.147
     - 0.384 / 0.371 / 1.370 (missed)
     - 0.037 / 0.220 / 0.129
   * - clock_overhead (ns)
     - at most 0.5
     - 0.300
     - 0.432
     - 0.253
   * - clock_p1_window / clock_p2_window (ns)
     - at least 4.25
     - 4.714 / 4.685
     - 4.588 / 4.547
     - 4.760 / 4.734
   * - startup (us)
     - at most 5
     - 1.037
     - 1.037
     - 1.061
   * - window thresholds (mV), nominal
     - 8 to 32 and -32 to -8
     - +18.75 / -18.75
     - +18.75 / -18.75
     - +20.75 / -20.75

Every block worked at every crossing. The two hot crossings add to what the sign-off corners
show. The first integrator's settled error at 85 C is dominated by creep after lock, because
the output pair conducts in weak inversion at the dead-zone edge, and it is worse with fast
devices at the low supply (28.9 mV) than at ss_hot (20.3 mV). ss_bcs_cold settles to
3.03 mV, against 1.68 mV at ss_cold with typical passives, so settling is missed there as
well. No other row was met at a sign-off corner and missed at a crossing. The crossing
corners are not kept as sign-off rows, because their misses fall under open rows of the
pending list (settling, ringamp_lock, both delay rows, lock_residue_spread, hold_drift and
switch_tau_v1, _top and _rst).
