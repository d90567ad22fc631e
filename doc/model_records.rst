Model records
=============

These figures come from the Python model of errors and noise, not from transistors. The
model takes the ring amplifier's V-I fit, dead-zone current and loop delay, and the
capacitors of both integrators, from the model bench at each corner, and integrates each
active phase as the delay differential equation of the ring amplifier in the charge balance
of its virtual ground. kT/C of every switched capacitor is added to each sample with a
fixed seed (7).

Each record holds 4096 samples at 100 MS/s after 512 samples of start-up, with a
coherent tone of 80 cycles (1.953 MHz). THD counts harmonics 2 to 5
and SNDR everything else from the first bin to 10 MHz. Amplitudes are differential peak to peak.
The figures are from the run `benches/model_records.py at commit 6c214ff, 2026-12-23, tt, ss_hot, ss_cold and ff_cold`, and benches/model_records.py writes this page.

+---------+-----------------+-----------+-----------+
| Corner  | Amplitude (Vpp) | THD (dBc) | SNDR (dB) |
+=========+=================+===========+===========+
| tt      | 0.10            | -12.4     | -7.2      |
+---------+-----------------+-----------+-----------+
| tt      | 0.25            | -26.0     | 2.9       |
+---------+-----------------+-----------+-----------+
| tt      | 0.50            | -23.6     | 7.8       |
+---------+-----------------+-----------+-----------+
| tt      | 0.75            | -31.1     | 11.2      |
+---------+-----------------+-----------+-----------+
| tt      | 1.00            | -28.8     | 14.2      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.10            | -13.6     | -7.6      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.25            | -18.5     | -2.2      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.50            | -23.4     | 5.9       |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.75            | -21.7     | 9.7       |
+---------+-----------------+-----------+-----------+
| ss_hot  | 1.00            | -27.7     | 12.0      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.10            | -23.8     | 0.9       |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.25            | -27.5     | 9.1       |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.50            | -34.9     | 15.5      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.75            | -40.4     | 19.2      |
+---------+-----------------+-----------+-----------+
| ss_cold | 1.00            | -44.2     | 21.2      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.10            | -18.5     | -1.9      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.25            | -20.6     | 9.3       |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.50            | -26.3     | 13.9      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.75            | -27.9     | 16.7      |
+---------+-----------------+-----------+-----------+
| ff_cold | 1.00            | -24.8     | 17.9      |
+---------+-----------------+-----------+-----------+

The model bench of the same run gave these parameters and settled errors at 4.0 ns.

+---------+----------+-----------+-------------+------------+------------------+
| Corner  | T_d (ps) | V_dz (mV) | I_ramp (uA) | Model (mV) | Transistors (mV) |
+=========+==========+===========+=============+============+==================+
| tt      | 369      | 13.64     | 489         | 265.59     | 3.98             |
+---------+----------+-----------+-------------+------------+------------------+
| ss_hot  | 553      | 12.78     | 335         | 235.90     | 20.27            |
+---------+----------+-----------+-------------+------------+------------------+
| ss_cold | 590      | 12.76     | 365         | 206.41     | 1.68             |
+---------+----------+-----------+-------------+------------+------------------+
| ff_cold | 251      | 14.76     | 711         | 418.94     | 4.46             |
+---------+----------+-----------+-------------+------------+------------------+

The model misses the transistors' settled error by more than the specification allows at tt, ss_hot, ss_cold, ff_cold, so the records at those corners do not stand for the filter.
