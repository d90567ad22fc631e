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

The figures below are schematic runs at the typical corner (tt, 1.20 V, 27 C) of
`signoff sim signoff/elerin.toml BENCH --corner tt --samples 0` on 2026-12-23, except where
a row says otherwise; all are on transistors with the kit's capacitors and resistors. The
noise figure is an estimate from .noise plus sampled kT/C, since ngspice has no periodic
noise analysis. The state of every row at every corner is in the sign-off report
(build/signoff/elerin/spec/table.md after `make test`), and every row not met is listed
with its reason in `signoff/pending`.

| row | limit | tt | state | run |
|---|---|---|---|---|
| passband gain at 1 MHz (function_typical) | -1 to +1 dB | +0.10 dB | met | filter_gain |
| passband gain at 1 MHz, every corner (function) | -1 to +1 dB | +0.10 (ss_hot +0.78, ss_cold +0.52, ff_cold +0.17) dB | met | filter_gain at each corner |
| gain at 10 MHz relative to 1 MHz | -3.8 to -2.2 dB | -4.19 dB (ss_hot -6.39, ff_cold -3.80, ss_cold not measured) | not met | filter_gain |
| settled error at 4.0 ns (first integrator) | at most 2.5 mV | not measured | not met | integrator_step: the record is refused, since the output moves by 47 mV in the reset before the long phase |
| THD, 1 Vpp at 1.953 MHz, 256 samples | at most -50 dBc | -32.0 dBc | not met | filter_thd, scratch copy of the configuration without rshunt |
| in-band input noise (estimate) | at most 250 uV | 444 uV (507 uV at ss_hot) | not met | noise |
| supply power | at most 2 mW | 1.14 mW | met | filter_thd, as for THD |
| test-window thresholds, 40 samples at three sigma | 8 to 32 mV, -32 to -8 mV | +19.75 mV, -19.75 mV nominal; over 6 samples 17.3 to 22.4 mV and -22.5 to -16.5 mV | met on 6 samples | window with --samples 6, scratch copy of the configuration without rshunt |
| start-up of the references | at most 5 us | 1.05 us | met | startup, as above |
| ring amplifier lock, last 10 ns of 20 ns | at most 1 mV | 0.66 mV (81 mV at ss_cold) | not met at ss_cold | ringamp |
| loop delay over pi C_load/k | at most 1 | 6.70 | not met | ringamp |
| loop delay over 2 V_dz C_load/(psi I_ramp) | at most 1 | 4.73 | not met | ringamp |
| model against transistors | at most 1 | not built | not met | none |
| sequencer bench, slack, routing | 0 failures, 0 ns, 0 | not built | not met | none |

Design-review rows of the project's own, at tt unless named:

| row | limit | figure | state | run |
|---|---|---|---|---|
| common-mode decay per cycle | at most 0.9 | 0.897 (0.936 at ss_cold) | not met at ss_hot, ss_cold | cm_step at each corner |
| self-test failures of a healthy filter, 8 injections | 0 | 0 at all four corners | met | test_mode at each corner |
| held-output drift through a 20 ns reset | at most 0.3 mV | 0.57 mV | not met | hold |
| lock residue spread over steps of both signs | at most 0.3 mV | 6.86 mV | not met | ringamp |
| clock overhead N + L | at most 0.5 ns | 0.34 ns (0.46 ns at ss_hot) | met | clkgen at each corner, scratch copy of the configuration without rshunt |
| phase rise to early-phase fall | at least 4.25 ns | 4.68 and 4.65 ns (4.52 ns at ss_hot) | met | clkgen at each corner, as above |
| switch time constant at ss_cold | at most 0.25 ns | 1.07 ns (input), 3.39 ns (top plate) | not met | switch_ron at ss_cold |
| ngspice time of the THD run | at most 900 s | 1457 s | not met | filter_thd, as for THD |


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
