* lpf: passive third-order loop filter with preset switches
.subckt lpf cp vctrl preset vmid vdd vss

* Filter for Icp x Kvco = 269 uA x GHz/V at N = 32: crossover 10 MHz, zero 2.4 MHz, C2 pole 41 MHz.
* Half the first loop's impedance, so twice its pump current for the same gain.
R1 cp n1 {8k*rscale}
C1 n1 vss {8.2p*cscale}
C2 cp vss {520f*cscale}

* R3C3 pole at 260 MHz (26 fc) with the vctrl load at its largest. The ring's three gated switches and
* the vwin inputs measure 6 to 15 fF over the window, the vctrl preset switch and the route about
* 1.5 fF more, so C3 plus the load stays within C2/20 = 26 fF.
R3 cp vctrl {24k*rscale}
C3 vctrl vss {9f*cscale}

* preset switches
Npi_p presetb preset vdd vdd pmos_rvt l=20n nfin=2
Npi_n presetb preset vss vss nmos_rvt l=20n nfin=2

* C1 switch: twice the first loop's width for twice its C1. With the vmid buffer it brings C1 + C2
* 63 % of the way from a window edge to vmid in 3.3 ns at ss.
Nsz_n n1 preset vmid vss nmos_slvt l=20n nfin=72
Nsz_p n1 presetb vmid vdd pmos_slvt l=20n nfin=72

* vctrl switch kept small, since its capacitance counts in C3
Nsv_n vctrl preset vmid vss nmos_slvt l=20n nfin=2
Nsv_p vctrl presetb vmid vdd pmos_slvt l=20n nfin=2

Cw_n1 n1 vss {cwire}
Cw_presetb presetb vss {cwire}
.ends lpf
