* next stage: a 0.4 pF sampling capacitor per side, reset to mid-rail in phase 2
vncm ncm 0 0.6
xlp outp lbp xdut.p1 xdut.p1b vdd vss elerin_tgate wn=10u wp=20u
xlrp ncm lbp xdut.p2 xdut.p2b vdd vss elerin_tgate wn=4u wp=8u
xclp lbp vss cap_cmim w=16.28u l=16.28u
xln outn lbn xdut.p1 xdut.p1b vdd vss elerin_tgate wn=10u wp=20u
xlrn ncm lbn xdut.p2 xdut.p2b vdd vss elerin_tgate wn=4u wp=8u
xcln lbn vss cap_cmim w=16.28u l=16.28u

* start with clk high: the first integrator in reset with its outputs held at mid-rail,
* the second active from mid-rail; the clock generator's latch is given the state that
* clk high implies, since without it the operating point fails at ss_cold
.ic v(xdut.v1p)=0.6 v(xdut.v1n)=0.6 v(outp)=0.6 v(outn)=0.6
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.p1e)={vdd} v(xdut.p1eb)=0 v(xdut.p2e)=0 v(xdut.p2eb)={vdd} v(xdut.strobe)={vdd}
.nodeset v(xdut.xclk.ck)={vdd} v(xdut.xclk.ckb)=0 v(xdut.xclk.s2e)={vdd} v(xdut.xclk.x2)=0
.nodeset v(xdut.xclk.s2)={vdd} v(xdut.xclk.q2)={vdd} v(xdut.xclk.s1e)=0 v(xdut.xclk.x1)={vdd}
.nodeset v(xdut.xclk.s1)=0 v(xdut.xclk.q1)=0
.nodeset v(xdut.azd)={vdd} v(xdut.azdb)=0 v(xdut.az)={vdd} v(xdut.strobeb)={vdd} v(xdut.strobet)=0

* whole-filter runs at reltol 1e-3: against the reference THD run at 1e-4 it moved THD by
* 0.08 dB and halved the ngspice time. Trapezoidal integration in place of gear moved the
* 10 MHz gain at tt by 0.004 dB and THD by 0.7 dB, and cut the ngspice time by a fifth,
* which keeps the sign-off inside its CPU budget
.option reltol=1e-3 method=trap
