Elerin switched-capacitor low-pass filter
=========================================

Elerin is a second-order switched-capacitor low-pass filter for the management-channel
receiver of an optical transceiver. It samples at 100 MS/s and has unity passband gain and
its -3 dB corner at 10 MHz. It is built in IHP SG13G2 on sg13_lv devices and operates from
1.14 to 1.26 V and -20 to 85 C. Each side of the pseudo-differential signal path is a damped
LDI biquad of two bottom-plate-sampled integrators, and each integrator side uses one ring
amplifier. A settling self-test injects a known charge step into the first integrator and
judges the residue it leaves with a two-latch error window, so that a production tester can
screen the filter through one pin (test_pass).

Block diagram
-------------

::

     inp, inn ──► INT1 ──── v1p, v1n ───► INT2 ──┬──► outp, outn
                  ▲  │                           │
                  │  └─ vg1p, vg1n ─► WINDOW ─► win_hi, win_lo ─► SEQUENCER ─► test_done,
                  │                                                  │         test_pass,
                  └──────── cross-coupled feedback (Cfb) ◄───────────┘         fail_count
                                                        tinj, tpol ◄─┘
     clk ──► CLKGEN ──► p1, p2, early p1e, p2e, their complements, strobe
     BIAS ──► vcm (mid-rail), vcmx (virtual-ground reset), vbp, vbn (dead-zone levels)

The first integrator (INT1) samples the input and the cross-coupled output in phase 1
(clk high) and integrates in phase 2. The second integrator (INT2) samples v1 in phase 2
and integrates in phase 1, so the output is valid at the end of phase 1. The loop
coefficients are k_in = k1 = 0.4, k2 = 0.617 and rho = 0.43.

The top plates of each integrator's capacitors form its virtual ground. An nmos resets it to
vcmx (about 0.22 V) while the early phase is high, so every capacitor is bottom-plate
sampled. The ring amplifier is a three-stage inverter loop. Its first stage is AC-coupled
from the virtual ground through Cc and auto-zeroed in reset, and its second stage is split
by two offset capacitors that set the dead zone, so that the output pair idles near
cut-off once the amplifier has locked. Beside the pair, a fine path carries stage one's
output to the integrator output through a weak-inversion current mirror. Its input is set in
reset to a local replica, so inside the dead zone it pulls the virtual ground back to the
auto-zero point and each phase ends at the loop's linear equilibrium. Each ring amplifier
runs from the fall of its integrator's early phase to its rise. Its references are then
taken while the reset still holds the virtual ground, before any switch kicks it. The
charge that the next stage's input switch leaves as it opens on the output, about 0.2 ns
before the amplifier stops, still lands on the held output. The common mode of
each integrator is set by switched-capacitor feedback (Ca and Cb in INT1, Cd and Cb in
INT2).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - clk
     - input
     - 100 MHz sampling clock, phase 1 while high
   * - inp, inn
     - analog input
     - differential input, common mode 0.6 V, 1 Vpp differential full scale
   * - outp, outn
     - analog output
     - differential output of INT2, valid at the end of phase 1. It drives the next stage's
       sampling capacitor of 0.4 pF per side, connected in phase 1 and reset to 0.6 V in
       phase 2, and the characteristics hold for that load.
   * - rst_n
     - input
     - sequencer reset, active low
   * - test_en
     - input
     - test mode: the input capacitors sample vcm, a divider holds vcm near mid-rail, the
       window and its strobe run, the sequencer starts
   * - test_done
     - output
     - high once the self-test has ended, until test_en falls
   * - test_pass
     - output
     - high with test_done when no injection left a residue outside the window
   * - fail_count[5:0]
     - output
     - injections judged outside the window
   * - tinj, tpol, win_hi, win_lo
     - internal
     - between the sequencer and the analog core; they are pins of the analog core
       (spice/elerin.spice) for test access

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Sampling clock
     -
     - 100
     -
     - MHz
   * - Input common mode
     -
     - 0.6
     -
     - V
   * - Input, differential
     -
     -
     - 1
     - Vpp
   * - Output load per side, a sampling capacitor switched as in the pins table
     -
     - 0.4
     -
     - pF

A constant 0.5 pF on each output fails the 10 MHz gain row at ss_cold, in runs of the whole
filter with the extracted first integrator.

The sign-off corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -20 C)
and ff_cold (1.26 V, -20 C), with typical resistors and capacitors. The crossings that the
corners leave out are in the crossings document.

Electrical characteristics
--------------------------

