# slack and route figures of the routed sar_cal, read at the slow and fast corners

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SAR_ROOT)/flow/sar_cal.sdc
set_propagated_clock [all_clocks]

# The flow extracts one nominal SPEF, so both corners read it and the derate covers the spread.
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths behind the figures
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner {slow fast} {
    puts [format "sta %s setup %.4f" $corner [worst_slack -max -scene $corner]]
    puts [format "sta %s hold %.4f" $corner [worst_slack -min -scene $corner]]
}

# routing
set markers 0
set report [open $::env(REPORTS_DIR)/5_route_drc.rpt]
foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr markers
    }
}
close $report
puts "sta route drc $markers"
puts "sta route antenna [check_antennas]"
