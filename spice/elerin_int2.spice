.subckt elerin_int2 inp inn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcmx vbp vbn vdd vss

* sampling and damping branches, p side; C12, Cd and Cb share the top plate tp
xsinp inp c12bp p2 p2b vdd vss elerin_tgate wn=10u wp=20u
xscmp vcm c12bp p1 p1b vdd vss elerin_tgate wn=10u wp=20u
xc12p tp c12bp cap_cmim w=16.28u l=16.28u   ; 400 fF, k2 = C12/(Ci2+Cd) = 0.605
xsdop outp dbp p1 p1b vdd vss elerin_tgate wn=6u wp=12u
xsdmp vcm dbp p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xcdp tp dbp cap_cmim w=21.75u l=21.75u   ; 713 fF, damping Cd plus the own half of the common-mode leak
xsbop outn ebp p1 p1b vdd vss elerin_tgate wn=4u wp=8u
xsbmp vcm ebp p2 p2b vdd vss elerin_tgate wn=2u wp=4u
xcbp tp ebp cap_cmim w=14.78u l=14.78u   ; 330 fF, cross-coupled, leaves rho = 0.42 for the difference
xstxp vcmx tp p2e p2eb vdd vss elerin_tgate wn=10u wp=20u
xstgp vgp tp p1 p1b vdd vss elerin_tgate wn=10u wp=20u

* n side
xsinn inn c12bn p2 p2b vdd vss elerin_tgate wn=10u wp=20u
xscmn vcm c12bn p1 p1b vdd vss elerin_tgate wn=10u wp=20u
xc12n tn c12bn cap_cmim w=16.28u l=16.28u
xsdon outn dbn p1 p1b vdd vss elerin_tgate wn=6u wp=12u
xsdmn vcm dbn p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xcdn tn dbn cap_cmim w=21.75u l=21.75u
xsbon outp ebn p1 p1b vdd vss elerin_tgate wn=4u wp=8u
xsbmn vcm ebn p2 p2b vdd vss elerin_tgate wn=2u wp=4u
xcbn tn ebn cap_cmim w=14.78u l=14.78u
xstxn vcmx tn p2e p2eb vdd vss elerin_tgate wn=10u wp=20u
xstgn vgn tn p1 p1b vdd vss elerin_tgate wn=10u wp=20u

* integrating capacitors and ring amplifiers, active in phase 1
xcip vgp outp cap_cmim w=13.56u l=13.56u   ; 278 fF, rho = Ci2/(Ci2+Cd) = 0.42
xcin vgn outn cap_cmim w=13.56u l=13.56u
xrap vgp outp p1b p1 vbp vbn vdd vss elerin_ringamp
xran vgn outn p1b p1 vbp vbn vdd vss elerin_ringamp

* wire load estimate
cw1 tp vss 20f
cw2 tn vss 20f
cw3 vgp vss 10f
cw4 vgn vss 10f
cw5 outp vss 20f
cw6 outn vss 20f
cw7 c12bp vss 10f
cw8 c12bn vss 10f
.ends elerin_int2
