* output_load: the stage at 8 GHz over 1 into 10 fF, with the prescaler's clock input, outdiv's in and clkmux's pll on sense sources
.include header.sp
.include cells.sp
.include ../circuits/presc45.sp
.include ../circuits/outdiv.sp

.param fin=8g
.param fref=250meg
.param stop=3n
.param step=2.5p
.param tedge=20p

* supplies
* The stage has its own source, so Vstage carries outdiv's and clkmux's current alone.
Vbench vbench 0 {vdd}
Vstage vstage 0 {vdd}

* ring clock as in output.sp
Vring ring 0 sin({vdd/2} {vdd/2} {fin} 0 0 -90)
Xobuf ring clk vbench 0 obuf
Cw_clk clk 0 {cwire}

* prescaler at modulus 4, as the chip's divider holds it for most of an output period
Vsense_presc clk clk_presc 0
Xpresc clk_presc 0 pout vbench 0 presc45
Cw_pout pout 0 {cwire}

* reference as in pll.sp
* It falls first at 1.5 ns, inside the steady run's window, and rises 2 ns later. Before that, two
* short low pulses clear clkmux's ref synchroniser, whose flops start in no known state under uic and
* would otherwise hold the pll side off until the second regular falling edge.
Vref ref_pulse 0 pulse({vdd} 0 1.5n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vclear ref_in ref_pulse pwl(0 0 0.1n 0 0.12n {-vdd} 0.3n {-vdd} 0.32n 0 0.5n 0 0.52n {-vdd} 0.7n {-vdd} 0.72n 0)
Xrefbuf ref_in ref vbench 0 refbuf
Cw_ref ref 0 {cwire}

* logic: divide by 1, no bypass, running
Vdiv2 div2 0 0
Vdiv1 div1 0 0
Vdiv0 div0 0 0
Vdroop droop 0 0
Vsel sel 0 0
Ven en 0 {vdd}

* stage
Vsense_stage clk clk_stage 0
Xoutdiv clk_stage div2 div1 div0 droop ack pll vstage 0 outdiv
Vsense_mux pll pll_mux 0
Xclkmux pll_mux ref sel en out vstage 0 clkmux
Cw_ack ack 0 {cwire}
Cw_pll pll 0 {cwire}
Cload out 0 10f
Cw_out out 0 {cwire}

* charges in fC from the start of the transient: the stage's supply, outdiv's in, the prescaler's clock and clkmux's pll
Bcharge 0 charge i={-1e15}*i(Vstage)*(time > 0 ? 1 : 0)
Ccharge charge 0 1
Rcharge charge 0 1e15
Bq_stage 0 q_stage i={1e15}*i(Vsense_stage)*(time > 0 ? 1 : 0)
Cq_stage q_stage 0 1
Rq_stage q_stage 0 1e15
Bq_presc 0 q_presc i={1e15}*i(Vsense_presc)*(time > 0 ? 1 : 0)
Cq_presc q_presc 0 1
Rq_presc q_presc 0 1e15
Bq_mux 0 q_mux i={1e15}*i(Vsense_mux)*(time > 0 ? 1 : 0)
Cq_mux q_mux 0 1
Rq_mux q_mux 0 1e15

.options method=trap klu
.tran {step} {stop} 0 {step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata output_load.dat v(clk) v(pll) v(ref) v(out) v(ack) v(charge) v(q_stage) v(q_presc) v(q_mux)
quit
.endc

.end
