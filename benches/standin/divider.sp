* divider: behavioural stand-in for the loop bench, never part of the IP
.subckt divider clk p3 p2 p1 p0 s1 s0 out vdd vss
.param ndiv = 32
Aclk [clk] [clk_d] sense
Adiv clk_d out_d count
Aout [out_d] [out] drive
.model sense adc_bridge(in_low = 0.3 in_high = 0.4 rise_delay = 1p fall_delay = 1p)
.model count d_fdiv(div_factor = {ndiv} high_cycles = {ndiv/2} rise_delay = 1e-12 fall_delay = 1e-12)
.model drive dac_bridge(out_low = 0 out_high = 0.7 t_rise = 10p t_fall = 10p)
.ends divider
