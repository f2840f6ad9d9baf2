* pll: the loop and the output stage
.subckt pll ref_in clk_out fb_out vctrl b4 b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0
+ preset en vlow vhigh div2 div1 div0 droop ack sel out_en vdd vss

Xloop ref_in ring_clk fb_out vctrl b4 b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0
+ preset en vlow vhigh vdd vss pll_loop
Cw_ring_clk ring_clk vss {cwire}

* output stage, outside the loop
Xoutdiv ring_clk div2 div1 div0 droop ack divided vdd vss outdiv
Xclkmux divided ref_in sel out_en clk_out vdd vss clkmux
Cw_divided divided vss {cwire}
.ends pll
