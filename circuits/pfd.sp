* pfd: tristate phase-frequency detector with two TSPC reset flops
.subckt pfd ref fb up upb dn dnb vdd vss

* reference flop
Nr1 ra ref vdd vdd pmos_rvt l=20n nfin=1
Nr2 rs rst ra vdd pmos_rvt l=20n nfin=1
Nr3 rs rst vss vss nmos_rvt l=20n nfin=1
Nr4 rq rs vdd vdd pmos_rvt l=20n nfin=2
Nr5 rq rs rm vss nmos_rvt l=20n nfin=2
Nr6 rm ref vss vss nmos_rvt l=20n nfin=2

* Weak keeper on rq, two 40 nm devices in series. Without it rq floats while ref is low and the
* operating point has no unique solution.
Nrk1 rq ru1 rkp vdd pmos_rvt l=40n nfin=1
Nrk2 rkp ru1 vdd vdd pmos_rvt l=40n nfin=1
Nrk3 rq ru1 rkn vss nmos_rvt l=40n nfin=1
Nrk4 rkn ru1 vss vss nmos_rvt l=40n nfin=1

* feedback flop
Nf1 fa fb vdd vdd pmos_rvt l=20n nfin=1
Nf2 fs rst fa vdd pmos_rvt l=20n nfin=1
Nf3 fs rst vss vss nmos_rvt l=20n nfin=1
Nf4 fq fs vdd vdd pmos_rvt l=20n nfin=2
Nf5 fq fs fm vss nmos_rvt l=20n nfin=2
Nf6 fm fb vss vss nmos_rvt l=20n nfin=2
Nfk1 fq fd1 fkp vdd pmos_rvt l=40n nfin=1
Nfk2 fkp fd1 vdd vdd pmos_rvt l=40n nfin=1
Nfk3 fq fd1 fkn vss nmos_rvt l=40n nfin=1
Nfk4 fkn fd1 vss vss nmos_rvt l=40n nfin=1

* Outputs: two stages on each path, the true output through an always-on transmission gate and an
* inverter. The last stages are ratioed so that up and upb cross near vss (they drive the PMOS
* steering pair) and dn and dnb cross near vdd (NMOS pair): the pump's switches make before they
* break, so the source nodes never float.
Nua_p ru1 rq vdd vdd pmos_rvt l=20n nfin=1
Nua_n ru1 rq vss vss nmos_rvt l=20n nfin=1
Nub_p upb ru1 vdd vdd pmos_rvt l=20n nfin=1
Nub_n upb ru1 vss vss nmos_rvt l=20n nfin=3
Nut_n rq vdd ru2 vss nmos_rvt l=20n nfin=2
Nut_p rq vss ru2 vdd pmos_rvt l=20n nfin=2
Nuc_p up ru2 vdd vdd pmos_rvt l=20n nfin=1
Nuc_n up ru2 vss vss nmos_rvt l=20n nfin=3

Nda_p fd1 fq vdd vdd pmos_rvt l=20n nfin=1
Nda_n fd1 fq vss vss nmos_rvt l=20n nfin=1
Ndb_p dnb fd1 vdd vdd pmos_rvt l=20n nfin=3
Ndb_n dnb fd1 vss vss nmos_rvt l=20n nfin=1
Ndt_n fq vdd fd2 vss nmos_rvt l=20n nfin=2
Ndt_p fq vss fd2 vdd pmos_rvt l=20n nfin=2
Ndc_p dn fd2 vdd vdd pmos_rvt l=20n nfin=3
Ndc_n dn fd2 vss vss nmos_rvt l=20n nfin=1

* reset: nand of the outputs
Nna_pa rb up vdd vdd pmos_rvt l=20n nfin=1
Nna_pb rb dn vdd vdd pmos_rvt l=20n nfin=1
Nna_na rb up nn vss nmos_rvt l=20n nfin=1
Nna_nb nn dn vss vss nmos_rvt l=20n nfin=1

* Reset delay: two more inverters. The reset starts only after both outputs are high, and the
* pulse must outlast the steering switches' turn-on (no dead zone).
Nd1_p d1 rb vdd vdd pmos_rvt l=20n nfin=1
Nd1_n d1 rb vss vss nmos_rvt l=20n nfin=1
Nd2_p d2 d1 vdd vdd pmos_rvt l=20n nfin=1
Nd2_n d2 d1 vss vss nmos_rvt l=20n nfin=1
Nd3_p rst d2 vdd vdd pmos_rvt l=20n nfin=2
Nd3_n rst d2 vss vss nmos_rvt l=20n nfin=2

Cw_ra ra vss {cwire}
Cw_rs rs vss {cwire}
Cw_rq rq vss {cwire}
Cw_rm rm vss {cwire}
Cw_rkp rkp vss {cwire}
Cw_rkn rkn vss {cwire}
Cw_fa fa vss {cwire}
Cw_fs fs vss {cwire}
Cw_fq fq vss {cwire}
Cw_fm fm vss {cwire}
Cw_fkp fkp vss {cwire}
Cw_fkn fkn vss {cwire}
Cw_ru1 ru1 vss {cwire}
Cw_ru2 ru2 vss {cwire}
Cw_fd1 fd1 vss {cwire}
Cw_fd2 fd2 vss {cwire}
Cw_rb rb vss {cwire}
Cw_nn nn vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_rst rst vss {cwire}
.ends pfd
