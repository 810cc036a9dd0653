# Crossings record

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval crossings {
    variable benches {lo startup body}
}

# Runs of a signoff sim log as a list of {bench where result}
proc crossings::runs {log} {
    variable benches
    set runs {}
    set line_number 0
    foreach line [split $log \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match "row *" $line] || [string match "Not a sign-off*" $line]} {
            continue
        }
        if {![regexp {^(\S+) ([^:]+): (.+)$} $line -> bench where result]
                || $bench ni $benches} {
            error "log line $line_number: not a run line: $line"
        }
        lappend runs [list $bench $where $result]
    }
    if {[llength $runs] == 0} {
        error "the log holds no run"
    }
    return $runs
}

# Markdown record from the sim log and signoff's table
proc crossings::document {log table} {
    if {![string match "| Row |*" [string trimleft $table]]} {
        error "the row table does not start with its header"
    }
    set lines [list \
        "# Crossings" "" \
        "This record is written by \`scripts/crossings_doc.tcl\` from the last \`make crossings\` run, which ran \`signoff sim sweeps/crossings.toml lo startup body\` with the extracted core at the seven corners that CI leaves out. Each row holds the specification's limit at the ends of the code and tune range. Failures are listed as they came. The status column is copied from signoff's own table, which reads \"on the schematic\" for these runs, although the configuration gives the core its layout, so that signoff simulates the core from its netlist as extracted by Magic." \
        "" "## Rows" "" [string trim $table] "" "## Every run" "" \
        "| Bench | Corner and point | Figures, or why the run failed |" "|---|---|---|"]
    foreach run [runs $log] {
        lassign $run bench where result
        lappend lines "| $bench | $where | [string map {| /} $result] |"
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/crossings_doc.tcl SIM_LOG TABLE_MD OUTPUT_MD"
        exit 1
    }
    lassign $argv log_path table_path output
    if {[catch {crossings::document [measure::read_text $log_path] \
            [measure::read_text $table_path]} text]} {
        puts stderr "crossings_doc: $text"
        exit 1
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "crossings_doc: wrote $output"
}
