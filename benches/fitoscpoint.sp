* fitoscpoint: one band of the ring and its buffer at one control voltage, for the loop bench's band search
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
.param x=0.5
* The open switches' plates settle as in fitosc.sp, so the plateau starts at the same 4 ns.
.param tfirst=4n
.param tplateau=1.5n
.param tmax=2.5p
.param tstop={tfirst+tplateau}

* after the header's .temp, so this one holds
.temp {temperature}

* supply, control and band code
Vsupply vdd 0 {vdd}
Vcontrol drive 0 {x*vdd}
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

* four periods from the first rising edge of the plateau
.meas tran ta when v(ring_clk)={vdd/2} rise=1 td={tfirst}
.meas tran tb when v(ring_clk)={vdd/2} rise=5 td={tfirst}
.end
