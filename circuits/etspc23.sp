* etspc23: E-TSPC 2/3 prescaler cell, mc = 1 divides by 2, mc = 0 by 3
* After Ultra Low Power CMOS Phase-Locked Loop Synthesizers, sections 3.4, 5.2 and 5.3.

.subckt etspc23 clk mc out vdd vss

* DFF1 stage 1: p-latch with NOR(mc, out) embedded
* mc = 1 opens the series PMOS and holds s1 low, which freezes DFF1 in divide-by-2: s2 stays
* precharged, s3 stays low and the ratioed stage below never sees s1 high, so it draws no
* short-circuit current. Two fins: s1 has a whole clock phase to charge through the stack.
N1a s1 clk x1 vdd pmos_rvt l=20n nfin=2
N1b x1 out x0 vdd pmos_rvt l=20n nfin=2
N1c x0 mc vdd vdd pmos_rvt l=20n nfin=2
* one fin each, the pull-down is not in the critical loop
N1d s1 out vss vss nmos_rvt l=20n nfin=1
N1e s1 mc vss vss nmos_rvt l=20n nfin=1

* DFF1 stage 2: E-TSPC, no clocked NMOS under the data device
* Ratioed while clk is low and s1 is high: the 2-fin precharge holds s2 near vdd against the
* 1-fin NMOS, and s2 starts its evaluation already part-way down.
N2a s2 clk vdd vdd pmos_rvt l=20n nfin=2
N2b s2 s1 vss vss nmos_rvt l=20n nfin=1

* DFF1 stage 3
* clocked NMOS next to s3 so that s3 shares no charge with y2 while clk is low
N3a s3 s2 vdd vdd pmos_rvt l=20n nfin=2
N3b s3 clk y2 vss nmos_rvt l=20n nfin=2
N3c y2 s2 vss vss nmos_rvt l=20n nfin=2

* DFF2 stage 1: p-latch with NOR(s3, q2) embedded
* Three fins for the three-high PMOS stack, which sets the divide-by-3 speed. The clocked device
* sits next to a2 to keep x4 and x5 from dumping charge into it while clk is high.
N4a x4 s3 vdd vdd pmos_rvt l=20n nfin=3
N4b x5 q2 x4 vdd pmos_rvt l=20n nfin=3
N4c a2 clk x5 vdd pmos_rvt l=20n nfin=3
N4d a2 s3 vss vss nmos_rvt l=20n nfin=1
N4e a2 q2 vss vss nmos_rvt l=20n nfin=1

* DFF2 stage 2
N5a b2 clk vdd vdd pmos_rvt l=20n nfin=2
N5b b2 a2 y5 vss nmos_rvt l=20n nfin=2
N5c y5 clk vss vss nmos_rvt l=20n nfin=2

* DFF2 stage 3
N6a q2 b2 vdd vdd pmos_rvt l=20n nfin=2
N6b q2 clk y6 vss nmos_rvt l=20n nfin=2
N6c y6 b2 vss vss nmos_rvt l=20n nfin=2

* output
* Three fins drive the divide-by-2 clock and DFF1's data input, so q2 itself stays lightly loaded.
N7a out q2 vdd vdd pmos_rvt l=20n nfin=3
N7b out q2 vss vss nmos_rvt l=20n nfin=3

Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_y6 y6 vss {cwire}

.ends etspc23
