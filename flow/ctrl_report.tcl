# the routed wealdamp_ctrl as OpenROAD reports it, section by section; flow/ctrl_report.py runs
# this and reads the figures from its output. Environment: CTRL_RESULTS (the flow's results
# folder), CTRL_SDC, CTRL_SLOW_LIB, CTRL_FAST_LIB, CTRL_TYP_LIB, CTRL_DRC_FILE, and CTRL_VCDS as
# pairs of state and VCD file
foreach name {CTRL_RESULTS CTRL_SDC CTRL_SLOW_LIB CTRL_FAST_LIB CTRL_TYP_LIB CTRL_DRC_FILE CTRL_VCDS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "ctrl_report.tcl: $name is not set" }
}
set results $::env(CTRL_RESULTS)

proc section {name} { puts "=== section: $name" }

define_corners slow fast typ
read_liberty -corner slow $::env(CTRL_SLOW_LIB)
read_liberty -corner fast $::env(CTRL_FAST_LIB)
read_liberty -corner typ $::env(CTRL_TYP_LIB)
read_db $results/6_final.odb
foreach scene {slow fast typ} { read_spef -corner $scene $results/6_final.spef }

# the committed constraints against the built tree
set ::clock_tree_built 1
source $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach scene {slow fast} {
    section "setup $scene"
    report_checks -path_delay max -scenes $scene -group_path_count 1 -format end -no_line_splits -digits 3
    section "hold $scene"
    report_checks -path_delay min -scenes $scene -group_path_count 1 -format end -no_line_splits -digits 3
    section "limits $scene"
    report_check_types -max_slew -max_capacitance -max_fanout -scenes $scene -no_line_splits -digits 3
    section "limit violators $scene"
    report_check_types -max_slew -max_capacitance -max_fanout -scenes $scene -violators \
        -no_line_splits -digits 3
    puts "end of violators"
}

section "antennas"
check_antennas

section "cells"
report_cell_usage

section "die"
puts "die area: [ord::get_die_area]"

section "drc"
file delete -force $::env(CTRL_DRC_FILE)
drt::check_drc -output_file $::env(CTRL_DRC_FILE)
puts "drc report: $::env(CTRL_DRC_FILE)"

foreach {state vcd} $::env(CTRL_VCDS) {
    read_vcd -scope ctrl_power_tb/dut $vcd
    section "activity $state"
    report_activity_annotation
    section "power $state"
    report_power -scene typ -digits 6
}

section "end"
