# Elerin

Elerin is a second-order switched-capacitor low-pass filter for the management-channel
receiver of an optical transceiver. It samples at 100 MS/s, has its -3 dB corner at 10 MHz
with unity passband gain, and is built in IHP SG13G2 on sg13_lv devices for 1.14 to 1.26 V
and -20 to 85 C. Each side of the pseudo-differential pair is a damped LDI biquad of two
bottom-plate integrators, and every integrator uses one ring amplifier per side. A settling
self-test injects a known charge step into the first integrator and judges the change of
its virtual-ground residue with a two-latch error window.

```
 inp,inn --> INT1 (2 ring amps, Cs, Cfb, Ct, Ca/Cb, Ci1) --v1--> INT2 (2 ring amps, C12, Cd, Cb, Ci2) --> outp,outn
              ^   vg1p,vg1n --> WINDOW (preamp, 2 StrongARM) --> win_hi, win_lo
              +------------ v2, cross-coupled (Cfb) <-----------------------------+
 clk --> CLKGEN --> p1, p2, early p1e, p2e, complements, strobe
 BIAS --> vcm (mid-rail), vcmx (stage-one trip point), vbp, vbn (dead-zone levels)
```

The first integrator samples the input and the cross-coupled output in phase 1 (clk high)
and integrates in phase 2; the second samples v1 in phase 2 and integrates in phase 1, so
the output is valid at the end of phase 1. The coefficients are k_in = k1 = 0.4,
k2 = 0.605 and rho = 0.42.

## Blocks

| block | file | ports |
|---|---|---|
| ring amplifier | spice/elerin_ringamp.spice | vg out rst rstb vbp vbn vdd vss |
| transmission gate | spice/elerin_tgate.spice | a b on onb vdd vss (wn, wp per use) |
| first integrator | spice/elerin_int1.spice | inp inn fbp fbn outp outn vgp vgn p1 p1b p1e p1eb p2 p2b p2e p2eb tinj tpol test_en vcm vcmx vbp vbn vdd vss |
| second integrator | spice/elerin_int2.spice | inp inn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcmx vbp vbn vdd vss |
| clock generator | spice/elerin_clkgen.spice | clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1f p1fb p2f p2fb strobe vdd vss |
| bias | spice/elerin_bias.spice | vcm vcmx vbp vbn vdd vss |
| window | spice/elerin_window.spice | vgp vgn strobe az en win_hi win_lo vdd vss |
| top | spice/elerin.spice | vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo |

## Results

