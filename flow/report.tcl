# Plavix band search sign-off readings

read_db $::env(FLOW_ODB)

# Check the layout first, because extraction changes the wires and the router then
# reports false shorts
if {$::env(FLOW_STEP) eq "layout"} {
    drt::check_drc -output_file $::env(FLOW_DRC_FILE)
    set antenna_nets [check_antennas -report_file $::env(FLOW_ANTENNA_FILE)]
    puts "antenna_nets = $antenna_nets"

    set cells 0
    set area 0.0
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ne "CORE" || [string match *decap* [$master getName]]} continue
        incr cells
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
    set die [$block getDieArea]
    puts "cell_count = $cells"
    puts "cell_area_um2 = [format %.1f $area]"
    puts "die_area_um2 = [format %.1f [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]"
    exit
}

# Load one Liberty corner and extract with its RC rules
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Log constraint holes, worst paths and electrical violators
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 1
report_check_types -max_slew -max_capacitance -min_pulse_width -violators

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
