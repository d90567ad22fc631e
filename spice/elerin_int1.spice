.subckt elerin_int1 inp inn fbp fbn outp outn vgp vgn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ tinj tpol test_en vcm vcmx vbp vbn vdd vss

* sampling branches, p side; Cs, Cfb, Ct, Ca and Cb share the top plate tp
xsinp inp sbp p1n p1nb vdd vss elerin_tgate wn=10u wp=20u
xstcp vcm sbp p1t p1tb vdd vss elerin_tgate wn=4u wp=8u
xscmp vcm sbp p2 p2b vdd vss elerin_tgate wn=10u wp=20u
xcsp tp sbp cap_cmim w=17.27u l=17.27u   ; 450 fF, kT/C budget
xsfbp fbp fbbp p1 p1b vdd vss elerin_tgate wn=10u wp=20u
xsfcp vcm fbbp p2 p2b vdd vss elerin_tgate wn=10u wp=20u
xcfbp tp fbbp cap_cmim w=17.27u l=17.27u   ; k1 = 0.4
xctp tp tbp cap_cmim w=5.72u l=5.72u   ; 50 fF test step
xtvp tbp hib vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgp tbp lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmp vcm tbp idle idleb vdd vss elerin_tgate wn=1u wp=2u
xcap tp abp cap_cmim w=12.6u l=12.6u   ; 240 fF, common-mode leak 0.7 with Cb
xsaop outp abp p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsamp vcm abp p1 p1b vdd vss elerin_tgate wn=2u wp=4u
xcbp tp bbp cap_cmim w=12.6u l=12.6u   ; cross-coupled, cancels Ca for the difference
xsbop outn bbp p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsbmp vcm bbp p1 p1b vdd vss elerin_tgate wn=2u wp=4u
xstxp vcmx tp p1e p1eb vdd vss elerin_tgate wn=10u wp=20u
xstgp vgp tp p2 p2b vdd vss elerin_tgate wn=10u wp=20u

* sampling branches, n side
xsinn inn sbn p1n p1nb vdd vss elerin_tgate wn=10u wp=20u
xstcn vcm sbn p1t p1tb vdd vss elerin_tgate wn=4u wp=8u
xscmn vcm sbn p2 p2b vdd vss elerin_tgate wn=10u wp=20u
xcsn tn sbn cap_cmim w=17.27u l=17.27u
xsfbn fbn fbbn p1 p1b vdd vss elerin_tgate wn=10u wp=20u
xsfcn vcm fbbn p2 p2b vdd vss elerin_tgate wn=10u wp=20u
xcfbn tn fbbn cap_cmim w=17.27u l=17.27u
xctn tn tbn cap_cmim w=5.72u l=5.72u
xtvn tbn lob vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgn tbn hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmn vcm tbn idle idleb vdd vss elerin_tgate wn=1u wp=2u
xcan tn abn cap_cmim w=12.6u l=12.6u
xsaon outn abn p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsamn vcm abn p1 p1b vdd vss elerin_tgate wn=2u wp=4u
xcbn tn bbn cap_cmim w=12.6u l=12.6u
xsbon outp bbn p2 p2b vdd vss elerin_tgate wn=4u wp=8u
xsbmn vcm bbn p1 p1b vdd vss elerin_tgate wn=2u wp=4u
xstxn vcmx tn p1e p1eb vdd vss elerin_tgate wn=10u wp=20u
xstgn vgn tn p2 p2b vdd vss elerin_tgate wn=10u wp=20u

* integrating capacitors and ring amplifiers, active in phase 2
xcip vgp outp cap_cmim w=27.33u l=27.33u   ; 1.125 pF, k_in = Cs/Ci1 = 0.4
xcin vgn outn cap_cmim w=27.33u l=27.33u
xrap vgp outp p2b p2 vbp vbn vdd vss elerin_ringamp
xran vgn outn p2b p2 vbp vbn vdd vss elerin_ringamp

* test-mode gating: the input is replaced by vcm, Ct samples a rail on inject cycles
xteb1 teb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xteb2 teb test_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn1 p1n p1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn2 p1n test_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn3 p1n p1b pn3 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpn4 pn3 test_en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpnb1 p1nb p1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnb2 p1nb p1n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
xidb1 idleb idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xidb2 idleb idle vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

* wire load estimate
cw1 tp vss 20f
cw2 tn vss 20f
cw3 vgp vss 10f
cw4 vgn vss 10f
cw5 outp vss 20f
cw6 outn vss 20f
cw7 sbp vss 10f
cw8 sbn vss 10f
cw9 fbbp vss 10f
cw10 fbbn vss 10f
.ends elerin_int1
