# Forward-bias comparison tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root scripts fbb_compare.tcl]
source [file join $root scripts raised_gate_bias.tcl]

# Comparison tables

# Write one run's post.log as signoff sim lays it out
proc write_run {root bench corner bias code tune text} {
    set folder [file join [fbb::folder $root $bench $corner $bias $code $tune] spec $bench ${corner}_point]
    file mkdir $folder
    write_text [file join $folder post.log] $text
}

proc slow_runs {} {
    set runs {}
    foreach corner {ss_cold ss_hot} {
        foreach bias {fbb vss raised} {
            lappend runs [list $corner $bias]
        }
    }
    return $runs
}

proc stress_runs {} {
    set runs {}
    foreach bias {fbb raised} {
        foreach point {{0 0} {0 1} {15 0} {15 1}} {
            lappend runs [list $bias {*}$point]
        }
    }
    return $runs
}

proc lo_text {base group} {
    set peak [expr {1.5 + $base * 0.01}]
    set other [expr {$peak - 0.2}]
    set groups [dict create stress_sw $other stress_inj $other stress_cas 0.5]
    dict set groups $group $peak
    set lines [list [format "lo_post: stress peak %.4f V in %s at %.3f ns" $peak $group [expr {$base + 3.0}]]]
    lappend lines \
        "f_ghz = [expr {2.0 + $base * 0.01}]" \
        "swing_mvpp = [expr {$base * 10}]" \
        "i_supply_ma = [expr {9.0 + $base * 0.1}]" \
        "tank_amp_v = [expr {$base * 0.01}]" \
        "stress_peak_v = $peak" \
        "stress_peak_ns = [expr {$base + 3.0}]"
    dict for {name value} $groups {
        lappend lines "${name}_v = $value"
    }
    lappend lines \
        "stress_window_v = [expr {$peak - 0.05}]" \
        "mirror_margin_v = [expr {$base * 0.0002}]" \
        "cascode_margin_v = [expr {$base * 0.001}]" \
        "tail_v = [expr {0.4 + $base * 0.01}]" \
        "well_above_tail_v = -[expr {$base * 0.002}]" ""
    return [join $lines \n]
}

# Fill a folder with every run, each figure made unique from a base that rises through the
# runs (up) or falls (down), so the design reads higher than the alternative in one order
# and lower in the other
proc write_all {root order} {
    set count [llength [concat [slow_runs] [stress_runs]]]
    set index 0
    foreach run [slow_runs] {
        lassign $run corner bias
        set base [expr {$order eq "up" ? $index + 1 : $count - $index}]
        write_run $root startup $corner $bias 15 1 \
            "t90_ns = [expr {$base + 0.5}]\namp_final_v = 0.6\nloop_gain = [expr {2.0 + $base * 0.1}]\n"
        write_run $root lo $corner $bias 15 1 [lo_text $base stress_sw]
        incr index
    }
    foreach run [stress_runs] group {stress_sw stress_inj stress_sw stress_cas stress_inj stress_sw stress_sw stress_inj} {
        lassign $run bias code tune
        set base [expr {$order eq "up" ? $index + 1 : $count - $index}]
        write_run $root lo ff_cold $bias $code $tune [lo_text $base $group]
        incr index
    }
}

proc table_rows {table} {
    set rows {}
    foreach line [lrange [split $table \n] 2 end] {
        lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    }
    return $rows
}

proc expect_rows {rows expected} {
    expect_equal "rows" $rows [lrange $expected 0 end]
}

case "fbb slow table puts each run's figures in its own row, rising" {
    set folder [run_dir slow_up]
    write_all $folder up
    lassign [fbb::table $folder] table problems
    expect_equal "problems" $problems {}
    expect_equal "heading" [lindex [split $table \n] 0] \
        "| corner | wells | t90 (ns) | loop gain | f (GHz) | swing (mVpp) | tank amplitude (V) | supply (mA) | tail (V) | cascode Vds - Vdsat (V) | least mirror Vds - Vdsat (V) | well above tail (V) |"
    expect_rows [table_rows $table] {
        {ss_cold forward-biased 1.5 2.1 2.01 10 0.01 9.1 0.41 0.001 0.0002 -0.002}
        {ss_cold {tied to vss} 2.5 2.2 2.02 20 0.02 9.2 0.42 0.002 0.0004 -0.004}
        {ss_cold {tied to vss, raised gates} 3.5 2.3 2.03 30 0.03 9.3 0.43 0.003 0.0006 -0.006}
        {ss_hot forward-biased 4.5 2.4 2.04 40 0.04 9.4 0.44 0.004 0.0008 -0.008}
        {ss_hot {tied to vss} 5.5 2.5 2.05 50 0.05 9.5 0.45 0.005 0.001 -0.01}
        {ss_hot {tied to vss, raised gates} 6.5 2.6 2.06 60 0.06 9.6 0.46 0.006 0.0012 -0.012}
    }
}

