create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name cfg_clk -period 8.0 [get_ports cfg_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set word_side [at_mean_arrival clk250]
set host_side [at_mean_arrival cfg_clk]

set word_inputs [get_ports {data[*] error[*]}]
set_input_delay {*}$word_side -max 2.0 $word_inputs
set_input_delay {*}$word_side -min 0.1 -add_delay $word_inputs

# word changes as word_clk falls and is taken on its rise 4 ns later, so a 2 ns spread leaves 2 ns of setup and hold
set word_outputs [get_ports {word[*] word_clk}]
set_output_delay {*}$word_side -max 2.0 $word_outputs
set_output_delay {*}$word_side -min 0.0 -add_delay $word_outputs

# codes have no clock at the DACs, and the window keeps every bit of one step within 2 ns of its clk250 edge
set code_outputs [get_ports {term_trim[*] ctle_code[*] tap_code[*] tap_enable[*] tap_complement[*] ref_code[*] offset_de[*] offset_ee[*] offset_do[*] offset_eo[*]}]
set_output_delay {*}$word_side -max 2.0 $code_outputs
set_output_delay {*}$word_side -min 0.0 -add_delay $code_outputs

set host_inputs [get_ports {cfg_addr[*] cfg_wdata[*] cfg_write cfg_read}]
set_input_delay {*}$host_side -max 4.0 $host_inputs
set_input_delay {*}$host_side -min 0.1 -add_delay $host_inputs

set host_outputs [get_ports {cfg_rdata[*] bias_en clock_en divider_reset_n mute locked fault}]
set_output_delay {*}$host_side -max 4.0 $host_outputs
set_output_delay {*}$host_side -min 0.0 -add_delay $host_outputs

# clk250 and cfg_clk are asynchronous. Crossings are bounded to one clk250 period rather than cut by clock groups,
# because the toggle bridges take their data words without a synchroniser and rely on them settling before the
# synchronised request arrives. Hold across the crossing has no meaning.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk250] -to [get_clocks cfg_clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks cfg_clk] -to [get_clocks clk250]
set_false_path -hold -from [get_clocks clk250] -to [get_clocks cfg_clk]
set_false_path -hold -from [get_clocks cfg_clk] -to [get_clocks clk250]

# idle and rst_n are asynchronous and reach only synchroniser first stages, so they keep a bound and no hold
# check. The input delay only makes the bound apply, because the timer leaves paths from an unclocked port
# unchecked.
set_input_delay 0.0 -clock cfg_clk [get_ports {idle rst_n}]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {idle rst_n}]
set_false_path -hold -from [get_ports {idle rst_n}]
