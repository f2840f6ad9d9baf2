* ctrl_cosim: the control logic in Icarus through d_cosim, with its bridges and the drivers of the pll's code pins
*
* The including deck declares ctrl_release (rst_n rises, s), ctrl_manual (1: band and pump code from
* ctrl_band and ctrl_code, 0: band search), ctrl_band and ctrl_code, removes its own sources on en,
* preset, b4..b0, icp5..icp0, p3..p0 and s1, s0, and sets xtrtol=7 before its run (see below). The run
* folder must hold pucrel_cosim.vvp from `make cosim`. The logic reads the pll's droop and ack pins and drives its
* div2..div0, sel and out_en pins.

* digital side
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["pucrel_cosim.vvp"] delay=1p
actrl [ctrl_ref_d ctrl_rst_d ctrl_fb_d ctrl_vlow_d ctrl_vhigh_d ctrl_manual_d
+ ctrl_mb4_d ctrl_mb3_d ctrl_mb2_d ctrl_mb1_d ctrl_mb0_d
+ ctrl_mc5_d ctrl_mc4_d ctrl_mc3_d ctrl_mc2_d ctrl_mc1_d ctrl_mc0_d ctrl_droop_d ctrl_ack_d]
+ [ctrl_en_d ctrl_preset_d ctrl_b4_d ctrl_b3_d ctrl_b2_d ctrl_b1_d ctrl_b0_d
+ ctrl_icp5_d ctrl_icp4_d ctrl_icp3_d ctrl_icp2_d ctrl_icp1_d ctrl_icp0_d
+ ctrl_p3_d ctrl_p2_d ctrl_p1_d ctrl_p0_d ctrl_s1_d ctrl_s0_d ctrl_locked_d ctrl_cal_fail_d
+ ctrl_div2_d ctrl_div1_d ctrl_div0_d ctrl_sel_d ctrl_oen_d] ctrl_cosim

* Bridges. XSPICE gives 1 ns to every bridge by default; these take 1 ps. An input is seen at the
* first time point past its crossing, so it may be up to one time step late.
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
actrl_in [xpll.xloop.ref_pfd ctrl_rst fb_out vlow vhigh ctrl_mode ctrl_mb4 ctrl_mb3 ctrl_mb2 ctrl_mb1 ctrl_mb0
+ ctrl_mc5 ctrl_mc4 ctrl_mc3 ctrl_mc2 ctrl_mc1 ctrl_mc0 droop ack]
+ [ctrl_ref_d ctrl_rst_d ctrl_fb_d ctrl_vlow_d ctrl_vhigh_d ctrl_manual_d
+ ctrl_mb4_d ctrl_mb3_d ctrl_mb2_d ctrl_mb1_d ctrl_mb0_d
+ ctrl_mc5_d ctrl_mc4_d ctrl_mc3_d ctrl_mc2_d ctrl_mc1_d ctrl_mc0_d ctrl_droop_d ctrl_ack_d] ctrl_adc
actrl_out [ctrl_en_d ctrl_preset_d ctrl_b4_d ctrl_b3_d ctrl_b2_d ctrl_b1_d ctrl_b0_d
+ ctrl_icp5_d ctrl_icp4_d ctrl_icp3_d ctrl_icp2_d ctrl_icp1_d ctrl_icp0_d
+ ctrl_p3_d ctrl_p2_d ctrl_p1_d ctrl_p0_d ctrl_s1_d ctrl_s0_d ctrl_locked_d ctrl_cal_fail_d
+ ctrl_div2_d ctrl_div1_d ctrl_div0_d ctrl_sel_d ctrl_oen_d]
+ [ctrl_en ctrl_preset ctrl_b4 ctrl_b3 ctrl_b2 ctrl_b1 ctrl_b0
+ ctrl_icp5 ctrl_icp4 ctrl_icp3 ctrl_icp2 ctrl_icp1 ctrl_icp0
+ ctrl_p3 ctrl_p2 ctrl_p1 ctrl_p0 ctrl_s1 ctrl_s0 ctrl_locked ctrl_cal_fail
+ ctrl_div2 ctrl_div1 ctrl_div0 ctrl_sel ctrl_oen] ctrl_dac

* reset and the manual codes
Vctrl_rst ctrl_rst 0 PWL(0 0 {ctrl_release} 0 {ctrl_release+20p} {vdd})
Vctrl_mode ctrl_mode 0 {ctrl_manual*vdd}
Vctrl_mb4 ctrl_mb4 0 {(floor(ctrl_band/16)-2*floor(ctrl_band/32))*vdd}
Vctrl_mb3 ctrl_mb3 0 {(floor(ctrl_band/8)-2*floor(ctrl_band/16))*vdd}
Vctrl_mb2 ctrl_mb2 0 {(floor(ctrl_band/4)-2*floor(ctrl_band/8))*vdd}
Vctrl_mb1 ctrl_mb1 0 {(floor(ctrl_band/2)-2*floor(ctrl_band/4))*vdd}
Vctrl_mb0 ctrl_mb0 0 {(ctrl_band-2*floor(ctrl_band/2))*vdd}
Vctrl_mc5 ctrl_mc5 0 {(floor(ctrl_code/32)-2*floor(ctrl_code/64))*vdd}
Vctrl_mc4 ctrl_mc4 0 {(floor(ctrl_code/16)-2*floor(ctrl_code/32))*vdd}
Vctrl_mc3 ctrl_mc3 0 {(floor(ctrl_code/8)-2*floor(ctrl_code/16))*vdd}
Vctrl_mc2 ctrl_mc2 0 {(floor(ctrl_code/4)-2*floor(ctrl_code/8))*vdd}
Vctrl_mc1 ctrl_mc1 0 {(floor(ctrl_code/2)-2*floor(ctrl_code/4))*vdd}
Vctrl_mc0 ctrl_mc0 0 {(ctrl_code-2*floor(ctrl_code/2))*vdd}

