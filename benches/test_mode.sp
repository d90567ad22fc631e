self-test mode, a charge step on alternate cycles with alternating polarity
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

.param per=10n
vclk clk0 0 pulse(0 {vdd} 0 50p 50p {per/2-50p} {per})
rclk clk0 clk 50

* test controls change just after the clock's rising edge, as a register would move them
vte te0 0 {vdd}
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

* next stage on the second integrator
vncm ncm 0 0.6
xlp outp lbp xdut.p1 xdut.p1b vdd vss elerin_tgate wn=10u wp=20u
xlrp ncm lbp xdut.p2 xdut.p2b vdd vss elerin_tgate wn=4u wp=8u
xclp lbp vss cap_cmim w=16.28u l=16.28u
xln outn lbn xdut.p1 xdut.p1b vdd vss elerin_tgate wn=10u wp=20u
xlrn ncm lbn xdut.p2 xdut.p2b vdd vss elerin_tgate wn=4u wp=8u
xcln lbn vss cap_cmim w=16.28u l=16.28u

.nodeset v(xdut.v1p)=0.6 v(xdut.v1n)=0.6 v(outp)=0.6 v(outn)=0.6 v(xdut.p1)=0 v(xdut.p2)={vdd} v(xdut.p1b)={vdd} v(xdut.p2b)=0

.control
save v(xdut.strobe) v(tinj) v(win_hi) v(win_lo) v(xdut.vg1p) v(xdut.vg1n)
tran 0.1n 205n
write test_mode.raw v(xdut.strobe) v(tinj) v(win_hi) v(win_lo) v(xdut.vg1p) v(xdut.vg1n)
.endc
