* cpump: current-steering charge pump, 4-bit current, replica-matched up current
.subckt cpump up upb dn dnb icp3 icp2 icp1 icp0 nbias pbias out vdd vss

* code inverters
Nci3_p icpb3 icp3 vdd vdd pmos_rvt l=20n nfin=1
Nci3_n icpb3 icp3 vss vss nmos_rvt l=20n nfin=1
Nci2_p icpb2 icp2 vdd vdd pmos_rvt l=20n nfin=1
Nci2_n icpb2 icp2 vss vss nmos_rvt l=20n nfin=1
Nci1_p icpb1 icp1 vdd vdd pmos_rvt l=20n nfin=1
Nci1_n icpb1 icp1 vss vss nmos_rvt l=20n nfin=1
Nci0_p icpb0 icp0 vdd vdd pmos_rvt l=20n nfin=1
Nci0_n icpb0 icp0 vss vss nmos_rvt l=20n nfin=1

* Source gates: a set bit passes the bias to its sources, a clear bit holds them off. Gating the gates
* rather than the drains leaves no switch in the current path, which has no headroom to spare.
Ngn3_s ng3 icp3 nbias vss nmos_slvt l=20n nfin=1
Ngn3_k ng3 icpb3 vss vss nmos_rvt l=20n nfin=1
Ngp3_s pg3 icpb3 pctl vdd pmos_slvt l=20n nfin=1
Ngp3_k pg3 icp3 vdd vdd pmos_rvt l=20n nfin=1
Ngn2_s ng2 icp2 nbias vss nmos_slvt l=20n nfin=1
Ngn2_k ng2 icpb2 vss vss nmos_rvt l=20n nfin=1
Ngp2_s pg2 icpb2 pctl vdd pmos_slvt l=20n nfin=1
Ngp2_k pg2 icp2 vdd vdd pmos_rvt l=20n nfin=1
Ngn1_s ng1 icp1 nbias vss nmos_slvt l=20n nfin=1
Ngn1_k ng1 icpb1 vss vss nmos_rvt l=20n nfin=1
Ngp1_s pg1 icpb1 pctl vdd pmos_slvt l=20n nfin=1
Ngp1_k pg1 icp1 vdd vdd pmos_rvt l=20n nfin=1
Ngn0_s ng0 icp0 nbias vss nmos_slvt l=20n nfin=1
Ngn0_k ng0 icpb0 vss vss nmos_rvt l=20n nfin=1
Ngp0_s pg0 icpb0 pctl vdd pmos_slvt l=20n nfin=1
Ngp0_k pg0 icp0 vdd vdd pmos_rvt l=20n nfin=1

* Unit source: 16 fins at 40 nm for 6.25 uA, in weak inversion, saturated from about 0.12 V at ss.
* The area is for matching (main against replica), not for current. Code 8 gives 50 uA.
Nsn3 nx ng3 vss vss nmos_rvt l=40n nfin=128
Nsn2 nx ng2 vss vss nmos_rvt l=40n nfin=64
Nsn1 nx ng1 vss vss nmos_rvt l=40n nfin=32
Nsn0 nx ng0 vss vss nmos_rvt l=40n nfin=16
Nsp3 px pg3 vdd vdd pmos_rvt l=40n nfin=128
Nsp2 px pg2 vdd vdd pmos_rvt l=40n nfin=64
Nsp1 px pg1 vdd vdd pmos_rvt l=40n nfin=32
Nsp0 px pg0 vdd vdd pmos_rvt l=40n nfin=16

* steering switches, sized for about 20 mV at code 8 on the window edges
Nswdn out dn nx vss nmos_slvt l=20n nfin=16
Nswdd dump dnb nx vss nmos_slvt l=20n nfin=16
Nswup out upb px vdd pmos_slvt l=20n nfin=20
Nswud dump up px vdd pmos_slvt l=20n nfin=20

* Replica of both arrays and their switches, same code. The matching amplifier holds rep at out by
* trimming the up sources, so up and down currents agree at the present vctrl. A plain mirror misses
* by up to 17 % on the window edges at ss. Crep is the loop's dominant pole.
Nrn3 rnx ng3 vss vss nmos_rvt l=40n nfin=128
Nrn2 rnx ng2 vss vss nmos_rvt l=40n nfin=64
Nrn1 rnx ng1 vss vss nmos_rvt l=40n nfin=32
Nrn0 rnx ng0 vss vss nmos_rvt l=40n nfin=16
Nrp3 rpx pg3 vdd vdd pmos_rvt l=40n nfin=128
Nrp2 rpx pg2 vdd vdd pmos_rvt l=40n nfin=64
Nrp1 rpx pg1 vdd vdd pmos_rvt l=40n nfin=32
Nrp0 rpx pg0 vdd vdd pmos_rvt l=40n nfin=16
Nrs_n rep vdd rnx vss nmos_slvt l=20n nfin=16
Nrs_p rep vss rpx vdd pmos_slvt l=20n nfin=20
Crep rep vss {2p*cscale}

* Up source gate: a half-unit diode that the matching amplifier pulls on. The diode sets pctl at
* power-up and whenever the amplifier is off, so the up sources never start fully on.
Npd pctl pctl vdd vdd pmos_rvt l=40n nfin=8
Npb pctl nbias vss vss nmos_rvt l=40n nfin=8

