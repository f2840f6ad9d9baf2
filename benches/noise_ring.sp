* noise_ring: charge kicks into one ring node, for the ring_clk phase shift over the cycle
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/ring.sp

* band, control voltage and the expected period
.param band=26
.param vlock=0.35
.param period=125p

* Kicks: a triangle of charge q every `spacing` periods plus a fraction of one, so that each lands at a
* later point of the cycle. A second train of four at twice the charge follows for the linearity check.
* The first kick waits `lead` periods after the bank's floating plates have mostly settled.
.param kicks=20
.param spacing=4
.param step_fraction={1/kicks}
.param charge=0.2f
.param width=2p
.param settle=3n
.param lead=4
.param kick_period={(spacing+step_fraction)*period}
.param first_kick={settle+lead*period}
.param double_period={(spacing+0.25)*period}
.param first_double={first_kick+kicks*kick_period}
.param tstop={first_double+4*double_period+spacing*period}
.param points_per_cycle=200
.param tmax={period/points_per_cycle}

* supply and control
Vsupply vdd 0 {vdd}
Vcontrol drive 0 {vlock}
Rcontrol drive vctrl {5k*rscale}
Ccontrol vctrl 0 {20f*cscale}

* band code through the logic's output resistance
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
Istart ring_out 0 pulse(0 100u 10p 5p 5p 20p 1)

* Charge kicks into ring_out. A pulse width of zero would read as the default (the whole run), so each
* peak is held for `hold`, and the peak current is set to give the charge with it.
.param hold=10f
.param peak={charge/(width/2+hold)}
Ikick 0 ring_out pulse(0 {peak} {first_kick-width/2} {width/2} {width/2} {hold} {kick_period} {kicks})
Idouble 0 ring_out pulse(0 {2*peak} {first_double-width/2} {width/2} {width/2} {hold} {double_period} 4)

.options method=trap
.tran {tmax} {tstop} 0 {tmax}

.meas tran kick_start param='first_kick'
.meas tran kick_step param='kick_period'
.meas tran double_start param='first_double'
.meas tran double_step param='double_period'

.control
set wr_singlescale
set wr_vecnames
run
wrdata noise_ring.dat v(ring_clk) v(ring_out) v(xring.n3) v(vctrl)
quit
.endc
.end
