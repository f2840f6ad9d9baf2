* pump_dc: up and down current of one code against the output voltage
.include header.sp
.include cells.sp

* code bits (0 or 1) and the window edges as fractions of vdd
.param icp5=0
.param icp4=0
.param icp3=1
.param icp2=0
.param icp1=0
.param icp0=0
.param edge_lo=0.2929
.param edge_hi=0.7071

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vpreset preset 0 0
Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias
Vicp5 icp5 0 {icp5*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}

* One pump holds up on and the other down on, from the same bias. Both outputs follow the swept
* source, so each source carries one direction's current (positive into the output node).
Vhigh high 0 {vdd}
Vlow low 0 0
Xup high low low high icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out_up vdd 0 cpump
Xdn low high high low icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out_dn vdd 0 cpump
Vout out_up 0 {vdd/2}
Eout out_dn 0 out_up 0 1
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}

.options rshunt=1e12 itl1=1000
.dc Vout {0.15*vdd} {0.85*vdd} {vdd/200}

.meas dc iup_20 find i(Vout) at={0.2*vdd}
.meas dc iup_30 find i(Vout) at={0.3*vdd}
.meas dc iup_40 find i(Vout) at={0.4*vdd}
.meas dc iup_50 find i(Vout) at={0.5*vdd}
.meas dc iup_60 find i(Vout) at={0.6*vdd}
.meas dc iup_70 find i(Vout) at={0.7*vdd}
.meas dc iup_80 find i(Vout) at={0.8*vdd}
.meas dc iup_lo find i(Vout) at={edge_lo*vdd}
.meas dc iup_hi find i(Vout) at={edge_hi*vdd}
.meas dc idn_20 find par('-i(Eout)') at={0.2*vdd}
.meas dc idn_30 find par('-i(Eout)') at={0.3*vdd}
.meas dc idn_40 find par('-i(Eout)') at={0.4*vdd}
.meas dc idn_50 find par('-i(Eout)') at={0.5*vdd}
.meas dc idn_60 find par('-i(Eout)') at={0.6*vdd}
.meas dc idn_70 find par('-i(Eout)') at={0.7*vdd}
.meas dc idn_80 find par('-i(Eout)') at={0.8*vdd}
.meas dc idn_lo find par('-i(Eout)') at={edge_lo*vdd}
.meas dc idn_hi find par('-i(Eout)') at={edge_hi*vdd}
.end
