self-test mode, a charge step on alternate cycles with alternating polarity
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

.param per=10n
vclk clk0 0 pulse({vdd} 0 {per/2} 50p 50p {per/2-50p} {per})
rclk clk0 clk 50

* test mode is entered after the operating point, which does not converge at ss_cold with
* the window enabled; the controls then change just after the rising clk edge, as a
* register would move them
vte te0 0 pwl(0 0 1n 0 1.1n {vdd})
vti ti0 0 pulse(0 {vdd} {4*per+0.1n} 100p 100p {per-0.2n} {2*per})
vtp tp0 0 pulse(0 {vdd} {4*per+0.1n} 100p 100p {2*per-0.2n} {4*per})
rte te0 test_en 200
rti ti0 tinj 200
rtp tp0 tpol 200

* no input signal in test mode
vip inp0 0 0.6
vin inn0 0 0.6
rinp inp0 inp 100
rinn inn0 inn 100

xdut vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo elerin

.include benches/filter_fixture.inc

.control
set num_threads=1
save v(xdut.strobe) v(tinj) v(win_hi) v(win_lo) v(xdut.vg1p) v(xdut.vg1n)
tran 0.1n 205n
write test_mode.raw v(xdut.strobe) v(tinj) v(win_hi) v(win_lo) v(xdut.vg1p) v(xdut.vg1n)
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
