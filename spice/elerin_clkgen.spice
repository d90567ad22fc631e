.subckt elerin_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd vss

* fingers of 5 um at most, since one wide finger of the kit's lv devices
* conducts far less per micron near threshold than narrow ones

* junction areas assume diffusion shared between fingers
.subckt nfet d g s b w=1u l=0.13u
.param nf={ceil(w/5u-1e-3)} wf={w/nf}
.param ja={wf*(0.34u+(nf-1)/2*0.38u)} jp={2*(wf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
xm d g s b sg13_lv_nmos w={w} l={l} ng={nf} as={ja} ad={ja} ps={jp} pd={jp}
.ends

.subckt pfet d g s b w=1u l=0.13u
.param nf={ceil(w/5u-1e-3)} wf={w/nf}
.param ja={wf*(0.34u+(nf-1)/2*0.38u)} jp={2*(wf*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
xm d g s b sg13_lv_pmos w={w} l={l} ng={nf} as={ja} ad={ja} ps={jp} pd={jp}
.ends

.subckt inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss nfet w={wn} l={l}
xp y a vdd vdd pfet w={wp} l={l}
.ends

* input b sits next to the output
.subckt nand2 a b y vdd vss wn=1u wp=1u
xnb y b m vss nfet w={wn}
xna m a vss vss nfet w={wn}
xpa y a vdd vdd pfet w={wp}
xpb y b vdd vdd pfet w={wp}
.ends

* y = not (c or (a and b))
.subckt aoi21 a b c y vdd vss wn=1u wp=2u wc=1u
xnb y b m vss nfet w={wn}
xna m a vss vss nfet w={wn}
xnc y c vss vss nfet w={wc}
xpa n a vdd vdd pfet w={wp}
xpb n b vdd vdd pfet w={wp}
xpc y c n vdd pfet w={wp}
.ends

* output pair from s: t is three inversions, c is a pass gate and two
* inversions, so both edges leave at about the same time
.subckt drive s t c q vdd vss w1n=1.5u w1p=3u w2n=6u w2p=14u w3n=24u w3p=64u wgn=1.4u wgp=3.0u
x1 s t1 vdd vss inv wn={w1n} wp={w1p}
x2 t1 q vdd vss inv wn={w2n} wp={w2p}
x3 q t vdd vss inv wn={w3n} wp={w3p}
xgn s vdd c1 vss nfet w={wgn}
xgp s vss c1 vdd pfet w={wgp}
x4 c1 c2 vdd vss inv wn={w2n} wp={w2p}
x5 c2 c vdd vss inv wn={w3n} wp={w3p}

* estimated wire loads
cw_t1 t1 vss 2f
cw_q q vss 4f
cw_c1 c1 vss 2f
cw_c2 c2 vss 4f
.ends

* clock input, the pass gate evens out the two paths
xck0 clk ck0 vdd vss inv wn=0.5u wp=1u
xck1 ck0 ck vdd vss inv wn=2u wp=4u
xckn clk vdd cg vss nfet w=0.5u
xckp clk vss cg vdd pfet w=1u
xck2 cg ckb vdd vss inv wn=2u wp=4u

* each side starts once the other side's late predriver has switched, and
* the final stages match, so the gap carries through to the outputs
xs1e ck q2 s1e vdd vss nand2 wn=4u wp=3u
xs1 ck q2 x1 s1 vdd vss aoi21 wn=4u wp=8u wc=1.5u
xs2e ckb q1 s2e vdd vss nand2 wn=4u wp=3u
xs2 ckb q1 x2 s2 vdd vss aoi21 wn=4u wp=8u wc=1.5u

* early lead
xl1 s1e x1 vdd vss inv wn=2u wp=4u
xl2 s2e x2 vdd vss inv wn=2u wp=4u

* phase drivers
xd1 s1 p1 p1b q1 vdd vss drive wgn=1.0u wgp=2.1u
xd1e s1e p1e p1eb q1e vdd vss drive
xd2 s2 p2 p2b q2 vdd vss drive wgn=1.0u wgp=2.1u
xd2e s2e p2e p2eb q2e vdd vss drive

* strobe follows p2eb
xst1 p2eb st vdd vss inv wn=1u wp=2u
xst2 st strobe vdd vss inv wn=3u wp=6u

* estimated wire loads
cw_ck ck vss 5f
cw_ckb ckb vss 5f
cw_q1 q1 vss 10f
cw_q2 q2 vss 10f
cw_s1 s1 vss 3f
cw_s1e s1e vss 3f
cw_s2 s2 vss 3f
cw_s2e s2e vss 3f
cw_x1 x1 vss 3f
cw_x2 x2 vss 3f
cw_st st vss 2f

.ends
