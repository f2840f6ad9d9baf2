* retime: TSPC flop that puts the end of count on the prescaler edge

.subckt retime d clk q vdd vss

* stage 1: p-latch
* one fin, d is settled half a prescaler cycle before the edge
N1a a clk xa vdd pmos_rvt l=20n nfin=1
N1b xa d vdd vdd pmos_rvt l=20n nfin=1
N1c a d vss vss nmos_rvt l=20n nfin=1

* stage 2: precharge
N2a b clk vdd vdd pmos_rvt l=20n nfin=1
N2b b a yb vss nmos_rvt l=20n nfin=1
N2c yb clk vss vss nmos_rvt l=20n nfin=1

* stage 3
N3a qn b vdd vdd pmos_rvt l=20n nfin=1
N3b qn clk zc vss nmos_rvt l=20n nfin=1
N3c zc b vss vss nmos_rvt l=20n nfin=1

* output
* Static and four fins: q drives the PFD, the S counter's load and a few fF of wire, and its
* rising edge is the feedback edge.
N4a q qn vdd vdd pmos_rvt l=20n nfin=4
N4b q qn vss vss nmos_rvt l=20n nfin=4

Cw_a a vss {cwire}
Cw_xa xa vss {cwire}
Cw_b b vss {cwire}
Cw_yb yb vss {cwire}
Cw_qn qn vss {cwire}
Cw_zc zc vss {cwire}

.ends retime
