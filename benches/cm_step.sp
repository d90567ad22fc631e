common-mode step, both inputs up by 50 mV
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

vclk clk0 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rclk clk0 clk 50

* the step lands early in the phase 1 of cycle 10
vip inp0 0 pwl(0 0.6 100.3n 0.6 100.35n 0.65)
vin inn0 0 pwl(0 0.6 100.3n 0.6 100.35n 0.65)
rinp inp0 inp 100
rinn inn0 inn 100
vte test_en 0 0
vti tinj 0 0
vtp tpol 0 0

xdut vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo elerin

.include benches/filter_fixture.inc

.control
set num_threads=1
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.p2)
tran 0.1n 500n
write cm_step.raw v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.p2)
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
