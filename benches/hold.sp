integrator hold through a 20 ns reset, outputs preset to 0.3 V and 0.9 V
.include spice/elerin_int1.spice
.include spice/elerin_int2.spice
.include spice/elerin.spice

vdd vdd 0 {vdd}
vss vss 0 0

* four ordinary cycles, a long phase 1 (first integrator in reset), a long phase 2 (second in reset)
vclk clk0 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0
+ 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 40n 0
+ 40.05n {vdd} 60.5n {vdd} 60.55n 0 65.5n 0 65.55n {vdd} 70.5n {vdd} 70.55n 0 91n 0 91.05n {vdd}
+ 96n {vdd} 96.05n 0)
rclk clk0 clk 50

vip inp0 0 0.6
vin inn0 0 0.6
rinp inp0 inp 100
rinn inn0 inn 100
vte test_en 0 0
vti tinj 0 0
vtp tpol 0 0

xdut vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo elerin

.include benches/filter_fixture.inc

* presets, each released 3 ns into its long reset; 40/80 um gates settle a held output
* within 1 mV in that time
vhi hi 0 0.9
vlo lo 0 0.3
vs1 s1 0 pwl(0 0 40.4n 0 40.45n {vdd} 43.4n {vdd} 43.45n 0)
vs1b s1b 0 pwl(0 {vdd} 40.4n {vdd} 40.45n 0 43.4n 0 43.45n {vdd})
vs2 s2 0 pwl(0 0 71n 0 71.05n {vdd} 74n {vdd} 74.05n 0)
vs2b s2b 0 pwl(0 {vdd} 71n {vdd} 71.05n 0 74n 0 74.05n {vdd})
xp1p hi xdut.v1p s1 s1b vdd vss elerin_tgate wn=40u wp=80u
xp1n lo xdut.v1n s1 s1b vdd vss elerin_tgate wn=40u wp=80u
xp2p hi outp s2 s2b vdd vss elerin_tgate wn=40u wp=80u
xp2n lo outn s2 s2b vdd vss elerin_tgate wn=40u wp=80u


.control
set num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
tran 0.05n 95n
meas tran r1p find v(xdut.v1p) at=43.3n
meas tran r1n find v(xdut.v1n) at=43.3n
meas tran r2p find v(outp) at=73.9n
meas tran r2n find v(outn) at=73.9n
meas tran a1p find v(xdut.v1p) at=45n
meas tran b1p find v(xdut.v1p) at=60n
meas tran a1n find v(xdut.v1n) at=45n
meas tran b1n find v(xdut.v1n) at=60n
meas tran a2p find v(outp) at=75.5n
meas tran b2p find v(outp) at=90.5n
meas tran a2n find v(outn) at=75.5n
meas tran b2n find v(outn) at=90.5n
let d1p = abs(b1p - a1p) * 1000
let d1n = abs(b1n - a1n) * 1000
let d2p = abs(b2p - a2p) * 1000
let d2n = abs(b2n - a2n) * 1000
let int1 = vector(2)
let int1[0] = d1p
let int1[1] = d1n
let int2 = vector(2)
let int2[0] = d2p
let int2[1] = d2n
let drift_int1_mv = vecmax(int1)
let drift_int2_mv = vecmax(int2)
let both = vector(2)
let both[0] = drift_int1_mv
let both[1] = drift_int2_mv
let drift_mv = vecmax(both)
* the presets must be reached before release, or the drift is not judged at 0.3 V and 0.9 V;
* the release then injects a few tens of millivolts
let miss = vector(4)
let miss[0] = abs(r1p - 0.9)
let miss[1] = abs(r1n - 0.3)
let miss[2] = abs(r2p - 0.9)
let miss[3] = abs(r2n - 0.3)
let preset_miss_mv = vecmax(miss) * 1000
print r1p r1n r2p r2n a1p a1n a2p a2n preset_miss_mv
if preset_miss_mv < 20
  print drift_int1_mv drift_int2_mv drift_mv
else
  echo "error: presets missed by $&preset_miss_mv mV, no drift figure"
end
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
