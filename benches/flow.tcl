# Band-select flow bench

set root [pwd]
source [file join $root scripts flow_report.tcl]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work $env(SIGNOFF_DIR)

# Run the flow into the bench folder
if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] $work >@ stdout 2>@ stderr}]} {
    fail "the flow did not finish"
}

# Read every figure before printing any
if {[catch {
    set figures [flow_report::figures $work]
    set slow_report [file join [flow_report::reports_dir $work] timing_slow.rpt]
    lassign [flow_report::design_size $slow_report] cells area
    lassign [flow_report::drc_items [file join [flow_report::reports_dir $work] 6_drc.lyrdb]] drc rules
} message]} {
    fail $message
}

puts "flow bench: $cells standard cells, $area um2 of cell area"
if {$drc > 0} {
    puts "flow bench: DRC rules broken: [join $rules {, }]"
}
dict for {name value} $figures {
    puts "$name = $value"
}
