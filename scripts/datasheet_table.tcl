# Datasheet electrical table

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot ss_hot ff_cold}

    # Rows of the table: row name, parameter, condition, limit, what was simulated
    variable rows {
        centre_tt {Frequency, code 8, mid tune} {tt} {2.40 to 2.48 GHz} extracted
        quad_centre {Quadrature error, code 8, mid tune} {every corner} {at most 3 deg} extracted
        f_top {Frequency, code 0, minimum tune} {every corner} {at least 2.53 GHz} extracted
        f_bottom {Frequency, code 15, maximum tune} {every corner} {at most 2.35 GHz} extracted
        quad_error {Quadrature error, ends of code and tune} {every corner} {at most 3 deg} extracted
        quad_error_mismatch {Quadrature error of the fundamental with mismatch, codes 0 and 15, mid tune} {tt, 8 fixed seeds} {at most 3 deg} extracted
        quad_sensitivity {Quadrature error with 0.1% more capacitance on tank I alone, code 15, mid tune} {tt} {at most 0.3 deg} extracted
        quad_load_imbalance {Quadrature error with 10 fF more on each Q buffer output alone, code 8, mid tune} {tt and ss_hot} {at most 0.8 deg} extracted
        edge_error {Zero-crossing error with mismatch, worse of rising and falling, codes 0 and 15, mid tune} {tt, 8 fixed seeds} {at most 3 deg} extracted
        swing {Differential swing at each buffer output, into the mixer load} {every corner, ends of code and tune} {at least 400 mVpp} extracted
        supply_current {Supply current} {tt, ends of code and tune} {at most 14 mA} extracted
        startup {Start-up to 90% from a 10 mV kick, code 15, maximum tune} {ss_cold} {at most 100 ns} extracted
        loop_gain {Small-signal loop gain, code 15, maximum tune} {ss_hot and ss_cold} {at least 2} extracted
        body_current {Forward body current, both wells} {ff_hot, codes 0 and 15} {at most 2 uA} extracted
        well_bias_cold {Well above tail} {ss_cold} {0.5 to 0.7 V} extracted
        well_bias_hot {Well above tail} {ff_hot} {at most 0.5 V} extracted
        device_stress {Largest voltage across any thin-oxide device} {every corner, ends of code and tune, oscillating after a kick with the bias settled} {at most 2.0 V} extracted
        code_step_stress {Largest voltage across any thin-oxide device through the code steps} {ff_cold, mid tune, bias settled} {at most 2.0 V} extracted
        code_settling {Frequency within 0.1 step after a code change} {ss_cold, mid tune} {at most 25 ns} extracted
        phase_noise {Phase noise at 1 MHz, Leeson estimate} {every corner, code 8, mid tune} {at most -112 dBc/Hz (stretch)} extracted
        model_agreement {Model against transistors, code 8, mid tune} {every corner} {at most 1%} {model and extracted}
        fine_overlap {Fine-tune overlap of adjacent codes} {every corner} {at least 0.25 step} model
        bandsel_bench {Band-select searches and fault cases that miss, Icarus and Verilator} {17 targets and 11 fault cases, model at every corner} {0} model
        bandsel_reset {Band-select outputs unknown after reset, Icarus} {both clocks running} {0} logic
        flow_setup {Band-select setup slack, routed} {slow and fast, 5% derate} {at least 0 ns} {routed logic}
        flow_hold {Band-select hold slack, routed} {slow and fast, 5% derate} {at least 0 ns} {routed logic}
        flow_drc {Band-select routing violations} {sky130hd, routed} {0} {routed logic}
    }
}

# Read signoff's values.csv into a dict of row -> list of {where value unit netlist}
proc datasheet::read_values {path} {
    set lines [split [string trim [measure::read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is not row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read line \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: value \"$value\" of $row is not a number"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# Format a figure to four significant digits
proc datasheet::figure {value} {
    format %.4g $value
}

# Format a figure with where it was found, unless that is only the typical corner of a
# bench that runs no corner of its own
proc datasheet::placed {value where} {
    if {$where eq "tt"} {
        return [figure $value]
    }
    return "[figure $value] ($where)"
}

# Return {least where greatest where typical} of one row's values
proc datasheet::summary {entries} {
    set least {}
    set greatest {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
        if {[lindex $where 0] eq "tt"} {
            lappend typical $value
        }
    }
    return [list {*}$least {*}$greatest $typical]
}

# Write the table in Markdown
proc datasheet::table {values} {
    variable rows
    set lines {
        "| Parameter | Condition | Min | Typ (tt) | Max | Unit | Limit | From |"
        "|---|---|---|---|---|---|---|---|"
    }
    foreach {row parameter condition limit source} $rows {
        if {![dict exists $values $row]} {
            error "no values of row $row"
        }
        set entries [dict get $values $row]
        lassign [summary $entries] least least_where greatest greatest_where typical
        set unit [lindex $entries 0 2]
        if {[llength $typical] == 0} {
            set typ "-"
        } elseif {[llength $typical] == 1} {
            set typ [figure [lindex $typical 0]]
        } else {
            set typ "[figure [tcl::mathfunc::min {*}$typical]] to [figure [tcl::mathfunc::max {*}$typical]]"
        }
        lappend lines "| $parameter | $condition | [placed $least $least_where] | $typ | [placed $greatest $greatest_where] | $unit | $limit | $source |"
    }
    return [join $lines \n]
}

# Replace the block between the table markers of a document
proc datasheet::replace_block {path text} {
    set document [measure::read_text $path]
    set begin "<!-- electrical table: begin -->"
    set end "<!-- electrical table: end -->"
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} {
        error "$path has no electrical table markers"
    }
    set document "[string range $document 0 [expr {$first + [string length $begin] - 1}]]\n$text\n[string range $document $last end]"
    set handle [open $path w]
    puts -nonewline $handle $document
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/datasheet_table.tcl VALUES.csv DATASHEET.md"
        exit 1
    }
    lassign $argv input output
    puts "datasheet_table: reading $input"
    if {[catch {datasheet::replace_block $output [datasheet::table [datasheet::read_values $input]]} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
    puts "datasheet_table: wrote the table into $output"
}
