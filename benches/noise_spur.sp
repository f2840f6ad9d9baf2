* noise_spur: vctrl over reference periods in lock, the PFD, pump and filter free, for the reference spur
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
* offset is the feedback edge's delay behind the reference edge at the sources
.param offset=0
* the ring's and comparators' load on vctrl
.param cload=10f

* timing: the last of the cycles is the one kept
.param tref=4n
.param edge=20p
.param first=1n
.param cycles=2
.param lead=0.5n
.param mstart={first+(cycles-1)*tref-lead}
.param mstop={mstart+tref}
.param tstop={mstop}
.param tmax=10p

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* Reference and feedback: a pulse, 100 ohm and two inverters each, then a refbuf on each side, as in the
* pump bench
Vref_src ref_src 0 PULSE(0 {vdd} {first} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref_a 100
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4
Nref2p ref_c ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n ref_c ref_b 0 0 nmos_rvt l=20n nfin=4
Xrefbuf ref_c ref vdd 0 refbuf
Vfb_src fb_src 0 PULSE(0 {vdd} {first+offset} {edge} {edge} {tref/2-edge} {tref})
Rfb fb_src fb_a 100
Nfb1p fb_b fb_a vdrive vdrive pmos_rvt l=20n nfin=4
Nfb1n fb_b fb_a 0 0 nmos_rvt l=20n nfin=4
Nfb2p fb_c fb_b vdrive vdrive pmos_rvt l=20n nfin=4
Nfb2n fb_c fb_b 0 0 nmos_rvt l=20n nfin=4
Xfbbuf fb_c fb vdrive 0 refbuf

* blocks in the loop, the filter free
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcpump up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias pump_out vdd 0 cpump
* The current through the sense source is the pump's charge into the filter.
Vsense pump_out cp 0
Xlpf cp vctrl preset vmid vdd 0 lpf
Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias
Cload vctrl 0 {cload}
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp5 icp5 0 {icp5*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}

Cw_ref_a ref_a 0 {cwire}
Cw_ref_b ref_b 0 {cwire}
Cw_ref_c ref_c 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb_a fb_a 0 {cwire}
Cw_fb_b fb_b 0 {cwire}
Cw_fb_c fb_c 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_cp cp 0 {cwire}
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_vctrl vctrl 0 {cwire}

* Operating point: the filter at the lock voltage, the PFD idle with its first stages precharged, and the
* pump's replica and dump nodes at the output, as in the pump bench
.ic v(vctrl)={vlock} v(cp)={vlock} v(xlpf.n1)={vlock}
+ v(xpfd.rq)={vdd} v(xpfd.fq)={vdd} v(xpfd.rs)={vdd} v(xpfd.fs)={vdd}
.param pctl_start=0.55
.nodeset v(xcpump.pctl)={pctl_start*vdd} v(xcpump.rep)={vlock} v(xcpump.dump)={vlock}

.options method=trap chgtol=1e-17 rshunt=1e12 itl1=1000
.tran 1p {tstop} 0 {tmax}

* the kept period: net charge, and the overlap of up and dn
.meas tran period_start param='mstart'
.meas tran period_stop param='mstop'
.meas tran up_rise when v(up)={vdd/2} rise=1 td={mstart}
.meas tran up_fall when v(up)={vdd/2} fall=1 td={mstart}
.meas tran dn_rise when v(dn)={vdd/2} rise=1 td={mstart}
.meas tran dn_fall when v(dn)={vdd/2} fall=1 td={mstart}

* Net charge by the trapezoid rule (integ): .meas integ applies Simpson's rules, which read the solver's
* step-to-step ringing after each edge as charge.
.csparam mstart={mstart}
.csparam mstop={mstop}
.control
set wr_singlescale
set wr_vecnames
run
let charge = integ(i(vsense))
meas tran charge_start find charge at=$&mstart
meas tran charge_stop find charge at=$&mstop
let qnet = charge_stop - charge_start
print qnet
wrdata noise_spur.dat v(vctrl)
quit
.endc
.end
