# Shared test helpers

set pi [expr {acos(-1.0)}]
set f0 2.44e9
set failures 0

# Case bookkeeping

# Path of a committed case file in tests/cases
set case_dir [file join [file dirname [file normalize [info script]]] cases]
proc case_file {name} {
    file join $::case_dir $name
}

# Run one case and report it as a PASS or FAIL line
proc case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        puts "FAIL $name: $message"
        incr ::failures
    } else {
        puts "PASS $name"
    }
    flush stdout
}

proc expect_near {what value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected +- $tolerance"
    }
}

proc expect_equal {what value expected} {
    if {$value ne $expected} {
        error "$what is \"$value\", expected \"$expected\""
    }
}

proc expect_error {what script} {
    if {![catch {uplevel 1 $script} result]} {
        error "$what did not fail (gave $result)"
    }
}

# Scratch folder

proc make_temp_dir {} {
    close [file tempfile path measure_test]
    file delete $path
    file mkdir $path
    return $path
}

# Waveform files

# Sample columns on a jittered time grid into a table of lists
proc sample {columns duration step} {
    expr {srand(7)}
    set times {}
    set t 0.0
    while {$t <= $duration} {
        lappend times $t
        set t [expr {$t + $step * (0.5 + rand())}]
    }
    set table [dict create time $times]
    foreach {name command} $columns {
        dict set table $name [lmap t $times {{*}$command $t}]
    }
    return $table
}

# Frequency points from first to last, log or linear
proc sweep {spacing first last count} {
    set frequencies {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {double($index) / ($count - 1)}]
        if {$spacing eq "log"} {
            lappend frequencies [expr {$first * ($last / $first) ** $share}]
        } else {
            lappend frequencies [expr {$first + ($last - $first) * $share}]
        }
    }
    return $frequencies
}

# Write a table the way wrdata does
proc write_table {path table} {
    set handle [open $path w]
    puts $handle " [join [lmap name [dict keys $table] {format %-14s $name}] { }]"
    set columns [dict values $table]
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        puts $handle [join [lmap column $columns {format " %.7e" [lindex $column $row]}] { }]
    }
    close $handle
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Spoil the last number on the fourth line of a file
proc garble {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 3 [regsub {e([-+][0-9]+)\s*$} [lindex $lines 3] {x\1}]
    write_text $path [join $lines \n]
}

# Scratch folder for the whole file

set scratch [make_temp_dir]

# Fresh folder under the scratch folder for one post script run
proc run_dir {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    return $dir
}

# Signals, each called with the time appended

proc sine {amplitude frequency phase_deg offset t} {
    expr {$offset + $amplitude * sin(2.0 * $::pi * $frequency * $t + $phase_deg * $::pi / 180.0)}
}

proc constant {value t} {
    return $value
}

# Kicked tank whose envelope grows from kick as exp(rate t) and levels off at final
# The fourth-power knee keeps the growth within 0.4% of exponential up to a quarter of final.
proc growing_tank {kick final rate tkick frequency t} {
    if {$t < $tkick} {
        return 0.0
    }
    set elapsed [expr {$t - $tkick}]
    set free [expr {$kick * exp($rate * $elapsed)}]
    set envelope [expr {$free / (1.0 + ($free / $final) ** 4) ** 0.25}]
    expr {$envelope * sin(2.0 * $::pi * $frequency * $elapsed)}
}

# Seconds from the kick until growing_tank reaches 90% of final
proc growing_tank_t90 {kick final rate} {
    expr {log((0.9 ** 4 / (1.0 - 0.9 ** 4)) ** 0.25 * $final / $kick) / $rate}
}

# Impedance magnitude of a parallel RLC tank on a linear grid
proc rlc_table {resistance quality centre {first 1.4e9} {last 4.0e9} {count 1301}} {
    set frequencies [sweep linear $first $last $count]
    dict create frequency $frequencies zmag [lmap frequency $frequencies {
        expr {$resistance / sqrt(1.0 + ($quality * ($frequency / $centre - $centre / $frequency)) ** 2)}
    }]
}

# Simulators

# Run a deck in ngspice from dir, failing unless it writes every file of outputs
proc run_ngspice {dir deck outputs} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    set saved [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o ngspice.log $deck} message]
    cd $saved
    foreach file $outputs {
        if {$status || ![file exists [file join $dir $file]]} {
            error "ngspice run failed: $message"
        }
    }
}

# Level that jumps to top from tstart to tstop, as a spike of device stress
proc spike {level top tstart tstop t} {
    expr {$t >= $tstart && $t <= $tstop ? $top : $level}
}

# Stress columns

# Every stress group at a constant level, any of them replaced by the commands in changes
proc stress_columns {{changes {}}} {
    dict merge [dict create \
        stress_sw {constant 1.1} \
        stress_inj {constant 1.0} \
        stress_cas {constant 0.6} \
        stress_buf {constant 0.9} \
        stress_bank {constant 1.2} \
        stress_var {constant 0.8}] $changes
}

# Write the end of the kick into a run folder as the decks print it
set kick_end 1.1e-9
proc write_kick {dir {time {}}} {
    if {$time eq ""} {
        set time $::kick_end
    }
    set handle [open [file join $dir kick.txt] w]
    puts $handle [format "kick_end = %.10e" $time]
    close $handle
}


# Post scripts

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run a post script in the project root and return {status figures stdout stderr}
# Both streams go to files, because exec adds its own note to the output of a failing child.
proc run_post {script dir args} {
    set saved [pwd]
    cd $::root
    set ::env(SIGNOFF_DIR) $dir
    set printed [file join $::scratch post_stdout.txt]
    set errors [file join $::scratch post_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join benches $script] {*}$args > $printed 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cd $saved
            error "could not run $script: $message"
        }
        set status [lindex $code 2]
    }
    cd $saved
    unset ::env(SIGNOFF_DIR)

    set output [read_text $printed]
    set stderr_text [read_text $errors]

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output $stderr_text]
}

proc expect_figures {result} {
    lassign $result status figures output errors
    if {$status != 0} {
        error "post script exited with $status: [string trim $errors]"
    }
    return $figures
}

# Expect exit code 1, a message matching pattern and no figure
proc expect_post_failure {result {pattern *}} {
    lassign $result status figures output errors
    if {$status != 1} {
        error "post script exited with $status, expected 1"
    }
    if {[string trim $output] ne ""} {
        error "post script printed on failure: [string trim $output]"
    }
    if {[string trim $errors] eq ""} {
        error "post script gave no message on stderr"
    }
    if {![string match $pattern $errors]} {
        error "message \"[string trim $errors]\" does not match \"$pattern\""
    }
}

# Expect a failure whose message matches pattern
proc expect_failure {what pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what did not fail (gave $message)"
    }
    if {![string match $pattern $message]} {
        error "$what failed with \"$message\", expected \"$pattern\""
    }
}
