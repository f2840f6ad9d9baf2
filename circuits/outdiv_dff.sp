* outdiv_dff: TSPC D flop of the output divider, rising clk

.subckt outdiv_dff d clk q vdd vss

* One fin on every clocked device keeps the clock load at four fins a flop. The counter's longest
* path (flop, NOR3, inverter, pass gate) fits in one period at 11.5 GHz with it.
* Every device is lvt. With rvt and doubled wire load at ss, a falling q took 0.5 T, so the
* counter's bit 2 and the retiming flop missed their cycle at 8 and 9 GHz.

* stage 1: p-latch
N1a a clk xa vdd pmos_lvt l=20n nfin=1
N1b xa d vdd vdd pmos_lvt l=20n nfin=1
N1c a d vss vss nmos_lvt l=20n nfin=1

* stage 2: precharge
N2a b clk vdd vdd pmos_lvt l=20n nfin=1
N2b b a yb vss nmos_lvt l=20n nfin=1
N2c yb clk vss vss nmos_lvt l=20n nfin=1

* stage 3
* Two fins on the pull-up of qn: a falling q takes three stages, and with doubled wire load it was
* the late edge into the retiming flop at ss.
N3a qn b vdd vdd pmos_lvt l=20n nfin=2
N3b qn clk zc vss nmos_lvt l=20n nfin=1
N3c zc b vss vss nmos_lvt l=20n nfin=1

* output, four fins: a counter bit drives six gates (twelve fins) and its wire
N4a q qn vdd vdd pmos_lvt l=20n nfin=4
N4b q qn vss vss nmos_lvt l=20n nfin=4

Cw_a a vss {cwire}
Cw_xa xa vss {cwire}
Cw_b b vss {cwire}
Cw_yb yb vss {cwire}
Cw_qn qn vss {cwire}
Cw_zc zc vss {cwire}

.ends outdiv_dff
