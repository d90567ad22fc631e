.subckt elerin_ringamp vg out rst rstb vbp vbn vdd vss

* stage one, auto-zeroed to its trip point during reset
xm1n a1 vg vss vss sg13_lv_nmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1p a1 vg vdd vdd sg13_lv_pmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xaz1n vg rst a1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaz1p vg rstb a1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* offset capacitors, dead zone stored as vbn - vbp
xcosp a1 in2p cap_cmim w=2.8u l=2.8u
xcosn a1 in2n cap_cmim w=2.8u l=2.8u
xsetpn in2p rst vbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetpp in2p rstb vbp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetnn in2n rst vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetnp in2n rstb vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage two, one inverter per output device
xm2pn gp in2p vss vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2pp gp in2p vdd vdd sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm2nn gn in2n vss vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2np gn in2n vdd vdd sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* output pair, near cut-off inside the dead zone
xmop out gp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmon out gn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output gates clamped off in reset, so the held output floats on its capacitor
xclp gp rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcln gn rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimate
cw1 a1 vss 3f
cw2 gp vss 2f
cw3 gn vss 2f
cw4 out vss 5f
cw5 vg vss 5f
.ends elerin_ringamp
