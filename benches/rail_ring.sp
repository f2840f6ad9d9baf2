* rail: one band of the ring at the two window edges and at the rail, vctrl stepped through three plateaus
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/ring.sp

* band code and control voltages
.param band=26
.param v1=0.195
.param v2=0.505
.param v3=0.7

* timing
* periodK bounds the period on plateau K, which holds the counted periods and two more. The first
* plateau waits 3 ns for the floating plates of open bank switches (0.1 % left).
.param period1=185p
.param period2=185p
.param period3=185p
.param periods=6
.param settle_first=3n
.param settle_step=0.8n
.param ramp=20p
.param step=1.667p
.param s1={settle_first}
.param e1={s1+(periods+2)*period1}
.param s2={e1+settle_step}
.param e2={s2+(periods+2)*period2}
.param s3={e2+settle_step}
.param e3={s3+(periods+2)*period3}
.param level={vdd/2}

* supply and control
* The control voltage comes through about the impedance of the filter's last section.
Vsupply vdd 0 {vdd}
Vcontrol drive 0 pwl(0 {v1} {e1} {v1} {e1+ramp} {v2} {e2} {v2} {e2+ramp} {v3} {e3} {v3})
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
.tran {step} {e3} 0 {step}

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

.end
