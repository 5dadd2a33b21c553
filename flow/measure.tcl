# one Liberty corner alone on the routed block, with its extracted parasitics
read_liberty $::env(MEASURE_LIBERTY)
read_db $::env(MEASURE_RESULTS)/6_final.odb
read_sdc $::env(MEASURE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MEASURE_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -digits 4

puts "antenna nets [check_antennas]"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller]} {
        incr cells
    }
}
puts "logic cells $cells"
