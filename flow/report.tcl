# Timing or power of the routed sequencer at one corner, alone in its openroad session

foreach name {BOAS_RESULTS BOAS_LIB BOAS_RCX BOAS_SDC_FILE BOAS_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set out $::env(BOAS_OUT)

read_db $::env(BOAS_RESULTS)/6_final.odb
read_liberty $::env(BOAS_LIB)

# parasitics of the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BOAS_RCX)
write_spef $out.spef
read_spef $out.spef

set ::clock_tree_built 1
source $::env(BOAS_SDC_FILE)
# The SDC's set_load leaves the annotated delays stale until the SPEF is read again.
read_spef $out.spef

if {[info exists ::env(BOAS_VCD)]} {
    read_vcd -scope power_tb/dut $::env(BOAS_VCD)
    report_activity_annotation -report_unannotated > $out.activity.rpt
    report_power -digits 6 > $out.power.rpt
    report_power -instances [get_cells *] -digits 6 > $out.instances.rpt
} else {
    check_setup -verbose > $out.check.rpt
    report_clock_properties > $out.clocks.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators > $out.limits.rpt

    # the worst path of every group, so that the worst of them is the worst slack
    foreach side {max min} {
        with_output_to_variable units { report_units }
        set report [open $out.$side.rpt w]
        puts $report $units
        close $report
        report_checks -path_delay $side -group_path_count 1 -fields {slew cap} -digits 4 >> $out.$side.rpt
    }
}
