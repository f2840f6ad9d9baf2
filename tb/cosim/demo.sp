* Pucrel control logic co-simulated: start-up codes on the pin drivers, pll pins loaded as gates
.include header.sp
.include cells.sp

* start-up in manual mode with the tt band and pump code of the loop bench
.param ctrl_release=3n
.param ctrl_manual=1
.param ctrl_band=26
.param ctrl_code=19

.param tref=4n
.param edge=20p
.param ta=1n
.param tstop=100n

* The pins' loads stand for the gates they drive in the pll, at about 0.05 fF a fin.
.param fin_load=0.05f

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* reference through 100 ohm, two inverters and the pll's reference buffer
Vref ref_src 0 PULSE(0 {vdd} {ta} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref_a 100
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4
Nref2p ref_in ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n ref_in ref_b 0 0 nmos_rvt l=20n nfin=4
Xrefbuf ref_in xpll.ref_pfd vdd 0 refbuf
Cw_ref_b ref_b 0 {cwire}
Cw_ref_in ref_in 0 {cwire}
Cw_ref_pfd xpll.ref_pfd 0 {cwire}

* divider output 300 ps behind the reference, window comparators quiet
Vfb fb_out 0 PULSE(0 {vdd} {ta+300p} {edge} {edge} {tref/2-edge} {tref})
Vvlow vlow 0 0
Vvhigh vhigh 0 0

.include ../../benches/ctrl_cosim.inc

* pin loads: band bits 18 fins a bank and bit, preset 160, en 31, pump and divider bits 4
Cg_b4 b4 0 {288*fin_load}
Cg_b3 b3 0 {144*fin_load}
Cg_b2 b2 0 {72*fin_load}
Cg_b1 b1 0 {36*fin_load}
Cg_b0 b0 0 {18*fin_load}
Cg_preset preset 0 {160*fin_load}
Cg_en en 0 {31*fin_load}
Cg_icp5 icp5 0 {4*fin_load}
Cg_icp4 icp4 0 {4*fin_load}
Cg_icp3 icp3 0 {4*fin_load}
Cg_icp2 icp2 0 {4*fin_load}
Cg_icp1 icp1 0 {4*fin_load}
Cg_icp0 icp0 0 {4*fin_load}
Cg_p3 p3 0 {4*fin_load}
Cg_p2 p2 0 {4*fin_load}
Cg_p1 p1 0 {4*fin_load}
Cg_p0 p0 0 {4*fin_load}
Cg_s1 s1 0 {4*fin_load}
Cg_s0 s0 0 {4*fin_load}

* Times of the first reference edge at the PFD after the release and of each pin's change, and the
* same in reference edges counted from that edge as edge 1
.meas tran t_edge1 when v(xpll.ref_pfd)={vdd/2} rise=1 td={ctrl_release}
.meas tran t_en when v(en)={vdd/2} rise=1
.meas tran t_band when v(b4)={vdd/2} rise=1
.meas tran t_release when v(preset)={vdd/2} fall=1
.meas tran t_code when v(icp4)={vdd/2} rise=1
.meas tran p3_start find v(p3) at={ctrl_release}
.meas tran preset_start find v(preset) at={ctrl_release}
.meas tran locked_end find v(ctrl_locked) at={tstop}
.meas tran cal_fail_end find v(ctrl_cal_fail) at={tstop}
.meas tran out_en_end find v(ctrl_oen) at={tstop}
.meas tran out_sel_end find v(ctrl_sel) at={tstop}
.meas tran en_edge param='floor((t_en-t_edge1)/tref+0.5)+1'
.meas tran band_edge param='floor((t_band-t_edge1)/tref+0.5)+1'
.meas tran release_edge param='floor((t_release-t_edge1)/tref+0.5)+1'
.meas tran code_edge param='floor((t_code-t_edge1)/tref+0.5)+1'
.meas tran release_delay param='t_release-(t_edge1+(release_edge-1)*tref)'
.meas tran code_delay param='t_code-(t_edge1+(code_edge-1)*tref)'

.options method=trap
.tran 0.5p {tstop} 0 2.5p
.control
set xtrtol=7
run
quit
.endc
.end
