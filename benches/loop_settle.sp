* Pucrel loop settling run: fitted oscillator and divider around the transistor PFD, pump, filter, bias and vwin
.include header.sp
.include cells.sp

* channel and reference
.param ndiv=32
.param tref=4n
.param edge=20p

* Fitted oscillator of one band, period tbase + g1 u + g2 u^2 + g3 u^3 + (s0 + s1 u + s2 u^2) / tbase with
* u = vctrl/vdd - 1/2, and the path delay from the ring's edge to fb at the PFD
.param tbase=110p
.param g1=-59p
.param g2=28p
.param g3=61p
.param s0=0
.param s1=0
.param s2=0
.param tpath=65p

* start: filter state, oscillator phase in feedback cycles, pump code
.param vinit=0.35
.param cpinit=0.35
.param n1init=0.35
.param repinit={vinit}
.param dumpinit={vinit}
.param phase0=-0.3
.param tfirst=1n
.param c5=0
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.param tstop=360n
.param tmax=20p

* supplies and static codes
Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vicp5 icp5 0 {c5*vdd}
Vicp4 icp4 0 {c4*vdd}
Vicp3 icp3 0 {c3*vdd}
Vicp2 icp2 0 {c2*vdd}
Vicp1 icp1 0 {c1*vdd}
Vicp0 icp0 0 {c0*vdd}
Vpreset preset 0 0
Ven en 0 {vdd}

* reference through 100 ohm and two inverters, so the PLL sees a real driver
Vref ref_src 0 PULSE(0 {vdd} {tfirst} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref_a 100
Cref ref_a 0 20f
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4
Nref2p ref_in ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n ref_in ref_b 0 0 nmos_rvt l=20n nfin=4
Cw_ref_a ref_a 0 {cwire}
Cw_ref_b ref_b 0 {cwire}
Cw_ref_in ref_in 0 {cwire}

* transistor blocks, wired and loaded as in the pll
Xrefbuf ref_in ref_pfd vdd 0 refbuf
Cw_ref_pfd ref_pfd 0 {cwire}
Xpfd ref_pfd fb_out up upb dn dnb vdd 0 pfd
Xcpump up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias cp vdd 0 cpump
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_cp cp 0 {cwire}
Xlpf cp vctrl preset vmid vdd 0 lpf
Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Xvwin ref_pfd vctrl vlo vhi vlow vhigh vdd 0 vwin
Cw_vlow vlow 0 {cwire}
Cw_vhigh vhigh 0 {cwire}
Cw_vctrl vctrl 0 {cwire}

* The ring's gated switches load vctrl with about 9 fF of gate.
Cosc_in vctrl 0 9f

* Oscillator and divider: the phase in feedback cycles is integrated on 1 F. The path delay is a phase lag
* of tpath/tref cycles, because ngspice's delay line stalls the run; at 2 % of a cycle its effect on the
* loop's dynamics is negligible.
Bu u 0 V = v(vctrl)/vdd - 0.5
Bosc 0 phase I = 1 / (ndiv * (tbase + g1*v(u) + g2*v(u)*v(u) + g3*v(u)*v(u)*v(u)
+ + (s0 + s1*v(u) + s2*v(u)*v(u)) / tbase))
Cphase phase 0 1
Bfb fb_edge 0 V = vdd * (0.5 + 0.5*tanh(50*sin(2*pi*(v(phase) - tpath/tref))))
Xfbbuf fb_edge fb_out vdd 0 refbuf
Cw_fb_out fb_out 0 {cwire}

* The operating point is solved with these nodes held: the filter as set, the pump's replica and dump nodes
* at vctrl, the PFD reset and both clock paths idle.
.ic v(vctrl)={vinit} v(cp)={cpinit} v(xlpf.n1)={n1init} v(phase)={phase0}
+ v(xcpump.rep)={repinit} v(xcpump.dump)={dumpinit} v(xlpf.presetb)={vdd}
+ v(ref_a)=0 v(ref_b)={vdd} v(ref_in)=0 v(xrefbuf.mid)={vdd} v(ref_pfd)=0 v(xfbbuf.mid)={vdd} v(fb_out)=0
+ v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd} v(xpfd.rs)={vdd} v(xpfd.rq)={vdd} v(xpfd.fs)={vdd} v(xpfd.fq)={vdd}
+ v(xpfd.ru1)=0 v(xpfd.ru2)={vdd} v(xpfd.fd1)=0 v(xpfd.fd2)={vdd} v(xpfd.rb)={vdd} v(xpfd.d1)=0
+ v(xpfd.d2)={vdd} v(xpfd.rst)=0

* PFD idle before the first compare
.meas tran up_start find v(up) at={tfirst-0.2n}
.meas tran dn_start find v(dn) at={tfirst-0.2n}

* With the default chgtol, which is above a wire capacitor's whole charge, a step spans a switching edge
* and the next one cannot converge. Set to a tenth of it, the wire loads hold the step down on every edge
* (1e-16 failed at the first compare). 1e-18 gives the same offsets to 0.4 ps at twice the time, and the
* bench runs a segment again at it if one fails.
.options method=trap chgtol=1e-17 trtol=3
.tran 1p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_settle.dat v(ref_pfd) v(fb_out) v(fb_edge) v(vctrl) v(cp) i(vsupply)
quit
.endc
.end
