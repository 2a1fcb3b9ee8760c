foreach name {TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "missing $name"
        exit 1
    }
}

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# the platform has one extraction model, so both corners read the same parasitics
read_spef $::env(TIMING_SPEF)

set_cmd_units -time ns
report_units
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
