# Flow report tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts flow_report.tcl]

source [file join $root tests helpers.tcl]

# Lay out case files the way one ORFS run leaves them
proc make_run {name files} {
    set work [run_dir $name]
    file mkdir [flow_report::reports_dir $work] [flow_report::logs_dir $work]
    foreach {source target} $files {
        set folder [expr {[string match *.json $target] ? [flow_report::logs_dir $work] : [flow_report::reports_dir $work]}]
        file copy [case_file $source] [file join $folder $target]
    }
    return $work
}

set good_run {
    flow_timing_slow.rpt timing_slow.rpt
    flow_timing_fast.rpt timing_fast.rpt
    flow_route_two.rpt 5_route_drc.rpt
    flow_route_two.json 5_2_route.json
    flow_drc_three.lyrdb 6_drc.lyrdb
}

# Slack

case "worst setup slack is the violating path listed first" {
    expect_equal "slow setup" [flow_report::worst_slack [case_file flow_timing_slow.rpt] slow setup] -0.315
}

case "worst hold slack is the violating path listed last" {
    expect_equal "fast hold" [flow_report::worst_slack [case_file flow_timing_fast.rpt] fast hold] -0.042
}

case "worst positive slack is picked in either order" {
    expect_equal "fast setup, smaller first" [flow_report::worst_slack [case_file flow_timing_fast.rpt] fast setup] 3.200
    expect_equal "slow hold, smaller last" [flow_report::worst_slack [case_file flow_timing_slow.rpt] slow hold] 0.118
}

case "slack fails on a report of the other corner" {
    expect_failure "fast read as slow" "*timed at the fast corner*" {flow_report::worst_slack [case_file flow_timing_fast.rpt] slow setup}
}

case "slack fails on a missing report" {
    expect_failure "missing" "missing file*" {flow_report::worst_slack [case_file flow_timing_none.rpt] slow setup}
}

case "slack fails on a garbled number" {
    expect_failure "garbled" "unreadable slack line*12.6O4*" {flow_report::worst_slack [case_file flow_timing_garbled.rpt] slow setup}
}

case "slack fails on a verdict that contradicts its sign" {
    expect_failure "wrong sign" "slack 0.412 marked VIOLATED*" {flow_report::worst_slack [case_file flow_timing_wrong_sign.rpt] slow hold}
}

case "slack fails on a path without its slack line" {
    expect_failure "truncated" "*1 slacks for 2 paths" {flow_report::worst_slack [case_file flow_timing_truncated.rpt] slow setup}
}

case "slack fails on a missing hold section" {
    expect_failure "no hold" "no section \"hold\"*" {flow_report::worst_slack [case_file flow_timing_no_hold.rpt] slow hold}
    expect_equal "setup still read" [flow_report::worst_slack [case_file flow_timing_no_hold.rpt] slow setup] -0.315
}

case "slack fails when no path was found" {
    expect_failure "no paths" "no setup paths*" {flow_report::worst_slack [case_file flow_timing_no_paths.rpt] slow setup}
}

case "slack fails on unconstrained endpoints" {
    expect_failure "unconstrained" "check_setup*2 unconstrained endpoints*" {flow_report::worst_slack [case_file flow_timing_unconstrained.rpt] slow setup}
}

case "design size reads cells and area" {
    expect_equal "size" [flow_report::design_size [case_file flow_timing_slow.rpt]] {312 3120.4}
    expect_failure "no design section" "no section \"design\"*" {flow_report::design_size [case_file flow_timing_no_design.rpt]}
}

# Routing and DRC

case "route violations agree between the metric and the markers" {
    expect_equal "two" [flow_report::route_violations [case_file flow_route_two.rpt] [case_file flow_route_two.json]] 2
    expect_equal "clean" [flow_report::route_violations [case_file flow_route_clean.rpt] [case_file flow_route_clean.json]] 0
}

case "route violations fail on a count that the markers do not bear out" {
    expect_failure "clean metric, two markers" "*lists 2 violations*counts 0" {flow_report::route_violations [case_file flow_route_two.rpt] [case_file flow_route_clean.json]}
    expect_failure "two in the metric, no markers" "*lists 0 violations*counts 2" {flow_report::route_violations [case_file flow_route_clean.rpt] [case_file flow_route_two.json]}
}

case "route violations fail on a missing or garbled count" {
    expect_failure "no count" "no detailed-route violation count*" {flow_report::route_violations [case_file flow_route_two.rpt] [case_file flow_route_no_count.json]}
    expect_failure "garbled count" "*\"\"N/A\"\" in*not a count" {flow_report::route_violations [case_file flow_route_two.rpt] [case_file flow_route_garbled.json]}
    expect_failure "missing marker report" "missing file*flow_route_none.rpt" {flow_report::route_violations [case_file flow_route_none.rpt] [case_file flow_route_two.json]}
}

case "DRC items are counted with their rules" {
    expect_equal "three" [flow_report::drc_items [case_file flow_drc_three.lyrdb]] {3 {m1.2 m2.2}}
    expect_equal "clean" [flow_report::drc_items [case_file flow_drc_clean.lyrdb]] {0 {}}
}

case "DRC fails on a truncated or incomplete database" {
    expect_failure "truncated" "*not a whole KLayout report database" {flow_report::drc_items [case_file flow_drc_truncated.lyrdb]}
    expect_failure "no items" "expected one items section*found 0" {flow_report::drc_items [case_file flow_drc_no_items.lyrdb]}
    expect_failure "missing" "missing file*" {flow_report::drc_items [case_file flow_drc_none.lyrdb]}
}

# Whole run

case "figures of a run take setup slow, hold fast and both violation counts" {
    set figures [flow_report::figures [make_run good $good_run]]
    expect_equal "names" [dict keys $figures] {setup_slack_ns hold_slack_ns drc_violations}
    expect_equal "setup" [dict get $figures setup_slack_ns] -0.315
    expect_equal "hold" [dict get $figures hold_slack_ns] -0.042
    expect_equal "violations" [dict get $figures drc_violations] 5
}

case "figures fail when a report of the run is missing" {
    foreach target {timing_slow.rpt timing_fast.rpt 5_route_drc.rpt 5_2_route.json 6_drc.lyrdb} {
        set files {}
        foreach {source name} $good_run {
            if {$name ne $target} {
                lappend files $source $name
            }
        }
        expect_failure "without $target" "missing file*$target" {flow_report::figures [make_run without_$target $files]}
    }
}

# Bench

case "bench fails without a figure when the flow cannot start" {
    set saved [array get env FLOW_HOME]
    set env(FLOW_HOME) [file join $scratch nokit_flow]
    set result [run_post flow.tcl [run_dir bench_no_flow]]
    unset env(FLOW_HOME)
    array set env $saved
    expect_post_failure $result "*flow*"
}
