# Real-number model fit

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable pi [expr {acos(-1.0)}]

    # Tank inductance a side, read from tank_ind by the bench
    variable inductance {}

    # Frequency of the admittance probe, the centre of the band
    variable probe_hz 2.44e9

    # Varactor sweep, in steps of the tune parameter, reaching past both ends of the tune
    # range because the large-signal average reads the curve a gate swing beyond them
    variable sweep_first -0.375
    variable sweep_last 1.375
    variable sweep_step 0.125

    # Points of the sin^2-weighted average over one cycle of gate swing
    variable swing_points 32

    # Search range of the effective gate swing, in volts
    variable swing_max_v 1.0

    # Measurement window in cycles of vi, as in the lo bench
    variable window_cycles 20

    # Largest frequency change across the window, in percent
    variable frequency_drift_limit_pct 0.02

    # Kick time of the transient decks
    variable kick_s 1e-9

    # Grid that the model prints and the overlap and drift are read from
    variable grid_tunes {0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1}

    # Reference frequency of the swing and current lines
    variable line_reference_hz 2.44e9

    # Model parameters that the fit sets, in the order of the parameter files
    variable parameter_names {
        L_H C_FIX_F C_BIT0_F C_BIT1_F C_BIT2_F C_BIT3_F
        C_VAR_SPAN_F VAR_MID_V VAR_WIDTH_V K_QUAD VDD
        T_START_NS SWING_MVPP SWING_MVPP_PER_GHZ ISUPPLY_MA ISUPPLY_MA_PER_GHZ
    }
}

# Decks

# The four ends and the check point, as {name code tune}
proc model::transient_points {} {
    return {
        {c0_t0 0 0} {c0_t1 0 1} {c15_t0 15 0} {c15_t1 15 1}
        {c8_mid 8 0.5}
    }
}

