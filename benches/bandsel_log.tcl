# Band-select testbench logs

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bandsel {
    # Searches in one testbench run: 17 targets on each of the five corners' models
    variable searches 85

    # Fault cases, each run once on every corner's model
    variable lanes {tt ss_cold ff_hot ss_hot ff_cold}
    variable cases {
        below_band above_band start_while_busy lo_stopped_early lo_stopped lo_stopped_drain
        lo_back_in_window lo_restarted lo_never_started reset_in_search search_after_reset
    }

    # Figures that every log must print once
    variable counts {failures searches cases unknown_outputs}
    variable reals {search_us search_code_0_us lo_dead_us}
}

# Read one simulator's log into a dict of its figures, its search lines and its case lines
proc bandsel::read_log {path simulator} {
    variable searches
    variable lanes
    variable cases
    variable counts
    variable reals
    set number $measure::number
    set text [measure::read_text $path]
    set case_pattern {^case (\S+) +(\S+) +code ([0-9xz]+) done ([01xz]) busy ([01xz]) tune_min ([01xz]) lo_dead ([01xz]) out_of_band ([01xz]) (ok|missed)$}
    set case_lines {}
    set cases_seen [dict create]

    set figures [dict create]
    set found_simulator ""
    set finished 0
    set fail_lines 0
    set missed_lines 0
    set search_lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trimright $line]

        # Name of the simulator that wrote the log
        if {[regexp {^simulator = (.*)$} $line -> name]} {
            if {$found_simulator ne ""} {
                error "$path line $line_number: second simulator line"
            }
            set found_simulator $name
            continue
        }

        # Figures, each once and well formed
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {$name in $counts} {
                if {![regexp {^[0-9]+$} $value]} {
                    error "$path line $line_number: $name is not a count: $value"
                }
            } elseif {$name in $reals} {
                if {![regexp "^${number}\$" $value]} {
                    error "$path line $line_number: $name is not a number: $value"
                }
            } else {
                error "$path line $line_number: unknown figure $name"
            }
            if {[dict exists $figures $name]} {
                error "$path line $line_number: second $name line"
            }
            dict set figures $name [expr {$value}]
            continue
        }

        # Fault cases, each once on every lane
        if {[string match "case *" $line]} {
            if {![regexp $case_pattern $line -> name lane]} {
                error "$path line $line_number: garbled case line: $line"
            }
            if {$name ni $cases} {
                error "$path line $line_number: unknown case $name"
            }
            if {$lane ni $lanes} {
                error "$path line $line_number: unknown lane $lane"
            }
            if {[dict exists $cases_seen "$name $lane"]} {
                error "$path line $line_number: second $name line for $lane"
            }
            dict set cases_seen "$name $lane" 1
            lappend case_lines $line
            if {[string match "* missed" $line]} {
                incr missed_lines
            }
            continue
        }

        if {[string match "search *" $line]} {
            lappend search_lines $line
            if {[string match "* missed" $line]} {
                incr missed_lines
            }
        } elseif {[string match "FAIL *" $line]} {
            incr fail_lines
        } elseif {$line eq "bandsel testbench finished"} {
            set finished 1
        }
    }

    # Check the log is whole and agrees with itself
    if {$found_simulator eq ""} {
        error "$path: no simulator line"
    }
    if {$found_simulator ne $simulator} {
        error "$path: written by $found_simulator, expected $simulator"
    }
    foreach name [concat $counts $reals] {
        if {![dict exists $figures $name]} {
            error "$path: no $name line"
        }
    }
    if {!$finished} {
        error "$path: the testbench did not finish"
    }
    if {[dict get $figures searches] != $searches} {
        error "$path: [dict get $figures searches] searches, expected $searches"
    }
    if {[llength $search_lines] != $searches} {
        error "$path: [llength $search_lines] search lines, expected $searches"
    }
    set expected_cases [expr {[llength $cases] * [llength $lanes]}]
    if {[dict get $figures cases] != $expected_cases} {
        error "$path: [dict get $figures cases] cases, expected $expected_cases"
    }
    if {[llength $case_lines] != $expected_cases} {
        error "$path: [llength $case_lines] case lines, expected $expected_cases"
    }
    if {[dict get $figures failures] != $fail_lines} {
        error "$path: failures = [dict get $figures failures] but $fail_lines FAIL lines"
    }
    if {$missed_lines > [dict get $figures failures]} {
        error "$path: $missed_lines missed lines but failures = [dict get $figures failures]"
    }
    foreach name $reals {
        if {[dict get $figures $name] <= 0} {
            error "$path: $name is not positive"
        }
    }
    dict set figures search_lines $search_lines
    dict set figures case_lines $case_lines
    return $figures
}

# Combine both simulators' results into printed figures and an exit status.
# Each result is {ok figures} or {failed message}. A simulator that failed adds one failure,
# and a disagreement between the two on any search or case adds one more.
proc bandsel::summarise {icarus verilator} {
    set failures 0
    set status 0
    set lines {}
    set searches {}
    foreach simulator {icarus verilator} result [list $icarus $verilator] {
        lassign $result outcome figures
        if {$outcome eq "ok"} {
            incr failures [dict get $figures failures]
            lappend lines [list failures_$simulator [dict get $figures failures]]
            dict set searches $simulator [concat [dict get $figures search_lines] [dict get $figures case_lines]]
        } elseif {$outcome eq "failed"} {
            incr failures
            set status 1
        } else {
            error "result of $simulator is neither ok nor failed"
        }
    }

    # Compare the chosen codes and the case outputs line by line
    if {[dict size $searches] == 2 && [dict get $searches icarus] ne [dict get $searches verilator]} {
        incr failures
        lappend lines [list simulators_agree 0]
    } elseif {[dict size $searches] == 2} {
        lappend lines [list simulators_agree 1]
    }

    # Reset test and times from Icarus only, which has four-state values
    lassign $icarus outcome figures
    if {$outcome eq "ok"} {
        foreach name {unknown_outputs search_us search_code_0_us lo_dead_us} {
            lappend lines [list $name [dict get $figures $name]]
        }
    }
    set lines [linsert $lines 0 [list failures $failures]]
    return [list $status $lines]
}
