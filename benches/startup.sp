bias start-up from a supply ramp

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 2
x1 vcm vcmx vbp vbn vdd 0 elerin_bias

* next-stage loads
cvcm vcm 0 2p
cvcmx vcmx 0 2p
cvbp vbp 0 50f
cvbn vbn 0 50f

.control
set num_threads=1
save v(vcm) v(vcmx) v(vbp) v(vbn) i(vsup)
tran 1n 10u 0 2n

* final values from the last point
let last = length(time) - 1
let final_vcm = v(vcm)[last]
let final_vcmx = v(vcmx)[last]
let final_vbp = v(vbp)[last]
let final_vbn = v(vbn)[last]
let bias_ua = -i(vsup)[last] * 1e6

* last instant any output is more than 2 mV from its final value
let off = (abs(v(vcm) - final_vcm) gt 2m) + (abs(v(vcmx) - final_vcmx) gt 2m) + (abs(v(vbp) - final_vbp) gt 2m) + (abs(v(vbn) - final_vbn) gt 2m)
let start_us = vecmax(time * (off gt 0)) * 1e6

* node vectors are overwritten only after their last use
let vos_mv = (final_vbn - final_vbp) / 2 * 1e3
let vcm = final_vcm
let vcmx = final_vcmx
let vbp = final_vbp
let vbn = final_vbn
print vcm vcmx vbp vbn vos_mv bias_ua start_us
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
