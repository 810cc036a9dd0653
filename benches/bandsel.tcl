# Band-select bench

source [file join [file dirname [file normalize [info script]]] bandsel_log.tcl]

set sources {rtl/bandsel.sv model/insphase.sv tb/bandsel_tb.sv}
set params_dir model/params
set top bandsel_tb

# Override that leaves the model only its divided output, to keep the run short
set divider_only {.FULL_RATE(1'b0)}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "bandsel: SIGNOFF_DIR is not set"
    exit 1
}
set run_dir $env(SIGNOFF_DIR)

# Run a command with its output in a log file, failing on a non-zero exit
proc run_logged {log args} {
    puts "running: [join $args { }]"
    flush stdout
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log: [lindex [split $message \n] 0]"
    }
}

proc check_inputs {} {
    foreach path [concat $::sources [lmap corner {tt ss_cold ff_hot ss_hot ff_cold} {
        file join $::params_dir $corner.svh
    }]] {
        if {![file isfile $path]} {
            error "missing $path"
        }
    }
}

# Build and run in Icarus
proc run_icarus {} {
    set dir [file join $::run_dir icarus]
    file mkdir $dir
    check_inputs
    set binary [file join $dir $::top.vvp]
    run_logged [file join $dir build.log] iverilog -g2012 -o $binary -s $::top \
        -I $::params_dir "-DDIVIDER_ONLY=$::divider_only" {*}$::sources
    set log [file join $dir run.log]
    run_logged $log vvp -n $binary
    return [bandsel::read_log $log icarus]
}

# Build and run in Verilator, on two build jobs
proc run_verilator {} {
    set dir [file join $::run_dir verilator]
    file mkdir $dir
    check_inputs
    run_logged [file join $dir build.log] verilator --binary -j 2 --timing -Wno-fatal \
        --timescale 1ns/1ps --top-module $::top -Mdir $dir \
        -I$::params_dir "-DDIVIDER_ONLY=$::divider_only" {*}$::sources
    set log [file join $dir run.log]
    run_logged $log [file join $dir V$::top]
    return [bandsel::read_log $log verilator]
}

set results {}
foreach simulator {icarus verilator} {
    puts "== $simulator"
    flush stdout
    if {[catch {run_$simulator} figures]} {
        puts stderr "bandsel: $simulator: $figures"
        lappend results [list failed $figures]
    } else {
        puts "$simulator: [dict get $figures failures] failures in [dict get $figures searches] searches and [dict get $figures cases] cases"
        lappend results [list ok $figures]
    }
    flush stdout
}

lassign [bandsel::summarise {*}$results] status lines
foreach line $lines {
    puts "[lindex $line 0] = [lindex $line 1]"
}
exit $status
