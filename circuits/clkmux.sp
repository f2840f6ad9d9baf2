* clkmux: both synchronisers sample on the falling edge of their own clock (pll, ref)

.subckt clkmux pll ref sel en out vdd vss

* control inverters
* One fin: sel and en are static levels from the reference domain.
Nenb_p enb en vdd vdd pmos_rvt l=20n nfin=1
Nenb_n enb en vss vss nmos_rvt l=20n nfin=1
Nselb_p selb sel vdd vdd pmos_rvt l=20n nfin=1
Nselb_n selb sel vss vss nmos_rvt l=20n nfin=1

* pll request: dp = NOR(sel, enb, gr)
* One fin, dp and dr are asynchronous to the flops that take them.
Ndp_p1 dp_x1 sel vdd vdd pmos_rvt l=20n nfin=1
Ndp_p2 dp_x2 enb dp_x1 vdd pmos_rvt l=20n nfin=1
Ndp_p3 dp gr dp_x2 vdd pmos_rvt l=20n nfin=1
Ndp_n1 dp sel vss vss nmos_rvt l=20n nfin=1
Ndp_n2 dp enb vss vss nmos_rvt l=20n nfin=1
Ndp_n3 dp gr vss vss nmos_rvt l=20n nfin=1

* ref request: dr = NOR(selb, enb, gp)
Ndr_p1 dr_x1 selb vdd vdd pmos_rvt l=20n nfin=1
Ndr_p2 dr_x2 enb dr_x1 vdd pmos_rvt l=20n nfin=1
Ndr_p3 dr gp dr_x2 vdd pmos_rvt l=20n nfin=1
Ndr_n1 dr selb vss vss nmos_rvt l=20n nfin=1
Ndr_n2 dr enb vss vss nmos_rvt l=20n nfin=1
Ndr_n3 dr gp vss vss nmos_rvt l=20n nfin=1

* pll flop clock
* The synchronisers are rising-edge TSPC flops on the inverted clock, so a gate changes just after
* a falling edge and is settled for the whole low phase. Two fins, plb clocks eight two-fin gates
* and gp must be settled well before pll rises at 8.8 GHz (ss).
Nplb_p plb pll vdd vdd pmos_rvt l=20n nfin=2
Nplb_n plb pll vss vss nmos_rvt l=20n nfin=2

* pll synchroniser, flop 1
* Two fins as in the prescaler: at 11.5 GHz (ff) the gate must be settled within 43 ps of the
* falling edge, and the flop's clock-to-q is about half of that.
Np1_1a p1a plb p1xa vdd pmos_rvt l=20n nfin=2
Np1_1b p1xa dp vdd vdd pmos_rvt l=20n nfin=2
Np1_1c p1a dp vss vss nmos_rvt l=20n nfin=1
Np1_2a p1b plb vdd vdd pmos_rvt l=20n nfin=2
Np1_2b p1b p1a p1yb vss nmos_rvt l=20n nfin=2
Np1_2c p1yb plb vss vss nmos_rvt l=20n nfin=2
Np1_3a p1qn p1b vdd vdd pmos_rvt l=20n nfin=2
Np1_3b p1qn plb p1zc vss nmos_rvt l=20n nfin=2
Np1_3c p1zc p1b vss vss nmos_rvt l=20n nfin=2
Np1_4a p1q p1qn vdd vdd pmos_rvt l=20n nfin=1
Np1_4b p1q p1qn vss vss nmos_rvt l=20n nfin=1

* pll synchroniser, flop 2: gp
* Three fins on the output, gp drives the pll gate and the ref request.
Np2_1a p2a plb p2xa vdd pmos_rvt l=20n nfin=2
Np2_1b p2xa p1q vdd vdd pmos_rvt l=20n nfin=2
Np2_1c p2a p1q vss vss nmos_rvt l=20n nfin=1
Np2_2a p2b plb vdd vdd pmos_rvt l=20n nfin=2
Np2_2b p2b p2a p2yb vss nmos_rvt l=20n nfin=2
Np2_2c p2yb plb vss vss nmos_rvt l=20n nfin=2
Np2_3a p2qn p2b vdd vdd pmos_rvt l=20n nfin=2
Np2_3b p2qn plb p2zc vss nmos_rvt l=20n nfin=2
Np2_3c p2zc p2b vss vss nmos_rvt l=20n nfin=2
Np2_4a gp p2qn vdd vdd pmos_rvt l=20n nfin=3
Np2_4b gp p2qn vss vss nmos_rvt l=20n nfin=3

* ref flop clock
Nrfb_p rfb ref vdd vdd pmos_rvt l=20n nfin=1
Nrfb_n rfb ref vss vss nmos_rvt l=20n nfin=1

* ref synchroniser, flop 1
* One fin, 250 MHz leaves 2 ns for clock-to-q.
Nr1_1a r1a rfb r1xa vdd pmos_rvt l=20n nfin=1
Nr1_1b r1xa dr vdd vdd pmos_rvt l=20n nfin=1
Nr1_1c r1a dr vss vss nmos_rvt l=20n nfin=1
Nr1_2a r1b rfb vdd vdd pmos_rvt l=20n nfin=1
Nr1_2b r1b r1a r1yb vss nmos_rvt l=20n nfin=1
Nr1_2c r1yb rfb vss vss nmos_rvt l=20n nfin=1
Nr1_3a r1qn r1b vdd vdd pmos_rvt l=20n nfin=1
Nr1_3b r1qn rfb r1zc vss nmos_rvt l=20n nfin=1
Nr1_3c r1zc r1b vss vss nmos_rvt l=20n nfin=1
Nr1_4a r1q r1qn vdd vdd pmos_rvt l=20n nfin=1
Nr1_4b r1q r1qn vss vss nmos_rvt l=20n nfin=1

