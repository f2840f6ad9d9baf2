* output_div: ring clock through obuf into outdiv alone, the ratio and droop switching at set times
.include header.sp
.include cells.sp
.include ../circuits/outdiv.sp

* clocks and run
.param fin=8g
.param stop=10n
.param step=2.5p
.param tedge=20p

* prescaler's clock input and clkmux's pll input, measured by the output bench's steady run at the same corner
.param cprescaler=1f
.param cmux=1f

* control levels
* Each control holds bit 0 of its mask until t1, then switches to bit k at tk with a 20 ps ramp.
* Slots not in use sit beyond the stop time.
.func lv(bits,k) {vdd*(floor(bits/pow(2,k))-2*floor(bits/pow(2,k+1)))}
.param div2_bits=0
.param div1_bits=0
.param div0_bits=0
.param droop_bits=0
.param t1=1001n
.param t2=1002n
.param t3=1003n
.param t4=1004n
.param t5=1005n
.param t6=1006n
.param t7=1007n
.param t8=1008n
.param t9=1009n
.param t10=1010n
.param t11=1011n
.param t12=1012n
.param t13=1013n
.param t14=1014n
.param t15=1015n
.param t16=1016n
.param t17=1017n
.param t18=1018n
.param t19=1019n
.param t20=1020n
.param t21=1021n
.param t22=1022n
.param t23=1023n
.param t24=1024n
.param t25=1025n
.param t26=1026n
.param t27=1027n
.param t28=1028n
.param t29=1029n
.param t30=1030n
.param t31=1031n
.param t32=1032n

* supplies
* outdiv has its own source, so Vstage carries its current alone.
Vbench vbench 0 {vdd}
Vstage vstage 0 {vdd}

* ring clock
* An ideal sine through obuf as in the chip. A sine sets no breakpoints, which would cut the step four
* times a cycle.
Vring ring 0 sin({vdd/2} {vdd/2} {fin} 0 0 -90)
Xobuf ring clk vbench 0 obuf
Cprescaler clk 0 {cprescaler}
Cw_clk clk 0 {cwire}

