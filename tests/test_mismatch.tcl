# Mismatch statistics tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root scripts mismatch_stats.tcl]

# Write one sample's post.log with the given lag
proc write_sample {root point sample lag} {
    set folder [file join $root ${point}_sample_$sample]
    file mkdir $folder
    set handle [open [file join $folder post.log] w]
    puts $handle "f_ghz = 2.44\nlag_deg = $lag"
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
    set low [mismatch::stats [dict get $points tt_code_0]]
    expect_near "mean" [dict get $low mean] -0.5 1e-9
    expect_near "sigma" [dict get $low sigma] [expr {sqrt(21.0 / 3.0)}] 1e-9
    expect_near "rms" [dict get $low rms] [expr {sqrt(22.0 / 4.0)}] 1e-9
    expect_near "worst" [dict get $low worst] -4.0 1e-9
    expect_equal "worst sample" [dict get $low worst_sample] 4
    set high [mismatch::stats [dict get $points tt_code_15]]
    expect_near "worst, positive" [dict get $high worst] 3.0 1e-9
    expect_equal "worst sample, positive" [dict get $high worst_sample] 2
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

file delete -force $scratch
exit [expr {$failures > 0}]
