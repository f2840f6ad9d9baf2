* fitpfd: PFD reset pulse, reference and feedback edges together
.include header.sp
.include cells.sp

.param tedge=0.6n
.param skew=0

Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Both inputs through two inverters, as the reference buffer and the retiming flop drive them. A first pair of
* edges at half time clears whatever state the flops started in: the run starts from zero (uic), because the
* dynamic flops give the operating point no unique solution.
Vref ref_src 0 pwl(0 0 {tedge/2} 0 {tedge/2+20p} {vdd} {tedge/2+0.2n} {vdd} {tedge/2+0.2n+20p} 0
+ {tedge} 0 {tedge+20p} {vdd})
Vfb fb_src 0 pwl(0 0 {tedge/2} 0 {tedge/2+20p} {vdd} {tedge/2+0.2n} {vdd} {tedge/2+0.2n+20p} 0
+ {tedge+skew} 0 {tedge+skew+20p} {vdd})
Nr1p ref_b ref_src vbench vbench pmos_rvt l=20n nfin=2
Nr1n ref_b ref_src 0 0 nmos_rvt l=20n nfin=2
Nr2p ref ref_b vbench vbench pmos_rvt l=20n nfin=4
Nr2n ref ref_b 0 0 nmos_rvt l=20n nfin=4
Nf1p fb_b fb_src vbench vbench pmos_rvt l=20n nfin=2
Nf1n fb_b fb_src 0 0 nmos_rvt l=20n nfin=2
Nf2p fb fb_b vbench vbench pmos_rvt l=20n nfin=4
Nf2n fb fb_b 0 0 nmos_rvt l=20n nfin=4
Xpfd ref fb up upb dn dnb vdd 0 pfd

* the pump's steering switches as loads, each drain held near its source by a resistor
Nlup x_up upb vbench vbench pmos_slvt l=20n nfin=20
Nlud x_ud up vbench vbench pmos_slvt l=20n nfin=20
Nldn x_dn dn 0 0 nmos_slvt l=20n nfin=16
Nldd x_dd dnb 0 0 nmos_slvt l=20n nfin=16
Rlup x_up 0 20k
Rlud x_ud 0 20k
Rldn x_dn vbench 20k
Rldd x_dd vbench 20k

.options method=trap
.tran 1p {tedge+0.5n} 0 1p uic

.meas tran up_rise when v(up)={vdd/2} rise=1 td={tedge}
.meas tran up_fall when v(up)={vdd/2} fall=1 td={tedge}
.meas tran dn_rise when v(dn)={vdd/2} rise=1 td={tedge}
.meas tran dn_fall when v(dn)={vdd/2} fall=1 td={tedge}
.end