* ratio and droop
Vdiv2 div2 0 pwl(0 {lv(div2_bits,0)} {t1} {lv(div2_bits,0)} {t1+tedge} {lv(div2_bits,1)}
+ {t2} {lv(div2_bits,1)} {t2+tedge} {lv(div2_bits,2)} {t3} {lv(div2_bits,2)} {t3+tedge} {lv(div2_bits,3)}
+ {t4} {lv(div2_bits,3)} {t4+tedge} {lv(div2_bits,4)} {t5} {lv(div2_bits,4)} {t5+tedge} {lv(div2_bits,5)}
+ {t6} {lv(div2_bits,5)} {t6+tedge} {lv(div2_bits,6)} {t7} {lv(div2_bits,6)} {t7+tedge} {lv(div2_bits,7)}
+ {t8} {lv(div2_bits,7)} {t8+tedge} {lv(div2_bits,8)} {t9} {lv(div2_bits,8)} {t9+tedge} {lv(div2_bits,9)}
+ {t10} {lv(div2_bits,9)} {t10+tedge} {lv(div2_bits,10)} {t11} {lv(div2_bits,10)} {t11+tedge} {lv(div2_bits,11)}
+ {t12} {lv(div2_bits,11)} {t12+tedge} {lv(div2_bits,12)}
+ {t13} {lv(div2_bits,12)} {t13+tedge} {lv(div2_bits,13)}
+ {t14} {lv(div2_bits,13)} {t14+tedge} {lv(div2_bits,14)}
+ {t15} {lv(div2_bits,14)} {t15+tedge} {lv(div2_bits,15)}
+ {t16} {lv(div2_bits,15)} {t16+tedge} {lv(div2_bits,16)}
+ {t17} {lv(div2_bits,16)} {t17+tedge} {lv(div2_bits,17)}
+ {t18} {lv(div2_bits,17)} {t18+tedge} {lv(div2_bits,18)}
+ {t19} {lv(div2_bits,18)} {t19+tedge} {lv(div2_bits,19)}
+ {t20} {lv(div2_bits,19)} {t20+tedge} {lv(div2_bits,20)}
+ {t21} {lv(div2_bits,20)} {t21+tedge} {lv(div2_bits,21)}
+ {t22} {lv(div2_bits,21)} {t22+tedge} {lv(div2_bits,22)}
+ {t23} {lv(div2_bits,22)} {t23+tedge} {lv(div2_bits,23)}
+ {t24} {lv(div2_bits,23)} {t24+tedge} {lv(div2_bits,24)}
+ {t25} {lv(div2_bits,24)} {t25+tedge} {lv(div2_bits,25)}
+ {t26} {lv(div2_bits,25)} {t26+tedge} {lv(div2_bits,26)}
+ {t27} {lv(div2_bits,26)} {t27+tedge} {lv(div2_bits,27)}
+ {t28} {lv(div2_bits,27)} {t28+tedge} {lv(div2_bits,28)}
+ {t29} {lv(div2_bits,28)} {t29+tedge} {lv(div2_bits,29)}
+ {t30} {lv(div2_bits,29)} {t30+tedge} {lv(div2_bits,30)}
+ {t31} {lv(div2_bits,30)} {t31+tedge} {lv(div2_bits,31)}
+ {t32} {lv(div2_bits,31)} {t32+tedge} {lv(div2_bits,32)})
Vdiv1 div1 0 pwl(0 {lv(div1_bits,0)} {t1} {lv(div1_bits,0)} {t1+tedge} {lv(div1_bits,1)}
+ {t2} {lv(div1_bits,1)} {t2+tedge} {lv(div1_bits,2)} {t3} {lv(div1_bits,2)} {t3+tedge} {lv(div1_bits,3)}
+ {t4} {lv(div1_bits,3)} {t4+tedge} {lv(div1_bits,4)} {t5} {lv(div1_bits,4)} {t5+tedge} {lv(div1_bits,5)}
+ {t6} {lv(div1_bits,5)} {t6+tedge} {lv(div1_bits,6)} {t7} {lv(div1_bits,6)} {t7+tedge} {lv(div1_bits,7)}
+ {t8} {lv(div1_bits,7)} {t8+tedge} {lv(div1_bits,8)} {t9} {lv(div1_bits,8)} {t9+tedge} {lv(div1_bits,9)}
+ {t10} {lv(div1_bits,9)} {t10+tedge} {lv(div1_bits,10)} {t11} {lv(div1_bits,10)} {t11+tedge} {lv(div1_bits,11)}
+ {t12} {lv(div1_bits,11)} {t12+tedge} {lv(div1_bits,12)}
+ {t13} {lv(div1_bits,12)} {t13+tedge} {lv(div1_bits,13)}
+ {t14} {lv(div1_bits,13)} {t14+tedge} {lv(div1_bits,14)}
+ {t15} {lv(div1_bits,14)} {t15+tedge} {lv(div1_bits,15)}
+ {t16} {lv(div1_bits,15)} {t16+tedge} {lv(div1_bits,16)}
+ {t17} {lv(div1_bits,16)} {t17+tedge} {lv(div1_bits,17)}
+ {t18} {lv(div1_bits,17)} {t18+tedge} {lv(div1_bits,18)}
+ {t19} {lv(div1_bits,18)} {t19+tedge} {lv(div1_bits,19)}
+ {t20} {lv(div1_bits,19)} {t20+tedge} {lv(div1_bits,20)}
+ {t21} {lv(div1_bits,20)} {t21+tedge} {lv(div1_bits,21)}
+ {t22} {lv(div1_bits,21)} {t22+tedge} {lv(div1_bits,22)}
+ {t23} {lv(div1_bits,22)} {t23+tedge} {lv(div1_bits,23)}
+ {t24} {lv(div1_bits,23)} {t24+tedge} {lv(div1_bits,24)}
+ {t25} {lv(div1_bits,24)} {t25+tedge} {lv(div1_bits,25)}
+ {t26} {lv(div1_bits,25)} {t26+tedge} {lv(div1_bits,26)}
+ {t27} {lv(div1_bits,26)} {t27+tedge} {lv(div1_bits,27)}
+ {t28} {lv(div1_bits,27)} {t28+tedge} {lv(div1_bits,28)}
+ {t29} {lv(div1_bits,28)} {t29+tedge} {lv(div1_bits,29)}
+ {t30} {lv(div1_bits,29)} {t30+tedge} {lv(div1_bits,30)}
+ {t31} {lv(div1_bits,30)} {t31+tedge} {lv(div1_bits,31)}
+ {t32} {lv(div1_bits,31)} {t32+tedge} {lv(div1_bits,32)})
Vdiv0 div0 0 pwl(0 {lv(div0_bits,0)} {t1} {lv(div0_bits,0)} {t1+tedge} {lv(div0_bits,1)}
+ {t2} {lv(div0_bits,1)} {t2+tedge} {lv(div0_bits,2)} {t3} {lv(div0_bits,2)} {t3+tedge} {lv(div0_bits,3)}
+ {t4} {lv(div0_bits,3)} {t4+tedge} {lv(div0_bits,4)} {t5} {lv(div0_bits,4)} {t5+tedge} {lv(div0_bits,5)}
+ {t6} {lv(div0_bits,5)} {t6+tedge} {lv(div0_bits,6)} {t7} {lv(div0_bits,6)} {t7+tedge} {lv(div0_bits,7)}
+ {t8} {lv(div0_bits,7)} {t8+tedge} {lv(div0_bits,8)} {t9} {lv(div0_bits,8)} {t9+tedge} {lv(div0_bits,9)}
+ {t10} {lv(div0_bits,9)} {t10+tedge} {lv(div0_bits,10)} {t11} {lv(div0_bits,10)} {t11+tedge} {lv(div0_bits,11)}
+ {t12} {lv(div0_bits,11)} {t12+tedge} {lv(div0_bits,12)}
+ {t13} {lv(div0_bits,12)} {t13+tedge} {lv(div0_bits,13)}
+ {t14} {lv(div0_bits,13)} {t14+tedge} {lv(div0_bits,14)}
+ {t15} {lv(div0_bits,14)} {t15+tedge} {lv(div0_bits,15)}
+ {t16} {lv(div0_bits,15)} {t16+tedge} {lv(div0_bits,16)}
+ {t17} {lv(div0_bits,16)} {t17+tedge} {lv(div0_bits,17)}
+ {t18} {lv(div0_bits,17)} {t18+tedge} {lv(div0_bits,18)}
+ {t19} {lv(div0_bits,18)} {t19+tedge} {lv(div0_bits,19)}
+ {t20} {lv(div0_bits,19)} {t20+tedge} {lv(div0_bits,20)}
+ {t21} {lv(div0_bits,20)} {t21+tedge} {lv(div0_bits,21)}
+ {t22} {lv(div0_bits,21)} {t22+tedge} {lv(div0_bits,22)}
+ {t23} {lv(div0_bits,22)} {t23+tedge} {lv(div0_bits,23)}
+ {t24} {lv(div0_bits,23)} {t24+tedge} {lv(div0_bits,24)}
+ {t25} {lv(div0_bits,24)} {t25+tedge} {lv(div0_bits,25)}
+ {t26} {lv(div0_bits,25)} {t26+tedge} {lv(div0_bits,26)}
+ {t27} {lv(div0_bits,26)} {t27+tedge} {lv(div0_bits,27)}
+ {t28} {lv(div0_bits,27)} {t28+tedge} {lv(div0_bits,28)}
+ {t29} {lv(div0_bits,28)} {t29+tedge} {lv(div0_bits,29)}
+ {t30} {lv(div0_bits,29)} {t30+tedge} {lv(div0_bits,30)}
+ {t31} {lv(div0_bits,30)} {t31+tedge} {lv(div0_bits,31)}
+ {t32} {lv(div0_bits,31)} {t32+tedge} {lv(div0_bits,32)})
Vdroop droop 0 pwl(0 {lv(droop_bits,0)} {t1} {lv(droop_bits,0)} {t1+tedge} {lv(droop_bits,1)}
+ {t2} {lv(droop_bits,1)} {t2+tedge} {lv(droop_bits,2)} {t3} {lv(droop_bits,2)} {t3+tedge} {lv(droop_bits,3)}
+ {t4} {lv(droop_bits,3)} {t4+tedge} {lv(droop_bits,4)} {t5} {lv(droop_bits,4)} {t5+tedge} {lv(droop_bits,5)}
+ {t6} {lv(droop_bits,5)} {t6+tedge} {lv(droop_bits,6)} {t7} {lv(droop_bits,6)} {t7+tedge} {lv(droop_bits,7)}
+ {t8} {lv(droop_bits,7)} {t8+tedge} {lv(droop_bits,8)} {t9} {lv(droop_bits,8)} {t9+tedge} {lv(droop_bits,9)}
+ {t10} {lv(droop_bits,9)} {t10+tedge} {lv(droop_bits,10)}
+ {t11} {lv(droop_bits,10)} {t11+tedge} {lv(droop_bits,11)}
+ {t12} {lv(droop_bits,11)} {t12+tedge} {lv(droop_bits,12)}
+ {t13} {lv(droop_bits,12)} {t13+tedge} {lv(droop_bits,13)}
+ {t14} {lv(droop_bits,13)} {t14+tedge} {lv(droop_bits,14)}
+ {t15} {lv(droop_bits,14)} {t15+tedge} {lv(droop_bits,15)}
+ {t16} {lv(droop_bits,15)} {t16+tedge} {lv(droop_bits,16)}
+ {t17} {lv(droop_bits,16)} {t17+tedge} {lv(droop_bits,17)}
+ {t18} {lv(droop_bits,17)} {t18+tedge} {lv(droop_bits,18)}
+ {t19} {lv(droop_bits,18)} {t19+tedge} {lv(droop_bits,19)}
+ {t20} {lv(droop_bits,19)} {t20+tedge} {lv(droop_bits,20)}
+ {t21} {lv(droop_bits,20)} {t21+tedge} {lv(droop_bits,21)}
+ {t22} {lv(droop_bits,21)} {t22+tedge} {lv(droop_bits,22)}
+ {t23} {lv(droop_bits,22)} {t23+tedge} {lv(droop_bits,23)}
+ {t24} {lv(droop_bits,23)} {t24+tedge} {lv(droop_bits,24)}
+ {t25} {lv(droop_bits,24)} {t25+tedge} {lv(droop_bits,25)}
+ {t26} {lv(droop_bits,25)} {t26+tedge} {lv(droop_bits,26)}
+ {t27} {lv(droop_bits,26)} {t27+tedge} {lv(droop_bits,27)}
+ {t28} {lv(droop_bits,27)} {t28+tedge} {lv(droop_bits,28)}
+ {t29} {lv(droop_bits,28)} {t29+tedge} {lv(droop_bits,29)}
+ {t30} {lv(droop_bits,29)} {t30+tedge} {lv(droop_bits,30)}
+ {t31} {lv(droop_bits,30)} {t31+tedge} {lv(droop_bits,31)}
+ {t32} {lv(droop_bits,31)} {t32+tedge} {lv(droop_bits,32)})

* outdiv, with clkmux's pll input as a capacitance
Xoutdiv clk div2 div1 div0 droop ack pll vstage 0 outdiv
Cmux pll 0 {cmux}
Cw_ack ack 0 {cwire}
Cw_pll pll 0 {cwire}

.options method=trap klu
.tran {step} {stop} 0 {step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata output_div.dat v(clk) v(pll) v(ack) v(div2) v(div1) v(div0) v(droop)
quit
.endc

.end
