switch on-resistance per use

* switch sizes as the integrators use them
.param wn_in=10u wp_in=20u
.param wn_cm=10u wp_cm=20u
.param wn_fb=10u wp_fb=20u
.param wn_v1=10u wp_v1=20u
.param wn_top=10u wp_top=20u
.param wn_rst=4u wp_rst=8u
.csparam vtop={vdd}

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
va a 0 0

* each gate drops 1 mV into its own source
vd_in b_in a -1m
x_in a b_in on onb vdd 0 elerin_tgate wn={wn_in} wp={wp_in}
vd_cm b_cm a -1m
x_cm a b_cm on onb vdd 0 elerin_tgate wn={wn_cm} wp={wp_cm}
vd_fb b_fb a -1m
x_fb a b_fb on onb vdd 0 elerin_tgate wn={wn_fb} wp={wp_fb}
vd_v1 b_v1 a -1m
x_v1 a b_v1 on onb vdd 0 elerin_tgate wn={wn_v1} wp={wp_v1}
vd_top b_top a -1m
x_top a b_top on onb vdd 0 elerin_tgate wn={wn_top} wp={wp_top}
vd_rst b_rst a -1m
x_rst a b_rst on onb vdd 0 elerin_tgate wn={wn_rst} wp={wp_rst}

.control
set num_threads=1
save i(vd_in) i(vd_cm) i(vd_fb) i(vd_v1) i(vd_top) i(vd_rst)
dc va 0 $&vtop 5m

let ron_in = 1e-3/i(vd_in)
let ron_cm = 1e-3/i(vd_cm)
let ron_fb = 1e-3/i(vd_fb)
let ron_v1 = 1e-3/i(vd_v1)
let ron_top = 1e-3/i(vd_top)
let ron_rst = 1e-3/i(vd_rst)

* level ranges as sweep indices, 5 mV a point
let ron_in_max = vecmax(ron_in[60,180])
let ron_cm_max = vecmax(ron_cm[110,130])
let ron_fb_max = vecmax(ron_fb[50,190])
let ron_v1_max = vecmax(ron_v1[50,190])
let ron_top_max = vecmax(ron_top[90,140])
let ron_rst_max = vecmax(ron_rst[90,140])

let tau_in_ns = ron_in_max*0.45e-12*1e9
let tau_cm_ns = ron_cm_max*0.45e-12*1e9
let tau_fb_ns = ron_fb_max*0.45e-12*1e9
let tau_v1_ns = ron_v1_max*0.40e-12*1e9
* the first integrator's top plate carries Cs, Cfb, Ct, Ca and Cb
let tau_top_ns = ron_top_max*1.43e-12*1e9
let tau_rst_ns = ron_rst_max*0.71e-12*1e9

print tau_in_ns tau_cm_ns tau_fb_ns tau_v1_ns tau_top_ns tau_rst_ns
print ron_in_max ron_cm_max ron_fb_max ron_v1_max ron_top_max ron_rst_max
.endc
.end
