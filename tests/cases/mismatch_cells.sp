* cells for the mismatch draw tests
.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=1
Nn out in vss vss nmos_rvt l=40n nfin=4
Cw_out out vss {cwire}
.ends inv
.subckt pair a b t vss
Na da a t vss nmos_rvt l=20n nfin=2 nf=2
Nb db b t vss nmos_rvt l=2e-08 nfin=2
Rload da db 10k
.ends pair
.subckt top a y vdd vss
Xinv a y vdd vss inv
Nk y a vss vss nmos_rvt l=20n nfin=1
.ends top
