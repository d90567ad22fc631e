Model records
=============

These figures come from the Python model of errors and noise, not from transistors. The
model takes the V-I fit and dead-zone current of the ring amplifier's dead-zone pair, the
timing of its output stage, its fine path and the capacitors of both integrators from the
model bench at each corner. It integrates each active phase in the charge balance of its
virtual ground, with each half of the output stage following its share of the V-I
characteristic after a turn-on or turn-off delay and through a first-order lag, all three
fitted to a fast ramp of the ring amplifier at the corner. The fine path adds a current
proportional to the distance of the virtual ground from the path's own zero, seen through
the lag of the amplifier's first stage and clipped at the path's source and sink currents.
Its slope and zero come from a V-I sweep of the whole amplifier, and its clipping currents
from that sweep against the pair's own.
Each active phase lasts 4.55 ns, from the rise of the integrator's transfer phase,
which brings the step, to the fall of the next stage's early phase, which freezes the
charge that stage has taken. kT/C of every switched capacitor is added to each sample
with a fixed seed (7).

Each record holds 4096 samples at 100 MS/s after 512 samples of start-up, with a
coherent tone of 80 cycles (1.953 MHz). THD counts harmonics 2 to 5
and SNDR everything else from the first bin to 10 MHz. Amplitudes are differential peak to peak.
The figures are from the run `make model-records at commit d321d87`, and benches/model_records.py writes this page.

+---------+-----------------+-----------+-----------+
| Corner  | Amplitude (Vpp) | THD (dBc) | SNDR (dB) |
+=========+=================+===========+===========+
| tt      | 0.10            | -63.7     | 42.1      |
+---------+-----------------+-----------+-----------+
| tt      | 0.25            | -69.1     | 49.5      |
+---------+-----------------+-----------+-----------+
| tt      | 0.50            | -71.1     | 55.7      |
+---------+-----------------+-----------+-----------+
| tt      | 0.75            | -62.6     | 57.7      |
+---------+-----------------+-----------+-----------+
| tt      | 1.00            | -63.3     | 59.6      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.10            | -63.2     | 41.7      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.25            | -67.7     | 49.1      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.50            | -52.7     | 50.6      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 0.75            | -29.4     | 29.1      |
+---------+-----------------+-----------+-----------+
| ss_hot  | 1.00            | -31.2     | 30.9      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.10            | -64.7     | 43.2      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.25            | -64.6     | 50.5      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.50            | -21.2     | 19.8      |
+---------+-----------------+-----------+-----------+
| ss_cold | 0.75            | -19.1     | 18.2      |
+---------+-----------------+-----------+-----------+
| ss_cold | 1.00            | -18.7     | 17.3      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.10            | -64.0     | 42.4      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.25            | -69.2     | 49.8      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.50            | -76.7     | 56.0      |
+---------+-----------------+-----------+-----------+
| ff_cold | 0.75            | -76.2     | 59.6      |
+---------+-----------------+-----------+-----------+
| ff_cold | 1.00            | -80.7     | 62.2      |
+---------+-----------------+-----------+-----------+

The model bench of the same run gave these parameters and settled errors at 4.0 ns.

+---------+------------------------+----------------------+-----------+-------------+-------------+-------------+-----------------------+------------+------------------+
| Corner  | Source on/off/lag (ps) | Sink on/off/lag (ps) | V_dz (mV) | I_ramp (uA) | k_fine (mS) | t_fine (ps) | Fine source/sink (uA) | Model (mV) | Transistors (mV) |
+=========+========================+======================+===========+=============+=============+=============+=======================+============+==================+
| tt      | 305/155/60             | 300/125/65           | 17.27     | 486         | 3.57        | 210         | 176.2/13.5            | 1.76       | 7.47             |
+---------+------------------------+----------------------+-----------+-------------+-------------+-------------+-----------------------+------------+------------------+
| ss_hot  | 470/255/80             | 465/210/90           | 16.00     | 333         | 2.47        | 323         | 118.1/10.7            | 13.54      | 9.00             |
+---------+------------------------+----------------------+-----------+-------------+-------------+-------------+-----------------------+------------+------------------+
| ss_cold | 545/315/65             | 550/265/80           | 15.48     | 364         | 2.43        | 392         | 131.1/8.8             | 288.04     | 3.80             |
+---------+------------------------+----------------------+-----------+-------------+-------------+-------------+-----------------------+------------+------------------+
| ff_cold | 200/90/45              | 190/75/45            | 19.02     | 703         | 4.78        | 137         | 261.3/17.1            | 0.00       | 4.12             |
+---------+------------------------+----------------------+-----------+-------------+-------------+-------------+-----------------------+------------+------------------+

The model misses the transistors' settled error by more than the specification allows at tt, ss_hot, ss_cold, ff_cold, so the records at those corners do not stand for the filter.
