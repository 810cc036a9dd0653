# Band-select OpenROAD flow

set usage "usage: tclsh flow/run.tcl WORK_DIR ?VERILOG_FILE?"
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr $usage
    exit 2
}

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
set work [file normalize [lindex $argv 0]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Check the tools and the tree
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set flow_home [file normalize $env(FLOW_HOME)]
if {![file exists [file join $flow_home Makefile]]} {
    fail "no ORFS Makefile in $flow_home"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
if {$work eq $flow_home || [string first $flow_home/ $work/] == 0} {
    fail "the work folder must lie outside $flow_home"
}

# Choose the sources
set make_args [list -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work]
if {[llength $argv] == 2} {
    set verilog [file normalize [lindex $argv 1]]
    lappend make_args VERILOG_FILES=$verilog
} else {
    set verilog [file join $root rtl bandsel.sv]
}
if {![file exists $verilog]} {
    fail "no RTL at $verilog"
}

# Clear the last run's results, leaving the rest of the folder alone
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
cd $work

# Copy the DRC deck to run on one thread
# The kit's deck asks KLayout for four threads, which the machine cannot spare.
set platform_deck [file join $flow_home platforms sky130hd drc sky130hd.lydrc]
set handle [open $platform_deck r]
set deck [read $handle]
close $handle
if {[regsub -all -line {^threads\(\d+\)$} $deck {threads(1)} deck] != 1} {
    fail "expected one threads() line in $platform_deck"
}
set drc_deck [file join $work sky130hd_one_thread.lydrc]
set handle [open $drc_deck w]
puts -nonewline $handle $deck
close $handle
lappend make_args KLAYOUT_DRC_FILE=$drc_deck

# Run one group of make targets, with the output in the log
proc run_make {label targets} {
    global make_args work
    puts "flow: $label"
    flush stdout
    set log [file join $work flow_$label.log]
    if {[catch {exec make {*}$make_args {*}$targets > $log 2>@1}]} {
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "make $targets failed, see $log"
    }
}

set start [clock milliseconds]

# Run the stock flow through the final report and the DRC
run_make finish finish
run_make drc drc

# Time the routed design one corner at a time
set reports [file join $work reports sky130hd bandsel base]
set results [file join $work results sky130hd bandsel base]
set liberty_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set views {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
foreach {corner liberty} $views {
    puts "flow: timing at the $corner corner"
    flush stdout
    set env(TIMING_CORNER) $corner
    set env(TIMING_LIBERTY) [file join $liberty_dir $liberty]
    set env(TIMING_ODB) [file join $results 6_final.odb]
    set env(TIMING_SPEF) [file join $results 6_final.spef]
    set env(TIMING_SDC) [file join $flow_dir constraint.sdc]
    set env(TIMING_REPORT) [file join $reports timing_$corner.rpt]
    set log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -exit [file join $flow_dir timing.tcl] > $log 2>@1}]} {
        fail "timing at the $corner corner failed, see $log"
    }
}

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "flow: done in %.0f s, results in %s" $seconds $work]
