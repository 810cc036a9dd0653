# Datasheet plots

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet_table.tcl]
source [file join [file dirname [file normalize [info script]]] mismatch_stats.tcl]

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/datasheet_plots.tcl PLOT INPUT OUTPUT.png (PLOT: corners, startup, frequency, mismatch)"
}

# Write rows of numbers to a data file for gnuplot
proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Run one gnuplot script
proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot failed: $message"
    }
}

set terminal "set terminal pngcairo noenhanced size 640,400 font 'DejaVu Sans,10'"

# Plot the swing at each corner, every point the lo bench ran
proc plot_corners {input output} {
    global terminal
    set corners {ss_cold ss_hot tt ff_hot ff_cold}
    set swing {}
    set values [datasheet::read_values $input]
    if {[dict exists $values swing]} {
        foreach entry [dict get $values swing] {
            lassign $entry where value
            set index [lsearch -exact $corners [lindex $where 0]]
            if {$index >= 0 && ![string match *sample* $where]} {
                lappend swing [list $index $value]
            }
        }
    }
    if {[llength $swing] == 0} {
        fail "$input has no swing values"
    }

    set base [file rootname $output]
    write_data $base.swing.dat $swing
    set tics {}
    foreach corner $corners {
        lappend tics "\"$corner\" [llength $tics]"
    }
    gnuplot "$terminal
set output '$output'
set xtics ([join $tics ,])
set xrange \[-0.5:4.5\]
set grid
set key off
set title 'Swing at the buffer outputs'
set ylabel 'mVpp'
set yrange \[0:*\]
plot '$base.swing.dat' using 1:2 with points pt 7 ps 1.2, 400 with lines dt 2 lc rgb 'red'"
    file delete $base.swing.dat
}

# Plot the distribution of the fundamental's quadrature error over the seeds of make mismatch
proc plot_mismatch {input output} {
    global terminal
    lassign [mismatch::strip $input] names rows
    set base [file rootname $output]
    write_data $base.dat $rows
    set tics {}
    foreach name $names {
        regsub {_tune_.*$} $name {} label
        regsub {^(\w+?)_code_(\d+)(\.0)?.*$} $label {\1, code \2} label
        lappend tics "\"$label\" [llength $tics]"
    }
    gnuplot "$terminal
set output '$output'
set xtics ([join $tics ,])
set xrange \[-0.6:[expr {[llength $names] - 0.4}]\]
set yrange \[-3.5:3.5\]
set grid
set key off
set title 'Quadrature error of the fundamental over mismatch seeds, mid tune'
set ylabel 'degrees'
plot '$base.dat' using 1:2 with points pt 7 ps 0.8, 3 with lines dt 2 lc rgb 'red', -3 with lines dt 2 lc rgb 'red'"
    file delete $base.dat
}

# Plot the tank I voltage of one start-up run
proc plot_startup {input output} {
    global terminal
    set table [measure::read_table $input]
    set time [measure::column $table time]
    set tank [measure::column $table ti]
    set rows {}
    foreach t $time v $tank {
        lappend rows [list [expr {$t * 1e9}] $v]
    }
    set base [file rootname $output]
    write_data $base.dat $rows
    gnuplot "$terminal
set output '$output'
set grid
set key off
set title 'Start-up, tank I differential voltage'
set xlabel 'time (ns)'
set ylabel 'V'
set xrange \[0:40\]
plot '$base.dat' using 1:2 with lines lw 1
"
    file delete $base.dat
}

# Plot frequency against vtune for every code, from the lines "grid CODE TUNE F_HZ" that
# model/insphase_grid.sv prints (TUNE from 0 to 1 maps onto 0.2 V to vdd - 0.2 V) and
# its "vdd" line
proc plot_frequency {input output} {
    global terminal
    set rows {}
    set vdd {}
    foreach line [split [string trim [measure::read_text $input]] "\n"] {
        if {[lindex $line 0] eq "vdd" && [llength $line] == 2 && [string is double -strict [lindex $line 1]]} {
            set vdd [lindex $line 1]
            continue
        }
        if {[lindex $line 0] ne "grid"} {
            continue
        }
        if {[llength $line] != 4} {
            error "$input: cannot read line \"$line\""
        }
        foreach field [lrange $line 1 end] {
            if {![string is double -strict $field]} {
                error "$input: \"$field\" is not a number"
            }
        }
        lassign $line - code tune f
        lappend rows [list [expr {int($code)}] $tune [expr {$f / 1e9}]]
    }
    if {[llength $rows] == 0} {
        error "$input holds no grid"
    }
    if {$vdd eq ""} {
        error "$input gives no vdd"
    }
    set base [file rootname $output]
    set plots {}
    foreach code [lsort -integer -unique [lmap row $rows {lindex $row 0}]] {
        write_data $base.$code.dat [lmap row [lsearch -all -inline -index 0 $rows $code] {
            list [expr {0.2 + [lindex $row 1] * ($vdd - 0.4)}] [lindex $row 2]
        }]
        lappend plots "'$base.$code.dat' using 1:2 with lines lw 1.5 title '$code'"
    }
    gnuplot "$terminal
set output '$output'
set grid
set key outside right title 'code'
set title 'Frequency against vtune, model fitted at tt'
set xlabel 'vtune (V)'
set ylabel 'GHz'
plot [join $plots ,], 2.40 with lines dt 2 lc rgb 'black' notitle, 2.48 with lines dt 2 lc rgb 'black' notitle
"
    foreach file [glob -nocomplain $base.*.dat] {
        file delete $file
    }
}

if {[llength $argv] != 3} {
    usage
}
lassign $argv plot input output
puts "datasheet_plots: $plot from $input"

# Check for gnuplot before any data file is written beside the output
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed"
}
if {[catch {
    switch -- $plot {
        corners { plot_corners $input $output }
        startup { plot_startup $input $output }
        frequency { plot_frequency $input $output }
        mismatch { plot_mismatch $input $output }
        default { usage }
    }
} message]} {
    fail $message
}
puts "datasheet_plots: wrote $output"
