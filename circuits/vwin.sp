* vwin: window comparators on vctrl, clocked by the reference, each decision held for a whole cycle
.subckt vwin clk vctrl vlo vhi vlow vhigh vdd vss

* Preamplifier bias, about 1.2 uA at tt. A resistor of the filter's kind keeps I x Rload, and so
* the preamplifier gain, nearly constant over the resistor spread. 40 nm mirrors for matching.
Rb vdd nb {300k*rscale}
Nb_d nb nb vss vss nmos_rvt l=40n nfin=1
Nb_m pb nb vss vss nmos_rvt l=40n nfin=1
Nb_p pb pb vdd vdd pmos_rvt l=40n nfin=1

* High preamplifier: NMOS pair, since vhi sits at 0.75 vdd
* The vctrl gate sits on a static drain, so the latch's switching never reaches vctrl (kickback about
* 1 mV behind R3). Four fins at 40 nm set the offset (5.3 mV sigma a device) for 0.1 to 0.2 fF on
* vctrl. The tail mirrors twice the bias; with 150k loads the gain is 4 to 5 and the output pole
* near 2 GHz, far above how fast vctrl moves.
Nhp_t ht nb vss vss nmos_rvt l=40n nfin=2
Nhp_in hom vctrl ht vss nmos_rvt l=40n nfin=4
Nhp_ref hop vhi ht vss nmos_rvt l=40n nfin=4
Rhp_m vdd hom {150k*rscale}
Rhp_p vdd hop {150k*rscale}

* Low preamplifier: PMOS pair, since vlo sits at 0.25 vdd. slvt leaves the tail headroom at ss.
Nlp_t lt pb vdd vdd pmos_rvt l=40n nfin=2
Nlp_in lom vctrl lt vdd pmos_slvt l=40n nfin=4
Nlp_ref lop vlo lt vdd pmos_slvt l=40n nfin=4
Rlp_m lom vss {150k*rscale}
Rlp_p lop vss {150k*rscale}

* Clock buffer: one minimum inverter keeps the load on the PFD's reference net low. The second
* stage has two fins for the high latch's tail and precharge gates.
Nck1_p clkb clk vdd vdd pmos_rvt l=20n nfin=1
Nck1_n clkb clk vss vss nmos_rvt l=20n nfin=1
Nck2_p clkd clkb vdd vdd pmos_rvt l=20n nfin=2
Nck2_n clkd clkb vss vss nmos_rvt l=20n nfin=2

* High latch: NMOS-input StrongARM on the preamplifier outputs, evaluating while clk is high. hop
* rises above hom when vctrl is above vhi, so ha falls. Two-fin inputs suffice, since the preamplifier
* divides the latch's offset by its gain. The tail gives a decision within about 100 ps at tt, and
* one-fin precharge devices reset every node within the 2 ns low phase.
Nh_t hs0 clkd vss vss nmos_rvt l=20n nfin=2
Nh_in hx hop hs0 vss nmos_rvt l=20n nfin=2
Nh_ref hy hom hs0 vss nmos_rvt l=20n nfin=2
Nh_ln ha hb hx vss nmos_rvt l=20n nfin=2
Nh_rn hb ha hy vss nmos_rvt l=20n nfin=2
Nh_lp ha hb vdd vdd pmos_rvt l=20n nfin=2
Nh_rp hb ha vdd vdd pmos_rvt l=20n nfin=2
Nh_pa ha clkd vdd vdd pmos_rvt l=20n nfin=1
Nh_pb hb clkd vdd vdd pmos_rvt l=20n nfin=1
Nh_px hx clkd vdd vdd pmos_rvt l=20n nfin=1
Nh_py hy clkd vdd vdd pmos_rvt l=20n nfin=1

* Equal inverters isolate the latch outputs from the set-reset latch, whose input load changes with
* its state: loaded directly, ha and hb gave about 5 mV of hysteresis at the input.
Nhi_ap hsa ha vdd vdd pmos_rvt l=20n nfin=1
Nhi_an hsa ha vss vss nmos_rvt l=20n nfin=1
Nhi_bp hra hb vdd vdd pmos_rvt l=20n nfin=1
Nhi_bn hra hb vss vss nmos_rvt l=20n nfin=1

