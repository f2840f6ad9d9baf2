* divider: pulse-swallow feedback divider, N = 4P + S
* After Ultra Low Power CMOS Phase-Locked Loop Synthesizers, section 4.2.

.subckt divider clk p3 p2 p1 p0 s1 s0 out vdd vss

* p2 is unused: for P = 5 to 8 the P counter loads {p3, p1, p0} (see pcounter)
xp clk mod pclk vdd vss presc45
xc pclk p3 p1 p0 eoc vdd vss pcounter
xs pclk out s1 s0 mod vdd vss scounter
xr eoc pclk out vdd vss retime

Cw_mod mod vss {cwire}
Cw_pclk pclk vss {cwire}
Cw_eoc eoc vss {cwire}

.ends divider
