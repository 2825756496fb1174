# ============================================================================
# constraint.sdc  -  clock and port timing of the correction logic
# ============================================================================

set clk_period 66.667

create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ============================================================================
# raw bits from the lane
# ============================================================================
# Every raw bit is timed from the lane's clk pin, which is this block's clk
# port, so the clock tree's insertion delay counts against the hold margin.
# A bit is decided at the latest 3 ns after the clk edge that opens its latch
# window (1.2 ns after its latch clock, plus the clock generator), and holds
# for at least 0.66 ns after the edge that captures it.

set bit_decided 3.0
set bit_held    0.66

set latch1_bits [get_ports {b1hi b1lo b3hi b3lo fhi fmid flo}]
set latch2_bits [get_ports {b2hi b2lo b4hi b4lo}]

# decided while clk is low, captured on clk rising
set_input_delay -clock clk -clock_fall -max $bit_decided $latch1_bits
set_input_delay -clock clk -min $bit_held -add_delay $latch1_bits

# decided while clk is high, captured on clk falling
set_input_delay -clock clk -max $bit_decided $latch2_bits
set_input_delay -clock clk -clock_fall -min $bit_held -add_delay $latch2_bits

# each comparator output is a small inverter
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [concat $latch1_bits $latch2_bits]

# ============================================================================
# reset and codes, to and from the chip's own logic on clk rising
# ============================================================================

set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.3 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# The negative minimum output delay holds each code for 0.3 ns after clk
# rises at the port, to cover the receiving flip-flops' hold and tree.
set code_outputs [get_ports {code[*] valid}]
set_output_delay -clock clk -max 3.0 $code_outputs
set_output_delay -clock clk -min -0.3 $code_outputs
set_load 0.01 $code_outputs

