# Elerin

Elerin is a second-order switched-capacitor low-pass filter for the management-channel
receiver of an optical transceiver. It samples at 100 MS/s, has its -3 dB corner at 10 MHz
with unity passband gain, and is built in IHP SG13G2 on sg13_lv devices for 1.14 to 1.26 V
and -20 to 85 C. Each side of the pseudo-differential pair is a damped LDI biquad of two
bottom-plate integrators, and every integrator uses one ring amplifier per side. The top
plates of each integrator's capacitors form its virtual ground, which an nmos resets to
vcmx (about 0.22 V, under a fifth of the supply) in the reset phase. The ring amplifier's first stage is
AC-coupled from the virtual ground and auto-zeroed in reset, so its offset and flicker
noise cancel. A fine path, a weak-inversion current mirror from the first stage's output to
the integrator output, ends each phase at the loop's linear equilibrium inside the dead zone
of the output pair. Each ring amplifier runs from the fall of its integrator's early reset
phase to its rise, so its references are taken while the reset still holds the virtual
ground. A settling self-test injects a known charge step into the first integrator
and judges the change of its virtual-ground residue with a two-latch error window.

```
 inp,inn --> INT1 (2 ring amps, Cs, Cfb, Ct, Ca/Cb, Ci1) --v1--> INT2 (2 ring amps, C12, Cd, Cb, Ci2) --> outp,outn
              ^   vg1p,vg1n --> WINDOW (preamp, 2 StrongARM, idle unless test_en) --> win_hi, win_lo
              +------------ v2, cross-coupled (Cfb) <-----------------------------+
 clk --> CLKGEN --> p1, p2, early p1e, p2e, complements, strobe
 BIAS --> vcm (mid-rail), vcmx (virtual-ground reset level), vbp, vbn (dead-zone levels)
```

The first integrator samples the input and the cross-coupled output in phase 1 (clk high)
and integrates in phase 2; the second samples v1 in phase 2 and integrates in phase 1, so
the output is valid at the end of phase 1. The coefficients are k_in = k1 = 0.4,
k2 = 0.617 and rho = 0.43.

## Blocks

| block | file | ports |
|---|---|---|
| ring amplifier | spice/elerin_ringamp.spice | vg out rst rstb vbp vbn vdd vss |
| transmission gate | spice/elerin_tgate.spice | a b on onb vdd vss (wn, wp per use) |
| first integrator | spice/elerin_int1.spice | inp inn fbp fbn outp outn vgp vgn p1 p1b p1e p1eb p2 p2b p2e p2eb tinj tpol test_en vcm vcmx vbp vbn vdd vss |
| second integrator | spice/elerin_int2.spice | inp inn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcmx vbp vbn vdd vss |
| clock generator | spice/elerin_clkgen.spice | clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd vss |
| bias | spice/elerin_bias.spice | vcm vcmx vbp vbn vdd vss |
| window | spice/elerin_window.spice | vgp vgn strobe az en win_hi win_lo vdd vss |
| top | spice/elerin.spice | vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo |
| sequencer | rtl/elerin_selftest.sv | clk rst_n test_en win_hi win_lo tinj tpol test_done test_pass fail_count[5:0] |

The self-test sequencer starts at the first rising clk edge that sees test_en high. It runs
one cycle without injection, so that the window is zeroed, and then 64 cycles in which an
inject cycle and a read cycle alternate, for 32 steps of alternating polarity. tinj and tpol
change just after a rising edge, and win_hi and win_lo are read at the falling edge of the
cycle after each injection. test_done rises 65 cycles after the start, and test_pass is set
with it when fail_count is zero. test_en or rst_n low returns it to idle with every output
low. The analog core passes tinj to the first integrator through a latch that is open only
while p1e is high, so Ct leaves its midpoint only while the reset holds the virtual grounds,
and in test mode a divider switched on by test_en holds vcm near mid-rail. The test-mode
bench runs the sequencer in ngspice through d_cosim with Icarus against the whole filter on
transistors, once with the first integrator's schematic and once with its extraction. It
drives tinj and tpol with the clock-to-output delay and edges of the kit's sg13g2_dfrbp_1,
read from its Liberty for the corner's process. benches/sequencer_bench.py runs the
sequencer's reset test and its self-checking testbench in Icarus. flow/run.sh takes it through the stock OpenROAD flow on
sg13g2_stdcell at the slow and fast corners with a 5% derate.

