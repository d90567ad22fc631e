.subckt elerin_int1 inp inn fbp fbn outp outn vgp vgn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ tinj tpol test_en vcm vcmx vbp vbn vdd vss

* branches, p side; the top plates are the virtual ground itself
* every capacitor is a whole number of 75 fF units of one common-centroid array
xsinp inp sbp p1n p1nb vdd vss elerin_tgate wn=50u wp=100u   ; 0.25 ns on Cs at ss_cold, wcs
xstcp vcm sbp p1t p1tb vdd vss elerin_tgate wn=4u wp=8u
xscmp vcm sbp p2 p2b vdd vss elerin_tgate wn=50u wp=100u
* Cs, 6 units (450 fF), kT/C budget
xcsp1 vgp sbp cap_cmim w=7.02u l=7.02u
xcsp2 vgp sbp cap_cmim w=7.02u l=7.02u
xcsp3 vgp sbp cap_cmim w=7.02u l=7.02u
xcsp4 vgp sbp cap_cmim w=7.02u l=7.02u
xcsp5 vgp sbp cap_cmim w=7.02u l=7.02u
xcsp6 vgp sbp cap_cmim w=7.02u l=7.02u
xsfbp fbp fbbp p1 p1b vdd vss elerin_tgate wn=50u wp=100u
xsfcp vcm fbbp p2 p2b vdd vss elerin_tgate wn=50u wp=100u
* Cfb, 6 units, k1 = Cfb/Ci1 = 0.4
xcfbp1 vgp fbbp cap_cmim w=7.02u l=7.02u
xcfbp2 vgp fbbp cap_cmim w=7.02u l=7.02u
xcfbp3 vgp fbbp cap_cmim w=7.02u l=7.02u
xcfbp4 vgp fbbp cap_cmim w=7.02u l=7.02u
xcfbp5 vgp fbbp cap_cmim w=7.02u l=7.02u
xcfbp6 vgp fbbp cap_cmim w=7.02u l=7.02u
* Ct, 5 units (375 fF), a dead ring amplifier moves its virtual ground past the window
xctp1 vgp tbp cap_cmim w=7.02u l=7.02u
xctp2 vgp tbp cap_cmim w=7.02u l=7.02u
xctp3 vgp tbp cap_cmim w=7.02u l=7.02u
xctp4 vgp tbp cap_cmim w=7.02u l=7.02u
xctp5 vgp tbp cap_cmim w=7.02u l=7.02u
xtvp tbp hib vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgp tbp lo vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtmp vcm tbp tinjb tinj vdd vss elerin_tgate wn=4u wp=8u
* Ca, 3 units (225 fF), common-mode leak with Cb
xcap1 vgp abp cap_cmim w=7.02u l=7.02u
xcap2 vgp abp cap_cmim w=7.02u l=7.02u
xcap3 vgp abp cap_cmim w=7.02u l=7.02u
xsaop outp abp p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsamp vcm abp p1 p1b vdd vss elerin_tgate wn=2u wp=4u
* Cb, 3 units, cross-coupled, cancels Ca for the difference
xcbp1 vgp bbp cap_cmim w=7.02u l=7.02u
xcbp2 vgp bbp cap_cmim w=7.02u l=7.02u
xcbp3 vgp bbp cap_cmim w=7.02u l=7.02u
xsbop outn bbp p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsbmp vcm bbp p1 p1b vdd vss elerin_tgate wn=2u wp=4u

* branches, n side
xsinn inn sbn p1n p1nb vdd vss elerin_tgate wn=50u wp=100u
xstcn vcm sbn p1t p1tb vdd vss elerin_tgate wn=4u wp=8u
xscmn vcm sbn p2 p2b vdd vss elerin_tgate wn=50u wp=100u
xcsn1 vgn sbn cap_cmim w=7.02u l=7.02u
xcsn2 vgn sbn cap_cmim w=7.02u l=7.02u
xcsn3 vgn sbn cap_cmim w=7.02u l=7.02u
xcsn4 vgn sbn cap_cmim w=7.02u l=7.02u
xcsn5 vgn sbn cap_cmim w=7.02u l=7.02u
xcsn6 vgn sbn cap_cmim w=7.02u l=7.02u
xsfbn fbn fbbn p1 p1b vdd vss elerin_tgate wn=50u wp=100u
xsfcn vcm fbbn p2 p2b vdd vss elerin_tgate wn=50u wp=100u
xcfbn1 vgn fbbn cap_cmim w=7.02u l=7.02u
xcfbn2 vgn fbbn cap_cmim w=7.02u l=7.02u
xcfbn3 vgn fbbn cap_cmim w=7.02u l=7.02u
xcfbn4 vgn fbbn cap_cmim w=7.02u l=7.02u
xcfbn5 vgn fbbn cap_cmim w=7.02u l=7.02u
xcfbn6 vgn fbbn cap_cmim w=7.02u l=7.02u
xctn1 vgn tbn cap_cmim w=7.02u l=7.02u
xctn2 vgn tbn cap_cmim w=7.02u l=7.02u
xctn3 vgn tbn cap_cmim w=7.02u l=7.02u
xctn4 vgn tbn cap_cmim w=7.02u l=7.02u
xctn5 vgn tbn cap_cmim w=7.02u l=7.02u
xtvn tbn lob vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgn tbn hi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtmn vcm tbn tinjb tinj vdd vss elerin_tgate wn=4u wp=8u

