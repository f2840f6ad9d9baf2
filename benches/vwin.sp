* vwin bench: trip point of each comparator, found by bisecting vctrl over clocked decisions
.include header.sp
.include cells.sp

.param tref=4n
.param tfirst=0.5n
.param step0=16m
.param r3=26k
.param c3=4f
.param cload=3f
.param cacc=1p
.param gatewidth={0.45*tref}
.param gateedge=50p
.param vlo_v={0.25*vdd}
.param vhi_v={0.75*vdd}

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* reference: pulse, 100 ohm and two inverters
Vref_src ref_src 0 PULSE(0 {vdd} {tfirst-30p} 20p 20p {tref/2-20p} {tref})
Rref ref_src ref_a 100
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=2
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=2
Nref2p clk ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n clk ref_b 0 0 nmos_rvt l=20n nfin=4
Cw_ref_b ref_b 0 {cwire}
Cw_clk clk 0 {cwire}

* Thresholds at the bias's own values, which the bench measures for each draw, behind the divider's
* source resistance (two 10k taps in parallel) and its 100 fF.
Vlo_src vlo_src 0 {vlo_v}
Rlo_src vlo_src vlo {5k*rscale}
Clo vlo 0 {100f*cscale}
Vhi_src vhi_src 0 {vhi_v}
Rhi_src vhi_src vhi {5k*rscale}
Chi vhi 0 {100f*cscale}

* Bisection: after each decision the source behind R3 moves by the step, halved every cycle, toward
* the trip point. It moves only between 0.3 and 0.75 of the cycle, so vctrl has settled by the next
* edge and the decision read at a quarter cycle is the one just taken.
* The step's size is computed inside each source, where the gate is zero whenever it changes, because a
* node that jumps stops the time step.
Vgate gate 0 PULSE(0 1 {tfirst+0.3*tref} {gateedge} {gateedge} {gatewidth} {tref})

* low comparator: vctrl starts at vlo and rises while vlow says below
Blo_acc 0 lo_acc I={cacc*step0/(gatewidth+gateedge)}*pow(0.5, floor((time-{tfirst})/{tref}))*v(gate)*(v(lo_vlow) > {vdd/2} ? 1 : -1)
Clo_acc lo_acc 0 {cacc}
Rlo_acc lo_acc 0 1e9
Blo_cp lo_cp 0 V={vlo_v}+v(lo_acc)
R3lo lo_cp lo_vc {r3*rscale}
C3lo lo_vc 0 {c3*cscale}
Xlo clk lo_vc vlo vhi lo_vlow lo_vhigh vdd 0 vwin
Clo_vlow lo_vlow 0 {cload}
Clo_vhigh lo_vhigh 0 {cload}

* high comparator: vctrl starts at vhi and falls while vhigh says above
Bhi_acc 0 hi_acc I={cacc*step0/(gatewidth+gateedge)}*pow(0.5, floor((time-{tfirst})/{tref}))*v(gate)*(v(hi_vhigh) > {vdd/2} ? -1 : 1)
Chi_acc hi_acc 0 {cacc}
Rhi_acc hi_acc 0 1e9
Bhi_cp hi_cp 0 V={vhi_v}+v(hi_acc)
R3hi hi_cp hi_vc {r3*rscale}
C3hi hi_vc 0 {c3*cscale}
Xhi clk hi_vc vlo vhi hi_vlow hi_vhigh vdd 0 vwin
Chi_vlow hi_vlow 0 {cload}
Chi_vhigh hi_vhigh 0 {cload}

* A charge tolerance of 1e-18 C, since the default (1e-14 C) exceeds every node charge here and the
* error control then takes steps across a latch decision that the next point cannot converge from.
.options method=trap chgtol=1e-18
.tran 1p {tfirst+5*tref+1.2n} 0 50p

* level before each edge and the decision a quarter cycle after it
.meas tran lo_level0 find v(lo_cp) at={tfirst-0.1n}
.meas tran lo_out0 find v(lo_vlow) at={tfirst+0.25*tref}
.meas tran lo_level1 find v(lo_cp) at={tfirst+1*tref-0.1n}
.meas tran lo_out1 find v(lo_vlow) at={tfirst+1.25*tref}
.meas tran lo_level2 find v(lo_cp) at={tfirst+2*tref-0.1n}
.meas tran lo_out2 find v(lo_vlow) at={tfirst+2.25*tref}
.meas tran lo_level3 find v(lo_cp) at={tfirst+3*tref-0.1n}
.meas tran lo_out3 find v(lo_vlow) at={tfirst+3.25*tref}
.meas tran lo_level4 find v(lo_cp) at={tfirst+4*tref-0.1n}
.meas tran lo_out4 find v(lo_vlow) at={tfirst+4.25*tref}
.meas tran lo_level5 find v(lo_cp) at={tfirst+5*tref-0.1n}
.meas tran lo_out5 find v(lo_vlow) at={tfirst+5.25*tref}

.meas tran hi_level0 find v(hi_cp) at={tfirst-0.1n}
.meas tran hi_out0 find v(hi_vhigh) at={tfirst+0.25*tref}
.meas tran hi_level1 find v(hi_cp) at={tfirst+1*tref-0.1n}
.meas tran hi_out1 find v(hi_vhigh) at={tfirst+1.25*tref}
.meas tran hi_level2 find v(hi_cp) at={tfirst+2*tref-0.1n}
.meas tran hi_out2 find v(hi_vhigh) at={tfirst+2.25*tref}
.meas tran hi_level3 find v(hi_cp) at={tfirst+3*tref-0.1n}
.meas tran hi_out3 find v(hi_vhigh) at={tfirst+3.25*tref}
.meas tran hi_level4 find v(hi_cp) at={tfirst+4*tref-0.1n}
.meas tran hi_out4 find v(hi_vhigh) at={tfirst+4.25*tref}
.meas tran hi_level5 find v(hi_cp) at={tfirst+5*tref-0.1n}
.meas tran hi_out5 find v(hi_vhigh) at={tfirst+5.25*tref}

.end
