* Pucrel loop on transistors: the whole pll at one channel from a set filter state, the reference set by the feedback
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/ring.sp
.include ../circuits/presc45.sp
.include ../circuits/pcounter.sp
.include ../circuits/scounter.sp
.include ../circuits/divider.sp
.include ../circuits/pll_loop.sp

* band, pump code and channel (N = 4P + S, 32 here)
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

* The reference input follows the feedback, so the PFD sees every feedback edge cleared one path delay
* later and the pump and its replica run at their code from the start. The control block arms on the first
* feedback edge after tarm, releases the reference trelease after it, and starts the train so that it
* reaches the PFD tlead before the next feedback edge. After nfirst cycles the reference steps by tstep
* (positive: later), so the error changes sign. The run ends tmargin after the feedback edge that closes
* ncycles cycles of the train.
.param tarm=9n
.param trelease=0.4n
.param tlead=80p
.param nfirst=5
.param tstep=90p
.param ncycles=10
.param tmargin=0.3n

* filter state, and the pump's replica and dump nodes
.param vinit=0.35
.param cpinit=0.35
.param n1init=0.35
.param repinit={vinit}
.param dumpinit={vinit}

* reference and stop
.param tref=4n
.param edge=20p
.param tstop=51n

* supplies and static codes
Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vb4 b4 0 {b4*vdd}
Vb3 b3 0 {b3*vdd}
Vb2 b2 0 {b2*vdd}
Vb1 b1 0 {b1*vdd}
Vb0 b0 0 {b0*vdd}
Vicp5 icp5 0 {c5*vdd}
Vicp4 icp4 0 {c4*vdd}
Vicp3 icp3 0 {c3*vdd}
Vicp2 icp2 0 {c2*vdd}
Vicp1 icp1 0 {c1*vdd}
Vicp0 icp0 0 {c0*vdd}
Vp3 p3 0 {floor(p/8)*vdd}
Vp2 p2 0 {(floor(p/4)-2*floor(p/8))*vdd}
Vp1 p1 0 {(floor(p/2)-2*floor(p/4))*vdd}
Vp0 p0 0 {(p-2*floor(p/2))*vdd}
Vs1 s1 0 {floor(s/2)*vdd}
Vs0 s0 0 {(s-2*floor(s/2))*vdd}
Vpreset preset 0 0
Ven en 0 {vdd}

* Reference through 100 ohm and two inverters. The three sources in series add their pulses: the feedback
* while follow is high, the first train and the stepped one. The control block sets their times.
Bfollow ref_src ref_sb V = v(fb_out) * v(follow)
Vref_b ref_sb ref_sc PULSE(0 {vdd} 1 {edge} {edge} {tref/2-edge} {tref} {nfirst})
Vref_c ref_sc 0 PULSE(0 {vdd} 1 {edge} {edge} {tref/2-edge} {tref})

Rref ref_src ref_a 100
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4
Nref2p ref_in ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n ref_in ref_b 0 0 nmos_rvt l=20n nfin=4
Cw_ref_b ref_b 0 {cwire}

* the control block's settings, as node voltages
Varm arm 0 PULSE(0 1 {tarm} 1p 1p 1 2)
Vrelease release 0 {trelease}
Vcycles cycles 0 {ncycles}
Vmargin margin 0 {tmargin}
Vfollow follow 0 PULSE(1 0 1 {edge} {edge} 1 2)
Vhalf half 0 {vdd/2}
Vlead lead 0 {tlead}
Vperiod period 0 {tref}
Vstep step 0 {tstep}
Vfirst first 0 {nfirst}
Vedge slope 0 {edge}

* the loop and its loads
Xpll ref_in ring_clk fb_out vctrl b4 b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0
+ preset en vlow vhigh vdd 0 pll_loop
Cstage ring_clk 0 {stage_load}
Cw_ref_in ref_in 0 {cwire}
Cw_ring_clk ring_clk 0 {cwire}
Cw_fb_out fb_out 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vlow vlow 0 {cwire}
Cw_vhigh vhigh 0 {cwire}

* The dynamic flops give the operating point no unique solution, so the run starts from these node
* voltages (uic): the filter, the pump's replica and dump nodes as set, the PFD reset and the reference
* path idle. The bench adds the rest of the settled state.
.ic v(vctrl)={vinit} v(xpll.cp)={cpinit} v(xpll.xlpf.n1)={n1init} v(xpll.ring_out)=0
+ v(xpll.xcpump.rep)={repinit} v(xpll.xcpump.dump)={dumpinit} v(xpll.xlpf.presetb)={vdd}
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
stop when v(arm) > 0.5
run
delete all

* the first rising feedback edge after tarm
stop when v(fb_out) < v(half)
resume
delete all
stop when v(fb_out) > v(half)
resume
delete all

* reference train from that edge
let half = v(half)[0]
let vref = 2 * half
meas tran fb_arm when v(fb_out)=$&half rise=last
let period = v(period)[0]
let release_time = fb_arm + v(release)[0]
let train_time = fb_arm + period - v(lead)[0]
let step_time = train_time + v(first)[0] * period + v(step)[0]
let end_time = fb_arm + (v(cycles)[0] + 1) * period + v(margin)[0]
let edge = v(slope)[0]
let width = period / 2 - edge
let count = v(first)[0]
print fb_arm train_time step_time end_time
alter @vref_b[pulse] = [ 0 $&vref $&train_time $&edge $&edge $&width $&period $&count ]
alter @vref_c[pulse] = [ 0 $&vref $&step_time $&edge $&edge $&width $&period ]
alter @vfollow[pulse] = [ 1 0 $&release_time $&edge $&edge 1 2 ]
stop when time > $&end_time
resume
wrdata loop_cycles.dat v(xpll.ref_pfd) v(fb_out) v(ring_clk) v(vctrl) v(xpll.cp) v(xpll.xlpf.n1) i(vsupply)
quit
.endc
.end
