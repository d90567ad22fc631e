.subckt elerin vdd vss clk inp inn outp outn test_en tinj tpol win_hi win_lo

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe vdd vss elerin_clkgen
xbias vcm vcmx vbp vbn vdd vss elerin_bias

* damped LDI loop, cross-coupled feedback from the second integrator
xint1 inp inn outn outp v1p v1n vg1p vg1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ inj tpol test_en vcm vcmx vbp vbn vdd vss elerin_int1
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

* tinj latched while p1e is high
* The sequencer moves tinj inside the tail of phase 2, so the Ct bottom plates are released
* only once the reset holds the first integrator's virtual grounds.
xqin tinj injm p1e p1eb vdd vss elerin_tgate wn=0.5u wp=1u
xq1n injb injm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq1p injb injm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2n inj injb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives the 16 um of Ct pass-gate pmos
xq2p inj injb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqfb inj injm p1eb p1e vdd vss elerin_tgate wn=0.5u wp=1u

* test-mode divider on vcm
* In test mode the input capacitors no longer tie vcm to the input, and the switched
* branches pull it toward the integrators' common mode with about 0.7 mS, so a divider of
* 1 mS holds it while test_en is high.
xdvp dvp teb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
xdvt dvp vcm vss rppd w=2u l=15u b=0   ; 2 kohm a side
xdvb vcm dvn vss rppd w=2u l=15u b=0
xdvn dvn test_en vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wire load estimate
cw1 v1p vss 30f
cw2 v1n vss 30f
cw3 outp vss 30f
cw4 outn vss 30f
cw5 vcm vss 50f
cw6 vcmx vss 50f
cw7 vg1p vss 30f
cw8 vg1n vss 30f
cw9 inj vss 10f
.ends elerin
