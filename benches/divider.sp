* divider: the whole feedback divider on one channel N = 4P + S, clocked at N x 250 MHz
.include header.sp
.include cells.sp
.include ../circuits/presc45.sp
.include ../circuits/pcounter.sp
.include ../circuits/scounter.sp
.include ../circuits/divider.sp

* channel and timing
* The run lasts, in output periods, the first edge and the start-up period, the two counted periods
* and a little more. With longer steps ngspice often stops with a time step too small at the clock
* driver's first node (gear and trap alike, from 4 ps on, whatever the tolerances), so the step is held
* at 2.5 ps even where 50 points a cycle would allow more. It still happens now and then (ff, N = 25),
* and the bench then runs that channel again at half the step.
.param n=32
.param fref=250meg
.param points_per_cycle=50
.param periods=3.85
.param max_step=2.5p
.param pcount={floor(n/4)}
.param scount={n-4*pcount}
.param period={1/(n*fref)}
.param step={min(period/(points_per_cycle+0.37),max_step)}
.param stop={periods*n*period}
.param level={vdd/2}
.param tap={(periods-1.5)*n*period}

* supplies and channel code
* The driver and the load sit on their own supply, so Vdut carries the divider's current alone.
* p2 is wired though pcounter does not use it.
Vdut vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vp3 p3 0 {vdd*(floor(pcount/8)-2*floor(pcount/16))}
Vp2 p2 0 {vdd*(floor(pcount/4)-2*floor(pcount/8))}
Vp1 p1 0 {vdd*(floor(pcount/2)-2*floor(pcount/4))}
Vp0 p0 0 {vdd*(pcount-2*floor(pcount/2))}
Vs1 s1 0 {vdd*(floor(scount/2)-2*floor(scount/4))}
Vs0 s0 0 {vdd*(scount-2*floor(scount/2))}

* clock
* A pulse with 15 % edges through two inverters sized like obuf, with the 10 fF of clk_out on the
* same node.
Vin in 0 pulse(0 {vdd} 1.3p {0.15*period} {0.15*period} {0.35*period} {period})
Nd1p mid in vbench vbench pmos_rvt l=20n nfin=4
Nd1n mid in 0 0 nmos_rvt l=20n nfin=4
Nd2p clk mid vbench vbench pmos_rvt l=20n nfin=14
Nd2n clk mid 0 0 nmos_rvt l=20n nfin=12
Cclkout clk 0 10f

xdut clk p3 p2 p1 p0 s1 s0 out vdd 0 divider

* load
* a 2-fin inverter and 2 fF, about a PFD flop's clock input and its wire
Nlp load out vbench vbench pmos_rvt l=20n nfin=2
Nln load out 0 0 nmos_rvt l=20n nfin=2
Cload out 0 2f
Cw_out out 0 {cwire}

* divider supply charge in pC from the start of the transient
Bcharge 0 charge i={-1e12}*i(Vdut)*(time > 0 ? 1 : 0)
Ccharge charge 0 1
Rcharge charge 0 1e15

.options method=trap klu
.tran {step} {stop} 0 {step} uic

* rising output edges, and the charge over the counted periods
.meas tran edge1 when v(out)={level} rise=1
.meas tran edge2 when v(out)={level} rise=2
.meas tran edge3 when v(out)={level} rise=3
.meas tran edge4 when v(out)={level} rise=4
.meas tran charge2 find v(charge) when v(out)={level} rise=2
.meas tran charge4 find v(charge) when v(out)={level} rise=4

* the feedback path: the first edge of each stage after the tap time, late in the run
.meas tran tap_clk when v(clk)={level} rise=1 td={tap}
.meas tran tap_o23 when v(xdut.xp.o23)={level} rise=1 td={tap}
.meas tran tap_pclk when v(xdut.pclk)={level} rise=1 td={tap}
.meas tran tap_out when v(out)={level} rise=1 td={tap}

.end
