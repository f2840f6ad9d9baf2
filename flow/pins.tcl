# Pin plan: the analog loop and output stage on the right, the register port, status and droop on the left

proc bus {name width} {
    set bits {}
    for {set i 0} {$i < $width} {incr i} { lappend bits "$name\[$i\]" }
    return $bits
}

set analog_side [concat ref_clk fb vlow vhigh bias_en preset [bus band 5] [bus icp 6] [bus p 4] [bus s 2] \
                     out_ack [bus out_div 3] out_sel out_en]
set soc_side    [concat rst_n reg_we [bus reg_addr 3] [bus reg_wdata 8] [bus reg_rdata 8] locked cal_fail droop]

set_io_pin_constraint -region right:* -pin_names $analog_side
set_io_pin_constraint -region left:*  -pin_names $soc_side
