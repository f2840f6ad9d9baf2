* fitpump: pump current of one code against the output voltage, up alone and down alone
.include header.sp
.include cells.sp

.param icp5=1
.param icp4=1
.param icp3=1
.param icp2=1
.param icp1=1
.param icp0=1

Vsupply vdd 0 {vdd}

* bias with the window thresholds and vmid
Ven en 0 {vdd}
Vpreset preset 0 0
Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias

* code
Vicp5 icp5 0 {icp5*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}

* One pump holds up on and the other down on, both from the same bias. Their outputs sit at the swept
* control voltage, so each source's current is that pump's output current.
Vhigh high 0 {vdd}
Vlow low 0 0
Xup high low low high icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out_up vdd 0 cpump
Xdn low high high low icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out_dn vdd 0 cpump
Vout out_up 0 {vdd/2}
Eout out_dn 0 out_up 0 1

.dc Vout 0 {vdd} {vdd/40}

* current into the output node, at tenths of vdd and next to each rail
.meas dc iup0 find i(Vout) at={0.01*vdd}
.meas dc iup1 find i(Vout) at={0.1*vdd}
.meas dc iup2 find i(Vout) at={0.2*vdd}
.meas dc iup3 find i(Vout) at={0.3*vdd}
.meas dc iup4 find i(Vout) at={0.4*vdd}
.meas dc iup5 find i(Vout) at={0.5*vdd}
.meas dc iup6 find i(Vout) at={0.6*vdd}
.meas dc iup7 find i(Vout) at={0.7*vdd}
.meas dc iup8 find i(Vout) at={0.8*vdd}
.meas dc iup9 find i(Vout) at={0.9*vdd}
.meas dc iup10 find i(Vout) at={0.99*vdd}
.meas dc idn0 find i(Eout) at={0.01*vdd}
.meas dc idn1 find i(Eout) at={0.1*vdd}
.meas dc idn2 find i(Eout) at={0.2*vdd}
.meas dc idn3 find i(Eout) at={0.3*vdd}
.meas dc idn4 find i(Eout) at={0.4*vdd}
.meas dc idn5 find i(Eout) at={0.5*vdd}
.meas dc idn6 find i(Eout) at={0.6*vdd}
.meas dc idn7 find i(Eout) at={0.7*vdd}
.meas dc idn8 find i(Eout) at={0.8*vdd}
.meas dc idn9 find i(Eout) at={0.9*vdd}
.meas dc idn10 find i(Eout) at={0.99*vdd}
.meas dc vlo find v(vlo) at={0.5*vdd}
.meas dc vhi find v(vhi) at={0.5*vdd}
.meas dc vmid find v(vmid) at={0.5*vdd}
.end
