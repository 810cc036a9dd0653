# Mismatch statistics of the quadrature error

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval mismatch {}

# Signed lag error of every sample, as a dict of point -> {sample error}
proc mismatch::errors {root} {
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
        if {![dict exists $values lag_deg]} {
            error "$folder: no lag_deg"
        }
        dict lappend points $point [list $sample [expr {[dict get $values lag_deg] - 90.0}]]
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
    set lines [list "| Point | Samples | Mean (deg) | Sigma (deg) | RMS (deg) | Worst (deg) | Worst sample |" \
        "|---|---|---|---|---|---|---|"]
    dict for {point samples} [errors $root] {
        set figures [stats $samples]
        lappend lines [format "| %s | %d | %+.3f | %.3f | %.3f | %+.3f | %d |" $point \
            [dict get $figures count] [dict get $figures mean] [dict get $figures sigma] \
            [dict get $figures rms] [dict get $figures worst] [dict get $figures worst_sample]]
    }
    return [join $lines \n]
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
