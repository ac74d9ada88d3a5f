# rowlock_logic constraints, in ps and fF

current_design rowlock_logic

# Word clock
# A 2-code PI step shortens one clk_word period by 7.8 ps, so the clock is
# timed at 1,984 ps rather than 2,000.
set period 1984
create_clock -name clk_word -period $period [get_ports clk_word]
set_clock_uncertainty -setup 20 [get_clocks clk_word]
set_clock_uncertainty -hold 10 [get_clocks clk_word]

# Propagate the tree once it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_word]
}

# Drive and load every port as the platform drives ABC
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 3.898 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# 1:2 stage inputs
# dword and eword change on the rising edge of clk_1g, a quarter of a word
# after each clk_word edge, and the logic takes them on the next edge of
# either sense. Each edge therefore launches, and the opposite edge captures
# half a word later. The 100 ps either side covers the lane divider's lag of
# clk_word behind clk_1g and the demultiplexers' clock to output.
set word_inputs [get_ports {dword[*] eword[*]}]
set quarter [expr {$period / 4.0}]
set_input_delay -clock clk_word -max [expr {$quarter + 100}] $word_inputs
set_input_delay -clock clk_word -min [expr {$quarter - 100}] $word_inputs
set_input_delay -clock clk_word -clock_fall -max [expr {$quarter + 100}] -add_delay $word_inputs
set_input_delay -clock clk_word -clock_fall -min [expr {$quarter - 100}] -add_delay $word_inputs

# PI codes
# pid and pie leave on the falling edge, and the lane's code register takes
# them on the next rising edge of its own clk_word, which is this port's
# clock. The register's setup (50 ps) and hold (30 ps) stand at the port.
set codes [get_ports {pid[*] pie[*]}]
set_output_delay -clock clk_word -max 50 $codes
set_output_delay -clock clk_word -min -30 $codes

# Register port, reset, trims, cal, words and status
# The link layer and the lane take these on the rising edge, a fifth of the
# word on either side; at least 50 ps of the far flop's clock to output
# holds the inputs.
set ordinary_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_word -max [expr {$period * 0.2}] $ordinary_inputs
set_input_delay -clock clk_word -min 50 $ordinary_inputs
set ordinary_outputs [get_ports {reg_rdata[*] rx_word[*] pattern[*] cal trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*]
                                 state[*] cal_done cal_timeout data_timeout lock_timeout locked trim_end[*]}]
set_output_delay -clock clk_word -max [expr {$period * 0.2}] $ordinary_outputs
set_output_delay -clock clk_word -min 0 $ordinary_outputs
