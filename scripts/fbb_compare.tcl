# Forward-bias comparison tables

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval fbb {
    variable slow_corners {ss_cold ss_hot}
    variable slow_biases {fbb vss raised}
    variable stress_biases {fbb raised}
    variable stress_points {{0 0} {0 1} {15 0} {15 1}}

    variable wells {
        fbb forward-biased
        vss {tied to vss}
        raised {tied to vss, raised gates}
    }

    # Slow-corner columns: bench, figure, heading
    variable columns {
        startup t90_ns {t90 (ns)}
        startup loop_gain {loop gain}
        lo f_ghz {f (GHz)}
        lo swing_mvpp {swing (mVpp)}
        lo tank_amp_v {tank amplitude (V)}
        lo i_supply_ma {supply (mA)}
        lo tail_v {tail (V)}
        lo cascode_margin_v {cascode Vds - Vdsat (V)}
        lo mirror_margin_v {least mirror Vds - Vdsat (V)}
        lo well_above_tail_v {well above tail (V)}
    }

    # Stress columns at ff_cold, after the peak and its group
    variable stress_columns {
        stress_peak_ns {at (ns)}
        stress_window_v {window peak (V)}
        tank_amp_v {tank amplitude (V)}
        swing_mvpp {swing (mVpp)}
        i_supply_ma {supply (mA)}
        tail_v {tail (V)}
    }
}

# Run folder of one point, as make fbb-compare names it
proc fbb::folder {root bench corner bias code tune} {
    file join $root ${bench}_${corner}_${bias}_code${code}_tune$tune
}

# The single post.log of a run folder
proc fbb::post_log {folder} {
    set logs [glob -nocomplain -directory $folder -type f */*/*/post.log]
    if {[llength $logs] != 1} {
        error "$folder: [llength $logs] post.log files, need exactly 1"
    }
    return [lindex $logs 0]
}

proc fbb::figures {folder} {
    measure::read_values [post_log $folder]
}

proc fbb::figure {values name run} {
    if {![dict exists $values $name]} {
        error "$run: no figure $name"
    }
    return [dict get $values $name]
}

# Group of the stress peak, from the note that lo_post prints beside its figures
proc fbb::stress_group {folder values} {
    variable ::measure::number
    set path [post_log $folder]
    set notes [regexp -all -inline -line "^lo_post: stress peak ($number) V in (\\w+) at ($number) ns\$" \
        [measure::read_text $path]]
    if {[llength $notes] != 4} {
        error "$path: [expr {[llength $notes] / 4}] stress peak notes, need exactly 1"
    }
    lassign $notes - peak group
    set figure [figure $values stress_peak_v [file tail $folder]]
    if {abs($peak - $figure) > 1e-4} {
        error "$path: stress peak note reads $peak V, the figure $figure V"
    }
    return $group
}

proc fbb::row {cells} {
    return "| [join $cells { | }] |"
}

proc fbb::heading {titles} {
    return [list [row $titles] "|[string repeat {---|} [llength $titles]]"]
}

# Figures of a run, or "failed" with the reason added to problems
proc fbb::run_figures {folder problems_name} {
    upvar 1 $problems_name problems
    if {[catch {figures $folder} values]} {
        lappend problems $values
        return failed
    }
    return $values
}

# Cell of one figure, or "missing" with the reason added to problems
# A failed run's reason is already listed, so its cells add none.
proc fbb::cell {values name run problems_name} {
    upvar 1 $problems_name problems
    if {$values eq "failed"} {
        return missing
    }
    if {[catch {format %.4g [figure $values $name $run]} text]} {
        lappend problems $text
        return missing
    }
    return $text
}

# Start-up and lo at the slow corners, code 15 and maximum tune, every bias, as
# {table problems}: a run or figure that is missing reads "missing" and is listed
proc fbb::table {root} {
    variable slow_corners
    variable slow_biases
    variable wells
    variable columns

    set titles [list corner wells]
    foreach {bench name title} $columns {
        lappend titles $title
    }
    set lines [heading $titles]
    set problems {}

    foreach corner $slow_corners {
        foreach bias $slow_biases {
            set runs [dict create]
            set cells [list $corner [dict get $wells $bias]]
            foreach {bench name title} $columns {
                set folder [folder $root $bench $corner $bias 15 1]
                if {![dict exists $runs $bench]} {
                    dict set runs $bench [run_figures $folder problems]
                }
                lappend cells [cell [dict get $runs $bench] $name [file tail $folder] problems]
            }
            lappend lines [row $cells]
        }
    }
    return [list [join $lines \n] $problems]
}

# Device stress of lo at ff_cold, codes 0 and 15 at both ends of the tune range, as
# {table problems} like fbb::table
proc fbb::stress_table {root} {
    variable stress_biases
    variable stress_points
    variable wells
    variable stress_columns

    set titles [list wells code tune {stress peak (V)} group]
    foreach {name title} $stress_columns {
        lappend titles $title
    }
    set lines [heading $titles]
    set problems {}

    foreach bias $stress_biases {
        foreach point $stress_points {
            lassign $point code tune
            set folder [folder $root lo ff_cold $bias $code $tune]
            set run [file tail $folder]
            set values [run_figures $folder problems]
            set group missing
            if {$values ne "failed" && [catch {stress_group $folder $values} group]} {
                lappend problems $group
                set group missing
            }
            set cells [list [dict get $wells $bias] $code $tune \
                [cell $values stress_peak_v $run problems] $group]
            foreach {name title} $stress_columns {
                lappend cells [cell $values $name $run problems]
            }
            lappend lines [row $cells]
        }
    }
    return [list [join $lines \n] $problems]
}

# Print both tables, whole or with their gaps, then fail on any gap
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/fbb_compare.tcl RUN_FOLDER"
        exit 1
    }
    set root [lindex $argv 0]
    lassign [fbb::table $root] slow slow_problems
    lassign [fbb::stress_table $root] stress stress_problems
    puts "Slow corners, code 15, maximum tune\n"
    puts $slow
    puts "\nStress at ff_cold\n"
    puts $stress
    flush stdout
    set problems [concat $slow_problems $stress_problems]
    foreach problem $problems {
        puts stderr "fbb_compare: $problem"
    }
    if {[llength $problems] > 0} {
        puts stderr "fbb_compare: [llength $problems] runs or figures missing"
        exit 1
    }
}