The table is signoff's own summary (spec/table.md) of the sign-off run that `.ci/run` made
on a clean clone on 2026-12-23 (signoff 1.6c, verdict SIGNOFF OPEN). Every figure comes
from a schematic netlist of the blocks on transistors, with the kit's capacitors and
resistors and the estimated wire loads; the noise figure is an estimate from .noise plus
sampled kT/C, since ngspice has no periodic noise analysis. Worst is the worst corner or
sample, and rows that are not met stand with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter, gain at 1 MHz, transistors | at least -1, at most 1 | 0.0978 | dB | tt | 0.0978 | 0.0978 | met on the schematic |
| whole filter, gain at 1 MHz, transistors, every corner | at least -1, at most 1 | 0.7785 | dB | ss_hot | 0.0978 | 0.7785 | met on the schematic |
| first integrator, error at 4.0 ns after a 1 Vpp differential step against its value after a 20 ns phase, extracted once drawn | at most 2.5 |  | mV |  |  |  | not measured |
| whole filter, gain at 10 MHz relative to 1 MHz, transistors | at least -3.8, at most -2.2 |  | dB |  |  |  | not measured |
| whole filter, 1 Vpp differential tone at 1.953 MHz, 256-sample coherent record, transistors | at most -50 | -13.923 | dBc | ss_hot | -35.986 | -13.923 | missed on the schematic |
| input-referred noise in 10 MHz, estimate from .noise plus sampled kT/C, schematic | at most 250 | 506.59 | uV | ss_hot | 396.12 | 506.59 | missed on the schematic |
| whole filter supply power in normal operation, transistors | at most 2 | 1.1368 | mW | tt | 1.1368 | 1.1368 | met on the schematic |
| upper test-window threshold, 20 mV within 12 mV at three sigma, 40 mismatch samples, no trim, schematic | at least 8, at most 32 | 16.924 | mV | tt, 3sigma of 40 samples | 16.924 | 22.451 | met on the schematic |
| lower test-window threshold, -20 mV within 12 mV at three sigma, 40 mismatch samples, no trim, schematic | at least -32, at most -8 | -16.583 | mV | tt, 3sigma of 40 samples | -21.992 | -16.583 | met on the schematic |
| model settled error against transistors, \|model - transistors\| / max(0.3 \|transistors\|, 0.5 mV), model | at most 1 |  |  |  |  |  | not measured |
| first integrator settled error over 10 mismatch samples at the slow-cold and fast-cold corners, every sample | at most 2.5 |  | mV |  |  |  | not measured |
| ring amplifier lock over 10 mismatch samples at the slow-cold and fast-cold corners, every sample | at most 1 | 90.181 | mV | ss_cold sample 9 | 0.696 | 90.181 | missed on the schematic |
| ring amplifier output peak-to-peak over the last 10 ns of a 20 ns phase, worst of small and large steps of both signs | at most 1 | 81.371 | mV | ss_cold | 0.6603 | 81.371 | missed on the schematic |
| loop delay T_d over pi*C_load/k, from the piecewise V-I fit at the corner | at most 1 | 17.156 |  | ss_cold | 5.5092 | 17.156 | missed on the schematic |
| loop delay T_d over 2*V_dz*C_load/(psi*I_ramp), from the piecewise V-I fit at the corner | at most 1 | 6.3007 |  | ss_cold | 4.5659 | 6.3007 | missed on the schematic |
| bias and common-mode references within 2 mV of their final values after a supply ramp | at most 5 | 1.059 | us | ss_hot | 1.039 | 1.059 | met on the schematic |
| self-checking bench and reset test with no unknown output | at most 0 |  |  |  |  |  | not measured |
| setup and hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| whole filter THD, stretch | at most -60 | -13.923 | dBc | ss_hot | -35.986 | -13.923 | missed on the schematic (stretch) |
| first integrator settled error at 2.6 ns when clocked at 150 MS/s, stretch | at most 2.5 |  | mV |  |  |  | not measured (stretch) |
| input switch times Cs, worst over the levels it passes | at most 0.25 | 1.067 | ns | ss_cold | 1.067 | 1.067 | missed on the schematic |
| bottom plate to vcm times Cs, worst over the levels it passes | at most 0.25 | 1.067 | ns | ss_cold | 1.067 | 1.067 | missed on the schematic |
| feedback switch times Cfb, worst over the levels it passes | at most 0.25 | 1.067 | ns | ss_cold | 1.067 | 1.067 | missed on the schematic |
| first integrator output to C12, worst over the levels it passes | at most 0.25 | 0.94845 | ns | ss_cold | 0.94845 | 0.94845 | missed on the schematic |
| top-plate switch times the first integrator's top-plate capacitors, worst over the levels it passes | at most 0.25 | 3.3907 | ns | ss_cold | 3.3907 | 3.3907 | missed on the schematic |
| damping reset times Cd, worst over the levels it passes | at most 0.25 | 4.5099 | ns | ss_cold | 4.5099 | 4.5099 | missed on the schematic |
| non-overlap plus early lead | at most 0.5 | 0.46278 | ns | ss_hot | 0.25055 | 0.46278 | met on the schematic |
| phase 1 rise to early phase 1 fall | at least 4.25 | 4.5586 | ns | ss_hot | 4.5586 | 4.7619 | met on the schematic |
| phase 2 rise to early phase 2 fall | at least 4.25 | 4.5159 | ns | ss_hot | 4.5159 | 4.7371 | met on the schematic |
| integrator output drift through a 20 ns reset, outputs preset to 0.3 V and 0.9 V | at most 0.3 | 2.3566 | mV | ss_hot | 0.0094 | 2.3566 | missed on the schematic |
| slowest common-mode decay factor per cycle after a 50 mV step of both inputs | at most 0.9 | 0.9355 |  | ss_cold | 0.8758 | 0.9355 | missed on the schematic |
| window failures of a healthy filter over eight injections in test mode, whole circuit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| spread of the end-of-phase virtual-ground residue over steps of 10, 30 and 100 mV of both signs | at most 0.3 | 6.8602 | mV | tt | 6.8602 | 6.8602 | missed on the schematic |
| ngspice CPU time of the longest whole-filter run | at most 900 | 1958.8 | s | tt | 1958.8 | 1958.8 | missed on the schematic |

At the typical corner (tt, 1.20 V, 27 C) the same run gave a passband gain of +0.10 dB, a
gain at 10 MHz of -4.19 dB relative to 1 MHz, a settled error at 4.0 ns of 9.5 mV, a THD of
-32.1 dBc, 444 uV of input noise (estimate), 1.14 mW of supply power, window thresholds of
+16.9 to +22.5 mV and -22.0 to -16.6 mV at three sigma over 40 samples, a start-up of
1.05 us, and no self-test failure in eight injections.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

```
make          # the whole filter at the typical corner, with its figures
make test     # the tests, then the sign-off of every configuration in signoff/
```

`.ci/run` installs the Python packages (numpy, scipy, pytest) into a virtual environment
and calls `make test`.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and the sign-off command `signoff`, which runs the benches at every corner
and over mismatch, and holds each figure to the specification's limits in
`signoff/elerin.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.
A verdict of `SIGNOFF OPEN` means that everything that failed stands on the list of open
items, `signoff/pending`, which `make test` prints before the run.

## Documents

- doc/design_review.rst: the review findings, their fixes and the rows that cover them
- doc/failures.rst: design failures with their causes and fixes