case "fbb slow table puts each run's figures in its own row, falling" {
    set folder [run_dir slow_down]
    write_all $folder down
    lassign [fbb::table $folder] table problems
    expect_equal "problems" $problems {}
    expect_rows [table_rows $table] {
        {ss_cold forward-biased 14.5 3.4 2.14 140 0.14 10.4 0.54 0.014 0.0028 -0.028}
        {ss_cold {tied to vss} 13.5 3.3 2.13 130 0.13 10.3 0.53 0.013 0.0026 -0.026}
        {ss_cold {tied to vss, raised gates} 12.5 3.2 2.12 120 0.12 10.2 0.52 0.012 0.0024 -0.024}
        {ss_hot forward-biased 11.5 3.1 2.11 110 0.11 10.1 0.51 0.011 0.0022 -0.022}
        {ss_hot {tied to vss} 10.5 3 2.1 100 0.1 10 0.5 0.01 0.002 -0.02}
        {ss_hot {tied to vss, raised gates} 9.5 2.9 2.09 90 0.09 9.9 0.49 0.009 0.0018 -0.018}
    }
}

case "fbb stress table puts each run's peak and group in its own row, rising" {
    set folder [run_dir stress_up]
    write_all $folder up
    lassign [fbb::stress_table $folder] table problems
    expect_equal "problems" $problems {}
    expect_equal "heading" [lindex [split $table \n] 0] \
        "| wells | code | tune | stress peak (V) | group | at (ns) | window peak (V) | tank amplitude (V) | swing (mVpp) | supply (mA) | tail (V) |"
    expect_rows [table_rows $table] {
        {forward-biased 0 0 1.57 stress_sw 10 1.52 0.07 70 9.7 0.47}
        {forward-biased 0 1 1.58 stress_inj 11 1.53 0.08 80 9.8 0.48}
        {forward-biased 15 0 1.59 stress_sw 12 1.54 0.09 90 9.9 0.49}
        {forward-biased 15 1 1.6 stress_cas 13 1.55 0.1 100 10 0.5}
        {{tied to vss, raised gates} 0 0 1.61 stress_inj 14 1.56 0.11 110 10.1 0.51}
        {{tied to vss, raised gates} 0 1 1.62 stress_sw 15 1.57 0.12 120 10.2 0.52}
        {{tied to vss, raised gates} 15 0 1.63 stress_sw 16 1.58 0.13 130 10.3 0.53}
        {{tied to vss, raised gates} 15 1 1.64 stress_inj 17 1.59 0.14 140 10.4 0.54}
    }
}

case "fbb stress table puts each run's peak and group in its own row, falling" {
    set folder [run_dir stress_down]
    write_all $folder down
    lassign [fbb::stress_table $folder] table problems
    expect_equal "problems" $problems {}
    expect_rows [table_rows $table] {
        {forward-biased 0 0 1.58 stress_sw 11 1.53 0.08 80 9.8 0.48}
        {forward-biased 0 1 1.57 stress_inj 10 1.52 0.07 70 9.7 0.47}
        {forward-biased 15 0 1.56 stress_sw 9 1.51 0.06 60 9.6 0.46}
        {forward-biased 15 1 1.55 stress_cas 8 1.5 0.05 50 9.5 0.45}
        {{tied to vss, raised gates} 0 0 1.54 stress_inj 7 1.49 0.04 40 9.4 0.44}
        {{tied to vss, raised gates} 0 1 1.53 stress_sw 6 1.48 0.03 30 9.3 0.43}
        {{tied to vss, raised gates} 15 0 1.52 stress_sw 5 1.47 0.02 20 9.2 0.42}
        {{tied to vss, raised gates} 15 1 1.51 stress_inj 4 1.46 0.01 10 9.1 0.41}
    }
}

