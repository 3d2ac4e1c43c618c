current_design band_select

# clocks
# div_clk comes first so that synthesis maps for its period.
create_clock -name div_clk -period 1.6 [get_ports div_clk]
create_clock -name ref_clk -period 38.46 [get_ports ref_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {en target[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ref_clk div_clk}]
set_load 0.01 $outputs

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# crossings
# window and clear reach div_clk through two flip-flops, so their first
# stage gets one div_clk period and no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk] 1.6
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# The count is held from the window's close until ref_clk samples it one
# cycle later; the window's two synchroniser stages and the last increment
# take three div_clk cycles of that, so the path gets half a ref_clk period.
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] 19.23
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# en releases the div_clk flops asynchronously, several ref_clk cycles
# before window or clear can rise, so it gets one ref_clk period there.
set_max_delay -ignore_clock_latency -from [get_ports en] -to [get_clocks div_clk] 38.46
set_false_path -hold -from [get_ports en] -to [get_clocks div_clk]
