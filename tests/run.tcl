# Test runner

set here [file dirname [file normalize [info script]]]

if {[llength $argv] > 0} {
    set files $argv
} else {
    set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
}

set passed 0
set failed 0

foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout

    # Echo the file's output as it runs and count its PASS and FAIL lines
    set file_passed 0
    set file_failed 0
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[string match "PASS *" $line]} {
            incr file_passed
        } elseif {[string match "FAIL *" $line]} {
            incr file_failed
        }
    }

    # Count a crash or a silent file as one failure
    # A file may exit non-zero after reporting its own FAIL lines, which are not counted twice.
    if {[catch {close $pipe} message] && $file_failed == 0} {
        puts "FAIL $name: exited abnormally ([lindex [split $message \n] end])"
        incr file_failed
    } elseif {$file_passed + $file_failed == 0} {
        puts "FAIL $name: reported no cases"
        incr file_failed
    }

    incr passed $file_passed
    incr failed $file_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