# Expect a table whose problems match patterns, one for each, and the one row that holds a
# gap, named by its wells, or no gap at all
proc expect_gap {result patterns wells} {
    lassign $result table problems
    if {[llength $problems] != [llength $patterns]} {
        error "[llength $problems] problems, expected [llength $patterns]: $problems"
    }
    foreach problem $problems pattern $patterns {
        if {![string match $pattern $problem]} {
            error "problem \"$problem\" does not match \"$pattern\""
        }
    }
    set gaps [lsearch -all -inline -glob [split $table \n] "*| missing |*"]
    if {$wells eq "" && [llength $gaps] == 0} {
        return
    }
    if {[llength $gaps] != 1 || ![string match "*$wells*" [lindex $gaps 0]]} {
        error "gaps in the wrong rows: $gaps"
    }
}

case "fbb tables fail on a missing run" {
    set folder [run_dir missing]
    write_all $folder up
    file delete -force [fbb::folder $folder startup ss_hot raised 15 1]
    expect_gap [fbb::table $folder] {{*startup_ss_hot_raised_code15_tune1: 0 post.log files*}} "ss_hot | tied to vss, raised gates"
    expect_gap [fbb::stress_table $folder] {} {}

    file delete -force [fbb::folder $folder lo ff_cold raised 15 0]
    expect_gap [fbb::stress_table $folder] {{*lo_ff_cold_raised_code15_tune0: 0 post.log files*}} "raised gates | 15 | 0 |"
}

case "fbb tables fail on a missing figure" {
    set folder [run_dir no_figure]
    write_all $folder up
    write_run $folder lo ss_cold raised 15 1 "swing_mvpp = 10\n"
    expect_gap [fbb::table $folder] {
        "*no figure f_ghz" "*no figure tank_amp_v" "*no figure i_supply_ma" "*no figure tail_v"
        "*no figure cascode_margin_v" "*no figure mirror_margin_v" "*no figure well_above_tail_v"
    } "ss_cold | tied to vss, raised gates"

    write_run $folder lo ff_cold fbb 0 1 [regsub -line {^stress_window_v = .*$} [lo_text 3 stress_sw] {}]
    expect_gap [fbb::stress_table $folder] {"*lo_ff_cold_fbb_code0_tune1: no figure stress_window_v"} "forward-biased | 0 | 1 |"
}

case "fbb tables fail on a garbled post.log" {
    set folder [run_dir garbled]
    write_all $folder up
    write_run $folder startup ss_hot fbb 15 1 "t90_ns = 1.2.3\n"
    expect_gap [fbb::table $folder] {{*not a "name = number" line*}} "ss_hot | forward-biased"

    write_run $folder lo ff_cold raised 0 0 [string map {"stress_peak_v = " "stress_peak_v = x"} [lo_text 3 stress_sw]]
    expect_gap [fbb::stress_table $folder] {{*not a "name = number" line*}} "raised gates | 0 | 0 |"
}

case "fbb tables fail on an empty post.log, as a failed post leaves it" {
    set folder [run_dir empty]
    write_all $folder up
    write_run $folder lo ff_cold raised 0 0 ""
    expect_gap [fbb::stress_table $folder] {{*post.log is empty}} "raised gates | 0 | 0 |"
}

case "fbb stress table fails without one stress note that agrees with the figure" {
    set folder [run_dir notes]
    write_all $folder up
    set text [lo_text 3 stress_sw]
    write_run $folder lo ff_cold fbb 15 1 [regsub -line {^lo_post: stress peak.*\n} $text {}]
    expect_gap [fbb::stress_table $folder] {{*0 stress peak notes*}} "forward-biased | 15 | 1 |"

    write_run $folder lo ff_cold fbb 15 1 "[lindex [split $text \n] 0]\n$text"
    expect_gap [fbb::stress_table $folder] {{*2 stress peak notes*}} "forward-biased | 15 | 1 |"

    write_run $folder lo ff_cold fbb 15 1 [string map {"stress peak 1.5300 V" "stress peak 1.6300 V"} $text]
    expect_gap [fbb::stress_table $folder] {{*note reads 1.6300 V*}} "forward-biased | 15 | 1 |"
}

case "fbb table fails on two post.log files in one run" {
    set folder [run_dir twice]
    write_all $folder up
    set run [fbb::folder $folder startup ss_cold vss 15 1]
    file mkdir [file join $run spec startup second_point]
    file copy [file join $run spec startup ss_cold_point post.log] [file join $run spec startup second_point]
    expect_gap [fbb::table $folder] {{*2 post.log files*}} "ss_cold | tied to vss |"
}

