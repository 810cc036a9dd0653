# Mismatch statistics of the quadrature error

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval mismatch {}

# Figures of the table, each as {label figure offset unit}, the offset taken off the figure
set mismatch::figures {
    {fundamental lag_deg 90.0 deg}
    {"rising crossings" edge_rise_deg 0.0 deg}
    {"falling crossings" edge_fall_deg 0.0 deg}
    {"offset, I" offset_i_mv 0.0 mV}
    {"offset, Q" offset_q_mv 0.0 mV}
}

# Values of every sample, as a dict of point -> figure -> {sample value}
proc mismatch::errors {root} {
    variable figures
    set folders [lsort -dictionary [glob -nocomplain -directory $root -type d *_sample_*]]
    if {[llength $folders] == 0} {
        error "$root holds no sample folder"
    }
    set points [dict create]
    foreach folder $folders {
        if {![regexp {^(.*)_sample_(\d+)$} [file tail $folder] -> point sample]} {
            error "$folder: not a sample folder"
        }
        set values [measure::read_values [file join $folder post.log]]
        foreach entry $figures {
            lassign $entry label name offset
            if {![dict exists $values $name]} {
                error "$folder: no $name"
            }
            dict update points $point figure_values {
                dict lappend figure_values $name [list $sample [expr {[dict get $values $name] - $offset}]]
            }
        }
    }
    return $points
}

# Count, mean, standard deviation, RMS and worst sample of one point's errors
proc mismatch::stats {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "$count samples, need at least 2"
    }
    set sum 0.0
    set squares 0.0
    set worst {}
    foreach entry $samples {
        lassign $entry sample error
        set sum [expr {$sum + $error}]
        set squares [expr {$squares + $error * $error}]
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst $entry
        }
    }
    set mean [expr {$sum / $count}]
    set deviation [expr {sqrt(max(0.0, ($squares - $count * $mean * $mean) / ($count - 1)))}]
    set rms [expr {sqrt($squares / $count)}]
    return [dict create count $count mean $mean sigma $deviation rms $rms \
        worst_sample [lindex $worst 0] worst [lindex $worst 1]]
}

proc mismatch::table {root} {
    variable figures
    set lines [list "| Point | Figure | Samples | Mean | Sigma | RMS | Worst | Worst sample |" \
        "|---|---|---|---|---|---|---|---|"]
    dict for {point values} [errors $root] {
        foreach entry $figures {
            lassign $entry label name offset unit
            set stats [stats [dict get $values $name]]
            lappend lines [format "| %s | %s (%s) | %d | %+.3f | %.3f | %.3f | %+.3f | %d |" $point \
                $label $unit [dict get $stats count] [dict get $stats mean] [dict get $stats sigma] \
                [dict get $stats rms] [dict get $stats worst] [dict get $stats worst_sample]]
        }
    }
    return [join $lines \n]
}

# Spread each point's quadrature errors of the fundamental across a strip, sorted, so the
# strip reads as the distribution. Returns the point names and rows {x error}.
proc mismatch::strip {root} {
    set names {}
    set rows {}
    set index 0
    dict for {point figures} [mismatch::errors $root] {
        lappend names $point
        set errors [lsort -real [lmap entry [dict get $figures lag_deg] {lindex $entry 1}]]
        set count [llength $errors]
        set rank 0
        foreach error $errors {
            set spread [expr {$count > 1 ? 0.6 * $rank / ($count - 1) - 0.3 : 0.0}]
            lappend rows [list [expr {$index + $spread}] $error]
            incr rank
        }
        incr index
    }
    return [list $names $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/mismatch_stats.tcl RUN_FOLDER"
        exit 1
    }
    if {[catch {mismatch::table [lindex $argv 0]} table]} {
        puts stderr "mismatch_stats: $table"
        exit 1
    }
    puts $table
}
