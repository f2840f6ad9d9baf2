* fitpresc: presc45 at one input frequency and modulus, loaded by the counters' clock inputs
.include header.sp
.include cells.sp
.include stage_load.inc
.include ../circuits/presc45.sp

.param fin=10e9
.param modulus=5
.param settle=2
.param counted=6
.param tmax=1p

* The run holds settle and counted output periods after the start-up, which took up to about two
* at ss and 0 degC. fitsims judges every whole period after the settling ones.
.param period={1/fin}
.param tstop={(settle+counted+2)*modulus*period}

Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmod mod 0 {(modulus-4)*vdd}

* The clock comes from a pulse with 15 % edges through two inverters sized like obuf, with the output
* stage's input on the same node.
Vin in 0 pulse(0 {vdd} 1.3p {0.15*period} {0.15*period} {0.35*period} {period})
Nd1p mid in vbench vbench pmos_rvt l=20n nfin=4
Nd1n mid in 0 0 nmos_rvt l=20n nfin=4
Nd2p clk mid vbench vbench pmos_rvt l=20n nfin=14
Nd2n clk mid 0 0 nmos_rvt l=20n nfin=12
Cstage clk 0 {stage_load}
Xdut clk mod out vdd 0 presc45

* three 2-fin inverters stand for the counters' clock inputs
Nl1p l1 out vbench vbench pmos_rvt l=20n nfin=2
Nl1n l1 out 0 0 nmos_rvt l=20n nfin=2
Nl2p l2 out vbench vbench pmos_rvt l=20n nfin=2
Nl2n l2 out 0 0 nmos_rvt l=20n nfin=2
Nl3p l3 out vbench vbench pmos_rvt l=20n nfin=2
Nl3n l3 out 0 0 nmos_rvt l=20n nfin=2

.options method=trap
.tran {tmax} {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata fitpresc.dat v(clk) v(out)
quit
.endc

.end
