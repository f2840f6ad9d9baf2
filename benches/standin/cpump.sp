* cpump: behavioural stand-in for the loop bench, never part of the IP
.subckt cpump up upb dn dnb icp3 icp2 icp1 icp0 nbias pbias out vdd vss
.param iunit = 6.25u
Bcode code 0 V = 8*(v(icp3)>0.35) + 4*(v(icp2)>0.35) + 2*(v(icp1)>0.35) + (v(icp0)>0.35)
Bpump 0 out I = iunit*v(code)*((v(up)>0.35) - (v(dn)>0.35))
.ends cpump
