* fitring: the ring of one band, its buffer and the prescaler at three control voltages near the lock point
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/ring.sp
.include ../circuits/presc45.sp

.param b4=1
.param b3=1
.param b2=0
.param b1=1
.param b0=0
.param v1=0.34
.param v2=0.35
.param v3=0.36
.param mod5=0
* The plates of open bank switches take some 10 ns after start-up to settle, so the first plateau starts
* at 12 ns. The two later ones follow after the control source has settled.
.param tfirst=12n
.param tsettle=0.5n
.param tplateau=2n
.param edge=20p
.param tmax=2.5p
.param tstop={tfirst+3*tplateau+2*tsettle}

* supply, control and band code
Vsupply vdd 0 {vdd}
Vcontrol drive 0 pwl(0 {v1} {tfirst+tplateau} {v1} {tfirst+tplateau+edge} {v2}
+ {tfirst+2*tplateau+tsettle} {v2} {tfirst+2*tplateau+tsettle+edge} {v3})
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

* Ring and buffer loaded as in the loop, with the output stage's input as a capacitance. Of the divider only the
* prescaler hangs on ring_clk, and the counters behind it are left out. Its modulus input is held at the level the channel's divider gives it for longer
* (mod5 = 1 for divide-by-5, as at N = 23 and 27; low at S = 0).
Xring vctrl b4 b3 b2 b1 b0 ring_out vdd 0 ring
Cw_ring_out ring_out 0 {cwire}
Xobuf ring_out ring_clk vdd 0 obuf
Cstage ring_clk 0 {stage_load}
Cw_ring_clk ring_clk 0 {cwire}
Vmod mod 0 {mod5*vdd}
Xpresc ring_clk mod pclk vdd 0 presc45
Cw_pclk pclk 0 {cwire}

* The prescaler's flops give the operating point no unique solution, so the run starts from rest (uic), as
* the transistor loop does.
.ic v(vctrl)={v1} v(ring_out)=0
.options method=trap
.tran 0.5p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata fitring.dat v(ring_clk) v(vctrl)
quit
.endc
.end
