* cpump: current-steering charge pump, 6-bit current, replica-matched up current
.subckt cpump up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out vdd vss

* code inverters
Nci5_p icpb5 icp5 vdd vdd pmos_rvt l=20n nfin=1
Nci5_n icpb5 icp5 vss vss nmos_rvt l=20n nfin=1
Nci4_p icpb4 icp4 vdd vdd pmos_rvt l=20n nfin=1
Nci4_n icpb4 icp4 vss vss nmos_rvt l=20n nfin=1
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
Ngn5_s ng5 icp5 nbias vss nmos_slvt l=20n nfin=1
Ngn5_k ng5 icpb5 vss vss nmos_rvt l=20n nfin=1
Ngp5_s pg5 icpb5 pctl vdd pmos_slvt l=20n nfin=1
Ngp5_k pg5 icp5 vdd vdd pmos_rvt l=20n nfin=1
Ngn4_s ng4 icp4 nbias vss nmos_slvt l=20n nfin=1
Ngn4_k ng4 icpb4 vss vss nmos_rvt l=20n nfin=1
Ngp4_s pg4 icpb4 pctl vdd pmos_slvt l=20n nfin=1
Ngp4_k pg4 icp4 vdd vdd pmos_rvt l=20n nfin=1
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

* Unit source: 32 fins at 160 nm for 3.125 uA, the bias diode's length and density, in weak
* inversion. With this unit the codes that hold the loop gain run from 10 (ss, 8 GHz) to 43 (ff,
* 5 GHz), inside 8 to 63. The down current moves by 0.3 % a mV per unit, so each unit has 256
* fin-gates. The PMOS units are 16 fins at 80 nm (64 fin-gates): only the replica's match to the
* main array counts on that side, and a longer PMOS would load pctl.
Nsn5 nx ng5 vss vss nmos_rvt l=160n nfin=1024
Nsn4 nx ng4 vss vss nmos_rvt l=160n nfin=512
Nsn3 nx ng3 vss vss nmos_rvt l=160n nfin=256
Nsn2 nx ng2 vss vss nmos_rvt l=160n nfin=128
Nsn1 nx ng1 vss vss nmos_rvt l=160n nfin=64
Nsn0 nx ng0 vss vss nmos_rvt l=160n nfin=32
Nsp5 px pg5 vdd vdd pmos_rvt l=80n nfin=512
Nsp4 px pg4 vdd vdd pmos_rvt l=80n nfin=256
Nsp3 px pg3 vdd vdd pmos_rvt l=80n nfin=128
Nsp2 px pg2 vdd vdd pmos_rvt l=80n nfin=64
Nsp1 px pg1 vdd vdd pmos_rvt l=80n nfin=32
Nsp0 px pg0 vdd vdd pmos_rvt l=80n nfin=16

* Steering switches kept at the first loop's size. Twice the up switch would hold the up current
* within 3 % of the down current at code 63, 0.8 vdd and ss with R 20 % low (18 % behind now), but
* its load on the PFD stretches the pulses, and the pump bench's worst phase error over the draws
* rose from 19 to 28 ps (tt).
Nswdn out dn nx vss nmos_slvt l=20n nfin=16
Nswdd dump dnb nx vss nmos_slvt l=20n nfin=16
Nswup out upb px vdd pmos_slvt l=20n nfin=20
Nswud dump up px vdd pmos_slvt l=20n nfin=20

* Replica of both arrays and their switches, same code and sizes. The matching amplifier holds rep
* at out by trimming the up sources, so up and down currents agree at the present vctrl. A plain
* mirror misses by up to 17 % on the window edges at ss. Crep is the loop's dominant pole.
Nrn5 rnx ng5 vss vss nmos_rvt l=160n nfin=1024
Nrn4 rnx ng4 vss vss nmos_rvt l=160n nfin=512
Nrn3 rnx ng3 vss vss nmos_rvt l=160n nfin=256
Nrn2 rnx ng2 vss vss nmos_rvt l=160n nfin=128
Nrn1 rnx ng1 vss vss nmos_rvt l=160n nfin=64
Nrn0 rnx ng0 vss vss nmos_rvt l=160n nfin=32
Nrp5 rpx pg5 vdd vdd pmos_rvt l=80n nfin=512
Nrp4 rpx pg4 vdd vdd pmos_rvt l=80n nfin=256
Nrp3 rpx pg3 vdd vdd pmos_rvt l=80n nfin=128
Nrp2 rpx pg2 vdd vdd pmos_rvt l=80n nfin=64
Nrp1 rpx pg1 vdd vdd pmos_rvt l=80n nfin=32
Nrp0 rpx pg0 vdd vdd pmos_rvt l=80n nfin=16
Nrs_n rep vdd rnx vss nmos_slvt l=20n nfin=16
Nrs_p rep vss rpx vdd pmos_slvt l=20n nfin=20
Crep rep vss {2p*cscale}

