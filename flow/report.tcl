set corner $::env(CORNER_NAME)

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# constraints
check_setup -verbose

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators

# antennas
check_antennas

# cells without fill
set block [ord::get_db_block]
set logic_cells 0
set logic_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] != "CORE_SPACER" } {
        incr logic_cells
        set logic_area [expr { $logic_area + [$master getWidth] * [$master getHeight] }]
    }
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]

puts "result $corner setup [expr { [sta::worst_slack_cmd max] * 1e9 }]"
puts "result $corner hold [expr { [sta::worst_slack_cmd min] * 1e9 }]"
puts "result $corner slew_violations [sta::max_slew_violation_count]"
puts "result $corner capacitance_violations [sta::max_capacitance_violation_count]"
puts "result $corner fanout_violations [sta::max_fanout_violation_count]"
puts "result $corner cells [llength [$block getInsts]]"
puts "result $corner logic_cells $logic_cells"
puts "result $corner logic_area [format %.0f [expr { double($logic_area) / $micron / $micron }]]"
puts "result $corner die [format %.1fx%.1f [expr { double([$die dx]) / $micron }] [expr { double([$die dy]) / $micron }]]"
