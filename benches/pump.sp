* pump: net charge into the filter over one reference cycle, output held at a fraction of vdd
.include header.sp
.include cells.sp

* operating point and code
* offset is the feedback edge's delay behind the reference edge; icp5..icp0 are the code bits (0 or 1)
.param fraction=0.5
.param offset=0
.param icp5=0
.param icp4=0
.param icp3=1
.param icp2=0
.param icp1=1
.param icp0=0

* timing
* The run starts from its operating point with the PFD idle. The last two cycles are measured, and
* the bench runs more cycles when they do not agree.
.param tref=4n
.param edge=20p
.param first=1n
.param cycles=2
.param lead=0.5n
.param mstart={first+(cycles-1)*tref-lead}
.param mprev={mstart-tref}
.param mstop={mstart+tref}
.param tstop={mstop}

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* Reference and feedback: a pulse, 100 ohm and two inverters each, then a refbuf on each side, so both
* edges reach the PFD through the same stage. The feedback side's supply is the bench's, as in the loop.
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

* blocks under test
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcpump up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias out vdd 0 cpump
Xlpf out vctrl preset vmid vdd 0 lpf
Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp5 icp5 0 {icp5*vdd}
Vicp4 icp4 0 {icp4*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}

* The output is held by a source, so its current is the pump's charge into the filter.
Vout out 0 {fraction*vdd}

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
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_vctrl vctrl 0 {cwire}

* Operating point with both PFD flops idle (up and dn low) and their first stages precharged, as they
* are while ref and fb are low. The keepers make each flop a latch, and without these the operating
* point can settle in either state.
.ic v(xpfd.rq)={vdd} v(xpfd.fq)={vdd} v(xpfd.rs)={vdd} v(xpfd.fs)={vdd}

* The pump's replica and dump nodes start at the output and the up-source gate at pctl_start (a
* fraction of vdd, near its usual level). Without this the operating point fails at ff under some
* threshold draws, and a draw that fails from one start converges from another.
.param pctl_start=0.55
.nodeset v(xcpump.pctl)={pctl_start*vdd} v(xcpump.rep)={fraction*vdd} v(xcpump.dump)={fraction*vdd}

* With the kit's OSDI devices trtol does not move the steps, so the wire capacitors' charge error
* (chgtol) is what keeps them short around the edges, and the steps grow to 200 ps where nothing
* switches. The net charge of a cycle stays within 4 aC of a run at 0.5 ps steps (code 10 at tt, ss
* and ff); without chgtol a long step across an edge fails to converge. The 100 Gohm shunts hold the
* PFD's floating dynamic nodes: with 1 Tohm the operating point at ff needs gmin stepping even from
* the nominal solution as a nodeset, and the charge moves by under 0.2 aC between the two.
.options method=trap chgtol=1e-17 rshunt=1e11
.tran 1p {tstop} 0 200p

* Time points on the measurement bounds. Trapezoidal steps can leave the current into the source
* ringing from step to step (2 uA at tt with 200 ps steps, 3.4 uA at ff), so the charge is read where
* the solver itself stepped.
Vmark mark 0 PWL(0 0 {mprev} 0 {mstart} {vdd} {mstop} 0)
Rmark mark 0 1meg

* supply current, dump offset and pulse widths of the last cycle
.meas tran isupply avg i(vsupply) from={mstart} to={mstop}
.meas tran dump_offset avg par('v(xcpump.dump)-v(out)') from={mstart} to={mstop}
.meas tran pulse_up trig v(up) val={vdd/2} rise=1 td={mstart} targ v(up) val={vdd/2} fall=1 td={mstart}
.meas tran pulse_dn trig v(dn) val={vdd/2} rise=1 td={mstart} targ v(dn) val={vdd/2} fall=1 td={mstart}

* Net charge of each of the last two cycles. The current into the source is the pump's current into the
* filter, summed by the trapezoid rule over the written points (integ). The trapezoid sum cancels the
* step-to-step ringing, where .meas integ applies Simpson's rules to runs of equal steps and reads one
* segment of 3.4 uA ringing at 200 ps as 450 aC.
.csparam mprev={mprev}
.csparam mstart={mstart}
.csparam mstop={mstop}
.control
run
let charge = integ(i(vout))
meas tran charge_prev find charge at=$&mprev
meas tran charge_start find charge at=$&mstart
meas tran charge_stop find charge at=$&mstop
let qprev = charge_start - charge_prev
let qnet = charge_stop - charge_start
print qnet qprev
quit
.endc
.end
