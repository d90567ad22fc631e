filter distortion and power, one coherent tone
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 100 MHz through 50 ohm, 50 ps edges, high at the start
vclk clk0 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rclk clk0 clk 50

* 1 Vpp differential at 1.953125 MHz, bin 5 of a 256-sample record after 20 cycles in which the filter settles
.param amp=0.25 vin_cm=0.6
vtp inp1 0 sin({vin_cm} {amp} 1.953125meg 0 0 0)
vtn inn1 0 sin({vin_cm} {-amp} 1.953125meg 0 0 0)
rinp inp1 inp 100
rinn inn1 inn 100

* test inputs held off
vte test_en 0 0
vti tinj 0 0
vtp3 tpol 0 0

xdut vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo elerin

.include benches/filter_fixture.inc

.control
set num_threads=1
save v(outp) v(outn) v(xdut.p1) v(xdut.v1p) v(xdut.v1n) i(vdd)
tran 0.1n 2.76u
write filter_thd.raw v(outp) v(outn) v(xdut.p1) v(xdut.v1p) v(xdut.v1n) i(vdd)
rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
