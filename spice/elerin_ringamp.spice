.subckt elerin_ringamp vg out rst rstb vbp vbn vdd vss

* coupling from the virtual ground
* 20 units (1.5 pF) of the integrator's array, its auto-zero kT/C must stay under the noise line
xcc1 vg a0 cap_cmim w=7.02u l=7.02u
xcc2 vg a0 cap_cmim w=7.02u l=7.02u
xcc3 vg a0 cap_cmim w=7.02u l=7.02u
xcc4 vg a0 cap_cmim w=7.02u l=7.02u
xcc5 vg a0 cap_cmim w=7.02u l=7.02u
xcc6 vg a0 cap_cmim w=7.02u l=7.02u
xcc7 vg a0 cap_cmim w=7.02u l=7.02u
xcc8 vg a0 cap_cmim w=7.02u l=7.02u
xcc9 vg a0 cap_cmim w=7.02u l=7.02u
xcc10 vg a0 cap_cmim w=7.02u l=7.02u
xcc11 vg a0 cap_cmim w=7.02u l=7.02u
xcc12 vg a0 cap_cmim w=7.02u l=7.02u
xcc13 vg a0 cap_cmim w=7.02u l=7.02u
xcc14 vg a0 cap_cmim w=7.02u l=7.02u
xcc15 vg a0 cap_cmim w=7.02u l=7.02u
xcc16 vg a0 cap_cmim w=7.02u l=7.02u
xcc17 vg a0 cap_cmim w=7.02u l=7.02u
xcc18 vg a0 cap_cmim w=7.02u l=7.02u
xcc19 vg a0 cap_cmim w=7.02u l=7.02u
xcc20 vg a0 cap_cmim w=7.02u l=7.02u

* stage one, full supply, auto-zeroed in reset
* 5/10 um, the most that the power line leaves once the fine paths are in; its current sets
* the loop delay at ss_cold, where the trip-point overdrive is under 0.1 V
xm1n a1 a0 vss vss sg13_lv_nmos w=5u l=0.18u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1p a1 a0 vdd vdd sg13_lv_pmos w=10u l=0.18u ng=2 as=2.1p ad=2.1p ps=12.3u pd=12.3u
xaz1n a0 rst a1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaz1p a0 rstb a1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* offset capacitors, dead zone stored as vbn - vbp
xcosp a1 in2p cap_cmim w=2.8u l=2.8u
xcosn a1 in2n cap_cmim w=2.8u l=2.8u
xsetpn in2p rst vbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetpp in2p rstb vbp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetnn in2n rst vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetnp in2n rstb vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage two, one inverter per output device; 0.3 um keeps the gain to the gates above 80
xm2pn gp in2p vss vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm2pp gp in2p vdd vdd sg13_lv_pmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm2nn gn in2n vss vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm2np gn in2n vdd vdd sg13_lv_pmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* output pair, near cut-off inside the dead zone
xmop out gp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmon out gn vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u

* fine path, beside the pair, so the phase ends at the loop's linear equilibrium and not
* anywhere inside the dead zone; its elements are named xf, which the ringamp bench relies on
* to sweep the pair alone. a1 reaches the output non-inverted through a mirror, since one
* inverter from a1 would close a positive loop
* local replica: about 5 uA at every corner from the resistor, weak inversion for gm
xfr vdd vfn vss rppd w=0.5u l=160u b=1
xfb vfn vfn vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfbc vfn vss cap_cmim w=10u l=10u
* input set to the replica in reset, so it carries the sinks' current at the auto-zero point
xfc a1 fin cap_cmim w=5u l=5u   ; three times the input's gate
xfsn fin rst vfn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfsp fin rstb vfn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfi fd fin vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfd fd fd vdd vdd sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror of two against two replica sinks
xfm1 fo fd vdd vdd sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfm2 fo fd vdd vdd sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfk1 fo vfn vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfk2 fo vfn vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* output cut off in reset, so the hold is unchanged
xfon fo rstb out vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfop fo rst out vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output gates clamped off in reset, so the held output floats on its capacitor
xclp gp rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcln gn rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends elerin_ringamp
