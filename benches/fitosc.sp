* fitosc: one band of the ring and its buffer, vctrl stepped through five plateaus
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/ring.sp

.param temperature=25
.param b4=1
.param b3=1
.param b2=0
.param b1=1
.param b0=0
.param x1=0.25
.param x2=0.375
.param x3=0.5
.param x4=0.625
.param x5=0.75
* The plates of open bank switches float and settle for some ns after start-up, so the first plateau waits 4 ns
* (frequency within about 0.2 % of its final value).
.param tfirst=4n
.param tsettle=0.6n
.param tplateau=1.5n
.param edge=20p
.param tmax=2.5p

* plateau starts
.param ts1={tfirst}
.param ts2={ts1+tplateau+tsettle}
.param ts3={ts2+tplateau+tsettle}
.param ts4={ts3+tplateau+tsettle}
.param ts5={ts4+tplateau+tsettle}
.param tstop={ts5+tplateau}

* after the header's .temp, so this one holds
.temp {temperature}

* supply, control and band code
Vsupply vdd 0 {vdd}
Vcontrol drive 0 pwl(0 {x1*vdd} {ts2-tsettle} {x1*vdd} {ts2-tsettle+edge} {x2*vdd} {ts3-tsettle} {x2*vdd}
+ {ts3-tsettle+edge} {x3*vdd} {ts4-tsettle} {x3*vdd} {ts4-tsettle+edge} {x4*vdd} {ts5-tsettle} {x4*vdd}
+ {ts5-tsettle+edge} {x5*vdd})
* The control voltage comes through a source whose 100 ps time constant is short against the plateaus.
Rcontrol drive vctrl {5k*rscale}
Ccontrol vctrl 0 {20f*cscale}
Vb4 db4 0 {b4*vdd}
Vb3 db3 0 {b3*vdd}
Vb2 db2 0 {b2*vdd}
Vb1 db1 0 {b1*vdd}
Vb0 db0 0 {b0*vdd}
Rb4 db4 b4 2k
Rb3 db3 b3 2k
Rb2 db2 b2 2k
Rb1 db1 b1 2k
Rb0 db0 b0 2k

* ring and buffer, loaded as in the loop
Xring vctrl b4 b3 b2 b1 b0 ring_out vdd 0 ring
Cw_ring_out ring_out 0 {cwire}
Xobuf ring_out ring_clk vdd 0 obuf
Cprescaler ring_clk 0 1f
Cstage ring_clk 0 {stage_load}
Cw_ring_clk ring_clk 0 {cwire}
Ikick ring_out 0 pulse(0 100u 10p 5p 5p 20p 1)

.options method=trap
.tran {tmax} {tstop} 0 {tmax}

* four periods from the first rising edge of each plateau
.meas tran ta1 when v(ring_clk)={vdd/2} rise=1 td={ts1}
.meas tran tb1 when v(ring_clk)={vdd/2} rise=5 td={ts1}
.meas tran ta2 when v(ring_clk)={vdd/2} rise=1 td={ts2}
.meas tran tb2 when v(ring_clk)={vdd/2} rise=5 td={ts2}
.meas tran ta3 when v(ring_clk)={vdd/2} rise=1 td={ts3}
.meas tran tb3 when v(ring_clk)={vdd/2} rise=5 td={ts3}
.meas tran ta4 when v(ring_clk)={vdd/2} rise=1 td={ts4}
.meas tran tb4 when v(ring_clk)={vdd/2} rise=5 td={ts4}
.meas tran ta5 when v(ring_clk)={vdd/2} rise=1 td={ts5}
.meas tran tb5 when v(ring_clk)={vdd/2} rise=5 td={ts5}

* Charge drawn through the control input on the step from the third to the fourth plateau, for the ring's
* load on vctrl. Both ends are corners of the control source, so time points. The sum is a trapezoid
* (integ), because .meas integ applies Simpson's rules and reads the solver's step-to-step ringing as charge.
.csparam qstep_from={ts4-tsettle}
.csparam qstep_to={ts5-tsettle}
.control
run
let charge = integ(i(vcontrol))
meas tran charge_from find charge at=$&qstep_from
meas tran charge_to find charge at=$&qstep_to
let qstep = charge_to - charge_from
print qstep
quit
.endc
.end
