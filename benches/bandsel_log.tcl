# Band-select testbench logs

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bandsel {
    # Searches in one testbench run: 17 targets on each of the five corners' models
    variable searches 85

    # Figures that every log must print once
    variable counts {failures searches unknown_outputs}
    variable reals {search_us}
}

# Read one simulator's log into a dict of its figures and its search lines
proc bandsel::read_log {path simulator} {
    variable searches
    variable counts
    variable reals
    set number $measure::number
    set text [measure::read_text $path]

    set figures [dict create]
    set found_simulator ""
    set finished 0
    set fail_lines 0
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

        if {[string match "search *" $line]} {
            lappend search_lines $line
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
    if {[dict get $figures failures] != $fail_lines} {
        error "$path: failures = [dict get $figures failures] but $fail_lines FAIL lines"
    }
    if {[dict get $figures search_us] <= 0} {
        error "$path: search_us is not positive"
    }
    dict set figures search_lines $search_lines
    return $figures
}

# Combine both simulators' results into printed figures and an exit status.
# Each result is {ok figures} or {failed message}. A simulator that failed adds one failure,
# and a disagreement between the two on any search adds one more.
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
            dict set searches $simulator [dict get $figures search_lines]
        } elseif {$outcome eq "failed"} {
            incr failures
            set status 1
        } else {
            error "result of $simulator is neither ok nor failed"
        }
    }

    # Compare the chosen codes line by line
    if {[dict size $searches] == 2 && [dict get $searches icarus] ne [dict get $searches verilator]} {
        incr failures
        lappend lines [list simulators_agree 0]
    } elseif {[dict size $searches] == 2} {
        lappend lines [list simulators_agree 1]
    }

    # Reset test and search time from Icarus only, which has four-state values
    lassign $icarus outcome figures
    if {$outcome eq "ok"} {
        lappend lines [list unknown_outputs [dict get $figures unknown_outputs]]
        lappend lines [list search_us [dict get $figures search_us]]
    }
    set lines [linsert $lines 0 [list failures $failures]]
    return [list $status $lines]
}
