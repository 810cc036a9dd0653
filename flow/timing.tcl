# Routed timing at one corner

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORT} {
    if {![info exists env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set report $env(TIMING_REPORT)

# Load the design with one corner
read_liberty $env(TIMING_LIBERTY)
read_db $env(TIMING_ODB)
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $env(TIMING_SPEF)

# Write each section under its own heading
proc section {title} {
    set handle [open $::report a]
    puts $handle "==== $title"
    close $handle
}

close [open $report w]
section "corner $env(TIMING_CORNER) [file tail $env(TIMING_LIBERTY)]"

section "checks"
check_setup -verbose >> $report

section "setup"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3 >> $report

section "hold"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3 >> $report

# Count the standard cells, leaving out fill and taps
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE"} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
section "design"
set handle [open $report a]
puts $handle "cells $cells"
puts $handle [format "cell_area_um2 %.1f" $area]
close $handle
