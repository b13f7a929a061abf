# Test input: a late derate with no early one, written by hand
create_clock -name clk_word -period 4.0000 [get_ports {clk_word}]
set_timing_derate -late 1.0500