# Admittance probe points as {name code tune}: the reference, each bit on alone, the tune sweep
proc model::ac_points {} {
    variable sweep_first
    variable sweep_last
    variable sweep_step
    set points {{ref 0 0} {bit0 1 0} {bit1 2 0} {bit2 4 0} {bit3 8 0}}
    set count [expr {round(($sweep_last - $sweep_first) / $sweep_step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set tune [expr {$sweep_first + $index * $sweep_step}]
        lappend points [list var$index 0 $tune]
    }
    return $points
}

# Lines that every deck shares: the corner, the cells and the bench around insphase
proc model::deck_head {title header netlist root} {
    set lines [list "* $title"]
    foreach file [list $header $netlist \
            [file join $root spice insphase.spice] \
            [file join $root benches mixer_load.spice] \
            [file join $root benches setup.spice] \
            [file join $root benches dut.spice]] {
        lappend lines ".include $file"
    }
    return [join $lines \n]
}

# Admittance deck: differential current into tank I, tank Q shorted at AC
# Tank Q is shorted so that its own bank does not reflect into tank I through the
# injection pairs, and the differences between points then hold tank I alone.
proc model::ac_deck {header netlist root} {
    variable probe_hz
    set text [deck_head "Insphase model bench, tank admittance" $header $netlist $root]
    append text "
.param code=0 tune=0
vkip kip 0 0
vkin kin 0 0
vkqp kqp 0 0
vkqn kqn 0 0
iprobe xdut.ti_n xdut.ti_p dc 0 ac 1
cshortq xdut.tq_p xdut.tq_n 1u

.control
set num_threads=1
"
    foreach point [ac_points] {
        lassign $point name code tune
        append text "alterparam code=$code
alterparam tune=$tune
reset
ac lin 1 $probe_hz $probe_hz
let c_$name = imag(1/(v(xdut.ti_p)-v(xdut.ti_n)))/(2*pi*$probe_hz)
print c_$name >> admittance.txt
"
    }
    append text ".endc\n.end\n"
    return $text
}

# Transient deck at one point, kicked on tank I as the lo bench kicks
proc model::transient_deck {header netlist root code tune tstop} {
    set text [deck_head "Insphase model bench, code $code, tune $tune" $header $netlist $root]
    append text "
.param code=$code tune=$tune

* Kick of about 10 mV differential on tank I at 1 ns
vkip kip 0 pwl(0 0 1n 0 1.1n 1.7)
vkin kin 0 pwl(0 0 1n 0 1.1n -1.7)
vkqp kqp 0 0
vkqn kqn 0 0

.options reltol=1e-4 method=gear klu
.control
set num_threads=1
save loi_p loi_n loq_p loq_n xdut.ti_p xdut.ti_n xdut.tq_p xdut.tq_n i(vdd) i(vref)
tran 4p $tstop 0 4p
let vi = v(loi_p)-v(loi_n)
let vq = v(loq_p)-v(loq_n)
let ti = v(xdut.ti_p)-v(xdut.ti_n)
let tq = v(xdut.tq_p)-v(xdut.tq_n)
let isup = -i(vdd)+i(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vi vq ti tq isup
.endc
.end
"
    return $text
}

# Admittance

# Differential capacitance of each probe point, from the lines that print wrote
proc model::read_admittance {path} {
    set values [measure::read_values $path]
    set result [dict create]
    foreach point [ac_points] {
        set name [lindex $point 0]
        if {![dict exists $values c_$name]} {
            error "$path: no value for point $name"
        }
        dict set result $name [dict get $values c_$name]
    }
    return $result
}

# Bit weights and the varactor sweep a side, from the differential capacitances
# A side carries twice the differential capacitance, and every difference is taken
# against the reference point, which cancels the inductor and the pairs.
proc model::tank_parts {differential vdd} {
    set reference [dict get $differential ref]
    set bits {}
    foreach bit {0 1 2 3} {
        set weight [expr {2.0 * ([dict get $differential bit$bit] - $reference)}]
        if {$weight <= 0} {
            error [format "bit %d adds %.3g F, not a positive capacitance" $bit $weight]
        }
        lappend bits $weight
    }

    set sweep {}
    foreach point [ac_points] {
        lassign $point name code tune
        if {![string match var* $name]} continue
        lappend sweep [list [expr {0.2 + $tune * ($vdd - 0.4)}] \
            [expr {2.0 * ([dict get $differential $name] - $reference)}]]
    }
    return [dict create bits $bits sweep [lsort -real -index 0 $sweep]]
}

# Varactor

# Small-signal capacitance at a gate voltage, linear between sweep points and held past the ends
proc model::sweep_value {sweep v} {
    if {$v <= [lindex $sweep 0 0]} {
        return [lindex $sweep 0 1]
    }
    if {$v >= [lindex $sweep end 0]} {
        return [lindex $sweep end 1]
    }
    set previous [lindex $sweep 0]
    foreach point [lrange $sweep 1 end] {
        if {$v <= [lindex $point 0]} {
            lassign $previous v0 c0
            lassign $point v1 c1
            return [expr {$c0 + ($c1 - $c0) * ($v - $v0) / ($v1 - $v0)}]
        }
        set previous $point
    }
}

# Capacitance at the fundamental under a gate swing of amplitude volts about v
# For v + A cos(theta), the fundamental charge gives C = (2/pi) * integral over 0..pi of
# C(v + A cos(theta)) sin^2(theta), taken here at the midpoints of equal steps.
proc model::large_signal {sweep v amplitude} {
    variable pi
    variable swing_points
    set sum 0.0
    for {set index 0} {$index < $swing_points} {incr index} {
        set theta [expr {($index + 0.5) * $pi / $swing_points}]
        set sum [expr {$sum + [sweep_value $sweep [expr {$v + $amplitude * cos($theta)}]] \
            * sin($theta) ** 2}]
    }
    return [expr {2.0 * $sum / $swing_points}]
}

proc model::tanh_capacitance {span mid width v} {
    return [expr {0.5 * $span * (1.0 + tanh(($v - $mid) / $width))}]
}

# Least-squares line y = a + b x, as {a b}
proc model::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line: need two or more points in equal lists"
    }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set moment 0.0
    set spread 0.0
    foreach x $xs y $ys {
        set moment [expr {$moment + ($x - $x_mean) * ($y - $y_mean)}]
        set spread [expr {$spread + ($x - $x_mean) ** 2}]
    }
    if {$spread <= 0} {
        error "line: points have no spread"
    }
    set slope [expr {$moment / $spread}]
    return [list [expr {$y_mean - $slope * $x_mean}] $slope]
}

# Tanh through a curve of {v c} points, as {span mid width offset}
# Mid and width are searched on a grid and then on a finer one around the best,
# with offset and span solved by least squares at each.
proc model::fit_tanh {curve} {
    set vs [lmap point $curve {lindex $point 0}]
    set cs [lmap point $curve {lindex $point 1}]
    set low [lindex $vs 0]
    set high [lindex $vs end]
    set best {}
    foreach {step reach} {0.01 {} 0.0005 0.01} {
        if {$reach eq ""} {
            set mids [range $low $high $step]
            set widths [range 0.02 1.5 $step]
        } else {
            lassign $best - mid0 width0
            set mids [range [expr {$mid0 - $reach}] [expr {$mid0 + $reach}] $step]
            set widths [range [expr {max($width0 - $reach, 0.005)}] [expr {$width0 + $reach}] $step]
        }
        foreach mid $mids {
            foreach width $widths {
                set shape [lmap v $vs {expr {0.5 * (1.0 + tanh(($v - $mid) / $width))}}]
                if {[catch {line $shape $cs} coefficients]} continue
                lassign $coefficients offset span
                set error 0.0
                foreach x $shape c $cs {
                    set error [expr {$error + ($offset + $span * $x - $c) ** 2}]
                }
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error $mid $width $span $offset]
                }
            }
        }
    }
    lassign $best - mid width span offset
    return [list $span $mid $width $offset]
}

