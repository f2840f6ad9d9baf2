* pump_dc: up and down current of one code against the output voltage
.include header.sp
.include cells.sp

* code bits (0 or 1) and the four window points as fractions of vdd
.param icp5=0
.param icp4=0
.param icp3=1
.param icp2=0
.param icp1=1
.param icp0=0
.param lo_in=0.2786
.param lo_out=0.2214
.param hi_in=0.7214
.param hi_out=0.7786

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
* source, so each source carries one direction's current (positive into the output node). The up
* pump keeps the charge bench's names (Xcpump on out), so that bench's operating point can serve
* here as a nodeset.
Vhigh high 0 {vdd}
Vlow low 0 0
Xcpump high low low high icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out vdd 0 cpump
Xdn low high high low icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out_dn vdd 0 cpump
Vout out 0 {0.2*vdd}
Eout out_dn 0 out 0 1
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}

* Steps of vdd/100: the currents bend by under 1 % over 0.1 vdd, so a linear read between steps
* is exact to far below the up/down match.
.options rshunt=1e11
.dc Vout {0.19*vdd} {0.81*vdd} {vdd/100}

.meas dc iup_20 find i(Vout) at={0.2*vdd}
.meas dc iup_30 find i(Vout) at={0.3*vdd}
.meas dc iup_40 find i(Vout) at={0.4*vdd}
.meas dc iup_50 find i(Vout) at={0.5*vdd}
.meas dc iup_60 find i(Vout) at={0.6*vdd}
.meas dc iup_70 find i(Vout) at={0.7*vdd}
.meas dc iup_80 find i(Vout) at={0.8*vdd}
.meas dc iup_lo_in find i(Vout) at={lo_in*vdd}
.meas dc iup_lo_out find i(Vout) at={lo_out*vdd}
.meas dc iup_hi_in find i(Vout) at={hi_in*vdd}
.meas dc iup_hi_out find i(Vout) at={hi_out*vdd}
.meas dc idn_20 find par('-i(Eout)') at={0.2*vdd}
.meas dc idn_30 find par('-i(Eout)') at={0.3*vdd}
.meas dc idn_40 find par('-i(Eout)') at={0.4*vdd}
.meas dc idn_50 find par('-i(Eout)') at={0.5*vdd}
.meas dc idn_60 find par('-i(Eout)') at={0.6*vdd}
.meas dc idn_70 find par('-i(Eout)') at={0.7*vdd}
.meas dc idn_80 find par('-i(Eout)') at={0.8*vdd}
.meas dc idn_lo_in find par('-i(Eout)') at={lo_in*vdd}
.meas dc idn_lo_out find par('-i(Eout)') at={lo_out*vdd}
.meas dc idn_hi_in find par('-i(Eout)') at={hi_in*vdd}
.meas dc idn_hi_out find par('-i(Eout)') at={hi_out*vdd}
.end
