# tx_logic constraints

current_design tx_logic

# word clock
set period 4.0
create_clock -name clk_word -period $period [get_ports clk_word]
set_clock_uncertainty -setup 0.10 [get_clocks clk_word]
set_clock_uncertainty -hold 0.05 [get_clocks clk_word]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# word to the serialiser
# The serialiser takes the word on the fourth edge of the 1.25 GHz ck, 3.2 ns
# after the clk_word edge that launched it, and the shift cell needs 0.2 ns of
# setup before that edge (169 ps at ss_cold). The word must therefore settle by
# 3.0 ns, which leaves 1.0 ns of the period as output delay. The next word is
# launched 0.8 ns after the load, so a change is safe down to 0.1 ns of hold.
# Both count from the clk_word port with no reference pin, because the load
# counter times the load from the edge it sends, and the tree inside this block
# is part of the word's 3.0 ns.
set load_after 3.2
set serialiser_setup 0.2
set serialiser_hold 0.1
set_output_delay -clock clk_word -max [expr {$period - $load_after + $serialiser_setup}] [get_ports {data[*]}]
set_output_delay -clock clk_word -min [expr {$period - $load_after - $serialiser_hold}] [get_ports {data[*]}]

# register port, checker input and controls
# These meet registers on a tree of their own, so their budgets count from the
# mean clock arrival at this block's registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_word]
set synchronous_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we check_bit check_bit_en}]
set synchronous_outputs [get_ports {reg_rdata[*] dac[*] trim[*] tap[*] en cmp_clk word_clk}]
set_input_delay {*}$outside -max 1.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.3 $synchronous_inputs
set_output_delay {*}$outside -max 1.0 $synchronous_outputs
set_output_delay {*}$outside -min 0.0 $synchronous_outputs

# words from the switch ASIC
# The ASIC launches tx_word on the rising word_clk, which leaves on the clk_word
# edge that samples a word, and the generator samples the next word two edges
# later. word_clk is out by 3.0 ns under its own output budget, and the ASIC's
# clock-to-output and both board flights get 2.0 ns more, so the word arrives
# by 5.0 ns. It cannot change before word_clk has left, 0.3 ns at the earliest.
# The word register loads only on the sampling edges, so setup is checked on
# the second edge and hold stays on the launching one.
set asic_inputs [get_ports {tx_word[*]}]
set_input_delay {*}$outside -max 5.0 $asic_inputs
set_input_delay {*}$outside -min 0.3 $asic_inputs
set_multicycle_path -setup 2 -from $asic_inputs
set_multicycle_path -hold 1 -from $asic_inputs

# asynchronous flags
# bias_ok, cmp_out and cm_ok come from the slice's analog blocks with no clock
# and each enters a two-flop synchroniser, so the path to its first flop has no
# timing to meet. The second flop gives the first a cycle to settle.
set_false_path -from [get_ports {bias_ok cmp_out cm_ok}] \
  -to [get_pins {bias_ok_synchroniser.first*/D cmp_out_synchroniser.first*/D cm_ok_synchroniser.first*/D}]

# reset release
# rst_n is asserted and released with no clock and clears only the two reset
# flops, whose second stage holds the core in reset until the first has settled.
set_false_path -from [get_ports rst_n] -to [get_pins {reset_first*/RESET_B core_rst_n*/RESET_B}]
