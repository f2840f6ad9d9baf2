* fitfb: feedback path delay, divider clock edge to fb, at N = 4P + S
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/presc45.sp
.include ../circuits/pcounter.sp
.include ../circuits/scounter.sp
.include ../circuits/divider.sp

.param fin=8e9
.param p3=0
.param p2=1
.param p1=0
.param p0=1
.param s1=0
.param s0=0
.param tmax=2.5p
.param tstop=4.5n

.param period={1/fin}

Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vp3 p3 0 {p3*vdd}
Vp2 p2 0 {p2*vdd}
Vp1 p1 0 {p1*vdd}
Vp0 p0 0 {p0*vdd}
Vs1 s1 0 {s1*vdd}
Vs0 s0 0 {s0*vdd}

* clock as in the prescaler bench, through two inverters sized like obuf
Vin in 0 pulse(0 {vdd} 1.3p {0.15*period} {0.15*period} {0.35*period} {period})
Nd1p mid in vbench vbench pmos_rvt l=20n nfin=4
Nd1n mid in 0 0 nmos_rvt l=20n nfin=4
Nd2p clk mid vbench vbench pmos_rvt l=20n nfin=14
Nd2n clk mid 0 0 nmos_rvt l=20n nfin=12
Cstage clk 0 {stage_load}
Xdiv clk p3 p2 p1 p0 s1 s0 fb vdd 0 divider

* fb drives the PFD's feedback flop, two gates of one and two fins
Nl1p l1 fb vbench vbench pmos_rvt l=20n nfin=1
Nl1n l1 fb 0 0 nmos_rvt l=20n nfin=2
Cw_fb fb 0 {cwire}

.options method=trap
.tran {tmax} {tstop} 0 {tmax} uic

* The clock's edges at the divider are every period from the first; the delay is taken modulo the period,
* which is longer than the path.
.meas tran tclk when v(clk)={vdd/2} rise=1
.meas tran tfb2 when v(fb)={vdd/2} rise=2
.end
