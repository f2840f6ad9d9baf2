* refbuf: reference input buffer, two inverters matched to the retiming flop's output stage
.subckt refbuf in out vdd vss

* input stage
Nin_p mid in vdd vdd pmos_rvt l=20n nfin=1
Nin_n mid in vss vss nmos_rvt l=20n nfin=1

* Output stage: 4 fins each like the retiming flop's output inverter, so that ref and fb reach the
* PFD with the same edges.
Nout_p out mid vdd vdd pmos_rvt l=20n nfin=4
Nout_n out mid vss vss nmos_rvt l=20n nfin=4

Cw_mid mid vss {cwire}
.ends refbuf
