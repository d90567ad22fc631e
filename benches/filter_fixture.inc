* next stage: a 0.4 pF sampling capacitor per side, reset to mid-rail in phase 2
vncm ncm 0 0.6
xlp outp lbp xdut.p1 xdut.p1b vdd vss elerin_tgate wn=10u wp=20u
xlrp ncm lbp xdut.p2 xdut.p2b vdd vss elerin_tgate wn=4u wp=8u
xclp lbp vss cap_cmim w=16.28u l=16.28u
xln outn lbn xdut.p1 xdut.p1b vdd vss elerin_tgate wn=10u wp=20u
xlrn ncm lbn xdut.p2 xdut.p2b vdd vss elerin_tgate wn=4u wp=8u
xcln lbn vss cap_cmim w=16.28u l=16.28u

* start with clk low: the clock generator's latch in the state that it implies, phase 2
* high, and the integrator outputs at mid-rail; without these the operating point fails
* at ss_cold
.nodeset v(xdut.v1p)=0.6 v(xdut.v1n)=0.6 v(outp)=0.6 v(outn)=0.6
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0
.nodeset v(xdut.p1e)=0 v(xdut.p1eb)={vdd} v(xdut.p2e)={vdd} v(xdut.p2eb)=0 v(xdut.strobe)=0
.nodeset v(xdut.xclk.ck)=0 v(xdut.xclk.ckb)={vdd} v(xdut.xclk.s1e)={vdd} v(xdut.xclk.x1)=0
.nodeset v(xdut.xclk.s1)={vdd} v(xdut.xclk.q1)={vdd} v(xdut.xclk.s2e)=0 v(xdut.xclk.x2)={vdd}
.nodeset v(xdut.xclk.s2)=0 v(xdut.xclk.q2)=0
.nodeset v(xdut.azd)={vdd} v(xdut.azdb)=0 v(xdut.az)={vdd}
