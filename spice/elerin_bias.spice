.subckt elerin_bias vcm vcmx vbp vbn vdd vss

* mid-rail divider
xrcmt vdd vcm vss rppd w=1u l=23u b=1
xrcmb vcm vss vss rppd w=1u l=23u b=1
xccm vcm vss cap_cmim w=36.5u l=36.5u

* stage-one replica, two copies of the ring amplifier input inverter
xr1n1 vcmx vcmx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1p1 vcmx vcmx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1n2 vcmx vcmx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1p2 vcmx vcmx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccmx vcmx vss cap_cmim w=36.5u l=36.5u

* stage-two replica
xr2n vt2 vt2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2p vt2 vt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dead-zone levels, about 4 uA down each side of the replica node
xrnt vdd vbn vss rppd w=0.5u l=24.5u b=9
xrns vbn vt2 vss rppd w=0.5u l=18u b=1
xrps vt2 vbp vss rppd w=0.5u l=18u b=1
xrpb vbp vss vss rppd w=0.5u l=26.5u b=9
xcbn vbn vss cap_cmim w=31.6u l=31.6u
xcbp vbp vss cap_cmim w=31.6u l=31.6u

* wire load estimate
cw1 vcm vss 10f
cw2 vcmx vss 10f
cw3 vbp vss 5f
cw4 vbn vss 5f
cw5 vt2 vss 2f
.ends elerin_bias
