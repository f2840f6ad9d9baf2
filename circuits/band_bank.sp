* band_bank: 5-bit binary switched capacitors on one ring node

.subckt band_bank node b4 b3 b2 b1 b0 vdd vss

* A PMOS to vdd gated by its own bit puts the capacitor in while the bit is low, so no inverter is
* needed per bit and the switch gets the whole supply as gate drive. slvt gives the least
* on-resistance for its off capacitance. Every switch has 2.7 fins a fF, so R times C is about
* 2.5 ps, short against the fastest edges, and an open one leaves about 0.01 fF a fin on the node.
* The plate of an open switch floats and takes some 10 ns after start-up to settle, which moves the
* frequency by up to 0.4 %.
C0 node x0 {2.2f*cscale}
N0 x0 b0 vdd vdd pmos_slvt l=20n nfin=6
C1 node x1 {4.4f*cscale}
N1 x1 b1 vdd vdd pmos_slvt l=20n nfin=12
C2 node x2 {8.8f*cscale}
N2 x2 b2 vdd vdd pmos_slvt l=20n nfin=24
C3 node x3 {17.6f*cscale}
N3 x3 b3 vdd vdd pmos_slvt l=20n nfin=48
C4 node x4 {35.2f*cscale}
N4 x4 b4 vdd vdd pmos_slvt l=20n nfin=96

Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}

.ends band_bank