* ref synchroniser, flop 2: gr
Nr2_1a r2a rfb r2xa vdd pmos_rvt l=20n nfin=1
Nr2_1b r2xa r1q vdd vdd pmos_rvt l=20n nfin=1
Nr2_1c r2a r1q vss vss nmos_rvt l=20n nfin=1
Nr2_2a r2b rfb vdd vdd pmos_rvt l=20n nfin=1
Nr2_2b r2b r2a r2yb vss nmos_rvt l=20n nfin=1
Nr2_2c r2yb rfb vss vss nmos_rvt l=20n nfin=1
Nr2_3a r2qn r2b vdd vdd pmos_rvt l=20n nfin=1
Nr2_3b r2qn rfb r2zc vss nmos_rvt l=20n nfin=1
Nr2_3c r2zc r2b vss vss nmos_rvt l=20n nfin=1
Nr2_4a gr r2qn vdd vdd pmos_rvt l=20n nfin=1
Nr2_4b gr r2qn vss vss nmos_rvt l=20n nfin=1

* pll gate: pa = NAND(pll, gp)
* pll sits next to the output so that gp's stack node is already discharged when pll rises.
Npa_p1 pa pll vdd vdd pmos_rvt l=20n nfin=2
Npa_p2 pa gp vdd vdd pmos_rvt l=20n nfin=2
Npa_n1 pa pll pa_x vss nmos_rvt l=20n nfin=3
Npa_n2 pa_x gp vss vss nmos_rvt l=20n nfin=3

* ref gate: ra = NAND(ref, gr)
Nra_p1 ra ref vdd vdd pmos_rvt l=20n nfin=1
Nra_p2 ra gr vdd vdd pmos_rvt l=20n nfin=1
Nra_n1 ra ref ra_x vss nmos_rvt l=20n nfin=1
Nra_n2 ra_x gr vss vss nmos_rvt l=20n nfin=1

* merge: om = NAND(pa, ra)
* Sized with the stages behind it so that every node of the clock path settles within a pll half
* period at 8.8 GHz (ss). A node still moving when the next edge starts makes the steady edges
* early against the first one after a start, which then gives a short first period.
Nom_p1 om pa vdd vdd pmos_rvt l=20n nfin=3
Nom_p2 om ra vdd vdd pmos_rvt l=20n nfin=3
Nom_n1 om pa om_x vss nmos_rvt l=20n nfin=4
Nom_n2 om_x ra vss vss nmos_rvt l=20n nfin=4

* predriver, fan-out of about two into the output stage
Nob_p ob om vdd vdd pmos_rvt l=20n nfin=8
Nob_n ob om vss vss nmos_rvt l=20n nfin=8

* output stage: 10 fF pad load plus wire, 8 GHz edges
* Eighteen to seventeen fins puts out's high time within 0.6 ps of pll's at 8 GHz on every corner,
* one fin either way moves it by about half a ps.
Nout_p out ob vdd vdd pmos_rvt l=20n nfin=18
Nout_n out ob vss vss nmos_rvt l=20n nfin=17

Cw_enb enb vss {cwire}
Cw_selb selb vss {cwire}
Cw_dp dp vss {cwire}
Cw_dp_x1 dp_x1 vss {cwire}
Cw_dp_x2 dp_x2 vss {cwire}
Cw_dr dr vss {cwire}
Cw_dr_x1 dr_x1 vss {cwire}
Cw_dr_x2 dr_x2 vss {cwire}
Cw_plb plb vss {cwire}
Cw_p1a p1a vss {cwire}
Cw_p1xa p1xa vss {cwire}
Cw_p1b p1b vss {cwire}
Cw_p1yb p1yb vss {cwire}
Cw_p1qn p1qn vss {cwire}
Cw_p1zc p1zc vss {cwire}
Cw_p1q p1q vss {cwire}
Cw_p2a p2a vss {cwire}
Cw_p2xa p2xa vss {cwire}
Cw_p2b p2b vss {cwire}
Cw_p2yb p2yb vss {cwire}
Cw_p2qn p2qn vss {cwire}
Cw_p2zc p2zc vss {cwire}
Cw_gp gp vss {cwire}
Cw_rfb rfb vss {cwire}
Cw_r1a r1a vss {cwire}
Cw_r1xa r1xa vss {cwire}
Cw_r1b r1b vss {cwire}
Cw_r1yb r1yb vss {cwire}
Cw_r1qn r1qn vss {cwire}
Cw_r1zc r1zc vss {cwire}
Cw_r1q r1q vss {cwire}
Cw_r2a r2a vss {cwire}
Cw_r2xa r2xa vss {cwire}
Cw_r2b r2b vss {cwire}
Cw_r2yb r2yb vss {cwire}
Cw_r2qn r2qn vss {cwire}
Cw_r2zc r2zc vss {cwire}
Cw_gr gr vss {cwire}
Cw_pa pa vss {cwire}
Cw_pa_x pa_x vss {cwire}
Cw_ra ra vss {cwire}
Cw_ra_x ra_x vss {cwire}
Cw_om om vss {cwire}
Cw_om_x om_x vss {cwire}
Cw_ob ob vss {cwire}

.ends clkmux
