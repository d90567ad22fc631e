Design failures
===============

Each entry gives what failed, its cause and its fix. Figures name the run that gave them;
all runs are schematic runs of ``signoff sim`` unless stated.

Ring amplifier limit cycle
--------------------------
The first cut (output pair 3/6 um, stage one 1/2 um at 0.2 um) oscillated for three of four
kicks in a single-ended half integrator at tt. Cause: 6 um of output pmos slews about
0.7 V/ns into 1.5 pF, so the virtual ground overshoots the 15 mV dead zone within one loop
delay (the second delay bound). Fix: output pair cut to 0.8/1 um.

Slow stage one
--------------
With stage one at 0.3 um channel length and 38 fF offset capacitors, lock took over 5 ns at
tt. Cause: stage one charges about 80 fF at a1 with a few microamperes near its trip point.
Fix: offset capacitors cut to 12 fF, stage one at 2/4 um and 0.18 um.

Stage-two drive too weak at ss_cold
-----------------------------------
At ss_cold a 10 mV kick took 5 ns to leave the dead zone. Cause: stage one at 1/2 um carries
too little current near threshold at 1.14 V and -20 C. Fix: stage one doubled to 2/4 um.

Creep after lock
----------------
With short-channel stage two the output crept by 1 to 2 mV between 4 ns and 20 ns after lock
(half-integrator bench at tt and ss_hot). Cause: the output device stays in weak inversion
after lock, so the output moves by about nVt/(G beta) per e-fold of time, and the loop gain G
from the virtual ground to the output gates was about 30. Fix: stage two at 0.3 um, which
raises G to about 80 and kept the creep under 0.7 mV except at ss_cold.

One-sided lock, attempt 1 (design-review finding R1)
----------------------------------------------------
A dead-zone shift was tried: a 2.2 fF capacitor from a pulse line to each stage-two input,
high from the start of the active phase to 2.2 ns into it, so that the final approach always
came from the nmos side. Half-integrator bench: settled error at 4.0 ns of -8 mV at tt and
-40 mV at ss_cold, against 2.5 mV. Cause: the fine approach after the edge needs more than
the 2 ns left in the phase at the slow corners, and the edge itself overshoots into the other
side. Not kept; the lock residue still follows the sign of the step (R1 stays open).

Wrong level on the top plates in a single-ended bench
-----------------------------------------------------
In the half-integrator bench the integrated step came out 60% low. Cause: the replica that
made vcmx had 1.35 pF of decoupling, and the input step kicked it by 60 mV through the
sampling capacitor, which a pseudo-differential pair would cancel. Fix in the bench: vcmx
decoupled by 20 pF there. In the filter both sides share vcmx.

Large switches for the ss_cold rule (design-review finding R7)
--------------------------------------------------------------
Switches sized for an on-resistance time constant of 0.25 ns at ss_cold (44/88 um at the
input, 87/174 um at the top plate) were tried in the half-integrator bench. The integrated
step then read 186 mV for 100 mV at tt. Cause: the gate charge of the 87/174 um gate lands
on the virtual ground as the phase starts. The integrators keep 10/20 um gates; R7 stays open.

Operating point of the whole filter
-----------------------------------
The whole-filter decks stopped with 'Transient op failed' once the clock generator had its
cross-coupled release. Cause: the two stable states of the non-overlap latch. Fix: every
whole-filter deck gives .nodeset values for p1, p2 and their complements.

Bias replicas out of step with the ring amplifier
-------------------------------------------------
After the ring amplifier's stages were resized, the bias replicas kept the old sizes. The
dead zone became one-sided (stage-two offsets of 6 mV and 156 mV, ringamp bench at tt) and
vcmx sat 46 mV above the auto-zero level. Fix: the replicas now copy the stage-one and
stage-two sizes, and Vos is about 37 mV; the ringamp bench at tt then gave a dead zone of
8.4 mV from -3.0 to +5.4 mV.

Operating point at ss_cold
--------------------------
Every whole-filter deck stopped at ss_cold with 'Transient op failed' (gmin and source
stepping both failed), while tt, ss_hot and ff_cold converged. Cause: at DC the held
integrator outputs, the active virtual grounds and the stage-two inputs have no path to
any supply except through off devices, and at -20 C on ss their leakage is too small for
the solver; the clock generator's latch adds a second state. Fix: ``rshunt=1e12`` in the
simulator options (0.6 pA at mid-rail, about 12 uV of drift on 1 pF over 20 ns) and
.nodeset values for the clock generator's latch in the shared fixture of the whole-filter
decks.

Self-test window fired on every injection
-----------------------------------------
The first test-mode run at tt gave 8 failures in 8 injections, with win_hi and win_lo
high together. Cause: tinj moves just after the rising clk edge, about when p2e falls and
the window compares, so its auto-zero control az changed while the latches were
resolving. Fix: az is latched from the inverted tinj while strobe is high, so it moves only
after the comparison. The same run then gave no failure at tt, ss_hot and ff_cold.

Common-mode decay on the limit
------------------------------
The common-mode step run at tt gave a decay factor of 0.900 per cycle against 0.9, where
the plan's leak factors (0.70 in the first integrator, 0.50 in the second) predict 0.81.
The record shows the common mode still moving from its start towards an offset of about
+115 mV, with the same factor, when the step arrives. A larger leak in the first
integrator (375 fF capacitors, leak factor 0.60, predicted 0.70) gave 0.898, so the slow
mode is not the one that the leak capacitors set. Not kept; the cause is open.

Distortion far above the limit
------------------------------
The THD run at tt gave -32.0 dBc against -50 dBc, with 1.14 mW of supply power and
1457 s of ngspice analysis time. The output common mode sat about 100 mV above mid-rail,
each phase start kicks the outputs by up to 150 mV, and the lock residue follows the step
sign (R1). Not mended yet.

Loop delay, attempt 2 (rows ringamp_delay_linear and ringamp_delay_deadzone)
-----------------------------------------------------------------------------
About 40 sizings of the ring amplifier were run in its block bench. The best, stage one at
3.5/7 um and 0.15 um, cut the loop delay from 749 to 580 ps at tt and the ratios from 6.7
and 4.7 to 4.6 and 3.3, but raised the settled error at 4 ns at ss_hot from 20 to 28 mV and
the ring amplifier's current at tt from 70 to 109 uA. Cause of the floor: stage one lags
the input by about 0.45 ns and stage two by about 0.3 ns at tt, and stage one's current
falls four times from tt to ss_cold. Not kept; sizing alone does not meet the bounds.
