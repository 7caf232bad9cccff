read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
set spef [file rootname $::env(FLOW_REPORT)].spef
write_spef $spef
read_spef $spef

# CONSTRAINTS
# A load set after the parasitics is timed wrongly until they are read again.
set ::clock_tree_built 1
source $::env(ADC_SDC_FILE)
read_spef $spef

sta::redirect_file_begin $::env(FLOW_REPORT)
puts "corner $::env(FLOW_CORNER)"
puts "liberty [file tail $::env(FLOW_LIBERTY)]"
puts "rc_rules [file tail $::env(FLOW_RC_RULES)]"

if {$::env(FLOW_CORNER) eq "typical"} {
    # POWER
    # Every comparator output returns to its reset level once a conversion and
    # is high in half of them, one transition in four clock cycles. Reset is
    # released, the self-test is disabled with its clock gated, and the
    # tester's inputs hold still.
    set_power_activity -input -activity 0.0
    set_power_activity -input_ports [get_ports {thc[*] thf[*]}] -activity 0.25
    set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
    set_power_activity -input_ports [get_ports {bist_enable capture}] -activity 0.0 -duty 0.0
    report_power -digits 6
} else {
    # TIMING
    puts "check_setup begin"
    check_setup -verbose
    puts "check_setup end"
    puts "electrical begin"
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "electrical end"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -digits 4 -fields {slew cap fanout}
    report_checks -path_delay min -digits 4 -fields {slew cap fanout}

    # DESIGN
    set block [ord::get_db_block]
    set cells 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master isFiller] || [$master getType] ne "CORE"} continue
        incr cells
    }
    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    puts "logic_cells $cells"
    puts [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
}
sta::redirect_file_end
