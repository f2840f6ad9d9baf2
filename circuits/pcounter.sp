* pcounter: programmable P counter, P = 5 to 8, with its end-of-count flop
* After Ultra Low Power CMOS Phase-Locked Loop Synthesizers, sections 4.2.2 and 4.2.2.1.

.subckt pcounter clk p3 p1 p0 eoc vdd vss

* The counter is a 3-bit ripple down counter on c2 c1 c0 (each bit clocked by the rising edge of
* the one below). It is loaded with P - 4, which for P = 5 to 8 is just {p3, p1, p0}, so p2 is
* not needed. It counts down through 0, 7 and 6 to 5. State 5 is caught by the end-of-count
* flop on the falling clk edge, and eoc reloads the counter at once, in the middle of the state
* 5 cycle. The counter is back to P - 4 for the next rising edge, which it skips, and counts on
* from the one after: P cycles per period.
* We load on the falling edge because then bit 0's clock is low. Bit 0 has just toggled high in
* state 5, so its load of 0 races the precharge of its b node (tspc_rdff's precharge pair is
* sized for that). eoc stays high for one clk period.

x0 clk eoc p0 c0 c0b vdd vss tspc_rdff
x1 c0 eoc p1 c1 c1b vdd vss tspc_rdff
x2 c1 eoc p3 c2 c2b vdd vss tspc_rdff

* end of count: negative-edge TSPC flop, NOR(c2b, c1, c0b) = state 5 in its first stage
* Two fins for the three-high PMOS stack, which has half a clk period.
Ne1 e1 c2b vdd vdd pmos_rvt l=20n nfin=2
Ne2 e2 c1 e1 vdd pmos_rvt l=20n nfin=2
Ne3 ea c0b e2 vdd pmos_rvt l=20n nfin=2
Ne4 ea clk en vss nmos_rvt l=20n nfin=1
Ne5 en c2b vss vss nmos_rvt l=20n nfin=1
Ne6 en c1 vss vss nmos_rvt l=20n nfin=1
Ne7 en c0b vss vss nmos_rvt l=20n nfin=1

* predischarge while clk is high, evaluate while low
Ne8 eb clk vss vss nmos_rvt l=20n nfin=1
Ne9 eb ea ep vdd pmos_rvt l=20n nfin=1
Ne10 ep clk vdd vdd pmos_rvt l=20n nfin=1

* output stage
* two fins, eoc drives the three load inputs and the retiming flop
Ne11 eoc clk eq vdd pmos_rvt l=20n nfin=2
Ne12 eq eb vdd vdd pmos_rvt l=20n nfin=2
Ne13 eoc eb vss vss nmos_rvt l=20n nfin=2

Cw_c0 c0 vss {cwire}
Cw_c0b c0b vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_ea ea vss {cwire}
Cw_en en vss {cwire}
Cw_eb eb vss {cwire}
Cw_ep ep vss {cwire}
Cw_eq eq vss {cwire}

.ends pcounter
