* tspc_div2: TSPC divide-by-2
* After Ultra Low Power CMOS Phase-Locked Loop Synthesizers, section 3.2.

.subckt tspc_div2 clk out outb vdd vss

* Two fins throughout, the input runs at most half the prescaler clock. In stages 1 and 3 the
* clocked device sits next to the output node, so a stack node cannot share charge with it.

* stage 1: p-latch, data is out
N1a a clk x vdd pmos_rvt l=20n nfin=2
N1b x out vdd vdd pmos_rvt l=20n nfin=2
N1c a out vss vss nmos_rvt l=20n nfin=1

* stage 2: precharge
N2a b clk vdd vdd pmos_rvt l=20n nfin=2
N2b b a y vss nmos_rvt l=20n nfin=2
N2c y clk vss vss nmos_rvt l=20n nfin=2

* stage 3
N3a out b vdd vdd pmos_rvt l=20n nfin=2
N3b out clk z vss nmos_rvt l=20n nfin=2
N3c z b vss vss nmos_rvt l=20n nfin=2

* complement for the modulus gate
N4a outb out vdd vdd pmos_rvt l=20n nfin=2
N4b outb out vss vss nmos_rvt l=20n nfin=2

Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_b b vss {cwire}
Cw_y y vss {cwire}
Cw_z z vss {cwire}

.ends tspc_div2
