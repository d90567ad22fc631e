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

RESULTS_TABLE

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
