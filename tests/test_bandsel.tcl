# Band-select bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches bandsel_log.tcl]

source [file join $root tests helpers.tcl]

# Write a changed copy of a case log, with each {pattern replacement} applied by regsub
proc edited_log {name source edits} {
    set text [read_text [case_file $source]]
    foreach {pattern replacement} $edits {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "edit $pattern matched nothing in $source"
        }
    }
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_icarus {path} {
    bandsel::read_log $path icarus
}

# Good logs

case "read_log reads a clean Icarus log" {
    set figures [read_icarus [case_file bandsel_icarus.log]]
    expect_equal "failures" [dict get $figures failures] 0
    expect_equal "searches" [dict get $figures searches] 85
    expect_equal "cases" [dict get $figures cases] 55
    expect_equal "unknown_outputs" [dict get $figures unknown_outputs] 0
    expect_near "search_us" [dict get $figures search_us] 420.738 1e-9
    expect_near "search_code_0_us" [dict get $figures search_code_0_us] 523.438 1e-9
    expect_near "lo_dead_us" [dict get $figures lo_dead_us] 0.863 1e-9
    expect_equal "search lines" [llength [dict get $figures search_lines]] 85
    expect_equal "first search" [lindex [dict get $figures search_lines] 0] \
        "search tt      target 2.4000 GHz count 7680 threshold 7717 code 9 expected 9 tune 2.3424 to 2.4134 GHz ok"
    expect_equal "case lines" [llength [dict get $figures case_lines]] 55
    expect_equal "first case" [lindex [dict get $figures case_lines] 0] \
        "case below_band         tt      code 15 done 1 busy 0 tune_min 0 lo_dead 0 out_of_band 1 ok"
}

case "read_log reads a clean Verilator log past its report lines" {
    set figures [bandsel::read_log [case_file bandsel_verilator.log] verilator]
    expect_equal "failures" [dict get $figures failures] 0
    expect_equal "cases" [dict get $figures cases] 55
    expect_near "search_us" [dict get $figures search_us] 420.738 1e-9
}

case "read_log reads two failures as 2" {
    set figures [read_icarus [case_file bandsel_two_failures.log]]
    expect_equal "failures" [dict get $figures failures] 2
}

case "read_log counts a missed case as a failure" {
    set figures [read_icarus [case_file bandsel_missed_case.log]]
    expect_equal "failures" [dict get $figures failures] 1
    expect_equal "case lines" [llength [dict get $figures case_lines]] 55
}

case "read_log reads unknown outputs and search time as printed" {
    set path [edited_log unknown.log bandsel_icarus.log {
        {^unknown_outputs = 0$} {unknown_outputs = 3}
        {^search_us = 420.738$} {search_us = 1.25e3}
    }]
    set figures [read_icarus $path]
    expect_equal "unknown_outputs" [dict get $figures unknown_outputs] 3
    expect_near "search_us" [dict get $figures search_us] 1250.0 1e-9
}

case "read_log counts every failure of a run without the dead-LO bound" {
    set figures [read_icarus [case_file bandsel_no_watchdog.log]]
    expect_equal "failures" [dict get $figures failures] 90
    set missed [lsearch -all -glob [dict get $figures case_lines] "* missed"]
    expect_equal "missed cases" [llength $missed] 25
}

# Bad logs

case "read_log fails on a missing log" {
    expect_error "missing" {read_icarus [file join $scratch no_such.log]}
}

case "read_log fails on an empty log" {
    set path [file join $scratch empty.log]
    close [open $path w]
    expect_error "empty" {read_icarus $path}
}

case "read_log fails on a log from the other simulator" {
    expect_error "verilator log read as icarus" {read_icarus [case_file bandsel_verilator.log]}
}