# Run the table script on a folder and return {status stdout stderr}
proc run_compare {folder} {
    set printed [file join $::scratch compare_stdout.txt]
    set errors [file join $::scratch compare_stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join $::root scripts fbb_compare.tcl] $folder \
        > $printed 2> $errors}]
    return [list $status [read_text $printed] [read_text $errors]]
}

case "fbb script prints both tables and passes on a whole folder" {
    set folder [run_dir script_whole]
    write_all $folder up
    lassign [run_compare $folder] status printed errors
    expect_equal "status" $status 0
    expect_equal "errors" $errors ""
    if {[llength [lsearch -all -glob [split $printed \n] "|*"]] != 2 * 2 + 6 + 8} {
        error "printed tables have the wrong number of lines:\n$printed"
    }
}

case "fbb script prints the tables with their gap and fails on a missing run" {
    set folder [run_dir script_gap]
    write_all $folder up
    file delete -force [fbb::folder $folder lo ff_cold fbb 0 0]
    lassign [run_compare $folder] status printed errors
    expect_equal "status" $status 1
    if {[llength [lsearch -all -glob [split $printed \n] "*| missing |*"]] != 1} {
        error "no single gap in the printed tables:\n$printed"
    }
    if {![string match "*lo_ff_cold_fbb_code0_tune0: 0 post.log files*1 runs or figures missing*" $errors]} {
        error "message \"$errors\" does not name the run"
    }
}

# Bias copy with the vg tap moved

set bias_text [read_text [file join $root spice bias.spice]]

# Ladder lines of a netlist by resistor name
proc ladder_lines {text} {
    set lines [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(xl[0-9]+) } $line -> name]} {
            dict set lines $name $line
        }
    }
    return $lines
}

proc tap_ratios {text} {
    lassign [raised::taps [raised::ladder $text]] taps total
    set ratios [dict create]
    foreach tap $taps {
        dict set ratios {*}$tap
    }
    return [list $ratios $total]
}

# Check every tap but vg and the chain's resistance against the committed ladder
proc expect_other_taps {text tolerance {resistance_tolerance 1e-9}} {
    lassign [tap_ratios $::bias_text] before total_before
    lassign [tap_ratios $text] after total_after
    expect_equal "taps" [lsort [dict keys $after]] [lsort [dict keys $before]]
    dict for {node ratio} $before {
        if {$node ne "vg"} {
            expect_near "$node" [dict get $after $node] $ratio $tolerance
        }
    }
    expect_near "chain resistance" $total_after $total_before [expr {$total_before * $resistance_tolerance}]
    return [dict get $after vg]
}

# Lines of the committed netlist outside the ladder, in order
proc other_lines {text} {
    lmap line [lrange [split $text \n] 1 end] {
        if {[regexp {^xl[0-9]+ } $line]} continue
        set line
    }
}

case "bias copy reads the committed ladder with vg at 0.69 vdd" {
    lassign [tap_ratios $bias_text] ratios total
    expect_near "vg" [dict get $ratios vg] 0.687 0.001
    expect_near "vbg" [dict get $ratios vbg] 0.759 0.001
    expect_near "chain" $total 3358 1
}

case "bias copy moves vg within its span and keeps every other line" {
    set text [raised::move_tap $bias_text 0.72]
    expect_near "vg" [expect_other_taps $text 1e-9] 0.72 5e-5
    set before [ladder_lines $bias_text]
    set after [ladder_lines $text]
    dict for {name line} $before {
        if {$name in {xl1 xl2}} {
            if {[dict get $after $name] eq $line} {
                error "$name was not moved"
            }
        } else {
            expect_equal $name [dict get $after $name] $line
        }
    }
    expect_equal "other lines" [other_lines $text] [other_lines $bias_text]
    expect_equal "title" [lindex [split $text \n] 0] "* Bias generator, pair gates at 0.7200 vdd, for wells tied to vss"
}

case "bias copy at the committed ratio redraws the committed lengths" {
    lassign [tap_ratios $bias_text] ratios
    set text [raised::move_tap $bias_text [format %.5f [dict get $ratios vg]]]
    dict for {name line} [ladder_lines $bias_text] {
        regexp {l=([0-9.]+)} $line -> length
        regexp {l=([0-9.]+)} [dict get [ladder_lines $text] $name] -> moved
        expect_near "$name length" $moved $length 1e-9
    }
}

