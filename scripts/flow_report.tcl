# Band-select flow reports

namespace eval flow_report {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

proc flow_report::read_text {path} {
    return [measure::read_text $path]
}

# Folders of one ORFS run under its work folder
proc flow_report::reports_dir {work} {
    file join $work reports sky130hd bandsel base
}

proc flow_report::logs_dir {work} {
    file join $work logs sky130hd bandsel base
}

# Lines under one "==== title" heading of a timing report, up to the next heading
proc flow_report::section {path title} {
    set lines {}
    set found 0
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^==== (.*)$} $line -> heading]} {
            set inside [expr {[string trim $heading] eq $title}]
            if {$inside} {
                incr found
            }
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$found == 0} {
        error "no section \"$title\" in $path"
    }
    if {$found > 1} {
        error "section \"$title\" appears $found times in $path"
    }
    return $lines
}

# Check that a timing report was written at the expected corner
proc flow_report::check_corner {path corner} {
    set text [read_text $path]
    if {![regexp -line {^==== corner (\S+)} $text -> found]} {
        error "no corner heading in $path"
    }
    if {$found ne $corner} {
        error "$path is timed at the $found corner, expected $corner"
    }
}

# Fail on any finding of check_setup: unconstrained endpoints, missing delays, loops
proc flow_report::check_setup_clean {path} {
    set findings [lsearch -all -inline -not -regexp [section $path checks] {^\s*$}]
    if {[llength $findings] > 0} {
        error "check_setup in $path: [string trim [join [lrange $findings 0 5] {; }]]"
    }
}

# Worst slack of the paths that report_checks wrote under the setup or hold heading
proc flow_report::worst_slack {path corner check} {
    variable number
    switch -- $check {
        setup {set path_type max}
        hold {set path_type min}
        default {error "unknown check $check"}
    }
    check_corner $path $corner
    check_setup_clean $path

    set slacks {}
    set path_types 0
    foreach line [section $path $check] {
        if {[regexp {^Path Type: (\S+)} $line -> type]} {
            if {$type ne $path_type} {
                error "$check section of $path holds a path of type $type"
            }
            incr path_types
        } elseif {[regexp {slack} $line]} {
            if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> slack verdict]} {
                error "unreadable slack line in $path: [string trim $line]"
            }
            if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
                error "slack $slack marked $verdict in $path"
            }
            lappend slacks $slack
        } elseif {[string match "No paths found*" [string trim $line]]} {
            error "no $check paths in $path"
        }
    }
    if {[llength $slacks] == 0} {
        error "no $check slack in $path"
    }
    if {[llength $slacks] != $path_types} {
        error "$check section of $path has [llength $slacks] slacks for $path_types paths"
    }
    set worst [lindex $slacks 0]
    foreach slack $slacks {
        if {$slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Violations left by the detailed router, from its metric and its marker report
proc flow_report::route_violations {drc_report metrics} {
    set text [read_text $metrics]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $found] == 0} {
        error "no detailed-route violation count in $metrics"
    }
    set count [lindex $found end]
    if {![string is integer -strict $count] || $count < 0} {
        error "detailed-route violation count \"$count\" in $metrics is not a count"
    }

    set markers 0
    foreach line [split [read_text $drc_report] \n] {
        if {[regexp {^violation type:} $line]} {
            incr markers
        } elseif {$markers == 0 && [string trim $line] ne ""} {
            error "unreadable line in $drc_report: [string trim $line]"
        }
    }
    if {$markers != $count} {
        error "$drc_report lists $markers violations, $metrics counts $count"
    }
    return $count
}

# Items of a KLayout report database, each one violation of a rule
proc flow_report::drc_items {lyrdb} {
    set text [string trim [read_text $lyrdb]]
    if {![string match "*<report-database>*" $text] || ![string match "*</report-database>" $text]} {
        error "$lyrdb is not a whole KLayout report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        return [list 0 {}]
    }
    set sections [regexp -all -inline {<items>(.*?)</items>} $text]
    if {[llength $sections] != 2} {
        error "expected one items section in $lyrdb, found [expr {[llength $sections] / 2}]"
    }
    set items [lindex $sections 1]
    set count [regexp -all {<item>} $items]
    set rules [lsort -unique [lmap {match rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} $items] {set rule}]]
    return [list $count $rules]
}

# Standard cells and their area, from the slow corner's report
proc flow_report::design_size {path} {
    variable number
    set cells ""
    set area ""
    foreach line [section $path design] {
        regexp {^cells (\d+)$} $line -> cells
        regexp "^cell_area_um2 ($number)\$" $line -> area
    }
    if {$cells eq "" || $area eq ""} {
        error "no cell count or cell area in $path"
    }
    return [list $cells $area]
}

# The bench's figures from a finished run, as a dict in print order
proc flow_report::figures {work} {
    set reports [reports_dir $work]
    set logs [logs_dir $work]

    set figures [dict create]
    dict set figures setup_slack_ns [worst_slack [file join $reports timing_slow.rpt] slow setup]
    dict set figures hold_slack_ns [worst_slack [file join $reports timing_fast.rpt] fast hold]

    set routed [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json]]
    lassign [drc_items [file join $reports 6_drc.lyrdb]] drc rules
    dict set figures drc_violations [expr {$routed + $drc}]
    return $figures
}
