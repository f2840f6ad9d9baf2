* bias_start: bias and pump started from the dead state by en, up and down current against time
.include header.sp
.include cells.sp

.param icp5=0
.param icp4=0
.param icp3=1
.param icp2=0
.param icp1=1
.param icp0=0
.param ten=2n
.param tstop=120n

Vsupply vdd 0 {vdd}
Ven en 0 PWL(0 0 {ten} 0 {ten+20p} {vdd})
Vpreset preset 0 0
Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias
Vicp5 icp5 0 {icp5*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}

* one pump with up on, one with down on, both outputs at mid-rail
Vhigh high 0 {vdd}
Vlow low 0 0
Xcpump high low low high icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out vdd 0 cpump
Xdn low high high low icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out_dn vdd 0 cpump
Vout out 0 {vdd/2}
Vout_dn out_dn 0 {vdd/2}
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}

* With 100 Gohm shunts the dead state's operating point at 0 C comes out as NaN (tt and ss), so these
* are 10 Gohm, some 70 pA a node against currents of microamperes.
.options method=trap rshunt=1e10
.tran 10p {tstop} 0 100p

* Up and down current, both positive: the final values averaged over the last
* 20 ns, and samples for the settling time, named by the ns since en rose.
.meas tran iup_end avg i(Vout) from={tstop-20n} to={tstop}
.meas tran idn_end avg par('-i(Vout_dn)') from={tstop-20n} to={tstop}
.meas tran iup_5 find i(Vout) at={ten+5n}
.meas tran iup_10 find i(Vout) at={ten+10n}
.meas tran iup_15 find i(Vout) at={ten+15n}
.meas tran iup_20 find i(Vout) at={ten+20n}
.meas tran iup_25 find i(Vout) at={ten+25n}
.meas tran iup_30 find i(Vout) at={ten+30n}
.meas tran iup_40 find i(Vout) at={ten+40n}
.meas tran iup_50 find i(Vout) at={ten+50n}
.meas tran iup_60 find i(Vout) at={ten+60n}
.meas tran iup_80 find i(Vout) at={ten+80n}
.meas tran idn_5 find par('-i(Vout_dn)') at={ten+5n}
.meas tran idn_10 find par('-i(Vout_dn)') at={ten+10n}
.meas tran idn_15 find par('-i(Vout_dn)') at={ten+15n}
.meas tran idn_20 find par('-i(Vout_dn)') at={ten+20n}
.meas tran idn_25 find par('-i(Vout_dn)') at={ten+25n}
.meas tran idn_30 find par('-i(Vout_dn)') at={ten+30n}
.meas tran idn_40 find par('-i(Vout_dn)') at={ten+40n}
.meas tran idn_50 find par('-i(Vout_dn)') at={ten+50n}
.meas tran idn_60 find par('-i(Vout_dn)') at={ten+60n}
.meas tran idn_80 find par('-i(Vout_dn)') at={ten+80n}
.end