proc model::range {first last step} {
    set values {}
    set count [expr {int(floor(($last - $first) / $step + 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$first + $index * $step}]
    }
    return $values
}

# Fit

proc model::bank_capacitance {bits code} {
    set total 0.0
    foreach bit {0 1 2 3} weight $bits {
        if {($code >> $bit) & 1} {
            set total [expr {$total + $weight}]
        }
    }
    return $total
}

proc model::vtune {tune vdd} {
    return [expr {0.2 + $tune * ($vdd - 0.4)}]
}

# Check the four ends are each given once and fall as code and tune rise, as a dict name -> {code tune f}
proc model::check_ends {ends} {
    set by_name [dict create]
    foreach end $ends {
        lassign $end code tune frequency
        set name c${code}_t$tune
        if {$name ni {c0_t0 c0_t1 c15_t0 c15_t1}} {
            error "end run at code $code, tune $tune is not one of the four ends"
        }
        if {[dict exists $by_name $name]} {
            error "end run at code $code, tune $tune given twice"
        }
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "end run at code $code, tune $tune has no frequency"
        }
        dict set by_name $name $frequency
    }
    foreach name {c0_t0 c0_t1 c15_t0 c15_t1} {
        if {![dict exists $by_name $name]} {
            error "no end run $name"
        }
    }

    # Capacitance rises with code and tune, so the frequency must fall with both
    foreach {higher lower} {c0_t0 c0_t1 c15_t0 c15_t1 c0_t0 c15_t0 c0_t1 c15_t1} {
        if {[dict get $by_name $higher] <= [dict get $by_name $lower]} {
            error "end runs out of order: $higher at [dict get $by_name $higher] Hz is not above $lower at [dict get $by_name $lower] Hz"
        }
    }
    return $by_name
}