* NOR set-reset latch holds the decision through precharge (hsa and hra both low)
* The second fins on hqb's pull-up and hq's pull-down give the latch a preferred state (vhigh low)
* and keep the operating point off its metastable point, where a transient cannot start.
Nhq_pa hq1 hra vdd vdd pmos_rvt l=20n nfin=1
Nhq_pb hq hqb hq1 vdd pmos_rvt l=20n nfin=1
Nhq_na hq hra vss vss nmos_rvt l=20n nfin=1
Nhq_nb hq hqb vss vss nmos_rvt l=20n nfin=2
Nhb_pa hb1 hsa vdd vdd pmos_rvt l=20n nfin=2
Nhb_pb hqb hq hb1 vdd pmos_rvt l=20n nfin=2
Nhb_na hqb hsa vss vss nmos_rvt l=20n nfin=1
Nhb_nb hqb hq vss vss nmos_rvt l=20n nfin=1
* output: two fins for a logic input and its wire
Nho_p vhigh hqb vdd vdd pmos_rvt l=20n nfin=2
Nho_n vhigh hqb vss vss nmos_rvt l=20n nfin=2

* Low latch: PMOS-input StrongARM on the preamplifier outputs, evaluating while clkb is low. lop
* falls below lom when vctrl is below vlo, so la rises. Sizes as in the high latch.
Nl_t ls0 clkb vdd vdd pmos_rvt l=20n nfin=2
Nl_in lx lop ls0 vdd pmos_rvt l=20n nfin=2
Nl_ref ly lom ls0 vdd pmos_rvt l=20n nfin=2
Nl_lp la lb lx vdd pmos_rvt l=20n nfin=2
Nl_rp lb la ly vdd pmos_rvt l=20n nfin=2
Nl_ln la lb vss vss nmos_rvt l=20n nfin=2
Nl_rn lb la vss vss nmos_rvt l=20n nfin=2
Nl_da la clkb vss vss nmos_rvt l=20n nfin=1
Nl_db lb clkb vss vss nmos_rvt l=20n nfin=1
Nl_dx lx clkb vss vss nmos_rvt l=20n nfin=1
Nl_dy ly clkb vss vss nmos_rvt l=20n nfin=1

* isolating inverters, as on the high side
Nli_ap lsa la vdd vdd pmos_rvt l=20n nfin=1
Nli_an lsa la vss vss nmos_rvt l=20n nfin=1
Nli_bp lra lb vdd vdd pmos_rvt l=20n nfin=1
Nli_bn lra lb vss vss nmos_rvt l=20n nfin=1

* NAND set-reset latch holds the decision through discharge (lsa and lra both high)
* second fins on lqb's pull-up and lq's pull-down: preferred state vlow low, as above
Nlq_pa lq lsa vdd vdd pmos_rvt l=20n nfin=1
Nlq_pb lq lqb vdd vdd pmos_rvt l=20n nfin=1
Nlq_na lq lsa lq1 vss nmos_rvt l=20n nfin=1
Nlq_nb lq1 lqb vss vss nmos_rvt l=20n nfin=2
Nlb_pa lqb lra vdd vdd pmos_rvt l=20n nfin=1
Nlb_pb lqb lq vdd vdd pmos_rvt l=20n nfin=2
Nlb_na lqb lra lb1 vss nmos_rvt l=20n nfin=1
Nlb_nb lb1 lq vss vss nmos_rvt l=20n nfin=1
* output
Nlo_p vlow lqb vdd vdd pmos_rvt l=20n nfin=2
Nlo_n vlow lqb vss vss nmos_rvt l=20n nfin=2

Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_ht ht vss {cwire}
Cw_hom hom vss {cwire}
Cw_hop hop vss {cwire}
Cw_lt lt vss {cwire}
Cw_lom lom vss {cwire}
Cw_lop lop vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clkd clkd vss {cwire}
Cw_hs0 hs0 vss {cwire}
Cw_hx hx vss {cwire}
Cw_hy hy vss {cwire}
Cw_ha ha vss {cwire}
Cw_hb hb vss {cwire}
Cw_hsa hsa vss {cwire}
Cw_hra hra vss {cwire}
Cw_hq hq vss {cwire}
Cw_hqb hqb vss {cwire}
Cw_hq1 hq1 vss {cwire}
Cw_hb1 hb1 vss {cwire}
Cw_ls0 ls0 vss {cwire}
Cw_lx lx vss {cwire}
Cw_ly ly vss {cwire}
Cw_la la vss {cwire}
Cw_lb lb vss {cwire}
Cw_lsa lsa vss {cwire}
Cw_lra lra vss {cwire}
Cw_lq lq vss {cwire}
Cw_lqb lqb vss {cwire}
Cw_lq1 lq1 vss {cwire}
Cw_lb1 lb1 vss {cwire}
.ends vwin
