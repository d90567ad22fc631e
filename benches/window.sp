test window thresholds by a bisection search of the input level

.param vcmin=0.3 step=0.5m pair=20n
.param enable={vdd}
.csparam half={vdd/2}

* search grids of 128 steps, each centred on its nominal threshold
.param upper_first=-12m lower_first=-52m upper_index=64 lower_index=64
.param upper={upper_first + step*upper_index} lower={lower_first + step*lower_index}

* supply ramp, so that the run starts from a plain operating point
vsup vdd 0 pwl(0 0 2n {vdd})

* clocks, cycle pairs of auto-zero then test
vstrobe strobe0 0 pulse(0 {vdd} 5n 50p 50p 5.45n 10n)
vaz az0 0 pulse(0 {vdd} 0 50p 50p 7.45n {pair})
ven en0 0 {enable}
rstrobe strobe0 strobe 50
raz az0 az 50
ren en0 en 50

* a warm-up pair at zero input, then the upper level, then the lower level,
* each applied just after its auto-zero instant
vgate gate 0 pulse(0 1 {pair+5.5n} 100p 100p 9.9n {pair})
bdiff diff 0 v = v(gate) * (time < {2*pair} ? {upper} : {lower})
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

* bisection, 7 trials
* the bracket ends are grid indices kept in shell variables, because a vector
* made by let lives in one plot only and each tran starts a new one
set upper_below = 0
set upper_above = 128
set lower_below = 0
set lower_above = 128
set trial = 1
repeat 7
  let upper_index = floor(($upper_below + $upper_above) / 2)
  let lower_index = floor(($lower_below + $lower_above) / 2)
  alterparam upper_index = $&upper_index
  alterparam lower_index = $&lower_index
  reset
  tran 0.5n 61n
  let vin = v(vgp) - v(vgn)
  write window_{$trial}.raw vin v(strobe) v(az) v(win_hi) v(win_lo)

  * decisions 100 ps before the falling edges of the two test strobes
  meas tran upper_read find v(win_hi) at=40.425n
  meas tran lower_read find v(win_lo) at=60.425n
  if upper_read > half
    set upper_above = "$&upper_index"
  else
    set upper_below = "$&upper_index"
  end
  if lower_read > half
    set lower_below = "$&lower_index"
  else
    set lower_above = "$&lower_index"
  end

  if $trial = 1
    meas tran isup_on avg i(vsup) from=20n to=60n
    let idd_on_ua = -isup_on * 1e6
    print idd_on_ua
  end
  let next = $trial + 1
  set trial = "$&next"
end

* window off
alterparam enable=0
reset
tran 0.5n 60n
meas tran isup_off avg i(vsup) from=20n to=60n
let idd_off_ua = -isup_off * 1e6
print idd_off_ua
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
