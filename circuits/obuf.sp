* obuf: ring node to rail-to-rail clock

.subckt obuf in out vdd vss

* A small first stage keeps the ring node's extra load near half a fF.
Np1 mid in vdd vdd pmos_rvt l=20n nfin=4
Nn1 mid in vss vss nmos_rvt l=20n nfin=4

* drives the prescaler clock and clk_out, about 11 fF
Np2 out mid vdd vdd pmos_rvt l=20n nfin=14
Nn2 out mid vss vss nmos_rvt l=20n nfin=12

Cw_mid mid vss {cwire}

.ends obuf
