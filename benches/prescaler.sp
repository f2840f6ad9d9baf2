* prescaler: presc45 at one input frequency and modulus, nine output edges after the start
.include header.sp
.include cells.sp
.include ../circuits/presc45.sp

* input frequency, modulus (4 or 5) and the output periods let pass before the counted ones
.param fin=8.8g
.param modulus=5
.param settle=4
.param points_per_cycle=50
.param period={1/fin}
.param step={period/(points_per_cycle+0.37)}
.param stop={(settle+8+1.5)*modulus*period}
.param level={vdd/2}

* supplies
* The driver and the loads sit on their own supply, so Vdut carries the prescaler's current alone.
Vdut vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmod mod 0 {vdd*(modulus-4)}

* clock
* A pulse with 15 % edges through two inverters sized like obuf, with the 10 fF of clk_out on the
* same node.
Vin in 0 pulse(0 {vdd} 1.3p {0.15*period} {0.15*period} {0.35*period} {period})
Nd1p mid in vbench vbench pmos_rvt l=20n nfin=4
Nd1n mid in 0 0 nmos_rvt l=20n nfin=4
Nd2p clk mid vbench vbench pmos_rvt l=20n nfin=14
Nd2n clk mid 0 0 nmos_rvt l=20n nfin=12
Cclkout clk 0 10f
Cw_mid mid 0 {cwire}
Cw_clk clk 0 {cwire}

xdut clk mod out vdd 0 presc45

* load
* three 2-fin inverters for the counters' clock inputs
Nl1p l1 out vbench vbench pmos_rvt l=20n nfin=2
Nl1n l1 out 0 0 nmos_rvt l=20n nfin=2
Nl2p l2 out vbench vbench pmos_rvt l=20n nfin=2
Nl2n l2 out 0 0 nmos_rvt l=20n nfin=2
Nl3p l3 out vbench vbench pmos_rvt l=20n nfin=2
Nl3n l3 out 0 0 nmos_rvt l=20n nfin=2
Cw_out out 0 {cwire}

.options method=trap
.tran {step} {stop} 0 {step} uic

* rising output edges: eight periods after the settling ones
.meas tran edge0 when v(out)={level} rise={settle+1}
.meas tran edge1 when v(out)={level} rise={settle+2}
.meas tran edge2 when v(out)={level} rise={settle+3}
.meas tran edge3 when v(out)={level} rise={settle+4}
.meas tran edge4 when v(out)={level} rise={settle+5}
.meas tran edge5 when v(out)={level} rise={settle+6}
.meas tran edge6 when v(out)={level} rise={settle+7}
.meas tran edge7 when v(out)={level} rise={settle+8}
.meas tran edge8 when v(out)={level} rise={settle+9}

.end
