* Pucrel loop on transistors: the whole pll at N = 32 from a set filter state
.include header.sp
.include cells.sp
.include ../circuits/ring.sp
.include ../circuits/presc45.sp
.include ../circuits/pcounter.sp
.include ../circuits/scounter.sp
.include ../circuits/divider.sp
.include ../circuits/pll.sp

* band, pump code and channel (N = 4P + S = 32)
.param b4=1
.param b3=1
.param b2=0
.param b1=1
.param b0=0
.param c5=0
.param c4=1
.param c3=0
.param c2=0
.param c1=1
.param c0=0
.param p=8
.param s=0

* The pump code is written at tcode, once the ring's start has passed; until then the pump is off.
.param tcode=2n

* filter state
.param vinit=0.35
.param cpinit=0.35
.param n1init=0.35

* Reference: one edge at ta, one at tb, then a train from tc. A run without reference puts all three
* beyond the stop.
.param tref=4n
.param edge=20p
.param ta=1n
.param tb=5n
.param tc=9n
.param tstop=20n

* supplies and static codes
Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vb4 b4 0 {b4*vdd}
Vb3 b3 0 {b3*vdd}
Vb2 b2 0 {b2*vdd}
Vb1 b1 0 {b1*vdd}
Vb0 b0 0 {b0*vdd}
Vicp5 icp5 0 PWL(0 0 {tcode} 0 {tcode+20p} {c5*vdd})
Vicp4 icp4 0 PWL(0 0 {tcode} 0 {tcode+20p} {c4*vdd})
Vicp3 icp3 0 PWL(0 0 {tcode} 0 {tcode+20p} {c3*vdd})
Vicp2 icp2 0 PWL(0 0 {tcode} 0 {tcode+20p} {c2*vdd})
Vicp1 icp1 0 PWL(0 0 {tcode} 0 {tcode+20p} {c1*vdd})
Vicp0 icp0 0 PWL(0 0 {tcode} 0 {tcode+20p} {c0*vdd})
Vp3 p3 0 {floor(p/8)*vdd}
Vp2 p2 0 {(floor(p/4)-2*floor(p/8))*vdd}
Vp1 p1 0 {(floor(p/2)-2*floor(p/4))*vdd}
Vp0 p0 0 {(p-2*floor(p/2))*vdd}
Vs1 s1 0 {floor(s/2)*vdd}
Vs0 s0 0 {(s-2*floor(s/2))*vdd}
Vpreset preset 0 0
Ven en 0 {vdd}

* reference through 100 ohm and two inverters; the three sources in series add their pulses
Vref_a ref_src ref_sb PULSE(0 {vdd} {ta} {edge} {edge} {min(tref/2, (tb-ta)/2)} {1})
Vref_b ref_sb ref_sc PULSE(0 {vdd} {tb} {edge} {edge} {min(tref/2, (tc-tb)/2)} {1})
Vref_c ref_sc 0 PULSE(0 {vdd} {tc} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref_a 100
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4
Nref2p ref_in ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n ref_in ref_b 0 0 nmos_rvt l=20n nfin=4
Cw_ref_b ref_b 0 {cwire}

* the loop and its loads
Xpll ref_in clk_out fb_out vctrl b4 b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0
+ preset en vlow vhigh vdd 0 pll
Cload clk_out 0 10f
Cw_ref_in ref_in 0 {cwire}
Cw_clk_out clk_out 0 {cwire}
Cw_fb_out fb_out 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vlow vlow 0 {cwire}
Cw_vhigh vhigh 0 {cwire}

* The dynamic flops give the operating point no unique solution, so the run starts from these node
* voltages (uic): the filter as set, the pump's replica and dump nodes at vctrl, the PFD reset and the
* reference path idle. The bench adds the rest of the settled state.
.ic v(vctrl)={vinit} v(xpll.cp)={cpinit} v(xpll.xlpf.n1)={n1init} v(xpll.ring_out)=0
+ v(xpll.xcpump.rep)={vinit} v(xpll.xcpump.dump)={vinit} v(xpll.xlpf.presetb)={vdd}
+ v(ref_a)=0 v(ref_b)={vdd} v(ref_in)=0 v(xpll.xrefbuf.mid)={vdd} v(xpll.ref_pfd)=0
+ v(xpll.up)=0 v(xpll.upb)={vdd} v(xpll.dn)=0 v(xpll.dnb)={vdd}
+ v(xpll.xpfd.rs)={vdd} v(xpll.xpfd.rq)={vdd} v(xpll.xpfd.fs)={vdd} v(xpll.xpfd.fq)={vdd}
+ v(xpll.xpfd.ru1)=0 v(xpll.xpfd.ru2)={vdd} v(xpll.xpfd.fd1)=0 v(xpll.xpfd.fd2)={vdd}
+ v(xpll.xpfd.rb)={vdd} v(xpll.xpfd.d1)=0 v(xpll.xpfd.d2)={vdd} v(xpll.xpfd.rst)=0

.options method=trap
.tran 0.5p {tstop} 0 2.5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_cycles.dat v(xpll.ref_pfd) v(fb_out) v(clk_out) v(vctrl) v(xpll.cp) i(vsupply)
quit
.endc
.end
