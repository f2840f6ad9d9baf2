* osc: one band of the ring, vctrl stepped through six plateaus (the window points, then the rail)
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/ring.sp

* band code and control voltages
.param band=26
.param v1=0.205
.param v2=0.2775
.param v3=0.35
.param v4=0.4225
.param v5=0.495
.param v6=0.7

* timing
* periodK is the longest period expected on plateau K. A plateau holds the counted periods and two
* more. The floating plates of open bank switches settle with a time constant near 1.3 ns, and the
* band reads fast until they have (0.6 % after 1 ns, 0.1 % after 3 ns), so the first plateau waits
* longest. What is left raises a band's low end, which can only shrink the overlap.
.param period1=175p
.param period2=175p
.param period3=175p
.param period4=175p
.param period5=175p
.param period6=175p
.param periods=6
.param settle_first=4n
.param settle_step=0.8n
.param ramp=20p
.param points_per_cycle=50
.param step={min(min(min(period1,period2),min(period3,period4)),min(period5,period6))/points_per_cycle}
.param s1={settle_first}
.param e1={s1+(periods+2)*period1}
.param s2={e1+settle_step}
.param e2={s2+(periods+2)*period2}
.param s3={e2+settle_step}
.param e3={s3+(periods+2)*period3}
.param s4={e3+settle_step}
.param e4={s4+(periods+2)*period4}
.param s5={e4+settle_step}
.param e5={s5+(periods+2)*period5}
.param s6={e5+settle_step}
.param e6={s6+(periods+2)*period6}
.param level={vdd/2}

* supply and control
* The control voltage comes through about the impedance of the filter's last section.
Vsupply vdd 0 {vdd}
Vcontrol drive 0 pwl(0 {v1} {e1} {v1} {e1+ramp} {v2} {e2} {v2} {e2+ramp} {v3} {e3} {v3}
+ {e3+ramp} {v4} {e4} {v4} {e4+ramp} {v5} {e5} {v5} {e5+ramp} {v6} {e6} {v6})
Rcontrol drive vctrl {5k*rscale}
Ccontrol vctrl 0 {20f*cscale}

* band code
* The bits are static, so a resistor stands for the logic's output stage.
Vb4 drive_b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 drive_b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 drive_b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 drive_b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 drive_b0 0 {vdd*(band-2*floor(band/2))}
Rb4 drive_b4 b4 2k
Rb3 drive_b3 b3 2k
Rb2 drive_b2 b2 2k
Rb1 drive_b1 b1 2k
Rb0 drive_b0 b0 2k

* ring and buffer, loaded as in the loop
Xring vctrl b4 b3 b2 b1 b0 ring_out vdd 0 ring
Cw_ring_out ring_out 0 {cwire}
Xobuf ring_out ring_clk vdd 0 obuf
Cprescaler ring_clk 0 1f
Cstage ring_clk 0 {stage_load}
Cw_ring_clk ring_clk 0 {cwire}

* start-up kick
Ikick ring_out 0 pulse(0 100u 10p 5p 5p 20p 1)

* supply charge in pC from the start of the transient, for the power between two edges
Bcharge 0 charge i={-1e12}*i(Vsupply)*(time > 0 ? 1 : 0)
Ccharge charge 0 1
Rcharge charge 0 1e15

.options method=trap
.tran {step} {e6} 0 {step}

* each plateau: first and last counted rising edges of ring_clk, the charge between them, its end
.meas tran ta1 when v(ring_clk)={level} rise=1 td={s1}
.meas tran tb1 when v(ring_clk)={level} rise={periods+1} td={s1}
.meas tran qa1 find v(charge) when v(ring_clk)={level} rise=1 td={s1}
.meas tran qb1 find v(charge) when v(ring_clk)={level} rise={periods+1} td={s1}
.meas tran end1 param='e1'
.meas tran ta2 when v(ring_clk)={level} rise=1 td={s2}
.meas tran tb2 when v(ring_clk)={level} rise={periods+1} td={s2}
.meas tran qa2 find v(charge) when v(ring_clk)={level} rise=1 td={s2}
.meas tran qb2 find v(charge) when v(ring_clk)={level} rise={periods+1} td={s2}
.meas tran end2 param='e2'
.meas tran ta3 when v(ring_clk)={level} rise=1 td={s3}
.meas tran tb3 when v(ring_clk)={level} rise={periods+1} td={s3}
.meas tran qa3 find v(charge) when v(ring_clk)={level} rise=1 td={s3}
.meas tran qb3 find v(charge) when v(ring_clk)={level} rise={periods+1} td={s3}
.meas tran end3 param='e3'
.meas tran ta4 when v(ring_clk)={level} rise=1 td={s4}
.meas tran tb4 when v(ring_clk)={level} rise={periods+1} td={s4}
.meas tran qa4 find v(charge) when v(ring_clk)={level} rise=1 td={s4}
.meas tran qb4 find v(charge) when v(ring_clk)={level} rise={periods+1} td={s4}
.meas tran end4 param='e4'
.meas tran ta5 when v(ring_clk)={level} rise=1 td={s5}
.meas tran tb5 when v(ring_clk)={level} rise={periods+1} td={s5}
.meas tran qa5 find v(charge) when v(ring_clk)={level} rise=1 td={s5}
.meas tran qb5 find v(charge) when v(ring_clk)={level} rise={periods+1} td={s5}
.meas tran end5 param='e5'
.meas tran ta6 when v(ring_clk)={level} rise=1 td={s6}
.meas tran tb6 when v(ring_clk)={level} rise={periods+1} td={s6}
.meas tran qa6 find v(charge) when v(ring_clk)={level} rise=1 td={s6}
.meas tran qb6 find v(charge) when v(ring_clk)={level} rise={periods+1} td={s6}
.meas tran end6 param='e6'

.end
