.subckt elerin vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd vss elerin_clkgen
xbias vcm vcmx vbp vbn vdd vss elerin_bias

* damped LDI loop, cross-coupled feedback from the second integrator
xint1 inp inn outn outp v1p v1n vg1p vg1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ tinj tpol test_en vcm vcmx vbp vbn vdd vss elerin_int1
xint2 v1p v1n outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vcm vcmx vbp vbn vdd vss elerin_int2

* self-test window, auto-zeroed on the cycles without injection
xwin vg1p vg1n strobet az test_en win_hi win_lo vdd vss elerin_window

* strobe gated by test_en
* a pass gate with a pull-down is used rather than a NAND, because the NAND's stack node
* would still be kicked by every strobe edge in normal operation
xten teb test_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtep teb test_en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsgt strobe strobet test_en teb vdd vss elerin_tgate wn=1u wp=2u
xsgo strobet teb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbn strobeb strobet vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbp strobeb strobet vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* az follows tinj while the strobe is high and holds while it is low, because tinj moves
* next to the clock's rising edge and the window's auto-zero control must not change while
* its latches are in reset
xtin tinjb tinj vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtip tinjb tinj vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlin tinjb azd strobet strobeb vdd vss elerin_tgate wn=0.5u wp=1u
xl1n azdb azd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1p azdb azd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2n az azdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2p az azdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfb az azd strobeb strobet vdd vss elerin_tgate wn=0.5u wp=1u

* wire load estimate
cw1 v1p vss 30f
cw2 v1n vss 30f
cw3 outp vss 30f
cw4 outn vss 30f
cw5 vcm vss 50f
cw6 vcmx vss 50f
cw7 vg1p vss 30f
cw8 vg1n vss 30f
.ends elerin