## Results

The table gives the figures of the CI run of commit d936fb6 on a clean clone on 2026-12-24
(`.ci/run`, signoff 1.6c). Both configurations ended in SIGNOFF OPEN. `signoff/elerin.toml`
passed 22 of its 39 spec items and all three of its planted faults, and
`signoff/elerin_int1.toml` passed DRC, LVS, extraction, its self-test rows and its planted
fault with its settling row open. The whole-filter and block figures come from schematic netlists of the
blocks on transistors, with the kit's capacitors and resistors and estimated wire loads. The
first integrator's schematic is the drawn one's, so its inner nets carry no wire-load
estimate there. The whole-filter figures hold for the output load that the datasheet names,
the next stage's 0.4 pF sampling capacitor per side, connected in phase 1 and reset to 0.6 V
in phase 2. The noise figure is an estimate from .noise plus sampled kT/C, since ngspice
has no periodic noise analysis. The model row compares the Python model with the
transistors. Rows that are not met stand with their reasons in `signoff/pending`, and the
attempts at each are numbered in doc/failures.rst. The datasheet (doc/datasheet.rst) holds
every row of the same run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| gain at 1 MHz (dB) | -1 to 1 | +0.42 | +0.29 | +0.34 | +0.40 | met |
| gain at 10 MHz relative to 1 MHz (dB) | -3.8 to -2.2 | -3.07 | -3.11 | -2.83 | -3.00 | met |
| settled error at 4.0 ns (mV) | at most 2.5 | 1.01 | 6.92 | 3.81 | 2.31 | missed |
| settled error at 4.0 ns, extracted first integrator (mV) | at most 2.5 | 19.8 | 19.6 | 5.09 | 15.1 | missed |
| settled error over 10 samples (mV) | at most 2.5 | | | 0.66 to 8.87 over both | | missed |
| integrated step against k_in over the cycle, deviation (%) | at most 0.5 | 1.03 | 0.22 | 0.14 | 1.27 | missed |
| THD, 1 Vpp at 1.953 MHz (dBc) | at most -50 | -42.9 | -39.0 | -34.4 | -49.5 | missed |
| output common mode from mid-rail (mV) | at most 20 | 142 | 145 | 141 | 128 | missed |
| input noise in 10 MHz, estimate (uV) | at most 250 | 385 | 394 | 341 | 373 | missed |
| supply power (mW) | at most 2 | 1.895 | | | | met |
| window thresholds, 3 sigma of 40 samples (mV) | 8 to 32, -32 to -8 | +16.2 to +23.0, -22.5 to -16.4 | | | | met |
| model against transistors, settle_agreement | at most 1 | 1.49 | 3.19 | 248 | 3.33 | missed |
| model's dead zone (mV) | at least 13 | 17.3 | 16.0 | 15.5 | 19.0 | met |
| ring amplifier lock, peak-to-peak (mV) | at most 1 | 0.71 | 0.93 | 1.22 | 0.55 | missed at ss_cold |
| lock over 10 samples (mV) | at most 1 | | | 0.53 to 1.39 over both | | missed |
| fine loop product psi beta k_f T_f / C_load | at most 0.5 | 0.23 | 0.23 | 0.26 | 0.22 | met |
| delay ratio, linear bound | at most 1 | 5.81 | 7.01 | 14.8 | 4.78 | missed |
| delay ratio, dead-zone bound | at most 1 | 3.32 | 3.35 | 4.03 | 3.34 | missed |
| start-up of the references (us) | at most 5 | 1.22 | 1.27 | 1.26 | 1.18 | met |
| residue spread over swept kicks (mV) | at most 0.3 | 2.38 | 3.02 | 8.70 | 2.30 | missed |
| common-mode decay per cycle | at most 0.9 | 0.824 | 0.805 | no fit | 0.822 | missed at ss_cold |
| hold drift over a 20 ns reset (mV) | at most 0.3 | 1.55 | 2.21 | | 2.79 | missed |
| clock: non-overlap plus early lead (ns) | at most 0.5 | 0.32 | 0.45 | 0.43 | 0.24 | met |
| clock: phase rise to early fall (ns) | at least 4.25 | 4.66 | 4.53 | 4.55 | 4.75 | met |
| switch time constants, Cs branches (ns) | at most 0.25 | | | 0.235 | | met |
| switch time constants, C12, reset, Cd (ns) | at most 0.25 | | | 0.47, 0.45, 1.65 | | missed |
| self-test failures of a healthy filter, 32 injections | 0 | 0 | 0 | 0 | 0 | met |
| test_pass of a healthy filter | 1 | 1 | 1 | 1 | 1 | met |
| self-test failures of a healthy filter, extracted first integrator | 0 | | | 0 | 0 | met |
| test_pass of a healthy filter, extracted first integrator | 1 | | | 1 | 1 | met |
| sequencer count against the window's waveforms | 0 | 0 | 0 | 0 | 0 | met |
| sequencer testbench and reset test, failures | 0 | 0 | | | | met |
| sequencer slack, slow and fast Liberty corners (ns) | at least 0 | 0.085 | | | | met |
| sequencer routing and antenna violations | 0 | 0 | | | | met |
| THD run, ngspice time (s) | at most 900 | 545 | | | | met |