* on an inject cycle the two Ct meet at the midpoint of the rails they sampled, so the
* step is differential whatever vcm is
xtsh tbp tbn share shareb vdd vss elerin_tgate wn=4u wp=8u
xcan1 vgn abn cap_cmim w=7.02u l=7.02u
xcan2 vgn abn cap_cmim w=7.02u l=7.02u
xcan3 vgn abn cap_cmim w=7.02u l=7.02u
xsaon outn abn p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsamn vcm abn p1 p1b vdd vss elerin_tgate wn=2u wp=4u
xcbn1 vgn bbn cap_cmim w=7.02u l=7.02u
xcbn2 vgn bbn cap_cmim w=7.02u l=7.02u
xcbn3 vgn bbn cap_cmim w=7.02u l=7.02u
xsbon outp bbn p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsbmn vcm bbn p1 p1b vdd vss elerin_tgate wn=2u wp=4u

* virtual-ground reset to vcmx, open at the early phase for bottom-plate sampling
* an nmos alone, since vcmx sits near 0.3 V where it has 0.3 V more overdrive than at mid-rail
xrstp vgp p1e vcmx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u
xrstn vgn p1e vcmx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u

* integrating capacitors and ring amplifiers, transferring in phase 2
* Ci1, 15 units (1.125 pF), k_in = Cs/Ci1 = 0.4
xcip1 vgp outp cap_cmim w=7.02u l=7.02u
xcip2 vgp outp cap_cmim w=7.02u l=7.02u
xcip3 vgp outp cap_cmim w=7.02u l=7.02u
xcip4 vgp outp cap_cmim w=7.02u l=7.02u
xcip5 vgp outp cap_cmim w=7.02u l=7.02u
xcip6 vgp outp cap_cmim w=7.02u l=7.02u
xcip7 vgp outp cap_cmim w=7.02u l=7.02u
xcip8 vgp outp cap_cmim w=7.02u l=7.02u
xcip9 vgp outp cap_cmim w=7.02u l=7.02u
xcip10 vgp outp cap_cmim w=7.02u l=7.02u
xcip11 vgp outp cap_cmim w=7.02u l=7.02u
xcip12 vgp outp cap_cmim w=7.02u l=7.02u
xcip13 vgp outp cap_cmim w=7.02u l=7.02u
xcip14 vgp outp cap_cmim w=7.02u l=7.02u
xcip15 vgp outp cap_cmim w=7.02u l=7.02u
xcin1 vgn outn cap_cmim w=7.02u l=7.02u
xcin2 vgn outn cap_cmim w=7.02u l=7.02u
xcin3 vgn outn cap_cmim w=7.02u l=7.02u
xcin4 vgn outn cap_cmim w=7.02u l=7.02u
xcin5 vgn outn cap_cmim w=7.02u l=7.02u
xcin6 vgn outn cap_cmim w=7.02u l=7.02u
xcin7 vgn outn cap_cmim w=7.02u l=7.02u
xcin8 vgn outn cap_cmim w=7.02u l=7.02u
xcin9 vgn outn cap_cmim w=7.02u l=7.02u
xcin10 vgn outn cap_cmim w=7.02u l=7.02u
xcin11 vgn outn cap_cmim w=7.02u l=7.02u
xcin12 vgn outn cap_cmim w=7.02u l=7.02u
xcin13 vgn outn cap_cmim w=7.02u l=7.02u
xcin14 vgn outn cap_cmim w=7.02u l=7.02u
xcin15 vgn outn cap_cmim w=7.02u l=7.02u
* the ring amplifiers run while the virtual ground floats, from the early phase's fall to its
* rise, so their auto-zero and fine-path references are taken while the reset still holds the
* virtual ground, before any switch kicks it
xrap vgp outp p1e p1eb vbp vbn vdd vss elerin_ringamp
xran vgn outn p1e p1eb vbp vbn vdd vss elerin_ringamp

* test-mode gating: the input is replaced by vcm, Ct samples a rail on inject cycles
* the p1n drivers are sized for the 40/80 um input gates
xteb1 teb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xteb2 teb test_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn1 p1n p1b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpn2 p1n test_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn3 p1n p1b pn3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u
xpn4 pn3 test_en vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.96p ad=2.96p ps=20.7u pd=20.7u
xpnb1 p1nb p1n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpnb2 p1nb p1n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.68p ad=1.68p ps=9.36u pd=9.36u
xpt1 p1t p1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpt2 p1t teb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpt3 p1t p1b pt3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpt4 pt3 teb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptb1 p1tb p1t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xptb2 p1tb p1t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xid1 idle p1 id1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xid2 id1 tinj vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xid3 idle p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xid4 idle tinj vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtib1 tinjb tinj vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtib2 tinjb tinj vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh1 shareb tinj sh1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsh2 sh1 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsh3 shareb tinj vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsh4 shareb p2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshb1 share shareb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshb2 share shareb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp1 tpb tpol vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp2 tpb tpol vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi1 hi idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhi2 hi tpb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhi3 hi idle hi3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhi4 hi3 tpb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhib1 hib hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhib2 hib hi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo1 lo idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo2 lo tpol vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo3 lo idle lo3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlo4 lo3 tpol vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlob1 lob lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlob2 lob lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends elerin_int1
