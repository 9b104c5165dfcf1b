# the final design checked again: worst slack at each corner with the extracted parasitics and the derate,
# and the detailed router's rule check
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

drt::check_drc -output_file $::env(REPORTS_DIR)/7_final_drc.rpt
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
    error "the rule check left no markers"
}

set report [open $::env(REPORTS_DIR)/7_final.rpt w]
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
        puts $report "worst_slack $corner $check [sta::format_time $slack 4]"
    }
}
puts $report "route_violations [$markers getMarkerCount]"
close $report

foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}
