# Forward-bias comparison table

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval fbb {
    variable corners {ss_cold ss_hot}
    variable biases {fbb vss}

    # Columns of the table: bench, figure, heading
    variable columns {
        startup t90_ns {t90 (ns)}
        startup loop_gain {loop gain}
        lo swing_mvpp {swing (mVpp)}
        lo tank_amp_v {tank amplitude (V)}
        lo tail_v {tail (V)}
        lo cascode_margin_v {cascode Vds - Vdsat (V)}
        lo well_above_tail_v {well above tail (V)}
    }
}

# Figures of one run folder, from the single post.log under it
proc fbb::figures {folder} {
    set logs [glob -nocomplain -directory $folder -type f */*/*/post.log]
    if {[llength $logs] != 1} {
        error "$folder: [llength $logs] post.log files, need exactly 1"
    }
    return [measure::read_values [lindex $logs 0]]
}

# Markdown table of every corner and bias, read from folders named BENCH_CORNER_BIAS
proc fbb::table {root} {
    variable corners
    variable biases
    variable columns

    set heading [list corner wells]
    foreach {bench name title} $columns {
        lappend heading $title
    }
    set lines [list "| [join $heading { | }] |" "|[string repeat {---|} [llength $heading]]"]

    foreach corner $corners {
        foreach bias $biases {
            set runs [dict create]
            set row [list $corner [expr {$bias eq "fbb" ? "forward-biased" : "tied to vss"}]]
            foreach {bench name title} $columns {
                if {![dict exists $runs $bench]} {
                    dict set runs $bench [figures [file join $root ${bench}_${corner}_$bias]]
                }
                set values [dict get $runs $bench]
                if {![dict exists $values $name]} {
                    error "${bench}_${corner}_$bias: no figure $name"
                }
                lappend row [format %.4g [dict get $values $name]]
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/fbb_compare.tcl RUN_FOLDER"
        exit 1
    }
    if {[catch {fbb::table [lindex $argv 0]} table]} {
        puts stderr "fbb_compare: $table"
        exit 1
    }
    puts $table
}