* Up source gate: a half-unit diode that the matching amplifier pulls on. The diode sets pctl at
* power-up and whenever the amplifier is off, so the up sources never start fully on. Both take the
* lengths of the units they stand for.
Npd pctl pctl vdd vdd pmos_rvt l=80n nfin=16
Npb pctl nbias vss vss nmos_rvt l=160n nfin=32

* Matching amplifier, NMOS and PMOS pairs for the whole window: rep above out raises pctl. Its offset
* moves up against down by under 0.1 % a mV, so only the tails change, to mirror at 160 nm.
Nman_t mant nbias vss vss nmos_rvt l=160n nfin=64
Nman_a mana rep mant vss nmos_slvt l=40n nfin=8
Nman_b manb out mant vss nmos_slvt l=40n nfin=8
Nman_da mana mana vdd vdd pmos_slvt l=40n nfin=8
Nman_db manb manb vdd vdd pmos_slvt l=40n nfin=8
Nman_sa pctl mana vdd vdd pmos_slvt l=40n nfin=8
Nman_sb manm manb vdd vdd pmos_slvt l=40n nfin=8
Nman_md manm manm vss vss nmos_slvt l=40n nfin=8
Nman_mo pctl manm vss vss nmos_slvt l=40n nfin=8
Nmap_t mapt pbias vdd vdd pmos_rvt l=160n nfin=32
Nmap_a mapa rep mapt vdd pmos_slvt l=40n nfin=8
Nmap_b mapb out mapt vdd pmos_slvt l=40n nfin=8
Nmap_da mapa mapa vss vss nmos_slvt l=40n nfin=8
Nmap_db mapb mapb vss vss nmos_slvt l=40n nfin=8
Nmap_sa pctl mapa vss vss nmos_slvt l=40n nfin=8
Nmap_sb mapm mapb vss vss nmos_slvt l=40n nfin=8
Nmap_md mapm mapm vdd vdd pmos_slvt l=40n nfin=8
Nmap_mo pctl mapm vdd vdd pmos_slvt l=40n nfin=8

* Dump buffer, the same amplifier as a unity-gain follower of out. Its 37.5 uA tails are set by
* transconductance: the idle difference of up and down current flows through it. Near either rail
* one half's tail collapses, and the other half alone has a systematic offset of 9 mV from its
* mirrors' unequal drain voltages. Its second mirror (sb into md) is cut to 24 fins, which cancels
* most of it: dump stays within 4 mV of out at the window edges and at 0.2 and 0.8 vdd, at every
* corner at 0 and 105 C (10 mV before). Every switching of nx and px between dump and out carries
* that offset times their capacitance into the filter, and the larger sources raised that charge.
Ndbn_t dbnt nbias vss vss nmos_rvt l=160n nfin=384
Ndbn_a dbna out dbnt vss nmos_slvt l=40n nfin=32
Ndbn_b dbnb dump dbnt vss nmos_slvt l=40n nfin=32
Ndbn_da dbna dbna vdd vdd pmos_slvt l=40n nfin=32
Ndbn_db dbnb dbnb vdd vdd pmos_slvt l=40n nfin=32
Ndbn_sa dump dbna vdd vdd pmos_slvt l=40n nfin=32
Ndbn_sb dbnm dbnb vdd vdd pmos_slvt l=40n nfin=24
Ndbn_md dbnm dbnm vss vss nmos_slvt l=40n nfin=32
Ndbn_mo dump dbnm vss vss nmos_slvt l=40n nfin=32
Ndbp_t dbpt pbias vdd vdd pmos_rvt l=160n nfin=192
Ndbp_a dbpa out dbpt vdd pmos_slvt l=40n nfin=32
Ndbp_b dbpb dump dbpt vdd pmos_slvt l=40n nfin=32
Ndbp_da dbpa dbpa vss vss nmos_slvt l=40n nfin=32
Ndbp_db dbpb dbpb vss vss nmos_slvt l=40n nfin=32
Ndbp_sa dump dbpa vss vss nmos_slvt l=40n nfin=32
Ndbp_sb dbpm dbpb vss vss nmos_slvt l=40n nfin=24
Ndbp_md dbpm dbpm vdd vdd pmos_slvt l=40n nfin=32
Ndbp_mo dump dbpm vdd vdd pmos_slvt l=40n nfin=32
Cdump dump vss {0.5p*cscale}

Cw_icpb5 icpb5 vss {cwire}
Cw_icpb4 icpb4 vss {cwire}
Cw_icpb3 icpb3 vss {cwire}
Cw_icpb2 icpb2 vss {cwire}
Cw_icpb1 icpb1 vss {cwire}
Cw_icpb0 icpb0 vss {cwire}
Cw_ng5 ng5 vss {cwire}
Cw_ng4 ng4 vss {cwire}
Cw_ng3 ng3 vss {cwire}
Cw_ng2 ng2 vss {cwire}
Cw_ng1 ng1 vss {cwire}
Cw_ng0 ng0 vss {cwire}
Cw_pg5 pg5 vss {cwire}
Cw_pg4 pg4 vss {cwire}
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
