* pfd: behavioural stand-in for the loop bench, never part of the IP
.subckt pfd ref fb up upb dn dnb vdd vss
Ain [ref fb] [ref_d fb_d] sense
Aone one_d high
Azero zero_d low
Aup one_d ref_d zero_d rst_d up_d upb_d flop
Adn one_d fb_d zero_d rst_d dn_d dnb_d flop
Arst [up_d dn_d] rst_d both
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] drive
.model sense adc_bridge(in_low = 0.3 in_high = 0.4 rise_delay = 1p fall_delay = 1p)
.model high d_pullup
.model low d_pulldown
.model flop d_dff(clk_delay = 5p set_delay = 5p reset_delay = 5p rise_delay = 1p fall_delay = 1p)
.model both d_and(rise_delay = 40p fall_delay = 5p)
.model drive dac_bridge(out_low = 0 out_high = 0.7 t_rise = 5p t_fall = 5p)
.ends pfd
