* noise_filter: noise voltage at vctrl from the filter and the bias, the pump idle, at the lock voltage
.include header.sp
.include cells.sp

* lock point, code and the ring's and comparators' load on vctrl
.param vlock=0.35
.param icp5=0
.param icp4=0
.param icp3=1
.param icp2=0
.param icp1=0
.param icp0=0
.param cload=10f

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

* pump idle: both switches off
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcpump up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias cp vdd 0 cpump
Xlpf cp vctrl preset vmid vdd 0 lpf
Cload vctrl 0 {cload}
Cw_cp cp 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_vmid vmid 0 {cwire}

* With the pump idle nothing sets vctrl at DC but leakage. A noiseless 10 Mohm transconductance to the lock
* voltage holds it there; with C1 its pole is near 2 kHz, far below the band.
Vset set 0 dc {vlock} ac 1
Ghold 0 vctrl set vctrl 1e-7

.nodeset v(xcpump.pctl)={0.55*vdd} v(xcpump.rep)={vlock} v(xcpump.dump)={vlock}

.control
set wr_singlescale
set wr_vecnames
op
let bias = v(vctrl)
echo "bias = $&bias"
noise v(vctrl) Vset dec 10 1e5 1e10
setplot previous
let v2_hz = onoise_spectrum^2
wrdata noise_filter.dat v2_hz
quit
.endc
.end
