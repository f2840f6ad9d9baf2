# Pucrel control logic constraints (times in ps, loads in fF, as the asap7 libraries)

current_design pucrel_ctrl

set ref_period 4000

# The ring's fastest band (about 20 GHz at ff and 0 degC) over N = 20 puts fb under 1 GHz.
set fb_period 1000

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty 20 [all_clocks]

# 5 % on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# fb to ref_clk: the Gray count into its two-flop synchroniser. Each bit must reach its first flop within
# one fb period, so a sample is never more than one count off. There is no hold relation between the clocks.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# ref_clk to fb: only the synchronised reset, whose release is retimed onto fb by its own two flops
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb]

# rst_n asserts asynchronously and is released through reset_sync
set_false_path -from [get_ports rst_n]

# droop (supply monitor) and out_ack (outdiv, ring domain) are asynchronous, each into a two-flop synchroniser
set_false_path -from [get_ports {droop out_ack}]

set soc_inputs  [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set soc_outputs [get_ports {reg_rdata[*] locked cal_fail}]
set window      [get_ports {vlow vhigh}]
set codes       [get_ports {bias_en preset band[*] icp[*] p[*] s[*]}]
set stage       [get_ports {out_div[*] out_sel out_en}]
set async_in    [get_ports {droop out_ack}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $soc_inputs $window $async_in]
set_load 2 $soc_outputs
set_load 4 [concat $codes $stage]

# register port, 40 % of the cycle on the far side
set_input_delay  -clock ref_clk -max 1600 $soc_inputs
set_input_delay  -clock ref_clk -min 100  $soc_inputs
set_output_delay -clock ref_clk -max 1600 $soc_outputs
set_output_delay -clock ref_clk -min 0    $soc_outputs

# vwin decides on the reference edge (81 to 151 ps at 10 mV overdrive, longer near the trip point)
set_input_delay -clock ref_clk -max 1000 $window
set_input_delay -clock ref_clk -min 50   $window

# codes into the analog loop, which must settle well before the next decision
set_output_delay -clock ref_clk -max 2000 $codes
set_output_delay -clock ref_clk -min 0    $codes

# Output stage levels. outdiv and clkmux take them through their own synchronisers, but the three of out_div
# must change together, so they settle within the same window as the codes.
set_output_delay -clock ref_clk -max 2000 $stage
set_output_delay -clock ref_clk -min 0    $stage
