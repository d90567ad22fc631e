two-phase clock generator

.csparam vh={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}

* supply ramps up from zero, since the operating point fails to converge at ss_cold
vdd vddc 0 pwl(0 0 1n {vdd})
vclk clks 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clks clk 50

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vddc 0 elerin_clkgen

* switch gate loads
xc1 p1 0 cap_cmim w=20u l=20u
xc2 p1b 0 cap_cmim w=20u l=20u
xc3 p1e 0 cap_cmim w=20u l=20u
xc4 p1eb 0 cap_cmim w=20u l=20u
xc5 p2 0 cap_cmim w=20u l=20u
xc6 p2b 0 cap_cmim w=20u l=20u
xc7 p2e 0 cap_cmim w=20u l=20u
xc8 p2eb 0 cap_cmim w=20u l=20u
xc9 strobe 0 cap_cmim w=5.7u l=5.7u

.control
set num_threads=1
save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(strobe) i(vdd)
tran 5p 50n 0 10p uic

* clk rises at 32 ns (window a), falls at 37 ns (b) and rises again at 42 ns (c)
let bad = 0
foreach s p1 p1b p1e p1eb p2 p2b p2e p2eb
  let ta_$s = -1
  let tb_$s = -1
  meas tran ta_$s when v($s)=$&vh cross=1 from=32n
  meas tran tb_$s when v($s)=$&vh cross=1 from=37n
  if ta_$s < 0 | tb_$s < 0
    echo "error: no crossing of $s"
    let bad = bad + 1
  end
end
let tc_p2e = -1
meas tran tc_p2e when v(p2e)=$&vh cross=1 from=42n
if tc_p2e < 0
  echo "error: no crossing of p2e"
  let bad = bad + 1
end

* edges, rising in window a for the first group and falling for the second
let edge = 0
foreach s p1 p1e p2b p2eb strobe
  let ra_$s = -1
  let fb_$s = -1
  meas tran ra_$s trig v($s) val=$&vlo rise=1 td=32n targ v($s) val=$&vhi rise=1 td=32n
  meas tran fb_$s trig v($s) val=$&vhi fall=1 td=37n targ v($s) val=$&vlo fall=1 td=37n
  if ra_$s < 0 | fb_$s < 0
    echo "error: no edge of $s"
    let bad = bad + 1
  end
  if ra_$s > edge
    let edge = ra_$s
  end
  if fb_$s > edge
    let edge = fb_$s
  end
end
foreach s p1b p1eb p2 p2e
  let fa_$s = -1
  let rb_$s = -1
  meas tran fa_$s trig v($s) val=$&vhi fall=1 td=32n targ v($s) val=$&vlo fall=1 td=32n
  meas tran rb_$s trig v($s) val=$&vlo rise=1 td=37n targ v($s) val=$&vhi rise=1 td=37n
  if fa_$s < 0 | rb_$s < 0
    echo "error: no edge of $s"
    let bad = bad + 1
  end
  if fa_$s > edge
    let edge = fa_$s
  end
  if rb_$s > edge
    let edge = rb_$s
  end
end

let isupply = 1
meas tran isupply avg i(vdd) from=20n to=50n
if isupply > 0
  echo "error: supply current not measured"
  let bad = bad + 1
end

* gap from the last crossing of the side turning off to the first of the side turning on
let gap = 1
foreach on p1 p1b p1e p1eb
  foreach off p2 p2b p2e p2eb
    let g = ta_$on - ta_$off
    if g < gap
      let gap = g
    end
  end
end
foreach on p2 p2b p2e p2eb
  foreach off p1 p1b p1e p1eb
    let g = tb_$on - tb_$off
    if g < gap
      let gap = g
    end
  end
end

let skew = 0
foreach s p1 p1e p2 p2e
  let g = abs(ta_$s - ta_{$s}b)
  if g > skew
    let skew = g
  end
  let g = abs(tb_$s - tb_{$s}b)
  if g > skew
    let skew = g
  end
end

let lead = tb_p1 - tb_p1e
if ta_p2 - ta_p2e < lead
  let lead = ta_p2 - ta_p2e
end

* dead time between the late phases and the longer lead, for the phase budget
let late = ta_p1 - ta_p2
if tb_p2 - tb_p1 > late
  let late = tb_p2 - tb_p1
end
let longest = tb_p1 - tb_p1e
if ta_p2 - ta_p2e > longest
  let longest = ta_p2 - ta_p2e
end

if bad = 0
  let nonoverlap_ns = gap*1e9
  let lead_ns = lead*1e9
  let overhead_ns = (late + longest)*1e9
  let p1_to_p1e_ns = (tb_p1e - ta_p1)*1e9
  let p2_to_p2e_ns = (tc_p2e - tb_p2)*1e9
  let edge_ns = edge*1e9
  let skew_ns = skew*1e9
  let supply_ua = -isupply*1e6
  print nonoverlap_ns lead_ns overhead_ns p1_to_p1e_ns p2_to_p2e_ns edge_ns skew_ns supply_ua
else
  echo "error: $&bad measures failed, no figures"
end
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
