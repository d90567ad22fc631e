test window thresholds from an input staircase

.param vcmin=0.3 step=0.5m first=-26m count=105
.param pair=20n tend={pair*(count+2)}
.csparam tend={tend}
.param enable={vdd}

* supply ramp, so that the run starts from a plain operating point
vsup vdd 0 pwl(0 0 2n {vdd})

* clocks, cycle pairs of auto-zero then test
vstrobe strobe0 0 pulse(0 {vdd} 5n 50p 50p 5.45n 10n)
vaz az0 0 pulse(0 {vdd} 0 50p 50p 7.45n {pair})
ven en0 0 {enable}
rstrobe strobe0 strobe 50
raz az0 az 50
ren en0 en 50

* one level per test cycle, applied just after each auto-zero instant
vgate gate 0 pulse(0 1 {pair+5.5n} 100p 100p 9.9n {pair})
bdiff diff 0 v = v(gate) * ({first} + {step} * (floor((time - 4.5n) / {pair}) - 1))
bsrcp srcp 0 v = {vcmin} + v(diff) / 2
bsrcn srcn 0 v = {vcmin} - v(diff) / 2

* virtual grounds
* 330 ohm on 2.7 pF settles each level to 1e-4 in the 9.5 ns before its strobe,
* so that no residue of one level reaches the next auto-zero
rvgp srcp vgp 330
rvgn srcn vgn 330
cvgp vgp 0 2.7p
cvgn vgn 0 2.7p

x1 vgp vgn strobe az en win_hi win_lo vdd 0 elerin_window

* sequencer input load
cwhi win_hi 0 5f
cwlo win_lo 0 5f

.control
set num_threads=1
save v(vgp) v(vgn) v(strobe) v(az) v(win_hi) v(win_lo) i(vsup)
tran 0.5n $&tend
let vin = v(vgp) - v(vgn)
write window.raw vin v(strobe) v(az) v(win_hi) v(win_lo)
meas tran isup_on avg i(vsup) from=20n to=60n
let idd_on_ua = -isup_on * 1e6
print idd_on_ua

* window off
alterparam enable=0
reset
tran 0.5n 60n
meas tran isup_off avg i(vsup) from=20n to=60n
let idd_off_ua = -isup_off * 1e6
print idd_off_ua
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
