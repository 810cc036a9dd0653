# Model fit and model tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model_fit.tcl]

source [file join $root tests helpers.tcl]

# Known tank, a side
set known [dict create L_H 2.5e-9 C_FIX_F 1.25e-12 K_QUAD 1.02 VDD 1.8 \
    C_BIT0_F 50e-15 C_BIT1_F 100e-15 C_BIT2_F 200e-15 C_BIT3_F 400e-15 \
    C_VAR_SPAN_F 100e-15 VAR_MID_V 1.0 VAR_WIDTH_V 0.5]
set model::inductance [dict get $known L_H]

# Inductance of tank_ind

# Write a tank_ind file with the given inductor lines
proc tank_file {name lines} {
    set path [file join [run_dir tank_$name] tank_ind.spice]
    write_text $path "* Tank\n.subckt tank_ind p n ct\n[join $lines \n]\n.ends tank_ind\n"
    return $path
}

foreach {label lines expected} {
    "4 nH with a suffix" {{lp p xp 4n} {rp xp ct 7.665} {ln n xn 4n} {rn xn ct 7.665}} 4e-9
    "2.5 nH as an exponent" {{lp p xp 2.5e-9} {ln n xn 2.5e-9}} 2.5e-9
    "3.5 nH with a unit" {{Lp p xp 3.5nH} {Ln n xn 3.5NH}} 3.5e-9
} {
    case "tank_inductance reads $label" {
        expect_near "inductance" [model::tank_inductance [tank_file ok $lines]] $expected 1e-15
    }
}

foreach {label lines pattern} {
    "sides that differ" {{lp p xp 4n} {ln n xn 3.5n}} "*differ*"
    "one side only" {{lp p xp 4n} {rp xp ct 7.665}} "*1 inductors*"
    "no plain value" {{lp p xp {l_value}} {ln n xn 4n}} "*no plain value*"
} {
    case "tank_inductance fails on $label" {
        expect_failure $label $pattern {model::tank_inductance [tank_file bad $lines]}
    }
}

case "tank_inductance fails on a missing file" {
    expect_error "missing" {model::tank_inductance [file join [run_dir tank_missing] tank_ind.spice]}
}

case "tank_inductance reads the tank that insphase uses" {
    set value [model::tank_inductance [file join $root spice tank_ind.spice]]
    if {$value < 1e-9 || $value > 10e-9} {
        error "spice/tank_ind.spice gives $value H"
    }
}

proc known_bits {} {
    lmap bit {0 1 2 3} {dict get $::known C_BIT${bit}_F}
}

proc known_varactor {v} {
    model::tanh_capacitance [dict get $::known C_VAR_SPAN_F] [dict get $::known VAR_MID_V] \
        [dict get $::known VAR_WIDTH_V] $v
}

