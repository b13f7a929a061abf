###############################################################################
# Test input: lines of the flow's final SDC as written back, trimmed by hand
###############################################################################
current_design tx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_word -period 4.0000 [get_ports {clk_word}]
set_clock_uncertainty -setup 0.1000 [get_clocks {clk_word}]
set_clock_uncertainty -hold 0.0500 [get_clocks {clk_word}]
set_propagated_clock [get_clocks {clk_word}]
set_output_delay 0.7000 -clock [get_clocks {clk_word}] -min -add_delay [get_ports {data[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk_word}] -max -add_delay [get_ports {data[0]}]
set_false_path\
    -from [get_ports {rst_n}]\
    -to [list [get_pins {core_rst_n$_DFF_PN0_/RESET_B}]\
           [get_pins {reset_first$_DFF_PN0_/RESET_B}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
