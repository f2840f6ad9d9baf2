* output_mux: clkmux alone between an ideal divided clock and the reference, sel and en switching at set times
.include header.sp
.include cells.sp

* clocks and run
.param fin=8g
.param fref=250meg
.param stop=10n
.param step=2.5p
.param tedge=20p

* divided clock
* outdiv's output at divide by 1 as the steady run measures it: the delay puts its falls on the measured
* ones, and the ramps and high time match its 10 to 90 % times and duty cycle.
.param pll_delay=0
.param pll_rise=15p
.param pll_fall=15p
.param pll_width=40p

* control levels
* Each control holds bit 0 of its mask until t1, then switches to bit k at tk with a 20 ps ramp.
* Slots not in use sit beyond the stop time.
.func lv(bits,k) {vdd*(floor(bits/pow(2,k))-2*floor(bits/pow(2,k+1)))}
.param sel_bits=0
.param en_bits=511
.param t1=1001n
.param t2=1002n
.param t3=1003n
.param t4=1004n
.param t5=1005n
.param t6=1006n
.param t7=1007n
.param t8=1008n

* supplies
Vbench vbench 0 {vdd}
Vstage vstage 0 {vdd}

* divided clock
Vpll pll 0 pulse(0 {vdd} {pll_delay} {pll_rise} {pll_fall} {pll_width} {1/fin})

* reference as in output.sp
Vref ref_pulse 0 pulse({vdd} 0 1.5n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vclear ref_in ref_pulse pwl(0 0 0.1n 0 0.12n {-vdd} 0.3n {-vdd} 0.32n 0 0.5n 0 0.52n {-vdd} 0.7n {-vdd} 0.72n 0)
Xrefbuf ref_in ref vbench 0 refbuf
Cw_ref ref 0 {cwire}

* select and enable
Vsel sel 0 pwl(0 {lv(sel_bits,0)} {t1} {lv(sel_bits,0)} {t1+tedge} {lv(sel_bits,1)}
+ {t2} {lv(sel_bits,1)} {t2+tedge} {lv(sel_bits,2)}
+ {t3} {lv(sel_bits,2)} {t3+tedge} {lv(sel_bits,3)}
+ {t4} {lv(sel_bits,3)} {t4+tedge} {lv(sel_bits,4)}
+ {t5} {lv(sel_bits,4)} {t5+tedge} {lv(sel_bits,5)}
+ {t6} {lv(sel_bits,5)} {t6+tedge} {lv(sel_bits,6)}
+ {t7} {lv(sel_bits,6)} {t7+tedge} {lv(sel_bits,7)}
+ {t8} {lv(sel_bits,7)} {t8+tedge} {lv(sel_bits,8)})
Ven en 0 pwl(0 {lv(en_bits,0)} {t1} {lv(en_bits,0)} {t1+tedge} {lv(en_bits,1)}
+ {t2} {lv(en_bits,1)} {t2+tedge} {lv(en_bits,2)}
+ {t3} {lv(en_bits,2)} {t3+tedge} {lv(en_bits,3)}
+ {t4} {lv(en_bits,3)} {t4+tedge} {lv(en_bits,4)}
+ {t5} {lv(en_bits,4)} {t5+tedge} {lv(en_bits,5)}
+ {t6} {lv(en_bits,5)} {t6+tedge} {lv(en_bits,6)}
+ {t7} {lv(en_bits,6)} {t7+tedge} {lv(en_bits,7)}
+ {t8} {lv(en_bits,7)} {t8+tedge} {lv(en_bits,8)})

* clkmux
Xclkmux pll ref sel en out vstage 0 clkmux
Cload out 0 10f
Cw_out out 0 {cwire}

.options method=trap klu
.tran {step} {stop} 0 {step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata output_mux.dat v(pll) v(ref) v(out) v(sel) v(en)
quit
.endc

.end
