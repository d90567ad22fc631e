.subckt elerin_window vgp vgn strobe az en win_hi win_lo vdd vss

* latch clock, strobe gated by en
xienn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xienp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xckn1 clockb strobe ckm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xckn2 ckm en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xckp1 clockb strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xckp2 clockb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xickn clock clockb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xickp clock clockb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* auto-zero while az is high and the gated strobe low, so that a strobe toggling with en
* low reaches no node past the clock gate
xiazn azb az vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiazp azb az vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xazn1 zero1 azb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xazn2 zero1 clock vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xazn3 zero1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xazp1 zero1 azb azm1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xazp2 azm1 clock azm2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xazp3 azm2 enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xiz1n zero1b zero1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiz1p zero1b zero1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* second stage release, six gate delays late
* the second stage is released after the first so that it absorbs the first stage's switch charge
xidl1n late1 zero1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidl1p late1 zero1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xidl2n late2 late1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidl2p late2 late1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xidl3n late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidl3p late3 late2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnz2n1 zero2b zero1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnz2n2 zero2b late3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnz2p1 zero2b zero1 nz2m vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xnz2p2 nz2m late3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xiz2n zero2 zero2b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiz2p zero2 zero2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* threshold taps, stepped after both releases
* each tap steps by about vdd * ca / (ca + cb + 2 ct), and the thresholds are 2 * step * ct / cin at the
* input, so they depend on capacitor ratios and vdd only
xnprn1 preset_b zero2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnprn2 preset_b enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnprp1 preset_b zero2 nprm vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnprp2 nprm enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xiprn preset preset_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiprp preset preset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xist1n late4 preset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xist1p late4 preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xist2n stepdn late4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xist2p stepdn late4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xist3n stepup stepdn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xist3p stepup stepdn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcau tapup stepup cap_cmim w=1.14u l=1.14u
xcbu tapup vss cap_cmim w=3.34u l=3.34u
xcad tapdn stepdn cap_cmim w=1.14u l=1.14u
xcbd tapdn vss cap_cmim w=3.34u l=3.34u
xrsu tapup preset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsd tapdn preset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* upper path input coupling
xcinph gph vgp cap_cmim w=3.6u l=3.6u
xctph gph tapdn cap_cmim w=1.14u l=1.14u
xcinnh gnh vgn cap_cmim w=3.6u l=3.6u
xctnh gnh tapup cap_cmim w=1.14u l=1.14u

* upper path first stage, auto-zeroed inverters
xaphn oph gph vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xaphp oph gph vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xsphn gph zero1 oph vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsphp gph zero1b oph vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoph gph enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xanhn onh gnh vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xanhp onh gnh vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xsnhn gnh zero1 onh vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnhp gnh zero1b onh vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xonh gnh enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* upper path second stage, differential pair auto-zeroed as diodes
xc2ph hph oph cap_cmim w=3.6u l=3.6u
xmph dph hph tailh vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlph vdd dph vss rppd w=0.5u l=19.08u b=3
xtphn hph zero2 dph vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtphp hph zero2b dph vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfph hph enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2nh hnh onh cap_cmim w=3.6u l=3.6u
xmnh dnh hnh tailh vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlnh vdd dnh vss rppd w=0.5u l=19.08u b=3
xtnhn hnh zero2 dnh vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtnhp hnh zero2b dnh vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfnh hnh enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrth tailh vss vss rppd w=0.5u l=15.27u b=1

* upper latch
xtlh sh clock vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1h x1h dph sh vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xi2h x2h dnh sh vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn1h qnh qph x1h vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2h qph qnh x2h vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1h qnh qph vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2h qph qnh vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1h qnh clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2h qph clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3h x1h clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4h x2h clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiohn win_hi qnh vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiohp win_hi qnh vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiqhn balanceh qph vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqhp balanceh qph vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lower path input coupling
xcinpl gpl vgp cap_cmim w=3.6u l=3.6u
xctpl gpl tapup cap_cmim w=1.14u l=1.14u
xcinnl gnl vgn cap_cmim w=3.6u l=3.6u
xctnl gnl tapdn cap_cmim w=1.14u l=1.14u

* lower path first stage, auto-zeroed inverters
xapln opl gpl vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xaplp opl gpl vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xspln gpl zero1 opl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsplp gpl zero1b opl vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopl gpl enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xanln onl gnl vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xanlp onl gnl vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xsnln gnl zero1 onl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnlp gnl zero1b onl vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xonl gnl enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lower path second stage, differential pair auto-zeroed as diodes
xc2pl hpl opl cap_cmim w=3.6u l=3.6u
xmpl dpl hpl taill vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlpl vdd dpl vss rppd w=0.5u l=19.08u b=3
xtpln hpl zero2 dpl vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtplp hpl zero2b dpl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfpl hpl enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2nl hnl onl cap_cmim w=3.6u l=3.6u
xmnl dnl hnl taill vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlnl vdd dnl vss rppd w=0.5u l=19.08u b=3
xtnln hnl zero2 dnl vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtnlp hnl zero2b dnl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfnl hnl enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrtl taill vss vss rppd w=0.5u l=15.27u b=1

* lower latch
xtll sl clock vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1l x1l dnl sl vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xi2l x2l dpl sl vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn1l qnl qpl x1l vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2l qpl qnl x2l vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1l qnl qpl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2l qpl qnl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1l qnl clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2l qpl clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3l x1l clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4l x2l clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xioln win_lo qnl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiolp win_lo qnl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiqln balancel qpl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqlp balancel qpl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
cw1 vgp vss 3f
cw2 vgn vss 3f
cw3 gph vss 1f
cw4 oph vss 1f
cw5 hph vss 1f
cw6 dph vss 2f
cw7 gnh vss 1f
cw8 onh vss 1f
cw9 hnh vss 1f
cw10 dnh vss 2f
cw11 qnh vss 2f
cw12 qph vss 2f
cw13 gpl vss 1f
cw14 opl vss 1f
cw15 hpl vss 1f
cw16 dpl vss 2f
cw17 gnl vss 1f
cw18 onl vss 1f
cw19 hnl vss 1f
cw20 dnl vss 2f
cw21 qnl vss 2f
cw22 qpl vss 2f
cw23 tapup vss 1f
cw24 tapdn vss 1f
cw25 clock vss 5f
cw26 zero1 vss 3f
cw27 zero1b vss 3f
cw28 zero2 vss 3f
cw29 zero2b vss 3f
cw30 win_hi vss 3f
cw31 win_lo vss 3f
.ends elerin_window
