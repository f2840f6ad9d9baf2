* noise_pump: pump output current and its noise with up and dn both on, bias included, at the lock voltage
.include header.sp
.include cells.sp

* lock point and code
.param vlock=0.35
.param icp5=0
.param icp4=0
.param icp3=1
.param icp2=0
.param icp1=0
.param icp0=0
.csparam vsupply={vdd}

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

* Switch drive, up alone first. The output is held at the lock voltage, and the noiseless
* transresistance turns the source's current into a voltage for .noise (1 V per A).
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcpump up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out vdd 0 cpump
Vhold out 0 dc {vlock} ac 1
Hsense sense 0 Vhold 1
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_vmid vmid 0 {cwire}

.nodeset v(xcpump.pctl)={0.55*vdd} v(xcpump.rep)={vlock} v(xcpump.dump)={vlock}

.control
set wr_singlescale
set wr_vecnames

* up current into the output (ngspice gives a source's current from its positive node)
op
let icp_up = i(vhold)
echo "icp_up = $&icp_up"

* both on, as in every cycle's reset overlap
alter Vdn dc = $&vsupply
alter Vdnb dc = 0
op
let icp_both = i(vhold)
echo "icp_both = $&icp_both"
noise v(sense) Vhold dec 10 1e3 1e10
setplot previous
let a2_hz = onoise_spectrum^2
wrdata noise_pump.dat a2_hz
quit
.endc
.end
