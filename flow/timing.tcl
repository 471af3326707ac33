# Routed FSM timing at one corner

# Load the corner's Liberty, the final database and its parasitics
read_liberty $::env(CINTONE_LIBERTY)
read_db $::env(CINTONE_ODB)
read_sdc $::env(CINTONE_SDC)
read_spef $::env(CINTONE_SPEF)
set_propagated_clock [all_clocks]

# Apply the derate here as well, so the report never depends on the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count unannotated drivers that have loads
# Dummy clock loads, unused half-adder sums and unused tie outputs drive no
# net and carry no parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set loaded 0
foreach line [lrange [split $annotation "\n"] 1 end] {
    set name [string trim $line]
    if { $name == "" || [string match "Found *" $name] } {
        continue
    }
    set pin [get_pins -quiet $name]
    if { $pin == "" } {
        puts "unannotated driver $name not found"
        incr loaded
        continue
    }
    set net [get_nets -quiet -of_objects $pin]
    if { $net != "" && $net != "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0 } {
        puts "unannotated driver with loads: $name"
        incr loaded
    }
}
puts "unannotated loaded drivers $loaded"

# Check the constraints
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay max -from [all_inputs] -digits 3
report_checks -path_delay max -to [all_outputs] -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
