# Sequencer constraints, read by the flow before and after the clock tree and by flow/report.tcl

create_clock -name clk -period 10.0 [get_ports clk]

# source pins of the derived clocks, found from the nets that they drive
proc boas_driver {net} {
    set pins {}
    foreach pin [get_pins -quiet -of_objects [get_nets $net]] {
        if {[get_property $pin direction] eq "output"} { lappend pins $pin }
    }
    if {[llength $pins] != 1} { error "net $net has [llength $pins] drivers" }
    return [lindex $pins 0]
}

# The tree builder crashes on a clock at a divider's own output and stops on two clocks at one pin, so
# every derived clock is created once the tree is built. Before that, CLK reaches the phase registers
# through the switch.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set div2_pin [boas_driver div2]
    set slow_pin [boas_driver {div5[2]}]
    set switch_pin [boas_driver phase_clk]

    # prescaler
    create_generated_clock -name div2_clk -source [get_ports clk] -divide_by 2 $div2_pin
    # div5 steps 0, 4, 3, 2, 1, so slow_clk is high for one div2 period in five.
    create_generated_clock -name slow_clk -source $div2_pin -master_clock div2_clk -edges {1 3 11} $slow_pin

    # Switch output, one clock for each range. Both are combinational, so that OpenSTA traces their
    # latency through the gate alone and never through the enable registers fast_on and slow_off.
    create_generated_clock -name phase_fast -source [get_ports clk] -master_clock clk -combinational \
        -add $switch_pin
    create_generated_clock -name phase_slow -source $slow_pin -master_clock slow_clk -combinational \
        -add $switch_pin
    # the switch passes one of them at a time
    set_clock_groups -physically_exclusive -group phase_fast -group phase_slow

    # The prescaler and the switch stay cleared until run_n rises, so no derived clock rises at the CLK
    # edge that releases run_n, and the first one comes a CLK cycle later. Removal against that edge is
    # false, and recovery stays timed.
    set release [get_cells -of_objects [boas_driver {reset_sync[1]}]]
    set_false_path -hold -from $release -to [get_clocks {div2_clk slow_clk phase_fast phase_slow}]

    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Every input is asynchronous to CLK, so none has a hold relation to it. RANGE enters a two-stage
# synchronizer, RST_N is released through one, the trim codes are static, and the core's latch holds CMP
# from the rising edge of LATCH until after the edge that captures it. Their setup bound stays.
set_false_path -hold -from $inputs
