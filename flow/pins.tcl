# ============================================================================
# pins.tcl  -  pin sides of the correction logic
# ============================================================================

# raw bits from the lane
set_io_pin_constraint -region left:* -pin_names {
    b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo fhi fmid flo
}

# clock and reset
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n}

# codes to the chip
set_io_pin_constraint -region right:* -pin_names {
    {code[0]} {code[1]} {code[2]} {code[3]} {code[4]} {code[5]} valid
}
