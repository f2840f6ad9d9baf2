* looprun test deck: the lines of loop_cycles.sp that a later segment rewrites
Vsupply vdd 0 {vdd}
Bfollow ref_src ref_sb V = v(fb_out) * v(follow)
Vref_c ref_sc 0 PULSE(0 {vdd} 1 {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref_a 100
Xpll ref_in clk_out fb_out vctrl pll
.ic v(vctrl)={vinit} v(xpll.cp)={cpinit}
+ v(ref_a)=0
.options method=trap
.tran 0.5p {tstop} 0 2.5p uic
.control
set wr_singlescale
stop when v(arm) > 0.5
run
resume
wrdata loop_cycles.dat v(xpll.ref_pfd) v(fb_out)
quit
.endc
.end