# Linear fit of 1/f^2 = p0 + p1 * C over the ends, as {p0 p1 relative_errors}
proc model::fit_inverse_square {capacitances frequencies} {
    set ys [lmap f $frequencies {expr {1.0 / ($f * $f)}}]
    lassign [line $capacitances $ys] p0 p1
    set errors [lmap c $capacitances y $ys {expr {($p0 + $p1 * $c - $y) / $y}}]
    return [list $p0 $p1 $errors]
}

# Inductance of each side of tank_ind, from its L elements, which must agree
proc model::tank_inductance {path} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set values {}
    set inside 0
    foreach line [split [measure::read_text $path] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq "tank_ind"}] }
            .ends { set inside 0 }
            l* {
                if {!$inside} continue
                if {[llength $words] != 4
                        || ![regexp {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)h?$} [lindex $words 3] -> mantissa unit]
                        || ![string is double -strict $mantissa]} {
                    error "$path: inductor line \"[string trim $line]\" has no plain value"
                }
                lappend values [expr {$mantissa * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
            }
        }
    }
    if {[llength $values] != 2} {
        error "$path: tank_ind has [llength $values] inductors, expected one a side"
    }
    if {abs([lindex $values 0] - [lindex $values 1]) > 1e-6 * [lindex $values 0]} {
        error "$path: the two sides of tank_ind differ, [join $values { and }] H"
    }
    return [lindex $values 0]
}

# Tank parameters from the bit weights, the varactor sweep and the four end runs
# The gate swing is searched so that the sin^2-weighted varactor fits the ends best.
# A tanh is then fitted to that large-signal curve over the tune range, and the slope
# and intercept of 1/f^2 against capacitance give K_QUAD and C_FIX_F.
proc model::fit {parts ends vdd} {
    variable inductance
    variable pi
    variable swing_max_v

    set frequencies [check_ends $ends]
    set bits [dict get $parts bits]
    set sweep [dict get $parts sweep]
    set names {c0_t0 c0_t1 c15_t0 c15_t1}
    set points {{0 0} {0 1} {15 0} {15 1}}
    set measured [lmap name $names {dict get $frequencies $name}]

    # Search the gate swing, coarse then fine
    set best {}
    foreach {step reach} {0.01 {} 0.0005 0.01} {
        if {$reach eq ""} {
            set swings [range 0.0 $swing_max_v $step]
        } else {
            set swing0 [lindex $best 1]
            set swings [range [expr {max($swing0 - $reach, 0.0)}] [expr {$swing0 + $reach}] $step]
        }
        foreach swing $swings {
            set capacitances [lmap point $points {
                lassign $point code tune
                expr {[bank_capacitance $bits $code] + [large_signal $sweep [vtune $tune $vdd] $swing]}
            }]
            lassign [fit_inverse_square $capacitances $measured] p0 p1 errors
            set error [tcl::mathop::+ {*}[lmap e $errors {expr {$e * $e}}]]
            if {$best eq "" || $error < [lindex $best 0]} {
                set best [list $error $swing]
            }
        }
    }
    set swing [lindex $best 1]

    # Tanh through the large-signal curve over the tune range
    set curve {}
    foreach tune [range 0.0 1.0 0.025] {
        set v [vtune $tune $vdd]
        lappend curve [list $v [large_signal $sweep $v $swing]]
    }
    lassign [fit_tanh $curve] span mid width offset
    set tanh_error 0.0
    foreach point $curve {
        lassign $point v c
        set tanh_error [expr {max($tanh_error, abs($offset + [tanh_capacitance $span $mid $width $v] - $c))}]
    }

    # Slope and intercept with the tanh in place
    set capacitances [lmap point $points {
        lassign $point code tune
        expr {[bank_capacitance $bits $code] + [tanh_capacitance $span $mid $width [vtune $tune $vdd]]}
    }]
    lassign [fit_inverse_square $capacitances $measured] p0 p1
    if {$p1 <= 0} {
        error "frequency does not fall as capacitance rises"
    }
    set c_fix [expr {$p0 / $p1}]
    if {$c_fix <= 0} {
        error [format "fixed capacitance comes out at %.3g F" $c_fix]
    }
    set k_quad [expr {sqrt(4.0 * $pi * $pi * $inductance / $p1)}]

    set params [dict create L_H $inductance C_FIX_F $c_fix K_QUAD $k_quad VDD $vdd \
        C_VAR_SPAN_F $span VAR_MID_V $mid VAR_WIDTH_V $width]
    foreach bit {0 1 2 3} weight $bits {
        dict set params C_BIT${bit}_F $weight
    }
    return [dict create params $params swing_v $swing tanh_error_f $tanh_error]
}

