.subckt elerin_tgate a b on onb vdd vss wn=10u wp=20u
* fingers of 5 um at most, since one wide finger of the kit's lv devices
* conducts far less per micron near threshold than narrow ones
.param ngn={ceil(wn/5u-1e-3)} ngp={ceil(wp/5u-1e-3)}
xn a on b vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a onb b vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}

* the wiring of each use is estimated in the wire-load group of the block that places it
.ends
