first integrator step, 1 Vpp differential, one stretched active phase
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

* twelve ordinary cycles, then a 20 ns phase 2 in which the first integrator takes the step
.param per=10n tlong=20.5n
vclk clk0 0 pwl(0 0 {0*per+50p} {vdd} {0*per+per/2} {vdd} {0*per+per/2+50p} 0 {1*per} 0
+ {1*per+50p} {vdd} {1*per+per/2} {vdd} {1*per+per/2+50p} 0 {2*per} 0 {2*per+50p} {vdd}
+ {2*per+per/2} {vdd} {2*per+per/2+50p} 0 {3*per} 0 {3*per+50p} {vdd} {3*per+per/2} {vdd}
+ {3*per+per/2+50p} 0 {4*per} 0 {4*per+50p} {vdd} {4*per+per/2} {vdd} {4*per+per/2+50p} 0 {5*per} 0
+ {5*per+50p} {vdd} {5*per+per/2} {vdd} {5*per+per/2+50p} 0 {6*per} 0 {6*per+50p} {vdd}
+ {6*per+per/2} {vdd} {6*per+per/2+50p} 0 {7*per} 0 {7*per+50p} {vdd} {7*per+per/2} {vdd}
+ {7*per+per/2+50p} 0 {8*per} 0 {8*per+50p} {vdd} {8*per+per/2} {vdd} {8*per+per/2+50p} 0 {9*per} 0
+ {9*per+50p} {vdd} {9*per+per/2} {vdd} {9*per+per/2+50p} 0 {10*per} 0 {10*per+50p} {vdd}
+ {10*per+per/2} {vdd} {10*per+per/2+50p} 0 {11*per} 0 {11*per+50p} {vdd} {11*per+per/2} {vdd}
+ {11*per+per/2+50p} 0 {12*per} 0 {12*per+50p} {vdd} {12*per+per/2} {vdd} {12*per+per/2+50p} 0
+ {12*per+per/2+tlong} 0 {12*per+per/2+tlong+50p} {vdd} {12*per+per+tlong} {vdd}
+ {12*per+per+tlong+50p} 0)
rclk clk0 clk 50

* input from -0.5 V to +0.5 V differential early in the phase 1 before the long phase
vip inp0 0 pwl(0 0.35 {12*per+0.3n} 0.35 {12*per+0.35n} 0.85)
vin inn0 0 pwl(0 0.85 {12*per+0.3n} 0.85 {12*per+0.35n} 0.35)
rinp inp0 inp 100
rinn inn0 inn 100

vte test_en 0 0
vti tinj 0 0
vtp tpol 0 0

xdut vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo elerin

.include benches/filter_fixture.inc


.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.p2)
tran 0.05n 160n
write integrator_step.raw v(xdut.v1p) v(xdut.v1n) v(xdut.p2)
alterparam per=6.667n
reset
tran 0.05n 120n
write integrator_step_150m.raw v(xdut.v1p) v(xdut.v1n) v(xdut.p2)
.endc
