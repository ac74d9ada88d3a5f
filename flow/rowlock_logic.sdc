# rowlock_logic constraints, in ps and fF

current_design rowlock_logic

# Word clock
# The logic moves a PI code by at most 2 codes a word and a PI step can be up
# to 8 ps, so one clk_d period can end 16 ps early, and with it one clk_word
# period and one of its halves. The 1:2 stage and the code outputs use
# half-cycle paths, which the clock's half period sets, so the clock is timed
# 32 ps short, at 1,968 ps.
set period 1968
create_clock -name clk_word -period $period [get_ports clk_word]

# Skew and jitter of the lane's clk_word
set_clock_uncertainty -setup 20 [get_clocks clk_word]
set_clock_uncertainty -hold 10 [get_clocks clk_word]

# Built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_word]
}

# Port drive and load, as the platform gives ABC
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 3.898 [all_outputs]

# On-chip variation, 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# 1:2 stage inputs, half-word paths
# The demultiplexers change dword and eword on the rising edge of clk_1g, a
# quarter word after each clk_word edge, and the logic takes each word on the
# next clk_word edge, of the other sense. Each input is therefore timed from
# both edges and captured half a word later. The 100 ps either side covers
# the divider's lag of clk_word behind clk_1g and the demultiplexers' clock
# to output.
set word_inputs [get_ports {dword[*] eword[*]}]
set quarter [expr {$period / 4.0}]

# Words launched after the rising edge
set_input_delay -clock clk_word -max [expr {$quarter + 100}] $word_inputs
set_input_delay -clock clk_word -min [expr {$quarter - 100}] $word_inputs

# Words launched after the falling edge
set_input_delay -clock clk_word -clock_fall -max [expr {$quarter + 100}] -add_delay $word_inputs
set_input_delay -clock clk_word -clock_fall -min [expr {$quarter - 100}] -add_delay $word_inputs

# PI codes, half-word paths
# pid and pie leave on the falling edge of clk_word, and the lane's code
# register takes them on the next rising edge of the same clock.
set codes [get_ports {pid[*] pie[*]}]

# Code register setup
set_output_delay -clock clk_word -max 50 $codes

# Code register hold
set_output_delay -clock clk_word -min -30 $codes

# Register port and reset from the link layer, a fifth of the word
# The far flop's clock to output, 50 ps at least, holds them.
set ordinary_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_word -max [expr {$period * 0.2}] $ordinary_inputs
set_input_delay -clock clk_word -min 50 $ordinary_inputs

# Trims, cal, words and status to the lane and the link layer, a fifth of the word
set ordinary_outputs [get_ports {reg_rdata[*] rx_word[*] pattern[*] cal trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*]
                                 state[*] cal_done cal_timeout data_timeout lock_timeout locked trim_end[*]}]
set_output_delay -clock clk_word -max [expr {$period * 0.2}] $ordinary_outputs
set_output_delay -clock clk_word -min 0 $ordinary_outputs
