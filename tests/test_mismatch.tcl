# Mismatch statistics tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root scripts mismatch_stats.tcl]

# Write one sample's post.log with the given lag, its crossing errors a fixed step either side
# of the fundamental's and the offsets apart from both
proc write_sample {root point sample lag {skip {}}} {
    set folder [file join $root ${point}_sample_$sample]
    file mkdir $folder
    set error [expr {$lag - 90.0}]
    set values [dict create f_ghz 2.44 lag_deg $lag \
        edge_rise_deg [expr {$error - 2.0}] edge_fall_deg [expr {$error + 1.0}] \
        offset_i_mv [expr {-$sample}] offset_q_mv [expr {10.0 * $sample}]]
    set handle [open [file join $folder post.log] w]
    dict for {name value} $values {
        if {$name ne $skip} {
            puts $handle "$name = $value"
        }
    }
    close $handle
}

case "mismatch stats of known lags, worst of either sign" {
    set folder [run_dir stats]
    foreach sample {1 2 3 4} lag {91.0 89.0 92.0 86.0} {
        write_sample $folder tt_code_0 $sample $lag
    }
    foreach sample {1 2 3} lag {90.5 93.0 89.5} {
        write_sample $folder tt_code_15 $sample $lag
    }
    set points [mismatch::errors $folder]
    set low [mismatch::stats [dict get $points tt_code_0 lag_deg]]
    expect_near "mean" [dict get $low mean] -0.5 1e-9
    expect_near "sigma" [dict get $low sigma] [expr {sqrt(21.0 / 3.0)}] 1e-9
    expect_near "rms" [dict get $low rms] [expr {sqrt(22.0 / 4.0)}] 1e-9
    expect_near "worst" [dict get $low worst] -4.0 1e-9
    expect_equal "worst sample" [dict get $low worst_sample] 4
    set high [mismatch::stats [dict get $points tt_code_15 lag_deg]]
    expect_near "worst, positive" [dict get $high worst] 3.0 1e-9
    expect_equal "worst sample, positive" [dict get $high worst_sample] 2
}

case "mismatch stats keep each figure apart" {
    set folder [run_dir figures]
    foreach sample {1 2 3} lag {91.0 89.0 93.0} {
        write_sample $folder tt_code_0 $sample $lag
    }
    set points [mismatch::errors $folder]
    set rise [mismatch::stats [dict get $points tt_code_0 edge_rise_deg]]
    expect_near "rising mean" [dict get $rise mean] -1.0 1e-9
    expect_near "rising worst" [dict get $rise worst] -3.0 1e-9
    expect_equal "rising worst sample" [dict get $rise worst_sample] 2
    set fall [mismatch::stats [dict get $points tt_code_0 edge_fall_deg]]
    expect_near "falling worst" [dict get $fall worst] 4.0 1e-9
    expect_near "falling sigma" [dict get $fall sigma] 2.0 1e-9
    set offset [mismatch::stats [dict get $points tt_code_0 offset_q_mv]]
    expect_near "offset mean" [dict get $offset mean] 20.0 1e-9
    set table [mismatch::table $folder]
    expect_equal "table rows" [llength [split $table \n]] 7
    if {![string match "*| tt_code_0 | falling crossings (deg) | 3 | +2.000 | 2.000 |*" $table]} {
        error "no falling-crossing row in\n$table"
    }
}

foreach name {edge_rise_deg edge_fall_deg offset_q_mv} {
    case "mismatch stats fail without $name" {
        set folder [run_dir no_$name]
        write_sample $folder tt_code_0 1 90.0 $name
        write_sample $folder tt_code_0 2 91.0
        expect_error "no $name" {mismatch::errors $folder}
    }
}

case "mismatch stats ignore the nominal run and fail on a missing post.log" {
    set folder [run_dir missing]
    write_sample $folder tt_code_0 1 90.0
    write_sample $folder tt_code_0 2 91.0
    file mkdir [file join $folder tt_code_0]
    expect_equal "points" [dict keys [mismatch::errors $folder]] tt_code_0
    file mkdir [file join $folder tt_code_0_sample_3]
    expect_error "missing post.log" {mismatch::errors $folder}
}

case "mismatch stats fail without a lag" {
    set folder [run_dir no_lag]
    file mkdir [file join $folder tt_code_0_sample_1]
    set handle [open [file join $folder tt_code_0_sample_1 post.log] w]
    puts $handle "f_ghz = 2.44"
    close $handle
    expect_error "no lag" {mismatch::errors $folder}
}

case "mismatch stats fail on no sample and on one sample" {
    expect_error "no sample" {mismatch::errors [run_dir empty]}
    expect_error "one sample" {mismatch::stats {{1 0.5}}}
}

case "strip sorts each point's errors across its own column, in point order" {
    set folder [run_dir strip]
    foreach sample {1 2 3} lag {91.0 88.0 90.5} {
        write_sample $folder tt_code_0 $sample $lag
    }
    foreach sample {1 2} lag {92.0 89.0} {
        write_sample $folder ss_hot_code_15 $sample $lag
    }
    lassign [mismatch::strip $folder] names rows
    expect_equal "points" $names {ss_hot_code_15 tt_code_0}
    expect_equal "row count" [llength $rows] 5
    set expected {{-0.3 -1.0} {0.3 2.0} {0.7 -2.0} {1.0 0.5} {1.3 1.0}}
    foreach row $rows want $expected {
        expect_near "x" [lindex $row 0] [lindex $want 0] 1e-9
        expect_near "error" [lindex $row 1] [lindex $want 1] 1e-9
    }
}

case "strip fails on a folder without samples and on a sample without its lag" {
    expect_error "empty" {mismatch::strip [run_dir strip_empty]}
    set folder [run_dir strip_garbled]
    write_sample $folder tt_code_0 1 91.0 lag_deg
    expect_error "no lag" {mismatch::strip $folder}
}

file delete -force $scratch
exit [expr {$failures > 0}]