case "bias copy moves vg above vbg and keeps the chain" {
    set text [raised::move_tap $bias_text 0.80]
    expect_near "vg" [expect_other_taps $text 2e-4] 0.80 5e-5
    set after [ladder_lines $text]
    expect_equal "top" [lrange [dict get $after xl0] 0 2] {xl0 vdd vg}
    expect_equal "next" [lrange [dict get $after xl1] 0 2] {xl1 vg vbg}
    expect_equal "below vbg" [lrange [dict get $after xl2] 0 2] {xl2 vbg vmid}
    expect_equal "other lines" [other_lines $text] [other_lines $bias_text]
}

case "bias copy puts vg on the vbg tap through a stub" {
    set text [raised::move_tap $bias_text vbg]
    lassign [tap_ratios $text] ratios
    expect_near "vg" [expect_other_taps $text 1e-5 1e-5] [dict get $ratios vbg] 1e-12
    set after [ladder_lines $text]
    expect_equal "stub" [dict get $after xl5] "xl5 vbg vg vss sky130_fd_pr__res_high_po w=5.73 l=0.500"
    expect_equal "merged" [lrange [dict get $after xl1] 0 2] {xl1 vbg vmid}
    expect_equal "other lines" [other_lines $text] [other_lines $bias_text]
}

case "bias copy refuses a tap it cannot draw" {
    expect_failure "within the heads below vbg" "*under the kit's 0.50 um*" {raised::move_tap $bias_text 0.74}
    expect_failure "within the heads above vbg" "*under the kit's 0.50 um*" {raised::move_tap $bias_text 0.765}
    expect_failure "out of range" "*between 0 and 1*" {raised::move_tap $bias_text 1.2}
    expect_failure "unknown tap" "*neither a fraction*" {raised::move_tap $bias_text vnone}
    expect_failure "rail" "*neither a fraction*" {raised::move_tap $bias_text vdd}
}

case "bias copy fails on a netlist without the expected ladder" {
    set lines [split $bias_text \n]
    set broken [join [lsearch -all -inline -not -regexp $lines {^xl3 }] \n]
    expect_failure "broken chain" "*stops at*before vss*" {raised::move_tap $broken 0.72}

    set none [join [lsearch -all -inline -not -regexp $lines {^xl[0-9]+ }] \n]
    expect_failure "no ladder" "*no ladder*" {raised::move_tap $none 0.72}

    regsub -line {^(xl4 .* w=)5\.73} $bias_text {\12.85} narrow
    expect_failure "mixed widths" "*differ in width*" {raised::move_tap $narrow 0.72}

    set renamed [string map {" vg " " vgate "} $bias_text]
    expect_failure "no vg" "*no vg tap*" {raised::move_tap $renamed 0.72}
}

case "bias copy configuration reads the copied cell" {
    set config [raised::config [read_text [file join $root signoff insphase.toml]] build/fbb/bias.spice vbg]
    set lines [split [string trimright $config] \n]
    expect_equal "title" [lindex $lines 0] "# Insphase with pair gates on the vbg tap, for wells tied to vss"
    expect_equal "cell" [lrange $lines end-2 end] {{[[cell]]} {name = "bias"} {schematic = "build/fbb/bias.spice"}}
    set source [split [string trimright [read_text [file join $root signoff insphase.toml]]] \n]
    expect_equal "body" [lrange $lines 1 [expr {[llength $source] - 1}]] [lrange $source 1 end]
}

case "bias copy script writes both files and signoff reads the configuration" {
    set folder [run_dir copy]
    set saved [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] scripts/raised_gate_bias.tcl vbg $folder 2>@1} output]
    cd $saved
    if {$status} {
        error "script failed: $output"
    }
    puts $output
    expect_equal "bias" [read_text [file join $folder bias.spice]] [raised::move_tap $bias_text vbg]
    if {[auto_execok signoff] ne ""} {
        cd $root
        set status [catch {exec signoff validate [file join $folder insphase.toml] 2>@1} output]
        cd $saved
        if {$status} {
            error "signoff validate failed: $output"
        }
    }
}

case "bias copy script fails on a tap it cannot draw" {
    set folder [run_dir copy_bad]
    set saved [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] scripts/raised_gate_bias.tcl 0.765 $folder 2>@1} output]
    cd $saved
    if {!$status} {
        error "script did not fail: $output"
    }
    if {[file exists [file join $folder bias.spice]]} {
        error "script wrote a copy"
    }
}

file delete -force $scratch
exit [expr {$failures > 0}]
