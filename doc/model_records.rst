Model records
=============

These figures come from the Python model of errors and noise, not from transistors. The
model takes the ring amplifier's V-I fit and dead-zone current, the timing of its output
stage and the capacitors of both integrators from the model bench at each corner. It
integrates each active phase in the charge balance of its virtual ground, with each half
of the output stage following its share of the V-I characteristic after a turn-on or
turn-off delay and through a first-order lag, all three fitted to a fast ramp of the
ring amplifier at the corner. kT/C of every switched capacitor is added to each sample
with a fixed seed (7).

Each record holds 4096 samples at 100 MS/s after 512 samples of start-up, with a
coherent tone of 80 cycles (1.953 MHz). THD counts harmonics 2 to 5
and SNDR everything else from the first bin to 10 MHz. Amplitudes are differential peak to peak.
The figures are from the run `make model-records at commit 87ea679`, and benches/model_records.py writes this page.

+---------+-----------------+-----------+-----------+
| Corner  | Amplitude (Vpp) | THD (dBc) | SNDR (dB) |
+=========+=================+===========+===========+
| tt      | 0.10            | -8.1      | 4.9       |
+---------+-----------------+-----------+-----------+
| tt      | 0.25            | -15.6     | 15.0      |
+---------+-----------------+-----------+-----------+
| tt      | 0.50            | -20.7     | 20.4      |
+---------+-----------------+-----------+-----------+
| tt      | 0.75            | -23.4     | 23.0      |
+---------+-----------------+-----------+-----------+
| tt      | 1.00            | -32.1     | 29.5      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.10            | -41.5     | 14.0      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.25            | -21.7     | 17.9      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.50            | -27.0     | 24.0      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.75            | -33.2     | 28.7      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 1.00            | -33.4     | 30.9      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.10            | -18.8     | -2.7      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.25            | -18.6     | 6.9       |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.50            | -26.2     | 11.7      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.75            | -25.2     | 19.6      |
+---------+-----------------+-----------+-----------+
| ss_cold | 1.00            | -17.5     | 17.0      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.10            | -6.9      | 5.0       |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.25            | -13.6     | 13.4      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.50            | -19.2     | 19.1      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.75            | -22.5     | 22.4      |
+---------+-----------------+-----------+-----------+
| ff_cold | 1.00            | -24.1     | 24.0      |
+---------+-----------------+-----------+-----------+

The model bench of the same run gave these parameters and settled errors at 4.0 ns.

+---------+------------------------+----------------------+-----------+-------------+------------+------------------+
| Corner  | Source on/off/lag (ps) | Sink on/off/lag (ps) | V_dz (mV) | I_ramp (uA) | Model (mV) | Transistors (mV) |
+=========+========================+======================+===========+=============+============+==================+
| tt      | 285/150/55             | 280/125/60           | 13.64     | 489         | 0.02       | 3.98             |
+---------+------------------------+----------------------+-----------+-------------+------------+------------------+
| ss_hot  | 435/245/75             | 430/215/85           | 12.78     | 335         | 6.33       | 20.27            |
+---------+------------------------+----------------------+-----------+-------------+------------+------------------+
| ss_cold | 505/305/65             | 515/275/70           | 12.76     | 365         | 115.12     | 1.68             |
+---------+------------------------+----------------------+-----------+-------------+------------+------------------+
| ff_cold | 185/90/40              | 180/75/45            | 14.76     | 711         | 0.07       | 4.46             |
+---------+------------------------+----------------------+-----------+-------------+------------+------------------+

The model misses the transistors' settled error by more than the specification allows at tt, ss_hot, ss_cold, ff_cold, so the records at those corners do not stand for the filter.