The change against the previous landing is in the self-test. The test-mode bench now drives
tinj and tpol with the clock-to-output delay and edges of the kit's flop, read from its
Liberty at each corner, and also runs on the extracted first integrator. There a healthy
filter failed 19 of 32 injections at ff_cold, because vcm ran up to 1.07 V in test mode and
tinj released Ct while phase 2 was still high. The analog core now passes tinj to the first
integrator through a latch open only while p1e is high, and a 1 mS divider holds vcm in
test mode. The healthy self-test passes at every corner on the schematic, and on the
extraction at ss_cold and ff_cold in CI and at tt and ss_hot in runs outside it (failures
log). Neither part acts in normal operation, and their loads on p1e and vcm moved the
normal-mode figures by less than 0.2 dB of THD and 1.5 mV of output common mode.

The planted faults are a bias resistor drawn at a tenth of its length (caught on the model's
dead zone), a ring amplifier of the first integrator held in reset (caught by the self-test,
32 failures in 32 injections), a sequencer that reads the window in the inject cycle itself
(caught by its testbench) and a missing via in the drawn first integrator (caught by LVS).
The whole-filter benches other than the test-mode bench of the drawn configuration simulate
the first integrator's schematic, since its extraction settles to 15 to 20 mV at three
corners. The crossings of the ranges that the corners leave
out are in doc/crossings.rst, from a run of the design before the fine path.

The CI log of that run prints `make test: wall time 1564.343 s, CPU time 8951.737 s user +
66.533 s system` and `ngspice CPU time of the sign-off: 8713 s = 145.2 min summed over 141
runs (budget 150 min)`. Every deck prints the CPU time of its own ngspice process, every
command bench that of the ngspice runs it starts, and `make signoff` sums them over the run
folders of both configurations, planted faults included. The whole-filter decks integrate
with the trapezoidal rule, the test-mode deck steps by at most 0.4 ns, and the extracted
self-test runs at two corners (158.7 min with the extracted self-test at four corners and
0.1 ns steps, failures log). That leaves too little margin. The CI run of commit e22260d,
with the same circuits and benches, summed 150.5 min over the same 141 runs, so the budget
stands on the pending list as cpu_budget.

