* lpf: passive third-order loop filter with preset switches
.subckt lpf cp vctrl preset vmid vdd vss

* filter
R1 cp n1 {16k*rscale}
C1 n1 vss {4.1p*cscale}
C2 cp vss {260f*cscale}
R3 cp vctrl {53k*rscale}
C3 vctrl vss {12f*cscale}

* preset switches
Npi_p presetb preset vdd vdd pmos_rvt l=20n nfin=2
Npi_n presetb preset vss vss nmos_rvt l=20n nfin=2

* C1 switch: about 250 ohm at mid-rail at ss, with the vmid buffer's 440 ohm under 4 ns into C1 + C2
Nsz_n n1 preset vmid vss nmos_slvt l=20n nfin=36
Nsz_p n1 presetb vmid vdd pmos_slvt l=20n nfin=36

* vctrl switch kept small, since its capacitance counts in C3
Nsv_n vctrl preset vmid vss nmos_slvt l=20n nfin=2
Nsv_p vctrl presetb vmid vdd pmos_slvt l=20n nfin=2

Cw_n1 n1 vss {cwire}
Cw_presetb presetb vss {cwire}
.ends lpf
