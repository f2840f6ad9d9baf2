* vwin edge bench: decision delay, kickback on vctrl, input capacitance and supply current
.include header.sp
.include cells.sp

* vctrl alternates between the threshold (moved by lo_shift or hi_shift) plus and minus the
* overdrive, switching 0.75 of the way through each cycle; cycles 1 and 2 are measured
.param tref=4n
.param tfirst=1n
.param overdrive=10m
.param lo_shift=0
.param hi_shift=0
.param r3=26k
.param c3=4f
.param cload=3f
.param ta={tfirst+tref}
.param tb={tfirst+2*tref}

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

* thresholds from the bias, enabled and out of preset
Xbias vdd 0 nbias pbias vmid vlo vhi vdd 0 bias
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}

Vtoggle toggle 0 PULSE({overdrive} {-overdrive} {tfirst+0.75*tref} 100p 100p {tref-100p} {2*tref})

* low comparator, each on its own supply; vlow rises on cycle 1 and falls on cycle 2
Vsup_lo sup_lo 0 {vdd}
Blo_cp lo_cp 0 V=v(vlo)+{lo_shift}+v(toggle)
R3lo lo_cp lo_m {r3*rscale}
Vlo_m lo_m lo_vc 0
C3lo lo_vc 0 {c3*cscale}
Blo_kick lo_kick 0 V=v(lo_vc)-v(lo_cp)
Xlo clk lo_vc vlo vhi lo_vlow lo_vhigh sup_lo 0 vwin
Clo_vlow lo_vlow 0 {cload}
Clo_vhigh lo_vhigh 0 {cload}

* high comparator: vhigh rises on cycle 1 and falls on cycle 2
Vsup_hi sup_hi 0 {vdd}
Bhi_cp hi_cp 0 V=v(vhi)+{hi_shift}-v(toggle)
R3hi hi_cp hi_m {r3*rscale}
Vhi_m hi_m hi_vc 0
C3hi hi_vc 0 {c3*cscale}
Bhi_kick hi_kick 0 V=v(hi_vc)-v(hi_cp)
Xhi clk hi_vc vlo vhi hi_vlow hi_vhigh sup_hi 0 vwin
Chi_vlow hi_vlow 0 {cload}
Chi_vhigh hi_vhigh 0 {cload}

* A charge tolerance of 1e-18 C, since the default (1e-14 C) exceeds every node charge here and the
* error control then takes steps across a latch decision that the next point cannot converge from.
.options method=trap chgtol=1e-18
.tran 1p {tb+1.2n} 0 20p

* decisions of cycles 1 and 2
.meas tran lo_out1 find v(lo_vlow) at={ta+1n}
.meas tran lo_out2 find v(lo_vlow) at={tb+1n}
.meas tran hi_out1 find v(hi_vhigh) at={ta+1n}
.meas tran hi_out2 find v(hi_vhigh) at={tb+1n}

* decision delay from clk at the cell to the output
.meas tran lo_rise_s trig v(clk) val={vdd/2} rise=1 td={ta-0.5n} targ v(lo_vlow) val={vdd/2} rise=1 td={ta-0.5n}
.meas tran lo_fall_s trig v(clk) val={vdd/2} rise=1 td={tb-0.5n} targ v(lo_vlow) val={vdd/2} fall=1 td={tb-0.5n}
.meas tran hi_rise_s trig v(clk) val={vdd/2} rise=1 td={ta-0.5n} targ v(hi_vhigh) val={vdd/2} rise=1 td={ta-0.5n}
.meas tran hi_fall_s trig v(clk) val={vdd/2} rise=1 td={tb-0.5n} targ v(hi_vhigh) val={vdd/2} fall=1 td={tb-0.5n}

* kickback: vctrl against the source behind R3, and the charge through R3, while the source is still
.meas tran lo_kick_max max v(lo_kick) from={ta-0.2n} to={ta+2.7n}
.meas tran lo_kick_min min v(lo_kick) from={ta-0.2n} to={ta+2.7n}
.meas tran hi_kick_max max v(hi_kick) from={ta-0.2n} to={ta+2.7n}
.meas tran hi_kick_min min v(hi_kick) from={ta-0.2n} to={ta+2.7n}

* supply current of each cell over cycle 1
.meas tran lo_isupply avg i(vsup_lo) from={ta-0.1n} to={tb-0.1n}
.meas tran hi_isupply avg i(vsup_hi) from={ta-0.1n} to={tb-0.1n}

* Charge through R3 by the trapezoid rule over the written points (integ), read at the window ends:
* the rise and fall of the kick while the source is still, and the overdrive step after cycle 1, whose
* charge less C3's gives the input capacitance. .meas integ applies Simpson's rules, which read the
* solver's step-to-step ringing as charge.
.csparam kick_start={ta-0.2n}
.csparam kick_turn={ta+1.9n}
.csparam step_start={ta+2.9n}
.csparam step_stop={ta+3.9n}
.control
run
let lo_charge = integ(i(vlo_m))
let hi_charge = integ(i(vhi_m))
meas tran lo_charge_a find lo_charge at=$&kick_start
meas tran lo_charge_b find lo_charge at=$&kick_turn
meas tran lo_charge_c find lo_charge at=$&step_start
meas tran lo_charge_d find lo_charge at=$&step_stop
meas tran hi_charge_a find hi_charge at=$&kick_start
meas tran hi_charge_b find hi_charge at=$&kick_turn
meas tran hi_charge_c find hi_charge at=$&step_start
meas tran hi_charge_d find hi_charge at=$&step_stop
let lo_q_rise = lo_charge_b - lo_charge_a
let lo_q_fall = lo_charge_c - lo_charge_b
let lo_q_step = lo_charge_d - lo_charge_c
let hi_q_rise = hi_charge_b - hi_charge_a
let hi_q_fall = hi_charge_c - hi_charge_b
let hi_q_step = hi_charge_d - hi_charge_c
print lo_q_rise lo_q_fall lo_q_step hi_q_rise hi_q_fall hi_q_step
quit
.endc
.end
