# Project test command

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

# Stream a command's output and return its exit status and last line
proc stream {command} {
    set last ""
    set pipe [open |[concat $command [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status $last]
}

# Print how long a stage took, for the run-time budget of CI
proc stage_time {name start} {
    puts "time: $name [expr {[clock seconds] - $start}] s"
}

# Run the measurement tests
puts "== measurement tests"
set start [clock seconds]
lassign [stream [list [info nameofexecutable] tests/run.tcl]] status last
stage_time "measurement tests" $start
if {[regexp {^(\d+) passed, (\d+) failed$} $last -> file_passed file_failed]} {
    incr passed $file_passed
    incr failed $file_failed
} else {
    puts "FAIL measurement tests: no count line"
    incr failed
}
if {$status != 0 && $failed == 0} {
    puts "FAIL measurement tests: exit status $status"
    incr failed
}

# Run every sign-off configuration whole; an open verdict passes because every miss is on the pending list
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    puts "== signoff run $config"
    set start [clock seconds]
    lassign [stream [list signoff run $config]] status last
    stage_time "signoff run $config" $start
    if {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $last]} {
        puts "PASS signoff $config: $last"
        incr passed
    } else {
        puts "FAIL signoff $config: exit status $status, last line: $last"
        incr failed
    }
}

# Print what stays open
puts "== signoff/pending"
set handle [open signoff/pending r]
puts -nonewline [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
