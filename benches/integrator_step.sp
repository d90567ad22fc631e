first integrator step, 1 Vpp differential, one stretched active phase
.include spice/elerin_int1.spice
.include spice/elerin_clkgen.spice
.include spice/elerin_bias.spice
.include spice/elerin_tgate.spice

* the first integrator with its clock generator, its bias and the sampling branch of the
* second integrator as its load
.subckt int1_fixture vdd vss clk inp inn fbp fbn
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd vss elerin_clkgen
xbias vcm vcmx vbp vbn vdd vss elerin_bias
xint1 inp inn fbp fbn v1p v1n vg1p vg1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ vss vss vss vcm vcmx vbp vbn vdd vss elerin_int1
xs2p v1p c12bp p2 p2b vdd vss elerin_tgate wn=40u wp=80u
xm2p vcm c12bp p1 p1b vdd vss elerin_tgate wn=40u wp=80u
xc12p vg2p c12bp cap_cmim w=21.86u l=21.86u
xr2p vg2p p2e vcmx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u
xcr2p vg2p vcm cap_cmim w=48.6u l=48.6u
xs2n v1n c12bn p2 p2b vdd vss elerin_tgate wn=40u wp=80u
xm2n vcm c12bn p1 p1b vdd vss elerin_tgate wn=40u wp=80u
xc12n vg2n c12bn cap_cmim w=21.86u l=21.86u
xr2n vg2n p2e vcmx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u
xcr2n vg2n vcm cap_cmim w=48.6u l=48.6u
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* five ordinary cycles, then a 20 ns phase 2 in which the first integrator takes the step
.param per=10n tlong=20.5n
vclk clk0 0 pwl(0 {vdd} {0*per+per/2} {vdd} {0*per+per/2+50p} 0 {1*per} 0
+ {1*per+50p} {vdd} {1*per+per/2} {vdd} {1*per+per/2+50p} 0 {2*per} 0 {2*per+50p} {vdd}
+ {2*per+per/2} {vdd} {2*per+per/2+50p} 0 {3*per} 0 {3*per+50p} {vdd} {3*per+per/2} {vdd}
+ {3*per+per/2+50p} 0 {4*per} 0 {4*per+50p} {vdd} {4*per+per/2} {vdd}
+ {4*per+per/2+50p} 0 {4*per+per/2+tlong} 0 {4*per+per/2+tlong+50p} {vdd} {4*per+per+tlong} {vdd}
+ {4*per+per+tlong+50p} 0)
rclk clk0 clk 50

* input from -0.5 V to +0.5 V differential early in the phase 1 before the long phase;
* the feedback inputs hold the second integrator's output for a settled -0.5 V, so that
* the first integrator rests before the step and then moves by k_in times 1 V
vip inp0 0 pwl(0 0.35 {4*per+0.3n} 0.35 {4*per+0.35n} 0.85)
vin inn0 0 pwl(0 0.85 {4*per+0.3n} 0.85 {4*per+0.35n} 0.35)
rinp inp0 inp 100
rinn inn0 inn 100
vfp fbp0 0 0.85
vfn fbn0 0 0.35
rfp fbp0 fbp 100
rfn fbn0 fbn 100

xdut vdd vss clk inp inn fbp fbn int1_fixture

* start with clk high, the first integrator in reset and its held outputs at mid-rail
.ic v(xdut.v1p)=0.6 v(xdut.v1n)=0.6
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.p1e)={vdd} v(xdut.p1eb)=0 v(xdut.p2e)=0 v(xdut.p2eb)={vdd}
.nodeset v(xdut.xclk.ck)={vdd} v(xdut.xclk.ckb)=0 v(xdut.xclk.s2e)={vdd} v(xdut.xclk.x2)=0
.nodeset v(xdut.xclk.s2)={vdd} v(xdut.xclk.q2)={vdd} v(xdut.xclk.s1e)=0 v(xdut.xclk.x1)={vdd}
.nodeset v(xdut.xclk.s1)=0 v(xdut.xclk.q1)=0

.control
set num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.p2)
tran 0.05n 80n
write integrator_step.raw v(xdut.v1p) v(xdut.v1n) v(xdut.p2)

* the 150 MS/s record serves a stretch row at the corners alone, so mismatch samples leave
* it out, and the shell script that tells them apart writes the script sourced here
shell sh $ROOT/benches/stretch_record.sh
source stretch_record.ngc
if $?stretch_record
  alterparam per=6.667n
  reset
  tran 0.05n 60n
  write integrator_step_150m.raw v(xdut.v1p) v(xdut.v1n) v(xdut.p2)
end

rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
