source /opt/signoff/sdc.tcl
source $::env(TX_CORE_FLOW)/capture.tcl

create_clock -name ck2 -period 500 [get_ports ck2]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set data [get_ports {d[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2.0 $outputs

# d to ser8to2, whose flop takes ck2 at the pin and captures on the edge after launch
set_output_delay -clock ck2 -max $capture_setup_ps $data
set_output_delay -clock ck2 -min [expr {-$capture_hold_ps}] $data

# every other port is registered at both ends, and the far side's flops are on
# the same tree, so their budgets count from the registers' mean clock
set outside_ps 200
set other_outputs {}
foreach port $outputs {
    if {[lsearch -exact $data $port] < 0} { lappend other_outputs $port }
}
set tree [at_mean_arrival ck2]
set_input_delay {*}$tree -max $outside_ps $inputs
set_input_delay {*}$tree -min 20 $inputs
set_output_delay {*}$tree -max $outside_ps $other_outputs
set_output_delay {*}$tree -min 0 $other_outputs

# rst_n clears reset_sync at once and is released through its two flops, so
# it is asynchronous to ck2
set_false_path -from [get_ports rst_n]