## Layout

The first integrator is drawn in Magic by `layout/elerin_int1.tcl`, which places the kit's
own device generators and draws every wire with paint commands. `make layout` writes
`build/layout/elerin_int1.mag`, its generated subcells and a GDS copy. Every transistor
stands in one row in its own guard ring, with fingers as in the schematics (5 um at most
in the switches). Each terminal rises on metal2 to one metal3 track of its net in a channel
above the row. A source or drain on the bulk net is tied to its own guard ring on metal1
instead, and the transistor strips carry metal2 only on their lowest half micron, where the
wiring lands.

Each ring amplifier is placed as one group, stage by stage, with its first stage in the
middle. Its inner nets (a1, in2p, in2n, gp, gn) leave the row downwards to short metal3 tracks
of their own below it, so only vg, out, a0, the reset phases, the bias lines and the supplies
reach the channel. Their strips drop straight to those tracks on metal2. The two offset
capacitors stand in one column under the first stage, and their shared top plate (a1) is
reached from above. A gate driven from below passes its left neighbour, so no stage has its
own output on that side. The tracks of in2p and in2n, and in
the channel those of a0, keep an empty track on either side. Every femtofarad on these nets
adds to the loop delay, and a neighbour that carries a stage output adds Miller feedback.

Each ring amplifier's fine path stands in the row on the outer side of its output pair, that
of rap to the left and that of ran to the right, with the devices on fin next to the
amplifier. The mirror outputs and the sinks are each one device of two fingers with fo on the
middle strip. The fine path's nets (fin, fd, fo, vfn) take the tracks below the row after
the amplifier's own nets, which keep their tracks, and fin keeps an empty track on either side
as in2p and in2n do. The fine path's coupling capacitor stands beside the offset column, and
its top plate is joined to the column's on TopMetal1, so a1 gains only that strap. The
decoupling capacitor of vfn lies below the row beyond the outer end of the fine path. The
replica resistor has two legs of 0.5 um with one bend and runs outwards from under the vfn
diode, beneath the decoupling capacitor. Magic writes no EXTBlock over rppd, so the script
adds it over each resistor as a mask hint.

![first integrator](doc/int1_layout.png)

The branch capacitors of both sides, and the coupling capacitor Cc of each ring amplifier,
are one array of 75 fF cap_cmim units (7.02 um square) in 15 rows and 8 columns inside a
ring of dummies. The p side holds columns 0, 3, 4 and 7 and the n side the columns beside
them, so the sides mirror each other. Cc fills the five lowest rows, which keeps its a0 lines
short. The other capacitors fill the ten rows above in pairs that are point-symmetric about
their centre. The top plates of each column are joined on TopMetal1 to the column's virtual
ground, and each bottom plate reaches a metal4 line of its net beside the column. Every
dummy, and the one spare pair of each side, has both plates on one net (the column's
virtual ground, or vss in the outer columns), so LVS drops it.

| Capacitor | Units per side | Value at tt | Size set by |
|---|---|---|---|
| Cs | 6 | 450 fF | kT/C budget |
| Cfb | 6 | 450 fF | k1 = Cfb/Ci1 = 0.4 |
| Ci1 | 15 | 1.125 pF | k_in = Cs/Ci1 = 0.4 |
| Ct | 5 | 375 fF | a dead ring amplifier moves its virtual ground past the window |
| Ca, Cb | 3 each | 225 fF | common-mode leak |
| Cc | 20 | 1.5 pF | kT/C of the auto-zero |

