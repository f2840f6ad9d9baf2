* pll_loop: the analog loop, up to the ring clock that clocks the divider and the output stage
.subckt pll_loop ref_in ring_clk fb_out vctrl b4 b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0
+ preset en vlow vhigh vdd vss

* reference path
Xrefbuf ref_in ref_pfd vdd vss refbuf
Cw_ref_pfd ref_pfd vss {cwire}

* phase detector and pump
Xpfd ref_pfd fb_out up upb dn dnb vdd vss pfd
Xcpump up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 nbias pbias cp vdd vss cpump
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_cp cp vss {cwire}

* filter and bias
Xlpf cp vctrl preset vmid vdd vss lpf
Xbias en preset nbias pbias vmid vlo vhi vdd vss bias
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vhi vhi vss {cwire}

* Window comparators, clocked by the reference at the PFD so that each decision is taken just as
* the pump fires and held for the cycle.
Xvwin ref_pfd vctrl vlo vhi vlow vhigh vdd vss vwin
Cw_vlow vlow vss {cwire}
Cw_vhigh vhigh vss {cwire}

* oscillator and buffer
Xring vctrl b4 b3 b2 b1 b0 ring_out vdd vss ring
Xobuf ring_out ring_clk vdd vss obuf
Cw_ring_out ring_out vss {cwire}

* feedback divider
Xdivider ring_clk p3 p2 p1 p0 s1 s0 fb_out vdd vss divider
.ends pll_loop
