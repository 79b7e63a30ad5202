# KAHTI logic constraints

source /opt/signoff/sdc.tcl

# Stop on a pattern that matches no pin, because a renamed synchroniser would otherwise
# lose its exception without a word.
proc kahti_pins {pattern} {
    set found [get_pins -quiet $pattern]
    if {![llength $found]} { error "constraint.sdc: no pin matches $pattern" }
    return $found
}

# define the clocks
create_clock -name clk_log -period 10.0 [get_ports clk_log]
create_clock -name clk_mon -period 20.0 [get_ports clk_mon]
set_clock_groups -asynchronous -group {clk_log} -group {clk_mon}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set drivers and loads
set data_inputs [get_ports {en wr addr[*] wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_log clk_mon}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# budget the bus inputs
set log_edge [at_mean_arrival clk_log]
set bus_inputs [get_ports {wr addr[*] wdata[*]}]
set_input_delay {*}$log_edge -max 3.0 $bus_inputs
set_input_delay {*}$log_edge -min 0.1 $bus_inputs

# budget the enable
# en has a budget only so that every input is constrained. Its paths end at the reset
# synchronisers and are false below.
set_input_delay {*}$log_edge -max 3.0 [get_ports en]
set_input_delay {*}$log_edge -min 0.1 [get_ports en]

# budget the outputs of each domain
# hold, cp_en, lock and lol mix clk_log state with ref_lost from clk_mon, so they get a
# budget against each clock.
set log_outputs [get_ports {rdata[*] band[*] cal_fail hold cp_en lock lol}]
set mon_outputs [get_ports {ref_lost hold cp_en lock lol}]
set_output_delay {*}$log_edge -max 3.0 $log_outputs
set_output_delay {*}$log_edge -min 0.0 $log_outputs
set mon_edge [at_mean_arrival clk_mon]
set_output_delay {*}$mon_edge -max 3.0 -add_delay $mon_outputs
set_output_delay {*}$mon_edge -min 0.0 -add_delay $mon_outputs

# release the reset synchronisers
# en is asynchronous to both clocks, and each synchroniser releases its reset on its own edge.
set_false_path -from [get_ports en] -to [kahti_pins {log_reset.*/RESET_B mon_reset.*/RESET_B}]

# cut clk_log to clk_mon at the first stages
# These are the count gates and the activity bit, which is sampled on both clk_mon edges.
set_false_path -to [kahti_pins {*_counter.gate_sync.meta*/D}]
# A ? stands for each bracket, because *0* would also catch the later stages through the
# flop type suffix ($_DFF_PN0_).
set_false_path -to [kahti_pins {ref_detect.rise_sync?0?$*/D ref_detect.fall_sync?0?$*/D}]

# cut clk_mon to clk_log at the first stages
# These are the count toggles, ref_lost, and clk_mon itself sampled on both clk_log edges.
set_false_path -to [kahti_pins {*_counter.toggle_sync.meta*/D}]
set_false_path -to [kahti_pins {ref_lost_sync.meta*/D}]
set_false_path -to [kahti_pins {lock_detect.rise_meta*/D lock_detect.fall_meta*/D}]