# Each bad log as {label edits message}
set bad_edits {
    "no simulator line"       {{^simulator = icarus\n} {}} "*no simulator line"
    "two simulator lines"     {{^simulator = icarus$} "simulator = icarus\nsimulator = icarus"} "*second simulator line"
    "no failures line"        {{^failures = 0\n} {}} "*no failures line"
    "garbled failures"        {{^failures = 0$} {failures = O}} "*failures is not a count*"
    "negative failures"       {{^failures = 0$} {failures = -1}} "*failures is not a count*"
    "two failures lines"      {{^failures = 0$} "failures = 0\nfailures = 0"} "*second failures line"
    "no unknown_outputs line" {{^unknown_outputs = 0\n} {}} "*no unknown_outputs line"
    "garbled unknown_outputs" {{^unknown_outputs = 0$} {unknown_outputs = x}} "*unknown_outputs is not a count*"
    "no search_us line"       {{^search_us = .*\n} {}} "*no search_us line"
    "garbled search_us"       {{^search_us = .*$} {search_us = 4.2.1}} "*search_us is not a number*"
    "zero search_us"          {{^search_us = .*$} {search_us = 0}} "*search_us is not positive"
    "unknown figure"          {{^failures = 0$} "failures = 0\nfailure = 0"} "*unknown figure failure"
    "no finished line"        {{^bandsel testbench finished\n} {}} "*did not finish"
    "fewer searches"          {{^searches = 85$} {searches = 80}} "*80 searches, expected 85"
    "a lost search line"      {{^search ss_hot  target 2.4200 GHz.*\n} {}} "*84 search lines*"
    "more FAIL lines than failures" {{^failures = 0$} "FAIL tt target 2.4000 GHz chose code 9, the model calls for 10\nfailures = 0"} "*failures = 0 but 1 FAIL lines"
    "a missed search without a failure" {{^(search tt      target 2.4000 GHz .*) ok$} {\1 missed}} "*1 missed lines but failures = 0"
    "no cases line"           {{^cases = 55\n} {}} "*no cases line"
    "garbled cases"           {{^cases = 55$} {cases = 5S}} "*cases is not a count*"
    "fewer cases"             {{^cases = 55$} {cases = 50}} "*50 cases, expected 55"
    "a lost case line"        {{^case lo_stopped_drain   ss_hot .*\n} {}} "*54 case lines, expected 55"
    "a garbled case line"     {{^(case lo_never_started +tt +code 8 done 1) busy 0} {\1 busy}} "*garbled case line*"
    "an unknown case"         {{^case lo_restarted  } {case lo_restart    }} "*unknown case lo_restart"
    "an unknown lane"         {{^(case above_band +)ff_hot } {\1ff_warm }} "*unknown lane ff_warm"
    "a case line twice"       {{^(case reset_in_search +tt .*)$} "\\1\n\\1"} "*second reset_in_search line for tt"
    "a missed case without a failure" {{^(case below_band +ss_cold .*) ok$} {\1 missed}} "*1 missed lines but failures = 0"
    "no lo_dead_us line"      {{^lo_dead_us = .*\n} {}} "*no lo_dead_us line"
    "zero lo_dead_us"         {{^lo_dead_us = .*$} {lo_dead_us = 0.000}} "*lo_dead_us is not positive"
    "garbled search_code_0_us" {{^search_code_0_us = .*$} {search_code_0_us = 523..4}} "*search_code_0_us is not a number*"
}

proc expect_message {what script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        error "$what did not fail (gave $result)"
    }
    if {![string match $pattern $result]} {
        error "$what failed with \"$result\", expected \"$pattern\""
    }
}

foreach {label edits pattern} $bad_edits {
    case "read_log fails on $label" {
        set path [edited_log bad.log bandsel_icarus.log $edits]
        expect_message $label {read_icarus $path} $pattern
    }
}

case "read_log fails when failures undercounts the FAIL lines" {
    set path [edited_log undercount.log bandsel_two_failures.log {{^failures = 2$} {failures = 1}}]
    expect_message "undercount" {read_icarus $path} "*failures = 1 but 2 FAIL lines"
}

# Summary over both simulators

set clean [read_icarus [case_file bandsel_icarus.log]]
set clean_verilator [bandsel::read_log [case_file bandsel_verilator.log] verilator]
set two [read_icarus [case_file bandsel_two_failures.log]]
set missed_case [read_icarus [case_file bandsel_missed_case.log]]

proc summary_figures {icarus verilator} {
    lassign [bandsel::summarise $icarus $verilator] status lines
    set figures [dict create]
    foreach line $lines {
        dict set figures {*}$line
    }
    return [list $status $figures]
}