`signoff/elerin_int1.toml` judges the drawn block: KLayout DRC with the kit's deck, LVS
against `spice/elerin_int1.spice` with its ring amplifiers and switches, extraction of
capacitance only, the settling row on the extracted netlist, and the self-test of the whole
filter with the extraction in place of the schematic at ss_cold and ff_cold. Its fault
`int1_layout_missing_via` leaves out the Via4 under every column's top-plate stack, and LVS
must fail. The table is from the CI run of commit d936fb6 above.

| Check | Result |
|---|---|
| DRC, kit deck, one thread | 0 errors |
| LVS | 268 devices and 25 ports match |
| settled error at 4.0 ns, extracted (mV), limit 2.5 | 19.8 at tt, 19.6 at ss_hot, 5.09 at ss_cold, 15.1 at ff_cold |
| self-test of a healthy filter, 32 injections | no failure and test_pass high at ss_cold and ff_cold |
| area (um2) | 1.308e5 |

The extracted loads of each ring amplifier are listed below, summed from the extracted
netlist of the CI run of commit df53779 (rap, ran), before the reset phases of the ring
amplifiers moved to the early phase. They were not summed again. The a0 line runs from the Cc rows of the array to the
amplifier, and most of its load is to the virtual ground, in parallel with Cc.

| Net | Extracted (fF) |
|---|---|
| a0 | 109.6, 107.4 |
| a1 | 11.2, 11.6 |
| in2p | 8.1, 8.0 |
| in2n | 7.3, 7.6 |
| gp | 5.0, 5.3 |
| gn | 4.7, 4.7 |
| fin | 8.3, 8.0 |
| fd | 5.6, 5.0 |
| fo | 7.1, 6.4 |
| vfn | 15.1, 14.5 |

On the extraction the fine path's tail is slower than on the schematic. Runs of the tt deck
with groups of extracted capacitors left out (before stage one was cut to 5/10 um) showed a
tail time constant of 1.7 to 2.0 ns with every capacitor, 1.7 ns without those of the fine
path's nets, 1.2 to 1.6 ns without the wiring of vg and out (about 200 fF each from the
array) and 1.1 ns on the schematic. The wiring of the array, not the fine path's layout,
slows the tail, and the lock point moves with the loads on a1, in2p and in2n.

The second integrator stays a schematic and keeps only
the wire loads of its ring amplifiers on vg and out, since its amplifiers' inner nets are
not reachable from its own netlist.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

```
make          # the whole filter at the typical corner, with its figures
make test     # the tests, then the sign-off of every configuration in signoff/
```

`make` runs the gain, THD and settling benches side by side on three cores and takes about
9 minutes, set by the THD run. `make test` took 26.1 minutes of wall time on 8 cores in
the CI run above, and `make layout` draws the first integrator into build/layout.
`make crossings` runs each block's shortest bench at the
crossings of the ranges, outside CI. `make sequencer` runs the sequencer's Icarus benches and
its OpenROAD flow, `make model-records` the model's long records (doc/model_records.rst), and
`make plots` draws the datasheet's curves from the last sign-off run, with matplotlib
installed. `.ci/run` installs the Python packages of
requirements.txt (numpy and pytest) into a virtual environment, calls `make test` and prints
its wall time and CPU time.

## Tools

The project needs ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus Verilog 13,
Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and the sign-off command `signoff`, which runs the benches at every corner
and over mismatch, and holds each figure to the specification's limits in
`signoff/elerin.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.
A verdict of `SIGNOFF OPEN` means that everything that failed stands on the list of open
items, `signoff/pending`, which `make test` prints before the run.

## Documents

- doc/datasheet.rst: the reference manual of the IP, with its characteristics and curves
- doc/design_review.rst: the review findings, their fixes and the rows that cover them
- doc/failures.rst: design failures with their causes and fixes, and the attempts at open rows
- doc/crossings.rst: the blocks at the crossings of the operating ranges
- doc/model_records.rst: long THD and SNDR records of the model
- doc/int1_layout.png: the drawn first integrator, generated by layout/plot_layout.py
