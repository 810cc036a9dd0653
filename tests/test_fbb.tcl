# Forward-bias comparison table tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root scripts fbb_compare.tcl]

# Write one run's post.log as signoff sim lays it out
proc write_run {root bench corner bias text} {
    set folder [file join $root ${bench}_${corner}_$bias spec $bench ${corner}_point]
    file mkdir $folder
    set handle [open [file join $folder post.log] w]
    puts -nonewline $handle $text
    close $handle
}

# Fill a folder with every run, each figure made unique from its corner and bias
proc write_all {root} {
    foreach corner {ss_cold ss_hot} offset {0 100} {
        foreach bias {fbb vss} step {1 2} {
            set base [expr {$offset + $step}]
            write_run $root startup $corner $bias \
                "t90_ns = [expr {$base + 0.5}]\namp_final_v = 0.6\nloop_gain = [expr {$base * 0.1 + 2}]\n"
            write_run $root lo $corner $bias [join [list \
                "swing_mvpp = [expr {$base * 10}]" \
                "tank_amp_v = [expr {$base * 0.01}]" \
                "tail_v = [expr {$base * 0.001}]" \
                "cascode_margin_v = -[expr {$base * 0.0001}]" \
                "well_above_tail_v = [expr {$base * 0.002}]" ""] \n]
        }
    }
}

proc table_row {table corner wells} {
    foreach line [split $table \n] {
        if {[string match "| $corner | $wells |*" $line]} {
            return [lmap cell [lrange [split $line |] 3 end-1] {string trim $cell}]
        }
    }
    error "no row for $corner, $wells"
}

case "fbb table puts each run's figures in its own row" {
    set folder [run_dir table]
    write_all $folder
    set table [fbb::table $folder]
    expect_equal "ss_cold fbb" [table_row $table ss_cold forward-biased] {1.5 2.1 10 0.01 0.001 -0.0001 0.002}
    expect_equal "ss_cold vss" [table_row $table ss_cold {tied to vss}] {2.5 2.2 20 0.02 0.002 -0.0002 0.004}
    expect_equal "ss_hot fbb" [table_row $table ss_hot forward-biased] {101.5 12.1 1010 1.01 0.101 -0.0101 0.202}
    expect_equal "ss_hot vss" [table_row $table ss_hot {tied to vss}] {102.5 12.2 1020 1.02 0.102 -0.0102 0.204}
}

case "fbb table fails on a missing run" {
    set folder [run_dir missing]
    write_all $folder
    file delete -force [file join $folder lo_ss_hot_vss]
    expect_error "missing run" {fbb::table $folder}
}

case "fbb table fails on a missing figure" {
    set folder [run_dir no_figure]
    write_all $folder
    write_run $folder lo ss_cold fbb "swing_mvpp = 10\n"
    expect_error "missing figure" {fbb::table $folder}
}

case "fbb table fails on a garbled post.log" {
    set folder [run_dir garbled]
    write_all $folder
    write_run $folder startup ss_hot fbb "t90_ns = 1.2.3\n"
    expect_error "garbled value" {fbb::table $folder}
}

case "fbb table fails on two post.log files in one run" {
    set folder [run_dir twice]
    write_all $folder
    set other [file join $folder startup_ss_cold_vss spec startup second_point]
    file mkdir $other
    file copy [file join $folder startup_ss_cold_vss spec startup ss_cold_point post.log] $other
    expect_error "two logs" {fbb::table $folder}
}

file delete -force $scratch
exit [expr {$failures > 0}]
