* tspc_rdff: reloadable TSPC toggle flop of the P and S counters
* After Ultra Low Power CMOS Phase-Locked Loop Synthesizers, section 4.2.2.2.

.subckt tspc_rdff clk ld pi q qb vdd vss

* With ld low the flop toggles on each rising clk edge. With ld high it takes q = pi at once,
* whatever clk does, and after ld falls it holds pi until the next rising edge. For pi = 0 the
* load relies on b being high when ld rises. b is low only while clk is high after an edge that
* toggled q high. The P counter's bit 0 is in that condition in state 5, and its load starts at
* the falling clk edge that also starts b's precharge (see the precharge pair below).
* One fin elsewhere, since the counters run at most at 2.2 GHz.

* stage 1: p-latch, data is q
* ld pulls a low so that no clk edge can discharge b during the load
N1a a clk xa vdd pmos_rvt l=20n nfin=1
N1b xa q vdd vdd pmos_rvt l=20n nfin=1
N1c a q vss vss nmos_rvt l=20n nfin=1
N1d a ld vss vss nmos_rvt l=20n nfin=1

* stage 2: precharge, cut during the load
* Two fins: b must be most of the way up before ld cuts the precharge. With one fin b only shared
* charge with xb (0.33 V), and at ss with doubled wire loads bit 0 could not load 0 (N = 32 stuck).
N2a b clk xb vdd pmos_rvt l=20n nfin=2
N2b xb ld vdd vdd pmos_rvt l=20n nfin=2
N2c b a yb vss nmos_rvt l=20n nfin=1
N2d yb clk vss vss nmos_rvt l=20n nfin=1

* load: b low for pi = 1
N2e b ld yl vss nmos_rvt l=20n nfin=1
N2f yl pi vss vss nmos_rvt l=20n nfin=1

* stage 3, ld bypasses the clocked NMOS
N3a q b vdd vdd pmos_rvt l=20n nfin=1
N3b q clk zc vss nmos_rvt l=20n nfin=1
N3c q ld zc vss nmos_rvt l=20n nfin=1
N3d zc b vss vss nmos_rvt l=20n nfin=1

* complement
N4a qb q vdd vdd pmos_rvt l=20n nfin=1
N4b qb q vss vss nmos_rvt l=20n nfin=1

Cw_a a vss {cwire}
Cw_xa xa vss {cwire}
Cw_b b vss {cwire}
Cw_xb xb vss {cwire}
Cw_yb yb vss {cwire}
Cw_yl yl vss {cwire}
Cw_zc zc vss {cwire}

.ends tspc_rdff
