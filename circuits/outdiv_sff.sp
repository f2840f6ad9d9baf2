* outdiv_sff: static master-slave flop, q follows d at the rising edge of clk

.subckt outdiv_sff d clk clkb q qb vdd vss

* Every edge of q passes one pull-up and one pull-down (master inverter, then output inverter),
* so the p/n skew of the two stages cancels and the divided clock keeps its duty cycle.

* master, transparent while clk is low
Nm1n m clkb d vss nmos_rvt l=20n nfin=1
Nm1p m clk d vdd pmos_rvt l=20n nfin=1
Nm2p mb m vdd vdd pmos_rvt l=20n nfin=2
Nm2n mb m vss vss nmos_rvt l=20n nfin=2

* master keeper, one fin so the pass gate overrides it
Nm3p mf mb vdd vdd pmos_rvt l=20n nfin=1
Nm3n mf mb vss vss nmos_rvt l=20n nfin=1
Nm4n m clk mf vss nmos_rvt l=20n nfin=1
Nm4p m clkb mf vdd pmos_rvt l=20n nfin=1

* slave, transparent while clk is high
* two-fin pass gate and master inverter, they drive the slave node and the output inverter
Ns1n s clk mb vss nmos_rvt l=20n nfin=2
Ns1p s clkb mb vdd pmos_rvt l=20n nfin=2
Ns2p q s vdd vdd pmos_rvt l=20n nfin=3
Ns2n q s vss vss nmos_rvt l=20n nfin=3

* slave keeper, its inverter also gives qb (two fins, it drives the output gate)
Ns3p qb q vdd vdd pmos_rvt l=20n nfin=2
Ns3n qb q vss vss nmos_rvt l=20n nfin=2
Ns4n s clkb qb vss nmos_rvt l=20n nfin=1
Ns4p s clk qb vdd pmos_rvt l=20n nfin=1

Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mf mf vss {cwire}
Cw_s s vss {cwire}

.ends outdiv_sff