# Steady frequency of the model's equation
proc model::frequency {params code vtune} {
    variable pi
    set bits [lmap bit {0 1 2 3} {dict get $params C_BIT${bit}_F}]
    set capacitance [expr {[dict get $params C_FIX_F] + [bank_capacitance $bits $code] \
        + [tanh_capacitance [dict get $params C_VAR_SPAN_F] [dict get $params VAR_MID_V] \
            [dict get $params VAR_WIDTH_V] $vtune]}]
    return [expr {[dict get $params K_QUAD] / (2.0 * $pi * sqrt([dict get $params L_H] * $capacitance))}]
}

# Lines of a figure against frequency over the ends, as {value_at_reference slope_per_ghz}
proc model::frequency_line {frequencies values} {
    variable line_reference_hz
    set offsets [lmap f $frequencies {expr {($f - $line_reference_hz) / 1e9}}]
    return [line $offsets $values]
}

# Transient runs

# Figures of one transient record, failing on a window that has not settled
proc model::measure_run {path} {
    variable window_cycles
    variable frequency_drift_limit_pct
    variable kick_s

    set table [measure::read_table $path]
    foreach name {time vi vq ti tq isup} {
        set $name [measure::column $table $name]
    }
    lassign [measure::window $time $vi $window_cycles] tstart tstop

    # Check the envelope and the frequency are flat across the window
    measure::check_envelope $table {ti tq} $tstart $tstop
    lassign [measure::fit_line [measure::cycle_frequencies $time $vi $tstart $tstop]] slope level
    set drift [expr {100.0 * $slope * ($tstop - $tstart) / $level}]
    if {abs($drift) > $frequency_drift_limit_pct} {
        error [format "window not settled: frequency drifts by %+.3g%%, limit %g%%" \
            $drift $frequency_drift_limit_pct]
    }

    set swing_i [measure::pp $time $vi $tstart $tstop]
    set swing_q [measure::pp $time $vq $tstart $tstop]
    return [dict create \
        f_hz [measure::frequency $time $vi $tstart] \
        swing_mvpp [expr {1e3 * min($swing_i, $swing_q)}] \
        isupply_ma [expr {1e3 * [measure::mean $time $isup $tstart $tstop]}] \
        t90_ns [expr {1e9 * [measure::t90 $time $ti $kick_s]}] \
        tank_amp_v [expr {[measure::pp $time $ti $tstart $tstop] / 2.0}]]
}

# Model grid

