* noise_fbedge: slope of the feedback edge at the PFD, the retiming flop driven as in the divider
.include header.sp
.include cells.sp

* prescaler output period and edge
.param tclk=0.5n
.param edge=15p
.param first=0.2n
.param tstop={first+tclk+0.3n}
.param tmax=0.2p

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* Edge run: the prescaler clock through two inverters, the end of count low on the first edge and high,
* settled, before the second, whose fb edge is measured
Vclk_src clk_src 0 pulse(0 {vdd} {first} {edge} {edge} {tclk/2-edge} {tclk})
Nclk1p clk_b clk_src vdrive vdrive pmos_rvt l=20n nfin=2
Nclk1n clk_b clk_src 0 0 nmos_rvt l=20n nfin=2
Nclk2p clk clk_b vdrive vdrive pmos_rvt l=20n nfin=4
Nclk2n clk clk_b 0 0 nmos_rvt l=20n nfin=4
Veoc eoc 0 pwl(0 0 {first+tclk/2} 0 {first+tclk/2+edge} {vdd})
Xretime eoc clk fb vdd 0 retime

* Load on fb: the PFD's first stage (1 PMOS, 2 NMOS fins), the S counter's mod gate (2, 1) and the ld
* gates of its two reloadable flops (2, 6), as gates only
Npfd_p pfd_load fb vdd vdd pmos_rvt l=20n nfin=1
Npfd_n pfd_load fb 0 0 nmos_rvt l=20n nfin=2
Nmod_p mod_load fb vdd vdd pmos_rvt l=20n nfin=2
Nmod_n mod_load fb 0 0 nmos_rvt l=20n nfin=1
Nld_p ld_load fb vdd vdd pmos_rvt l=20n nfin=2
Nld_n ld_load fb 0 0 nmos_rvt l=20n nfin=6

Cw_clk_b clk_b 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_eoc eoc 0 {cwire}
Cw_fb fb 0 {cwire}

* The dynamic flop has no unique operating point, so the run starts from zero (uic) and its first clock
* edge sets the state.
.options method=trap
.tran {tmax} {tstop} 0 {tmax} uic

* slope of the second rising fb edge between 45 and 55 % of vdd
.meas tran t45 when v(fb)={0.45*vdd} rise=1 td={first+tclk/2}
.meas tran t55 when v(fb)={0.55*vdd} rise=1 td={first+tclk/2}
.end