The table holds every row of the sign-off with its limit, its worst figure over the
corners and mismatch samples that the row names, and where that figure came from. It is
generated by doc/characteristics.py from the tables of the CI run of commit d936fb6 on a
clean clone (2026-12-24). The common-mode decay shows no figure, because at ss_cold its
record departs from a sum of two decays and the bench gives none. Figures on
the schematic come from the blocks on transistors with the kit's resistors and capacitors
and estimated wire loads. The figures of the rows named int1_ come from the extracted layout
of the first integrator. The noise row is an estimate from .noise of the ring amplifier plus
sampled kT/C, since ngspice has no periodic noise analysis. The other whole-filter rows
simulate the first integrator's schematic. The self-test rows on the extraction run at
ss_cold and ff_cold only, within the CPU budget of the sign-off.

.. include:: characteristics.rst

Typical curves
--------------

The curves are drawn by doc/plots.py from the run folders of the same CI run (make plots),
and the layout by layout/plot_layout.py.

.. figure:: gain.png

   Gain of the ideal damped LDI loop of the model, with the whole filter on transistors at
   1 MHz and 10 MHz at each corner.

.. figure:: thd_spectrum.png

   Output spectrum at tt for a 1 Vpp differential tone at 1.953 MHz, 256 samples.

.. figure:: settling.png

   Settling of the first integrator after a 1 Vpp differential step, against its value after
   a 20 ns phase, at each corner. The band marks the 2.5 mV limit and the dotted line the
   4.0 ns instant.

.. figure:: vi_characteristic.png

   V-I characteristic of the ring amplifier's dead-zone pair with its output held, at each
   corner. The fine path is left out of this sweep.

.. figure:: int1_layout.png

   Layout of the first integrator with its two ring amplifiers, its switches and the
   common-centroid capacitor array.

Self-test
---------

The self-test needs no input signal, since the input capacitors sample vcm in test mode.
The tester applies the clock, holds rst_n high and raises test_en, then waits at least
66 clock cycles and reads test_pass.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycle
     - What happens
   * - 1
     - first rising edge with test_en high
     - the sequencer starts
   * - 2
     - 0
     - no injection, the window auto-zeroes on the settled virtual-ground difference
   * - 3
     - 1, 3, ... 63
     - tinj is high for the cycle, tpol alternates, and Ct dumps a charge step into each
       virtual ground in phase 2, where the window compares at the fall of p2e
   * - 4
     - 2, 4, ... 64
     - win_hi and win_lo are read at the falling clk edge, and either high counts one
       failure; the window auto-zeroes again in this cycle
   * - 5
     - 65
     - test_done rises, with test_pass high if fail_count is zero

tinj and tpol change just after the rising clk edge, so they hold through phase 1, in which
each Ct samples a rail, and phase 2, in which the two Ct are joined and meet at the midpoint
of the rails, so the step is differential. The latches hold their decision while the strobe
is high, which covers phase 1 of the next cycle. Dropping test_en or rst_n returns the
sequencer to idle with every output low.

The analog core passes tinj to the first integrator through a latch that is open only while
p1e is high. The Ct bottom plates therefore move only while the reset holds the virtual
grounds, and a tinj that falls in the tail of phase 2 reaches them in the next phase 1. The
test-mode bench drives tinj and tpol with the clock-to-output delay and edges of the kit's
sg13g2_dfrbp_1, read from its Liberty at each corner (164 ps at ff_cold to 378 ps at the
slow corners).

In test mode the input capacitors no longer tie vcm to the input, and the switched branches
would pull it toward the integrators' common mode. A divider of 1 mS, switched on by
test_en, holds vcm near mid-rail instead and draws about 0.3 mA while test_en is high.

A healthy filter must leave each virtual ground inside the window of +-20 mV after the
step. In the CI run above it does at every corner with the first integrator's schematic,
and at ss_cold and ff_cold with its extraction, with no failure counted and test_pass set.
A dead ring amplifier in the first integrator leaves its virtual ground beyond the largest
allowed threshold of 32 mV, and the planted fault that holds one of them in reset gave 32
failures in 32 injections at every corner in the same run.

Limitations
-----------

The rows that are not met stand in the pending list of the sign-off with their best figures,
and the attempts at each are in the failures log. Settling at ss_hot and ss_cold, the
integrated step against k_in at tt and ff_cold, THD, the output common mode, noise, the
common-mode decay at ss_cold, the lock of the ring amplifier at ss_cold, both loop-delay
bounds, the lock residue spread, the hold drift, three switch time constants and the
agreement of the model with the transistors are not met. The output common mode sits 128 to
145 mV above mid-rail, because vcm follows the integrators' common mode and the switches that
open on an output leave their charge on it. The model's pair overshoots where the
transistors do not. Only the self-test bench simulates the first integrator's extraction
in the whole filter.