# Read the grid that the driver prints, as a dict {code tune} -> Hz, and its check point
proc model::read_grid {path} {
    variable grid_tunes
    set text [measure::read_text $path]
    set grid [dict create]
    set point {}
    set number $measure::number
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[regexp "^grid (\\d+) (${number}) (${number})\$" $line -> code tune hertz]} {
            set key [list $code [expr {double($tune)}]]
            if {[dict exists $grid $key]} {
                error "$path line $line_number: grid point $key given twice"
            }
            dict set grid $key $hertz
        } elseif {[regexp "^point (${number}) (${number}) (${number})\$" $line -> hertz swing supply]} {
            set point [dict create f_hz $hertz swing_mvpp $swing isupply_ma $supply]
        } elseif {[regexp "^vdd (${number})\$" $line]} {
            # The supply, for plots of the grid against vtune
        } else {
            error "$path line $line_number: not a grid or point line"
        }
    }
    for {set code 0} {$code < 16} {incr code} {
        foreach tune $grid_tunes {
            set key [list $code [expr {double($tune)}]]
            if {![dict exists $grid $key]} {
                error "$path: no grid point at code $code, tune $tune"
            }
            if {[dict get $grid $key] <= 0} {
                error "$path: grid point at code $code, tune $tune is not a frequency"
            }
        }
    }
    if {$point eq ""} {
        error "$path: no point line"
    }
    return [dict create grid $grid point $point]
}

proc model::grid_value {grid code tune} {
    return [dict get $grid [list $code [expr {double($tune)}]]]
}

# Worst fine-tune overlap of adjacent codes in steps, as {steps lower_code}
# Code k+1 reaches up to f(k+1, tune 0) and code k down to f(k, tune 1); their gap is
# divided by the step between the codes at mid tune.
proc model::overlap_steps {grid} {
    set worst {}
    for {set code 0} {$code < 15} {incr code} {
        set next [expr {$code + 1}]
        set step [expr {[grid_value $grid $code 0.5] - [grid_value $grid $next 0.5]}]
        if {$step <= 0} {
            error "code $next is not below code $code at mid tune"
        }
        set overlap [expr {([grid_value $grid $next 0] - [grid_value $grid $code 1]) / $step}]
        if {$worst eq "" || $overlap < [lindex $worst 0]} {
            set worst [list $overlap $code]
        }
    }
    return $worst
}

# Largest distance between two grids in percent of the first
proc model::drift_pct {fresh committed} {
    if {[lsort [dict keys $fresh]] ne [lsort [dict keys $committed]]} {
        error "the grids have different points"
    }
    set worst 0.0
    dict for {key hertz} $fresh {
        set worst [expr {max($worst, 100.0 * abs([dict get $committed $key] - $hertz) / $hertz)}]
    }
    return $worst
}

# Parameter files

proc model::macro_name {corner} {
    return INSPHASE_PARAMS_[string toupper $corner]
}

# Text of a parameter file from a dict of every parameter
proc model::params_text {corner params generator} {
    variable parameter_names
    set overrides {}
    foreach name $parameter_names {
        if {![dict exists $params $name]} {
            error "no value for parameter $name"
        }
        lappend overrides [format ".%s(%.9g)" $name [dict get $params $name]]
    }
    set text "// Insphase model parameters, corner $corner\n"
    append text "// Generated by make model-params ($generator) from the model bench. Do not edit.\n"
    append text "`define [macro_name $corner] \\\n    [join $overrides ", \\\n    "]\n"
    return $text
}

# Parameters of a parameter file, checked against the corner's macro and the full list
proc model::read_params {path corner} {
    variable parameter_names
    set text [measure::read_text $path]
    set macro [macro_name $corner]
    set joined [string map [list "\\\n" " "] $text]
    set body {}
    foreach line [split $joined \n] {
        if {[regexp "^`define $macro\\s+(.*)\$" $line -> body]} break
    }
    if {$body eq ""} {
        error "$path: no macro $macro"
    }
    set params [dict create]
    foreach item [split $body ,] {
        if {![regexp "^\\s*\\.(\\w+)\\(\\s*(${measure::number})\\s*\\)\\s*\$" $item -> name value]} {
            error "$path: garbled override \"[string trim $item]\""
        }
        dict set params $name $value
    }
    foreach name $parameter_names {
        if {![dict exists $params $name]} {
            error "$path: no parameter $name"
        }
    }
    if {[dict size $params] != [llength $parameter_names]} {
        error "$path: unknown parameters among [dict keys $params]"
    }
    return $params
}
