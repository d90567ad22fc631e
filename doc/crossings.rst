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
run of 2026-12-23 on the schematic, with the design of that day.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_lowv_hot
     - ss_bcs_cold
     - ff_wcs_hot
   * - settling (mV)
     - at most 2.5
     - 26.8 (missed)
     - 1.06
     - 6.14 (missed)
   * - settling at 150 MS/s, stretch (mV)
     - at most 2.5
     - 31.0
     - 5.54
     - 7.62
   * - ringamp_lock (mV)
     - at most 1
     - 2.23 (missed)
     - 5.36 (missed)
     - 1.76 (missed)
   * - delay ratio, linear bound
     - at most 1
     - 3.76 (missed)
     - 14.84 (missed)
     - 3.74 (missed)
   * - delay ratio, dead-zone bound
     - at most 1
     - 5.33 (missed)
     - 4.78 (missed)
     - 6.78 (missed)
   * - lock_residue_spread (mV)
     - at most 0.3
     - 4.92 (missed)
     - 10.83 (missed)
     - 5.25 (missed)
   * - hold_drift (mV)
     - at most 0.3
     - 7.89 (missed)
     - 5.06 (missed)
     - 7.11 (missed)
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
   * - clock overhead, worst of the three (ns)
     - at most 0.5
     - met
     - 0.432
     - met
   * - clock phase windows, worst of the three (ns)
     - at least 4.25
     - met
     - 4.547
     - met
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

The two hot crossings add to what the sign-off corners show: the first integrator's settled
error at 85 C is dominated by creep after lock (the output pair conducts in weak inversion
at the dead-zone edge), which is worse with fast devices at the low supply (26.8 mV) than at
ss_hot. Every block worked at every crossing, and no row was met at a corner and missed at a
crossing other than settling, which is already open at ss_hot. The crossing corners are not
kept as sign-off rows because their misses are the open rows of the pending list.
