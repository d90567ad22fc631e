switch on-resistance per use

* switch sizes as the integrators place them
.param wn_in=50u wp_in=100u
.param wn_cm=50u wp_cm=100u
.param wn_fb=50u wp_fb=100u
.param wn_v1=40u wp_v1=80u
.param wn_rst=20u wp_rst=40u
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
vd_rst b_rst a -1m
x_rst a b_rst on onb vdd 0 elerin_tgate wn={wn_rst} wp={wp_rst}
* virtual-ground reset, an nmos alone
vd_top b_top a -1m
x_top b_top on a 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u

* the capacitors each switch serves, as drawn, measured at the corner by a 1 V/ns ramp
vramp ramp 0 pwl(0 0 1n 1)
vcs ramp cs_t 0
xcs cs_t 0 cap_cmim w=17.27u l=17.27u
vc12 ramp c12_t 0
xc12 c12_t 0 cap_cmim w=21.86u l=21.86u
vcd ramp cd_t 0
xcd cd_t 0 cap_cmim w=29.0u l=29.0u
* the first integrator's virtual ground: Cs, Cfb, Ct, Ca, Cb and Ci1
vcvg ramp cvg_t 0
xvg1 cvg_t 0 cap_cmim w=17.27u l=17.27u
xvg2 cvg_t 0 cap_cmim w=17.27u l=17.27u
xvg3 cvg_t 0 cap_cmim w=15.22u l=15.22u
xvg4 cvg_t 0 cap_cmim w=12.6u l=12.6u
xvg5 cvg_t 0 cap_cmim w=12.6u l=12.6u
xvg6 cvg_t 0 cap_cmim w=27.33u l=27.33u

.control
set num_threads=1
tran 10p 1n
let c_s = abs(i(vcs)[length(time)-1]) / 1e9
let c_12 = abs(i(vc12)[length(time)-1]) / 1e9
let c_d = abs(i(vcd)[length(time)-1]) / 1e9
let c_vg = abs(i(vcvg)[length(time)-1]) / 1e9
save i(vd_in) i(vd_cm) i(vd_fb) i(vd_v1) i(vd_top) i(vd_rst)
dc va 0 $&vtop 5m

let ron_in = 1e-3/i(vd_in)
let ron_cm = 1e-3/i(vd_cm)
let ron_fb = 1e-3/i(vd_fb)
let ron_v1 = 1e-3/i(vd_v1)
let ron_top = 1e-3/i(vd_top)
let ron_rst = 1e-3/i(vd_rst)

* level ranges as sweep indices, 5 mV a point; the virtual ground sits at 0.15 to 0.35 V
let ron_in_max = vecmax(ron_in[60,180])
let ron_cm_max = vecmax(ron_cm[110,130])
let ron_fb_max = vecmax(ron_fb[50,190])
let ron_v1_max = vecmax(ron_v1[50,190])
let ron_top_max = vecmax(ron_top[30,70])
let ron_rst_max = vecmax(ron_rst[110,130])

let tau_in_ns = ron_in_max*tran1.c_s*1e9
let tau_cm_ns = ron_cm_max*tran1.c_s*1e9
let tau_fb_ns = ron_fb_max*tran1.c_s*1e9
let tau_v1_ns = ron_v1_max*tran1.c_12*1e9
let tau_top_ns = ron_top_max*tran1.c_vg*1e9
let tau_rst_ns = ron_rst_max*tran1.c_d*1e9

print tau_in_ns tau_cm_ns tau_fb_ns tau_v1_ns tau_top_ns tau_rst_ns
print ron_in_max ron_cm_max ron_fb_max ron_v1_max ron_top_max ron_rst_max
let cs_ff = tran1.c_s*1e15
let c12_ff = tran1.c_12*1e15
let cd_ff = tran1.c_d*1e15
let cvg_ff = tran1.c_vg*1e15
print cs_ff c12_ff cd_ff cvg_ff
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
