# Routed tusmix_cal at one corner: LIBERTY, NETLIST, SPEF, SDC from the environment

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design tusmix_cal
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# parasitics and constraints
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -filter "direction == output" */*] {
    if {[$pin net] eq "NULL"} {
        puts "open_output [get_full_name $pin]"
    }
}
check_setup -verbose

# paths
report_checks -path_delay min_max -fields {slew cap input_pins} -digits 4 -format full_clock_expanded
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4

# The violation counts crash OpenSTA when they come before the first timing
# update, so they stay below report_checks.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "limit_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
