# Thalm control logic constraints

# Clocks
# div3 is the ring over three, timed at the top of the top band at each corner: 1241 MHz
# at ff and 752 MHz slow and cold. The flow's session holds both corners and takes the
# slow period, so the fast corner's setup is judged by the timing after the flow.
if {[info exists ::env(THALM_CORNER)] && $::env(THALM_CORNER) eq "fast"} {
  set div3_period 2.417
} else {
  set div3_period 3.984
}
create_clock -name ref_in -period 20.0 [get_ports ref_in]
create_clock -name div3 -period $div3_period [get_ports div3]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Register port
set host_inputs [get_ports {sel write addr[*] wdata[*]}]
set_input_delay -clock ref_in -max 4.0 $host_inputs
set_input_delay -clock ref_in -min 0.0 $host_inputs
set_output_delay -clock ref_in -max 4.0 [get_ports {rdata[*] locked}]
set_output_delay -clock ref_in -min 0.0 [get_ports {rdata[*] locked}]

# Arbiter and lock window
# Both are latched about 250 ps after the later edge of the pair compared at the falling
# edge of ref_in, and held for the period, so they are timed from that edge.
set_input_delay -clock ref_in -clock_fall -max 5.0 [get_ports {early in_window}]
set_input_delay -clock ref_in -clock_fall -min 0.0 [get_ports {early in_window}]

# Power-on reset
# The logic has no reset synchronizer, so the release is timed against ref_in.
set_input_delay -clock ref_in -max 4.0 [get_ports por_n]
set_input_delay -clock ref_in -min 0.0 [get_ports por_n]

# The ring is off while por_n is low (ring_en clears with it), so div3 is still when the reset releases.
set_false_path -from [get_ports por_n] -to [get_clocks div3]

# Reference loss
# ref_lost passes a two-flop synchronizer, and when it falls the flag it sets holds its own value.
set_input_delay -clock ref_in 0.0 [get_ports ref_lost]
set_false_path -from [get_ports ref_lost]

# Analog controls
# The controls must settle before the injected edge, the falling edge of ref_in.
set analog_outputs [get_ports {band[*] code[*] trim[*] bias_en ring_en inj_en rst_n cmp_en pump_en hold_n preset_en}]
set_output_delay -clock ref_in -clock_fall -max 2.0 $analog_outputs
set_output_delay -clock ref_in -clock_fall -min 0.0 $analog_outputs

# The release of rst_n from the falling edge must reach the divider before the next rising edge.
set_output_delay -clock ref_in -max 2.0 -add_delay [get_ports rst_n]
set_output_delay -clock ref_in -min 0.0 -add_delay [get_ports rst_n]

# div3 count crossing
# The count crosses in Gray code, so only the skew between its bits matters. Bound the
# path to one div3 period and drop the hold check.
set_max_delay $div3_period -ignore_clock_latency -from [get_clocks div3] -to [get_clocks ref_in]
set_false_path -hold -from [get_clocks div3] -to [get_clocks ref_in]
