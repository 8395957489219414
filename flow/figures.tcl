# ==============================================================================
# figures.tcl: final timing at one corner, and the routed result
# ==============================================================================

# One corner is loaded at a time, so no clock latency mixes two corners.
foreach name {SEQ_CORNER SEQ_LIB SEQ_RESULTS SEQ_SDC_FILE} {
    if {![info exists ::env($name)]} { error "figures.tcl: $name is not set" }
}
set corner  $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)

# ---- Design ------------------------------------------------------------------
read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]

# ---- Timing ------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -path_delay min_max -group_path_count 5 -format end -digits 4

# The fanout count crashes unless report_check_types has set up its checks.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]

puts "figure $corner setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "figure $corner hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "figure $corner endpoints = [sta::endpoint_count]"
puts "figure $corner electrical = $electrical"

# ---- Routed result -----------------------------------------------------------
set block [ord::get_db_block]
set unplaced 0
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} { incr unplaced }
}
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}

puts "figure $corner unplaced = $unplaced"
puts "figure $corner unrouted = $unrouted"
puts "figure $corner antennas = [check_antennas]"
