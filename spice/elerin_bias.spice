.subckt elerin_bias vcm vcmx vbp vbn vdd vss

* mid-rail divider, three times the first cut's resistance to pay for the fine paths
xrcmt vdd vcm vss rppd w=1u l=69u b=1
xrcmb vcm vss vss rppd w=1u l=69u b=1
xccm vcm vss cap_cmim w=36.5u l=36.5u

* virtual-ground level, under a fifth of the supply, where an nmos reset switch still conducts at ss_cold
xrcxt vdd vcmx vss rppd w=1u l=103.5u b=2
xrcxb vcmx vss vss rppd w=1u l=34.5u b=1
xccmx vcmx vss cap_cmim w=36.5u l=36.5u

* stage-two replica
xr2n1 vt2 vt2 vss vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xr2p1 vt2 vt2 vdd vdd sg13_lv_pmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcvt2 vt2 vss cap_cmim w=10u l=10u

* dead-zone levels, about 5 uA through 12 kohm each side of the replica node
xrnt vdd vbn vss rppd w=0.5u l=24.5u b=9
xrns vbn vt2 vss rppd w=0.5u l=12u b=1   ; Vos about 50 mV, so the fine path's overshoot at ss_cold stays inside the dead zone
xrps vt2 vbp vss rppd w=0.5u l=12u b=1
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
