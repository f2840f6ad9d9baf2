* scounter: swallow counter, S = 0 to 3
* After Ultra Low Power CMOS Phase-Locked Loop Synthesizers, section 4.2.3.

.subckt scounter clk ld s1 s0 mod vdd vss

* A 2-bit ripple down counter loaded with S while ld (the divider output, one clk period long)
* is high. Its clock is gated off in state 0, where it waits for the next load. ld is still high
* at the next rising edge, so the first count comes one edge later, and mod is held low while ld
* is high. mod is then high at S rising clk edges per output period, and the prescaler takes it
* at those edges. The load happens in state 0 with both clocks low, as the flop needs.

x0 sclk ld s0 c0 c0b vdd vss tspc_rdff
x1 c0 ld s1 c1 c1b vdd vss tspc_rdff

* stop = NOR(c1, c0), run its complement
* one fin throughout, these settle within a clk period
Ns1 t1 c1 vdd vdd pmos_rvt l=20n nfin=1
Ns2 stop c0 t1 vdd pmos_rvt l=20n nfin=1
Ns3 stop c1 vss vss nmos_rvt l=20n nfin=1
Ns4 stop c0 vss vss nmos_rvt l=20n nfin=1
Ns5 run stop vdd vdd pmos_rvt l=20n nfin=1
Ns6 run stop vss vss nmos_rvt l=20n nfin=1

* gated clock: sclk = clk and run
* When the count reaches 0, run ends the sclk pulse only after bit 0 has toggled.
Ng1 g clk vdd vdd pmos_rvt l=20n nfin=1
Ng2 g run vdd vdd pmos_rvt l=20n nfin=1
Ng3 g clk t2 vss nmos_rvt l=20n nfin=2
Ng4 t2 run vss vss nmos_rvt l=20n nfin=2
Ng5 sclk g vdd vdd pmos_rvt l=20n nfin=1
Ng6 sclk g vss vss nmos_rvt l=20n nfin=1

* mod = NOR(ld, stop)
* two fins on the series PMOS, mod drives the prescaler's modulus gate
Nm1 t3 ld vdd vdd pmos_rvt l=20n nfin=2
Nm2 mod stop t3 vdd pmos_rvt l=20n nfin=2
Nm3 mod ld vss vss nmos_rvt l=20n nfin=1
Nm4 mod stop vss vss nmos_rvt l=20n nfin=1

Cw_sclk sclk vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c0b c0b vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_stop stop vss {cwire}
Cw_run run vss {cwire}
Cw_g g vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}

.ends scounter
