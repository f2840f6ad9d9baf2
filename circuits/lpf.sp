* lpf: passive third-order loop filter with preset switches
.subckt lpf cp vctrl preset vmid vdd vss

* Zero 1.96 MHz and C2 pole 49 MHz, a ratio of 25 for 67 deg of peak phase lead at 9.8 MHz. |Z| at
* 10 MHz is the one the pump table's codes were made for, so they still cross over there.
R1 cp n1 {7.8k*rscale}
C1 n1 vss {10.4p*cscale}
C2 cp vss {430f*cscale}

* R3C3 pole at 270 MHz (27 fc) with the vctrl load at its largest. The ring's three gated switches and
* the vwin inputs measure 6 to 15 fF over the window, the vctrl preset switch and the route about
* 1.5 fF more, so C3 plus the load stays within C2/20 = 21.5 fF.
R3 cp vctrl {28k*rscale}
C3 vctrl vss {4.5f*cscale}

* preset inverter, sized for the C1 switch's 240 PMOS fins
Npi_p presetb preset vdd vdd pmos_rvt l=20n nfin=4
Npi_n presetb preset vss vss nmos_rvt l=20n nfin=4

* C1 switch in rvt: slvt leaks 12 to 20 nA at 105 degC at the window edges, 2 ps of static phase
* error at the smallest code, and rvt 1.5 to 2.5 nA. 240 fins bring C1 + C2 63 % of the way from a
* window edge to vmid in 3.5 ns at ss with the vmid buffer.
Nsz_n n1 preset vmid vss nmos_rvt l=20n nfin=240
Nsz_p n1 presetb vmid vdd pmos_rvt l=20n nfin=240

* vctrl switch small, since its capacitance counts in C3; rvt against the leak, 4 fins to keep the preset time
Nsv_n vctrl preset vmid vss nmos_rvt l=20n nfin=4
Nsv_p vctrl presetb vmid vdd pmos_rvt l=20n nfin=4

Cw_n1 n1 vss {cwire}
Cw_presetb presetb vss {cwire}
.ends lpf
