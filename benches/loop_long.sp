* Pucrel long loop: the whole transistor pll and its output stage at N = 32 with the control logic co-simulated,
* from reset
.include header.sp
.include cells.sp
.include ../circuits/ring.sp
.include ../circuits/presc45.sp
.include ../circuits/pcounter.sp
.include ../circuits/scounter.sp
.include ../circuits/divider.sp
.include ../circuits/pll_loop.sp
.include ../circuits/outdiv.sp
.include ../circuits/pll.sp

* control logic: manual start on the loop bench's band and pump code
.param ctrl_release=3n
.param ctrl_manual=1
.param ctrl_band=26
.param ctrl_code=19

* filter at the start
.param vinit=0.35
.param cpinit=0.35
.param n1init=0.35

* reference train from ta; a later segment starts 1 ns before its next edge
.param tref=4n
.param edge=20p
.param ta=1n
.param tstop=100n

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* reference through 100 ohm and two inverters
Vref ref_src 0 PULSE(0 {vdd} {ta} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref_a 100
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4
Nref2p ref_in ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n ref_in ref_b 0 0 nmos_rvt l=20n nfin=4
Cw_ref_b ref_b 0 {cwire}

* the loop, its control logic and its loads
Xpll ref_in clk_out fb_out vctrl b4 b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0
+ preset en vlow vhigh div2 div1 div0 droop ack sel out_en vdd 0 pll
.include ctrl_cosim.inc
Vdroop droop 0 0
Cload clk_out 0 10f
Cw_ref_in ref_in 0 {cwire}
Cw_clk_out clk_out 0 {cwire}
Cw_fb_out fb_out 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vlow vlow 0 {cwire}
Cw_vhigh vhigh 0 {cwire}

* Start from reset (uic): the filter as set, the preset closed, the pump's replica and dump nodes at
* vctrl, the PFD reset and the reference path idle. A later segment replaces this line with every net.
.ic v(vctrl)={vinit} v(xpll.xloop.cp)={cpinit} v(xpll.xloop.xlpf.n1)={n1init} v(xpll.xloop.ring_out)=0
+ v(xpll.xloop.xcpump.rep)={vinit} v(xpll.xloop.xcpump.dump)={vinit} v(xpll.xloop.xlpf.presetb)=0
+ v(ref_a)=0 v(ref_b)={vdd} v(ref_in)=0 v(xpll.xloop.xrefbuf.mid)={vdd} v(xpll.xloop.ref_pfd)=0
+ v(xpll.xloop.up)=0 v(xpll.xloop.upb)={vdd} v(xpll.xloop.dn)=0 v(xpll.xloop.dnb)={vdd}
+ v(xpll.xloop.xpfd.rs)={vdd} v(xpll.xloop.xpfd.rq)={vdd} v(xpll.xloop.xpfd.fs)={vdd} v(xpll.xloop.xpfd.fq)={vdd}
+ v(xpll.xloop.xpfd.ru1)=0 v(xpll.xloop.xpfd.ru2)={vdd} v(xpll.xloop.xpfd.fd1)=0 v(xpll.xloop.xpfd.fd2)={vdd}
+ v(xpll.xloop.xpfd.rb)={vdd} v(xpll.xloop.xpfd.d1)=0 v(xpll.xloop.xpfd.d2)={vdd} v(xpll.xloop.xpfd.rst)=0

.options method=trap
.tran 0.5p {tstop} 0 2.5p uic
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata loop_long.dat v(xpll.xloop.ref_pfd) v(fb_out) v(vctrl) v(xpll.xloop.cp) i(vsupply) v(ctrl_locked) v(preset) v(clk_out) v(out_en)
quit
.endc
.end