* Pin drivers: two inverters on the logic's own supply, so that the loop's supply current stays the
* loop's. The last stage has about a tenth of the fins it drives, the first a quarter of the last.
.subckt ctrl_driver in out vdd vss fins1=1 fins2=1
Nd1p mid in vdd vdd pmos_rvt l=20n nfin={fins1}
Nd1n mid in vss vss nmos_rvt l=20n nfin={fins1}
Nd2p out mid vdd vdd pmos_rvt l=20n nfin={fins2}
Nd2n out mid vss vss nmos_rvt l=20n nfin={fins2}
Cw_mid mid vss {cwire}
.ends ctrl_driver

Vctrl_vdd ctrl_vdd 0 {vdd}

* b4 drives 288 switch fins in the three banks and preset some 160 in the filter and bias
Xctrl_b4 ctrl_b4 b4 ctrl_vdd 0 ctrl_driver fins1=8 fins2=32
Xctrl_b3 ctrl_b3 b3 ctrl_vdd 0 ctrl_driver fins1=4 fins2=16
Xctrl_b2 ctrl_b2 b2 ctrl_vdd 0 ctrl_driver fins1=2 fins2=8
Xctrl_b1 ctrl_b1 b1 ctrl_vdd 0 ctrl_driver fins1=1 fins2=4
Xctrl_b0 ctrl_b0 b0 ctrl_vdd 0 ctrl_driver fins1=1 fins2=2
Xctrl_preset ctrl_preset preset ctrl_vdd 0 ctrl_driver fins1=4 fins2=16
Xctrl_en ctrl_en en ctrl_vdd 0 ctrl_driver fins1=1 fins2=4
Xctrl_icp5 ctrl_icp5 icp5 ctrl_vdd 0 ctrl_driver
Xctrl_icp4 ctrl_icp4 icp4 ctrl_vdd 0 ctrl_driver
Xctrl_icp3 ctrl_icp3 icp3 ctrl_vdd 0 ctrl_driver
Xctrl_icp2 ctrl_icp2 icp2 ctrl_vdd 0 ctrl_driver
Xctrl_icp1 ctrl_icp1 icp1 ctrl_vdd 0 ctrl_driver
Xctrl_icp0 ctrl_icp0 icp0 ctrl_vdd 0 ctrl_driver
Xctrl_p3 ctrl_p3 p3 ctrl_vdd 0 ctrl_driver
Xctrl_p2 ctrl_p2 p2 ctrl_vdd 0 ctrl_driver
Xctrl_p1 ctrl_p1 p1 ctrl_vdd 0 ctrl_driver
Xctrl_p0 ctrl_p0 p0 ctrl_vdd 0 ctrl_driver
Xctrl_s1 ctrl_s1 s1 ctrl_vdd 0 ctrl_driver
Xctrl_s0 ctrl_s0 s0 ctrl_vdd 0 ctrl_driver
Xctrl_div2 ctrl_div2 div2 ctrl_vdd 0 ctrl_driver
Xctrl_div1 ctrl_div1 div1 ctrl_vdd 0 ctrl_driver
Xctrl_div0 ctrl_div0 div0 ctrl_vdd 0 ctrl_driver
Xctrl_sel ctrl_sel sel ctrl_vdd 0 ctrl_driver
Xctrl_oen ctrl_oen out_en ctrl_vdd 0 ctrl_driver

* routes from the logic to the pins
Cw_ctrl_en en 0 {cwire}
Cw_ctrl_preset preset 0 {cwire}
Cw_ctrl_b4 b4 0 {cwire}
Cw_ctrl_b3 b3 0 {cwire}
Cw_ctrl_b2 b2 0 {cwire}
Cw_ctrl_b1 b1 0 {cwire}
Cw_ctrl_b0 b0 0 {cwire}
Cw_ctrl_icp5 icp5 0 {cwire}
Cw_ctrl_icp4 icp4 0 {cwire}
Cw_ctrl_icp3 icp3 0 {cwire}
Cw_ctrl_icp2 icp2 0 {cwire}
Cw_ctrl_icp1 icp1 0 {cwire}
Cw_ctrl_icp0 icp0 0 {cwire}
Cw_ctrl_p3 p3 0 {cwire}
Cw_ctrl_p2 p2 0 {cwire}
Cw_ctrl_p1 p1 0 {cwire}
Cw_ctrl_p0 p0 0 {cwire}
Cw_ctrl_s1 s1 0 {cwire}
Cw_ctrl_s0 s0 0 {cwire}
Cw_ctrl_locked ctrl_locked 0 {cwire}
Cw_ctrl_cal_fail ctrl_cal_fail 0 {cwire}
Cw_ctrl_div2 div2 0 {cwire}
Cw_ctrl_div1 div1 0 {cwire}
Cw_ctrl_div0 div0 0 {cwire}
Cw_ctrl_sel sel 0 {cwire}
Cw_ctrl_oen out_en 0 {cwire}