# Differential capacitance the admittance deck would print at each point, with the inductor's term
proc known_admittance {} {
    set omega [expr {2.0 * $::pi * $model::probe_hz}]
    set inductor [expr {1.0 / ($omega * $omega * 2.0 * [dict get $::known L_H])}]
    set lines {}
    foreach point [model::ac_points] {
        lassign $point name code tune
        set side [expr {[dict get $::known C_FIX_F] + [model::bank_capacitance [known_bits] $code] \
            + [known_varactor [model::vtune $tune 1.8]]}]
        lappend lines [format "c_%s = %.9e" $name [expr {$side / 2.0 - $inductor}]]
    }
    return [join $lines \n]
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc known_parts {} {
    set path [write_file admittance.txt [known_admittance]]
    model::tank_parts [model::read_admittance $path] 1.8
}

# Frequency of the known tank with its varactor averaged over a gate swing
proc known_frequency {parts code tune swing} {
    set v [model::vtune $tune 1.8]
    set capacitance [expr {[dict get $::known C_FIX_F] + [model::bank_capacitance [known_bits] $code] \
        + [known_varactor 0.2] + [model::large_signal [dict get $parts sweep] $v $swing]}]
    expr {[dict get $::known K_QUAD] / (2.0 * $::pi * sqrt([dict get $::known L_H] * $capacitance))}
}

proc known_ends {parts swing} {
    lmap point {{0 0} {0 1} {15 0} {15 1}} {
        lassign $point code tune
        list $code $tune [known_frequency $parts $code $tune $swing]
    }
}

proc relative {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# Grid of {code tune} -> Hz with a given fine-tune gap before each code, in steps
proc overlap_grid {overlaps} {
    set grid [dict create]
    set step 25e6
    set span_default 1.8
    for {set code 0} {$code < 16} {incr code} {
        set mid [expr {2.6e9 - $code * $step}]
        foreach tune $model::grid_tunes {
            dict set grid [list $code [expr {double($tune)}]] [expr {$mid + (0.5 - $tune) * $span_default * $step}]
        }
    }

    # Widen code k's lower reach so that the pair k, k+1 overlaps by the given steps
    dict for {code overlap} $overlaps {
        set next [expr {$code + 1}]
        set top_next [dict get $grid [list $next 0.0]]
        dict set grid [list $code 1.0] [expr {$top_next - $overlap * $step}]
    }
    return $grid
}

proc grid_text {grid} {
    set lines {}
    dict for {key hertz} $grid {
        lassign $key code tune
        lappend lines [format "grid %d %.3f %.9e" $code $tune $hertz]
    }
    lappend lines "point 2.4e9 750 8.8"
    join $lines \n
}

# Record of a kicked LO: envelope rising with tau from the kick, frequency moving by drift_pct over the record
proc lo_amplitude {final tau t} {
    expr {$t < 1e-9 ? 0.0 : $final * (1.0 - exp(-($t - 1e-9) / $tau))}
}

proc lo_phase {frequency drift_pct duration t} {
    expr {2.0 * $::pi * $frequency * ($t + 0.5 * $drift_pct / 100.0 * $t * $t / $duration)}
}

proc lo_signal {final tau frequency drift_pct duration lag_deg t} {
    expr {[lo_amplitude $final $tau $t] \
        * sin([lo_phase $frequency $drift_pct $duration $t] - $lag_deg * $::pi / 180.0)}
}

proc lo_record {name tau {drift_pct 0.0}} {
    set duration 30e-9
    set f 2.4e9
    set wave [sample [list \
        vi [list lo_signal 0.4 $tau $f $drift_pct $duration 0] \
        vq [list lo_signal 0.4 $tau $f $drift_pct $duration 90] \
        ti [list lo_signal 0.55 $tau $f $drift_pct $duration 0] \
        tq [list lo_signal 0.55 $tau $f $drift_pct $duration 90] \
        isup [list constant 8.5e-3]] $duration 4e-12]
    set dir [run_dir $name]
    write_table [file join $dir wave.txt] $wave
    return [file join $dir wave.txt]
}

# Parameters of the model for a compiled test, from the known tank
proc known_params {} {
    set params $::known
    dict set params T_START_NS 5.0
    dict set params SWING_MVPP 750.0
    dict set params SWING_MVPP_PER_GHZ 200.0
    dict set params ISUPPLY_MA 8.8
    dict set params ISUPPLY_MA_PER_GHZ -0.1
    return $params
}

# Tank parts

case "tank_parts returns the known bit weights and varactor sweep" {
    set parts [known_parts]
    foreach weight [dict get $parts bits] expected [known_bits] {
        expect_near "bit weight" [relative $weight $expected] 0 1e-6
    }
    foreach point [dict get $parts sweep] {
        lassign $point v c
        expect_near "varactor at $v V" $c [expr {[known_varactor $v] - [known_varactor 0.2]}] 1e-18
    }
}

case "read_admittance fails on a missing point" {
    expect_error "missing" {model::read_admittance [file join $cases model_admittance_missing.txt]}
}

case "read_admittance fails on a garbled line" {
    expect_error "garbled" {model::read_admittance [file join $cases model_admittance_garbled.txt]}
}

case "read_admittance fails on a missing file" {
    expect_error "missing file" {model::read_admittance [file join $cases no_such_admittance.txt]}
}

case "tank_parts fails on a bit that takes capacitance away" {
    set values [model::read_admittance [write_file admittance.txt [known_admittance]]]
    dict set values bit2 [expr {[dict get $values ref] - 1e-15}]
    expect_error "negative bit" {model::tank_parts $values 1.8}
}

# Fit

case "fit returns the known tank with no gate swing and f_error near 0" {
    set parts [known_parts]
    set fit [model::fit $parts [known_ends $parts 0.0] 1.8]
    set params [dict get $fit params]
    expect_near "K_QUAD" [relative [dict get $params K_QUAD] 1.02] 0 2e-3
    expect_near "C_FIX_F" [relative [dict get $params C_FIX_F] 1.25e-12] 0 5e-3
    foreach bit {0 1 2 3} {
        expect_near "C_BIT${bit}_F" [relative [dict get $params C_BIT${bit}_F] [dict get $::known C_BIT${bit}_F]] 0 1e-6
    }
    expect_near "C_VAR_SPAN_F" [relative [dict get $params C_VAR_SPAN_F] 100e-15] 0 0.03
    expect_near "VAR_MID_V" [dict get $params VAR_MID_V] 1.0 0.02
    expect_near "VAR_WIDTH_V" [dict get $params VAR_WIDTH_V] 0.5 0.03
    expect_near "gate swing" [dict get $fit swing_v] 0.0 0.02
    set truth [known_frequency $parts 8 0.5 0.0]
    set error_pct [expr {100.0 * [relative [model::frequency $params 8 [model::vtune 0.5 1.8]] $truth]}]
    expect_near "f_error_pct" $error_pct 0 0.02
}

case "fit finds a large gate swing and keeps code 8 at mid tune within 0.1%" {
    set parts [known_parts]
    set fit [model::fit $parts [known_ends $parts 0.4] 1.8]
    expect_near "gate swing" [dict get $fit swing_v] 0.4 0.02
    set truth [known_frequency $parts 8 0.5 0.4]
    set params [dict get $fit params]
    expect_near "f_error" [relative [model::frequency $params 8 [model::vtune 0.5 1.8]] $truth] 0 1e-3
    foreach end [known_ends $parts 0.4] {
        lassign $end code tune hertz
        expect_near "residual at code $code, tune $tune" \
            [relative [model::frequency $params $code [model::vtune $tune 1.8]] $hertz] 0 1e-3
    }
}

case "fit fails on end runs with their codes swapped" {
    set parts [known_parts]
    set ends [known_ends $parts 0.0]
    set swapped [list [lreplace [lindex $ends 0] 0 0 15] [lindex $ends 1] \
        [lreplace [lindex $ends 2] 0 0 0] [lindex $ends 3]]
    expect_error "swapped codes" {model::fit $parts $swapped 1.8}
}

case "fit fails on end runs with their tunes swapped" {
    set parts [known_parts]
    set ends [known_ends $parts 0.0]
    set swapped [list [lreplace [lindex $ends 0] 1 1 1] [lreplace [lindex $ends 1] 1 1 0] \
        [lindex $ends 2] [lindex $ends 3]]
    expect_error "swapped tunes" {model::fit $parts $swapped 1.8}
}

case "fit fails on a missing or repeated end run" {
    set parts [known_parts]
    set ends [known_ends $parts 0.0]
    expect_error "missing" {model::fit $parts [lrange $ends 0 2] 1.8}
    expect_error "repeated" {model::fit $parts [lreplace $ends 3 3 [lindex $ends 2]] 1.8}
    expect_error "no frequency" {model::fit $parts [lreplace $ends 3 3 {15 1 garbled}] 1.8}
}

case "frequency_line returns a known line" {
    lassign [model::frequency_line {2.34e9 2.54e9 2.44e9} {700 740 720}] value slope
    expect_near "value at 2.44 GHz" $value 720 1e-9
    expect_near "slope" $slope 200 1e-9
}

# Overlap and drift

case "overlap_steps finds the worst pair low in the grid" {
    set grid [overlap_grid {2 0.31 9 0.6}]
    lassign [model::overlap_steps $grid] steps code
    expect_equal "pair" $code 2
    expect_near "overlap" $steps 0.31 1e-6
}

case "overlap_steps finds the worst pair high in the grid" {
    set grid [overlap_grid {2 0.6 12 0.12}]
    lassign [model::overlap_steps $grid] steps code
    expect_equal "pair" $code 12
    expect_near "overlap" $steps 0.12 1e-6
}

case "overlap_steps reads a gap as negative overlap" {
    lassign [model::overlap_steps [overlap_grid {7 -0.4}]] steps code
    expect_equal "pair" $code 7
    expect_near "overlap" $steps -0.4 1e-6
}

case "overlap_steps fails when a code is not below the one before" {
    set grid [overlap_grid {}]
    dict set grid {5 0.5} [expr {[dict get $grid {4 0.5}] + 1e6}]
    expect_error "code order" {model::overlap_steps $grid}
}

case "drift_pct finds the largest distance wherever it is" {
    set grid [overlap_grid {}]
    foreach key [list {0 0.0} {15 1.0}] {
        set moved $grid
        dict set moved $key [expr {[dict get $grid $key] * 1.003}]
        dict set moved {8 0.5} [expr {[dict get $grid {8 0.5}] * 0.999}]
        expect_near "drift with $key moved" [model::drift_pct $grid $moved] 0.3 1e-6
    }
    dict unset moved {3 0.5}
    expect_error "different points" {model::drift_pct $grid $moved}
}

case "read_grid reads the driver's lines and its point" {
    set grid [overlap_grid {3 0.5}]
    set result [model::read_grid [write_file grid.txt [grid_text $grid]]]
    expect_near "grid point" [model::grid_value [dict get $result grid] 3 1] [dict get $grid {3 1.0}] 1
    expect_near "point" [dict get $result point f_hz] 2.4e9 1
}

case "read_grid fails on a missing point, a repeated point or a garbled line" {
    set text [grid_text [overlap_grid {}]]
    set lines [split $text \n]
    expect_error "missing" {model::read_grid [write_file grid.txt [join [lrange $lines 1 end] \n]]}
    expect_error "repeated" {model::read_grid [write_file grid.txt [join [linsert $lines 0 [lindex $lines 0]] \n]]}
    expect_error "garbled" {model::read_grid [file join $cases model_grid_garbled.txt]}
    expect_error "no point" {model::read_grid [write_file grid.txt [join [lrange $lines 0 end-1] \n]]}
}

# Parameter files

case "params_text and read_params round trip" {
    set text [model::params_text ss_cold [known_params] test]
    expect_equal "title" [lindex [split $text \n] 0] "// Insphase model parameters, corner ss_cold"
    set params [model::read_params [write_file ss_cold.svh $text] ss_cold]
    dict for {name value} [known_params] {
        expect_near $name [relative [dict get $params $name] $value] 0 1e-8
    }
}

case "read_params fails on a missing, garbled or foreign parameter file" {
    expect_error "missing" {model::read_params [file join $cases no_such_params.svh] tt}
    expect_error "garbled" {model::read_params [file join $cases model_params_garbled.svh] tt}
    expect_error "other corner" {model::read_params [file join $cases model_params_ff_hot.svh] tt}
    expect_error "short" {model::read_params [file join $cases model_params_short.svh] tt}
}

# Transient records

case "measure_run reads a settled record" {
    set figures [model::measure_run [lo_record settled 2e-9]]
    expect_near "frequency" [dict get $figures f_hz] 2.4e9 2.4e3
    expect_near "swing" [dict get $figures swing_mvpp] 800 2
    expect_near "supply" [dict get $figures isupply_ma] 8.5 1e-6
    expect_near "t90" [dict get $figures t90_ns] [expr {2.0 * log(10.0)}] 0.15
    expect_near "tank amplitude" [dict get $figures tank_amp_v] 0.55 0.002
}

case "measure_run fails on an envelope still growing" {
    expect_error "growing" {model::measure_run [lo_record growing 15e-9]}
    if {![string match "window not settled*" [catch {model::measure_run [lo_record growing 15e-9]} message; set message]]} {
        error "message \"$message\" does not say the window has not settled"
    }
}

case "measure_run fails on a frequency that drifts" {
    expect_error "drifting" {model::measure_run [lo_record drifting 2e-9 0.5]}
}

case "measure_run fails on a missing record" {
    expect_error "missing" {model::measure_run [file join $scratch no_such_wave.txt]}
}

# Compiled model

# Compile the model with a parameter dict and a test top, run it, and return its output
proc run_model {simulator name params top} {
    set dir [run_dir $name]
    set handle [open [file join $dir params.svh] w]
    puts $handle [model::params_text tt $params test]
    puts $handle "`define MODEL_PARAMS `INSPHASE_PARAMS_TT"
    close $handle
    file copy -force [file join $dir params.svh] [file join $dir model_params.svh]
    set sources [list [file join $::root model insphase.sv] [file join $::root $top]]
    set module [file rootname [file tail $top]]
    if {$simulator eq "icarus"} {
        exec iverilog -g2012 -I $dir -o [file join $dir run.vvp] {*}$sources 2>@1
        return [exec vvp -n [file join $dir run.vvp]]
    }
    exec verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -I$dir \
        --Mdir [file join $dir obj] --top-module $module {*}$sources 2>@1
    return [exec [file join $dir obj V$module]]
}

proc output_value {output name} {
    if {![regexp -line "^$name (\\S+)" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

case "Icarus model frequency grid equals the fit's own equation" {
    set params [known_params]
    set grid [dict get [model::read_grid [write_file grid.txt \
        [run_model icarus grid $params model/insphase_grid.sv]]] grid]
    foreach key {{0 0.0} {8 0.5} {15 1.0} {5 0.25}} {
        lassign $key code tune
        expect_near "code $code, tune $tune" \
            [relative [model::grid_value $grid $code $tune] [model::frequency $params $code [model::vtune $tune 1.8]]] 0 1e-8
    }
}

# Output of the edge test, compiled once a simulator
set edge_outputs [dict create]
proc edge_output {simulator} {
    if {![dict exists $::edge_outputs $simulator]} {
        dict set ::edge_outputs $simulator \
            [run_model $simulator edges_$simulator [known_params] tests/insphase_model_tb.sv]
    }
    return [dict get $::edge_outputs $simulator]
}

foreach simulator {icarus verilator} {
    case "$simulator: lo_div is LO/32 and I leads Q by a quarter period" {
        set output [edge_output $simulator]
        set period [output_value $output lo_period_ns]
        expect_near "LO period" $period [expr {1e9 / [output_value $output steady_hz]}] 1e-5
        expect_near "lo_div period" [output_value $output div_period_ns] [expr {32.0 * $period}] 1e-4
        expect_near "Q lag" [output_value $output q_lag_ns] [expr {0.25 * $period}] 1e-5
        expect_near "first edge after T_START_NS" [output_value $output first_i_rise_ns] 5.0 1e-6
    }

    case "$simulator: the divider-only model draws the same lo_div edges" {
        set output [edge_output $simulator]
        if {[regexp -line {^div_edge_count_mismatch} $output]} {
            error "the two copies draw different numbers of lo_div edges"
        }
        expect_near "lo_div edges after the changes" [expr {[output_value $output div_edges] > 40}] 1 0
        expect_near "largest edge difference" [output_value $output div_edge_difference_ns] 0 1e-6
        expect_equal "full-rate edges of the divider-only copy" [output_value $output slow_full_rate_edges] 0
        regexp -line {^f_after_change_hz (\S+) (\S+)} $output -> full slow
        expect_near "f_hz" $slow $full 0
        expect_equal "outputs after en falls" [lindex [regexp -inline -line {^disabled (\S+) (\S+)} $output] 1] 000
    }
}

case "the five committed parameter files read and run together at code 8, mid tune" {
    set params_dir [file join $root model params]
    foreach corner {tt ss_cold ff_hot ss_hot ff_cold} {
        model::read_params [file join $params_dir $corner.svh] $corner
    }
    set dir [run_dir params_together]
    exec iverilog -g2012 -I $params_dir -o [file join $dir run.vvp] \
        [file join $root model insphase.sv] [file join $root tests insphase_params_tb.sv] 2>@1
    set output [exec vvp -n [file join $dir run.vvp]]
    set lines [regexp -all -inline -line {^corner \d+ \S+ \S+ \S+$} $output]
    expect_equal "corners that ran" [llength $lines] 5
    foreach line $lines {
        lassign $line - index hertz swing supply
        if {$hertz < 2.2e9 || $hertz > 2.7e9 || $swing < 400 || $supply <= 0 || $supply > 14} {
            error "corner $index at code 8, mid tune gives $hertz Hz, $swing mVpp, $supply mA"
        }
    }
}

puts "test_model: done"