* matching amplifier, NMOS and PMOS pairs for the whole window: rep above out raises pctl
Nman_t mant nbias vss vss nmos_rvt l=40n nfin=16
Nman_a mana rep mant vss nmos_slvt l=40n nfin=8
Nman_b manb out mant vss nmos_slvt l=40n nfin=8
Nman_da mana mana vdd vdd pmos_slvt l=40n nfin=8
Nman_db manb manb vdd vdd pmos_slvt l=40n nfin=8
Nman_sa pctl mana vdd vdd pmos_slvt l=40n nfin=8
Nman_sb manm manb vdd vdd pmos_slvt l=40n nfin=8
Nman_md manm manm vss vss nmos_slvt l=40n nfin=8
Nman_mo pctl manm vss vss nmos_slvt l=40n nfin=8
Nmap_t mapt pbias vdd vdd pmos_rvt l=40n nfin=8
Nmap_a mapa rep mapt vdd pmos_slvt l=40n nfin=8
Nmap_b mapb out mapt vdd pmos_slvt l=40n nfin=8
Nmap_da mapa mapa vss vss nmos_slvt l=40n nfin=8
Nmap_db mapb mapb vss vss nmos_slvt l=40n nfin=8
Nmap_sa pctl mapa vss vss nmos_slvt l=40n nfin=8
Nmap_sb mapm mapb vss vss nmos_slvt l=40n nfin=8
Nmap_md mapm mapm vdd vdd pmos_slvt l=40n nfin=8
Nmap_mo pctl mapm vdd vdd pmos_slvt l=40n nfin=8

* Dump buffer, the same amplifier as a unity-gain follower of out. Its 37.5 uA tails are set by
* transconductance: the idle difference of up and down current flows through it, and every mV
* between dump and out costs about 0.6 ps of static phase error at code 8.
Ndbn_t dbnt nbias vss vss nmos_rvt l=40n nfin=96
Ndbn_a dbna out dbnt vss nmos_slvt l=40n nfin=32
Ndbn_b dbnb dump dbnt vss nmos_slvt l=40n nfin=32
Ndbn_da dbna dbna vdd vdd pmos_slvt l=40n nfin=32
Ndbn_db dbnb dbnb vdd vdd pmos_slvt l=40n nfin=32
Ndbn_sa dump dbna vdd vdd pmos_slvt l=40n nfin=32
Ndbn_sb dbnm dbnb vdd vdd pmos_slvt l=40n nfin=32
Ndbn_md dbnm dbnm vss vss nmos_slvt l=40n nfin=32
Ndbn_mo dump dbnm vss vss nmos_slvt l=40n nfin=32
Ndbp_t dbpt pbias vdd vdd pmos_rvt l=40n nfin=48
Ndbp_a dbpa out dbpt vdd pmos_slvt l=40n nfin=32
Ndbp_b dbpb dump dbpt vdd pmos_slvt l=40n nfin=32
Ndbp_da dbpa dbpa vss vss nmos_slvt l=40n nfin=32
Ndbp_db dbpb dbpb vss vss nmos_slvt l=40n nfin=32
Ndbp_sa dump dbpa vss vss nmos_slvt l=40n nfin=32
Ndbp_sb dbpm dbpb vss vss nmos_slvt l=40n nfin=32
Ndbp_md dbpm dbpm vdd vdd pmos_slvt l=40n nfin=32
Ndbp_mo dump dbpm vdd vdd pmos_slvt l=40n nfin=32
Cdump dump vss {0.5p*cscale}

Cw_icpb3 icpb3 vss {cwire}
Cw_icpb2 icpb2 vss {cwire}
Cw_icpb1 icpb1 vss {cwire}
Cw_icpb0 icpb0 vss {cwire}
Cw_ng3 ng3 vss {cwire}
Cw_ng2 ng2 vss {cwire}
Cw_ng1 ng1 vss {cwire}
Cw_ng0 ng0 vss {cwire}
Cw_pg3 pg3 vss {cwire}
Cw_pg2 pg2 vss {cwire}
Cw_pg1 pg1 vss {cwire}
Cw_pg0 pg0 vss {cwire}
Cw_nx nx vss {cwire}
Cw_px px vss {cwire}
Cw_dump dump vss {cwire}
Cw_rnx rnx vss {cwire}
Cw_rpx rpx vss {cwire}
Cw_rep rep vss {cwire}
Cw_pctl pctl vss {cwire}
Cw_mant mant vss {cwire}
Cw_mana mana vss {cwire}
Cw_manb manb vss {cwire}
Cw_manm manm vss {cwire}
Cw_mapt mapt vss {cwire}
Cw_mapa mapa vss {cwire}
Cw_mapb mapb vss {cwire}
Cw_mapm mapm vss {cwire}
Cw_dbnt dbnt vss {cwire}
Cw_dbna dbna vss {cwire}
Cw_dbnb dbnb vss {cwire}
Cw_dbnm dbnm vss {cwire}
Cw_dbpt dbpt vss {cwire}
Cw_dbpa dbpa vss {cwire}
Cw_dbpb dbpb vss {cwire}
Cw_dbpm dbpm vss {cwire}
.ends cpump
