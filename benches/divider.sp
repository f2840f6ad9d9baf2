* divider: the whole feedback divider on one channel N = 4P + S, its clock, mod, prescaler and output written out
.include header.sp
.include cells.sp
.include ../circuits/presc45.sp
.include ../circuits/pcounter.sp
.include ../circuits/scounter.sp
.include ../circuits/divider.sp
.include ../circuits/outdiv.sp
.include stage_load.inc

* channel, input frequency and run length
* fin defaults to the channel's own frequency. The first output edge comes within `lead` input periods
* of the start, and the run then holds `periods` whole output periods.
.param n=32
.param fref=250meg
.param fin={n*fref}
.param periods=2
.param lead=10
.param points_per_cycle=50
.param pcount={floor(n/4)}
.param scount={n-4*pcount}
.param period={1/fin}
.param step={period/points_per_cycle}
.param stop={(lead+periods*n)*period}
.param stage=0
.param stage1=1
.param stage2=2
.param stage3=3
.param stage4=4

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
* A sine through two inverters sized like obuf, with the output stage on the same node. The
* inverters give clk its edges, and a sine sets no breakpoints, which would cut the step four times
* a cycle.
Vin in 0 sin({vdd/2} {vdd/2} {fin} 0 0 -90)
Nd1p mid in vbench vbench pmos_rvt l=20n nfin=4
Nd1n mid in 0 0 nmos_rvt l=20n nfin=4
Nd2p clk mid vbench vbench pmos_rvt l=20n nfin=14
Nd2n clk mid 0 0 nmos_rvt l=20n nfin=12
Cw_mid mid 0 {cwire}
Cw_clk clk 0 {cwire}

* output stage
* With stage = 1 its divider hangs on clk, on the bench's supply, and its ratio steps from 1 to 2, 4, 8 and 16 at
* stage1 to stage4. Otherwise its input load stands in for it, as the output bench measures it.
.if (stage == 1)
Vdiv0 div0 0 pwl(0 0 {stage1} 0 {stage1+20p} {vdd} {stage2} {vdd} {stage2+20p} 0 {stage3} 0 {stage3+20p} {vdd})
Vdiv1 div1 0 pwl(0 0 {stage2} 0 {stage2+20p} {vdd})
Vdiv2 div2 0 pwl(0 0 {stage4} 0 {stage4+20p} {vdd})
Xstage clk div2 div1 div0 0 ack divided vbench 0 outdiv
* clkmux's pll input and its wire
Cdivided divided 0 1f
Cw_divided divided 0 {cwire}
Cw_ack ack 0 {cwire}
.else
Cstage clk 0 {stage_load}
Rdivided divided 0 1meg
.endif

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

* start state
* The P counter starts in state 6, one before the end of its count, with bit 2 just toggled, and the
* S counter in state 0 with its clock gated off, where it waits for every load. The end of count
* then reloads the P counter after the first prescaler edge, and mod stays low until the first output
* edge loads the S counter, so the first output period is already a whole one. The prescaler output,
* end of count and retiming flop start low, because at ss and 105 degC a start-up pulse on pclk
* raised out before the first input edge.
.ic v(xdut.xc.c2)={vdd} v(xdut.xc.c1)={vdd} v(xdut.xc.c0)=0 v(xdut.xc.c2b)=0 v(xdut.xc.c1b)=0
+ v(xdut.xc.c0b)={vdd} v(xdut.xc.x0.a)={vdd} v(xdut.xc.x0.b)={vdd} v(xdut.xc.x1.a)=0 v(xdut.xc.x1.b)={vdd}
+ v(xdut.xc.x2.a)=0 v(xdut.xc.x2.b)=0
+ v(xdut.xs.c0)=0 v(xdut.xs.c1)=0 v(xdut.xs.c0b)={vdd} v(xdut.xs.c1b)={vdd}
+ v(xdut.xs.x0.a)={vdd} v(xdut.xs.x0.b)={vdd} v(xdut.xs.x1.a)={vdd} v(xdut.xs.x1.b)={vdd}
+ v(xdut.xs.stop)={vdd} v(xdut.xs.g)={vdd} v(xdut.mod)=0
+ v(xdut.pclk)=0 v(xdut.xp.xd2.b)={vdd} v(xdut.eoc)=0 v(xdut.xc.eb)={vdd}
+ v(xdut.xr.qn)={vdd} v(xdut.xr.b)={vdd} v(out)=0

* xmu = 0.45 damps trap a little. At 0.5 ngspice stopped with a time step too small at mid now and
* then (ff, N = 21, 29 and 30), and N = 21 did so at 50 and at 61 points a cycle.
.options method=trap klu xmu=0.45
.tran {step} {stop} 0 {step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(clk) v(xdut.xp.o23) v(xdut.pclk) v(xdut.mod) v(out) v(charge) v(divided)
quit
.endc

.end