case "summarise passes two clean runs" {
    lassign [summary_figures [list ok $clean] [list ok $clean_verilator]] status figures
    expect_equal "status" $status 0
    expect_equal "failures" [dict get $figures failures] 0
    expect_equal "agree" [dict get $figures simulators_agree] 1
    expect_equal "unknown_outputs" [dict get $figures unknown_outputs] 0
    expect_near "search_us" [dict get $figures search_us] 420.738 1e-9
}

# The two-failure log also chose other codes, so the simulators disagree and add one
case "summarise adds the failures of each simulator, in both orders" {
    lassign [summary_figures [list ok $two] [list ok $clean_verilator]] status figures
    expect_equal "failures, Icarus failing" [dict get $figures failures] 3
    expect_equal "agree" [dict get $figures simulators_agree] 0
    lassign [summary_figures [list ok $clean] [list ok $two]] status figures
    expect_equal "failures, Verilator failing" [dict get $figures failures] 3
    expect_equal "failures_icarus" [dict get $figures failures_icarus] 0
    expect_equal "failures_verilator" [dict get $figures failures_verilator] 2
    lassign [summary_figures [list ok $two] [list ok $two]] status figures
    expect_equal "failures, both failing alike" [dict get $figures failures] 4
    expect_equal "status" $status 0
}

# The missed case also differs from Verilator's line, which adds one
case "summarise counts a missed case, in both orders" {
    lassign [summary_figures [list ok $missed_case] [list ok $clean_verilator]] status figures
    expect_equal "failures, Icarus missing" [dict get $figures failures] 2
    expect_equal "agree" [dict get $figures simulators_agree] 0
    lassign [summary_figures [list ok $clean] [list ok $missed_case]] status figures
    expect_equal "failures, Verilator missing" [dict get $figures failures] 2
    expect_equal "failures_verilator" [dict get $figures failures_verilator] 1
}

case "summarise prints the dead-LO and code 0 times from Icarus" {
    lassign [summary_figures [list ok $clean] [list ok $clean_verilator]] status figures
    expect_near "search_code_0_us" [dict get $figures search_code_0_us] 523.438 1e-9
    expect_near "lo_dead_us" [dict get $figures lo_dead_us] 0.863 1e-9
}

case "summarise counts a Verilator that did not run as one failure" {
    lassign [summary_figures [list ok $two] {failed "verilator failed"}] status figures
    expect_equal "status" $status 1
    expect_equal "failures" [dict get $figures failures] 3
    expect_equal "unknown_outputs" [dict get $figures unknown_outputs] 0
    expect_equal "no agreement figure" [dict exists $figures simulators_agree] 0
}

case "summarise prints no reset or time figure when Icarus did not run" {
    lassign [summary_figures {failed "iverilog failed"} [list ok $clean_verilator]] status figures
    expect_equal "status" $status 1
    expect_equal "failures" [dict get $figures failures] 1
    expect_equal "unknown_outputs" [dict exists $figures unknown_outputs] 0
    expect_equal "search_us" [dict exists $figures search_us] 0
}

case "summarise fails on a result that is neither ok nor failed" {
    expect_error "bad outcome" {bandsel::summarise [list ok $clean] {}}
}

# Whole bench without its simulators

proc run_bench {dir path} {
    set saved_path $::env(PATH)
    set ::env(PATH) $path
    set status [catch {run_post bandsel.tcl $dir} result]
    set ::env(PATH) $saved_path
    if {$status} {
        error $result
    }
    return $result
}

case "bench counts each simulator it cannot run and exits 1" {
    set dir [run_dir no_simulators]
    lassign [run_bench $dir [file join $scratch empty_path]] status figures output errors
    expect_equal "status" $status 1
    expect_equal "failures" [dict get $figures failures] 2
    expect_equal "figures" [lsort [dict keys $figures]] failures
    if {![string match "*icarus*" $errors] || ![string match "*verilator*" $errors]} {
        error "no message for each simulator: $errors"
    }
}

case "bench fails without SIGNOFF_DIR" {
    set saved [pwd]
    cd $root
    set status [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] benches/bandsel.tcl 2>@1} message]
    cd $saved
    expect_equal "status" $status 1
    if {![string match "*SIGNOFF_DIR is not set*" $message]} {
        error "unexpected message: $message"
    }
}

file delete -force $scratch
exit [expr {$failures > 0}]
