.subckt elerin_int2 inp inn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcmx vbp vbn vdd vss

* branches, p side; the top plates are the virtual ground itself
* every capacitor is 1.8 times the first cut's for the noise line
xsinp inp c12bp p2 p2b vdd vss elerin_tgate wn=40u wp=80u
xscmp vcm c12bp p1 p1b vdd vss elerin_tgate wn=40u wp=80u
xc12p vgp c12bp cap_cmim w=21.86u l=21.86u   ; 720 fF, k2 = C12/(Ci2+Cd-Cb) = 0.617
xsdop outp dbp p1 p1b vdd vss elerin_tgate wn=20u wp=40u
xsdmp vcm dbp p2 p2b vdd vss elerin_tgate wn=20u wp=40u
xcdp vgp dbp cap_cmim w=29.0u l=29.0u   ; 1.26 pF, damping and most of the common-mode leak, 1.5% under the LDI value to centre the 10 MHz gain over the corners
xsbop outn ebp p1 p1b vdd vss elerin_tgate wn=12u wp=24u
xsbmp vcm ebp p2 p2b vdd vss elerin_tgate wn=12u wp=24u
xcbp vgp ebp cap_cmim w=19.85u l=19.85u   ; 594 fF, cross-coupled, leaves rho = 0.43 for the difference

* branches, n side
xsinn inn c12bn p2 p2b vdd vss elerin_tgate wn=40u wp=80u
xscmn vcm c12bn p1 p1b vdd vss elerin_tgate wn=40u wp=80u
xc12n vgn c12bn cap_cmim w=21.86u l=21.86u
xsdon outn dbn p1 p1b vdd vss elerin_tgate wn=20u wp=40u
xsdmn vcm dbn p2 p2b vdd vss elerin_tgate wn=20u wp=40u
xcdn vgn dbn cap_cmim w=29.0u l=29.0u
xsbon outp ebn p1 p1b vdd vss elerin_tgate wn=12u wp=24u
xsbmn vcm ebn p2 p2b vdd vss elerin_tgate wn=12u wp=24u
xcbn vgn ebn cap_cmim w=19.85u l=19.85u

* virtual-ground reset to vcmx, open at the early phase for bottom-plate sampling
xrstp vgp p2e vcmx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u
xrstn vgn p2e vcmx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u

* integrating capacitors and ring amplifiers, transferring in phase 1
xcip vgp outp cap_cmim w=18.2u l=18.2u   ; 500 fF, rho = Ci2/(Ci2+Cd-Cb) = 0.43
xcin vgn outn cap_cmim w=18.2u l=18.2u
* as in the first integrator, the ring amplifiers run from the early phase's fall to its rise
xrap vgp outp p2e p2eb vbp vbn vdd vss elerin_ringamp
xran vgn outn p2e p2eb vbp vbn vdd vss elerin_ringamp

* wire load estimate
cw1 vgp vss 30f
cw2 vgn vss 30f
cw3 outp vss 20f
cw4 outn vss 20f
cw5 c12bp vss 10f
cw6 c12bn vss 10f

* the ring amplifiers' wire loads on vg and out; their inner nets a0, a1, gp and gn
* have none here, since the amplifier's schematic is now the drawn one's
cw7 vgp vss 5f
cw8 vgn vss 5f
cw9 outp vss 5f
cw10 outn vss 5f
.ends elerin_int2
