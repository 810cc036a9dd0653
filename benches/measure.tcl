# Waveform measurements

namespace eval measure {
    # Fewest whole cycles any cycle-based figure accepts
    variable min_cycles 3

    # Share of the record taken as settled, and the envelope spread allowed in it
    variable tail_fraction 0.2
    variable settle_tolerance 0.03

    # Early growth window, from a multiple of the kick level to a share of the final amplitude
    # A core with a loop gain near 3 starts to limit at about a tenth of its final amplitude.
    variable growth_start_factor 3.0
    variable growth_stop_fraction 0.1

    # Fewest whole cycles in the growth window, and the largest difference between the growth
    # rates of its two halves as a share of the whole window's rate
    variable growth_min_cycles 4
    variable growth_bend_limit 0.2

    # Largest change across a measurement window, and largest bend off its fitted line,
    # before the window counts as unsettled
    # Across 20 cycles (about 8 ns), 2 mV leaves a well that recovers with a time constant
    # of 45 ns about 10 mV short of its final value. A slower recovery passes with a larger error.
    variable envelope_drift_limit_pct 1.0
    variable well_drift_limit_mv 2.0

    # Least mean vector length of the per-cycle lags before Q counts as unlocked
    variable min_lag_coherence 0.9

    # Least share of a signal's AC power at the carrier and its harmonics before it counts
    # as unlocked. A sine gives 1 and a square wave 0.95, while a Q that slips a quarter cycle
    # across the window keeps 0.81, because its power spreads off the harmonics of I's period.
    variable min_carrier_share 0.9
    variable carrier_harmonics 7

    # Thin-oxide stress groups that every deck with stress columns writes
    variable stress_groups {stress_sw stress_inj stress_cas stress_buf stress_bank stress_var}

    # Largest misfit, in cycles, of a window that counts as a whole number of cycles
    variable whole_cycle_tolerance 0.01

    variable pi [expr {acos(-1.0)}]

    # Number field of a table or value file
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Tables

# Read a wrdata table (header of names, first column time) into a dict of columns
proc measure::read_table {path} {
    return [read_columns $path time]
}

# Read a whole file, failing when it is missing
proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read a wrdata table whose first column, named first_column, must increase
proc measure::read_columns {path first_column} {
    return [parse_columns [read_text $path] $path $first_column]
}

# Parse the text of a wrdata table read from path
proc measure::parse_columns {text path first_column} {
    variable number

    set number_field "^${number}\$"
    set number_row "^\\s*(?:${number}(?:\\s+|\$))*\$"
    set header {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }

        # Parse the header
        if {$header eq ""} {
            if {[catch {llength $line}]} {
                error "$path line $line_number: garbled header"
            }
            foreach name $line {
                if {[string is double -strict $name]} {
                    error "$path line $line_number: no header line of column names"
                }
            }
            if {[lindex $line 0] ne $first_column} {
                error "$path line $line_number: first column is [lindex $line 0], not $first_column"
            }
            if {[llength [lsort -unique $line]] != [llength $line]} {
                error "$path line $line_number: repeated column name"
            }
            set header $line
            set width [llength $header]
            continue
        }

        # Check one data row
        # The pattern admits plain decimal numbers only, because string is double also takes nan, inf and hex.
        if {![regexp $number_row $line]} {
            set field [lsearch -inline -not -regexp [regexp -all -inline {\S+} $line] $number_field]
            error "$path line $line_number: non-numeric field \"$field\""
        }
        set count [llength $line]
        if {$count != $width} {
            error "$path line $line_number: $count fields, header has $width"
        }
        lappend rows $line
    }

    if {$header eq ""} {
        error "$path is empty"
    }
    if {[llength $rows] < 2} {
        error "$path has [llength $rows] data rows, need at least 2"
    }

    # Split into columns
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns [lmap row $rows {lindex $row $index}]
    }

    # Reject values that overflow a double
    # Only a three-digit exponent can overflow, so the slow scan is skipped without one.
    if {[regexp {[eE][-+]?[0-9]{3}} $text]} {
        foreach column $columns name $header {
            set high [tcl::mathfunc::max {*}$column]
            set low [tcl::mathfunc::min {*}$column]
            if {$high == Inf || $low == -Inf} {
                error "$path column $name: value out of range"
            }
        }
    }

    # Check the first column increases
    set previous {}
    set row 0
    foreach value [lindex $columns 0] {
        incr row
        if {$previous ne "" && $value <= $previous} {
            error "$path data row $row: $first_column $value does not increase"
        }
        set previous $value
    }

    set table [dict create]
    foreach name $header column $columns {
        dict set table $name $column
    }
    return $table
}

# Fetch a column by name or fail with the names on offer
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Read "name = number" lines, as ngspice print writes them, into a dict
proc measure::read_values {path} {
    variable number
    set text [measure::read_text $path]

    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        # Skip blank lines and the notes that a post script prints beside its figures
        if {[string trim $line] eq "" || [regexp {^\w+_post: } $line]} {
            continue
        }
        if {![regexp "^\\s*(\\w+)\\s*=\\s*(${number})\\s*\$" $line -> name value]} {
            error "$path line $line_number: not a \"name = number\" line"
        }
        if {[dict exists $values $name]} {
            error "$path line $line_number: $name given twice"
        }
        if {abs($value) == Inf} {
            error "$path line $line_number: $name out of range"
        }
        dict set values $name $value
    }

    if {[dict size $values] == 0} {
        error "$path is empty"
    }
    return $values
}

# Helpers

proc measure::check_lengths {t v} {
    if {[llength $t] != [llength $v]} {
        error "time has [llength $t] points, signal has [llength $v]"
    }
    if {[llength $t] < 2} {
        error "signal has fewer than 2 points"
    }
}

# Keep the part of a signal inside [tstart, tstop], ends interpolated
proc measure::slice {t v tstart {tstop {}}} {
    check_lengths $t $v
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$tstop eq "" || $tstop > $last} {
        set tstop $last
    }
    if {$tstart < $first} {
        set tstart $first
    }
    if {$tstart >= $tstop} {
        error "empty window from $tstart to $tstop s (record ends at $last s)"
    }

    set times {}
    set values {}
    set previous_time {}
    foreach time $t value $v {
        if {$previous_time ne ""} {
            # Add the window ends where they fall between samples
            foreach edge [list $tstart $tstop] {
                if {$edge > $previous_time && $edge < $time} {
                    lappend times $edge
                    lappend values [expr {$previous_value + ($value - $previous_value) \
                        * ($edge - $previous_time) / ($time - $previous_time)}]
                }
            }
        }
        if {$time >= $tstart && $time <= $tstop} {
            lappend times $time
            lappend values $value
        }
        set previous_time $time
        set previous_value $value
    }
    return [list $times $values]
}

# Zero crossings as {index time}, index being the first sample past the crossing
proc measure::crossing_points {t v edge} {
    check_lengths $t $v
    if {$edge ni {rising falling both}} {
        error "edge must be rising, falling or both, not $edge"
    }
    set rising [expr {$edge ne "falling"}]
    set falling [expr {$edge ne "rising"}]

    set points {}
    set index 0
    foreach time $t value $v {
        if {$index > 0} {
            if {($rising && $previous_value < 0 && $value >= 0)
                    || ($falling && $previous_value > 0 && $value <= 0)} {
                set crossing [expr {$previous_time + ($time - $previous_time) \
                    * $previous_value / ($previous_value - $value)}]
                lappend points [list $index $crossing]
            }
        }
        set previous_time $time
        set previous_value $value
        incr index
    }
    return $points
}

# Refine a sampled extremum with a parabola through its neighbours
proc measure::vertex {t v index} {
    set value [lindex $v $index]
    set time [lindex $t $index]
    if {$index < 1 || $index >= [llength $v] - 1} {
        return [list $time $value]
    }
    lassign [lrange $t [expr {$index - 1}] [expr {$index + 1}]] x0 x1 x2
    lassign [lrange $v [expr {$index - 1}] [expr {$index + 1}]] y0 y1 y2
    set slope01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($slope12 - $slope01) / ($x2 - $x0)}]
    if {$curvature == 0} {
        return [list $time $value]
    }
    set top [expr {($x0 + $x1) / 2.0 - $slope01 / (2.0 * $curvature)}]
    if {$top < $x0 || $top > $x2} {
        return [list $time $value]
    }
    set refined [expr {$y0 + $slope01 * ($top - $x0) + $curvature * ($top - $x0) * ($top - $x1)}]
    return [list $top $refined]
}

proc measure::count_cycles {crossings what} {
    variable min_cycles
    set cycles [expr {[llength $crossings] - 1}]
    if {$cycles < $min_cycles} {
        error "$what: [expr {max($cycles, 0)}] whole cycles, need at least $min_cycles"
    }
    return $cycles
}

# Edges and frequency

proc measure::crossings {t v {edge rising}} {
    return [lmap point [crossing_points $t $v $edge] {lindex $point 1}]
}

proc measure::crossings_after {t v tstart {edge rising}} {
    return [lmap time [crossings $t $v $edge] {
        if {$time < $tstart} continue
        set time
    }]
}

# Window of the last whole cycles, as {tstart tstop} on rising crossings
proc measure::window {t v cycles} {
    set rising [crossings $t $v rising]
    set available [expr {[llength $rising] - 1}]
    if {$available < $cycles} {
        error "[expr {max($available, 0)}] whole cycles in the record, need $cycles"
    }
    return [list [lindex $rising end-$cycles] [lindex $rising end]]
}

proc measure::frequency {t v tstart} {
    set rising [crossings_after $t $v $tstart]
    set cycles [count_cycles $rising frequency]
    return [expr {$cycles / ([lindex $rising end] - [lindex $rising 0])}]
}

# Frequency of every whole cycle between rising crossings in [tstart, tstop], as {time frequency}
proc measure::cycle_frequencies {t v tstart tstop} {
    set rising [lmap time [crossings_after $t $v $tstart] {
        if {$time > $tstop} break
        set time
    }]
    count_cycles $rising "cycle frequencies"
    return [lmap start [lrange $rising 0 end-1] stop [lrange $rising 1 end] {
        list [expr {($start + $stop) / 2.0}] [expr {1.0 / ($stop - $start)}]
    }]
}

# Seconds from tstep until {time value} points stay within band of final
# The crossing of the band edge is interpolated between the last point outside and the next.
proc measure::settle_time {points final band tstep} {
    set outside -1
    set index 0
    foreach point $points {
        if {abs([lindex $point 1] - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $points] - 1} {
        error "settle time: still outside the band at the last point"
    }
    lassign [lindex $points $outside] time_out value_out
    lassign [lindex $points [expr {$outside + 1}]] time_in value_in
    set error_out [expr {abs($value_out - $final)}]
    set error_in [expr {abs($value_in - $final)}]
    set crossing [expr {$time_out + ($time_in - $time_out) \
        * ($error_out - $band) / ($error_out - $error_in)}]
    return [expr {max($crossing - $tstep, 0.0)}]
}

# Code changes

# Steps of a code column that rests on whole numbers between edges, as a list of {time from to}
# A level counts only once the code has rested on it for dwell seconds, because a fast edge
# over several codes passes close to the whole numbers in between. The step time is where
# the code passes halfway between the two levels.
proc measure::code_steps {t code {dwell 0.5e-9} {tolerance 0.1}} {
    check_lengths $t $code

    # Runs of samples resting on one level, as {level first last}
    set runs {}
    set index 0
    set current {}
    foreach value $code {
        set nearest [expr {round($value)}]
        if {abs($value - $nearest) > $tolerance} {
            set nearest {}
        }
        if {$nearest ne "" && $current ne "" && $nearest == [lindex $current 0]} {
            lset current 2 $index
        } else {
            if {$current ne ""} {
                lappend runs $current
            }
            set current {}
            if {$nearest ne ""} {
                set current [list $nearest $index $index]
            }
        }
        incr index
    }
    if {$current ne ""} {
        lappend runs $current
    }
    set last [expr {[llength $code] - 1}]
    set runs [lmap run $runs {
        lassign $run level first final
        if {[lindex $t $final] - [lindex $t $first] < $dwell && $first > 0 && $final < $last} continue
        set run
    }]

    if {[llength $runs] == 0 || [lindex $runs 0 1] != 0} {
        error "code starts at [lindex $code 0], between levels"
    }
    if {[lindex $runs end 2] != $last} {
        error "code ends at [lindex $code end], between levels"
    }

    # Place each change of level at its halfway crossing
    set steps {}
    foreach previous [lrange $runs 0 end-1] next [lrange $runs 1 end] {
        set from [lindex $previous 0]
        set to [lindex $next 0]
        if {$from == $to} {
            continue
        }
        set half [expr {($from + $to) / 2.0}]
        set crossing {}
        for {set k [lindex $previous 2]} {$k < [lindex $next 1]} {incr k} {
            set v0 [expr {[lindex $code $k] - $half}]
            set v1 [expr {[lindex $code [expr {$k + 1}]] - $half}]
            if {$v0 * $v1 <= 0 && $v0 != $v1} {
                set t0 [lindex $t $k]
                set t1 [lindex $t [expr {$k + 1}]]
                set crossing [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
                break
            }
        }
        if {$crossing eq ""} {
            error "code goes from $from to $to without passing halfway"
        }
        lappend steps [list $crossing $from $to]
    }
    return $steps
}

# Phase

# Lag of vq behind vi in degrees from their rising or falling crossings, averaged on the circle,
# in [0, 360)
proc measure::lag_deg {t vi vq tstart {edge rising}} {
    variable pi
    variable min_cycles
    variable min_lag_coherence

    if {$edge ni {rising falling}} {
        error "lag: edge must be rising or falling, not $edge"
    }
    set edges_i [crossings_after $t $vi $tstart $edge]
    set edges_q [crossings_after $t $vq $tstart $edge]
    count_cycles $edges_i "lag, I"
    if {[llength $edges_q] == 0} {
        error "lag: Q has no $edge crossing"
    }

    # Sum one unit vector per I cycle
    set sum_cos 0.0
    set sum_sin 0.0
    set count 0
    set next 0
    foreach start [lrange $edges_i 0 end-1] stop [lrange $edges_i 1 end] {
        while {$next < [llength $edges_q] && [lindex $edges_q $next] < $start} {
            incr next
        }
        if {$next >= [llength $edges_q]} {
            break
        }
        set angle [expr {2.0 * $pi * ([lindex $edges_q $next] - $start) / ($stop - $start)}]
        set sum_cos [expr {$sum_cos + cos($angle)}]
        set sum_sin [expr {$sum_sin + sin($angle)}]
        incr count
    }
    if {$count < $min_cycles} {
        error "lag: $count cycles with a Q edge, need at least $min_cycles"
    }

    # Refuse a lag that drifts, as when Q is not locked to I
    set coherence [expr {hypot($sum_cos, $sum_sin) / $count}]
    if {$coherence < $min_lag_coherence} {
        error [format "lag: Q is not locked to I (lag coherence %.3f)" $coherence]
    }

    return [wrap_deg [expr {atan2($sum_sin, $sum_cos) * 180.0 / $pi}]]
}

# Angle in degrees folded into [0, 360)
proc measure::wrap_deg {angle} {
    set angle [expr {fmod($angle + 360.0, 360.0)}]
    if {$angle < 0.0} {
        set angle [expr {$angle + 360.0}]
    }
    if {$angle >= 360.0} {
        set angle 0.0
    }
    return $angle
}

# Whole cycles of v in [tstart, tstop], failing unless the window holds a whole number of them
proc measure::whole_cycles {t v tstart tstop} {
    variable min_cycles
    variable whole_cycle_tolerance

    set span [expr {$tstop - $tstart}]
    if {$span <= 0} {
        error "empty window from $tstart to $tstop s"
    }
    set edges [window_edges $t $v $tstart $tstop]
    if {[llength $edges] < 2} {
        error "window from $tstart to $tstop s holds [llength $edges] rising crossings, need 2"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set cycles [expr {$span / $period}]
    set whole [expr {round($cycles)}]
    if {abs($cycles - $whole) > $whole_cycle_tolerance} {
        error [format "window holds %.3f cycles, not a whole number" $cycles]
    }
    if {$whole < $min_cycles} {
        error "window holds $whole whole cycles, need at least $min_cycles"
    }
    return $whole
}

# Fundamental of v at frequency over [tstart, tstop] as {amplitude phase_deg}, so that
# v is near amplitude * cos(2 pi frequency (t - tstart) + phase) plus harmonics
# Each segment between samples is integrated exactly as a straight line, so the uneven
# steps of a transient add no phase error of their own.
proc measure::fundamental {t v frequency tstart tstop} {
    variable pi
    lassign [slice $t $v $tstart $tstop] times values
    set omega [expr {2.0 * $pi * $frequency}]

    set real 0.0
    set imag 0.0
    set previous_time {}
    foreach time $times value $values {
        set angle [expr {$omega * ($time - $tstart)}]
        set cos_now [expr {cos($angle)}]
        set sin_now [expr {sin($angle)}]
        if {$previous_time ne ""} {
            # Integrate v exp(-j omega t) over the segment: j/omega [v e] + slope/omega^2 [e]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set step_real [expr {$value * $cos_now - $previous_value * $previous_cos}]
            set step_imag [expr {-$value * $sin_now + $previous_value * $previous_sin}]
            set real [expr {$real - $step_imag / $omega \
                + $slope * ($cos_now - $previous_cos) / ($omega * $omega)}]
            set imag [expr {$imag + $step_real / $omega \
                - $slope * ($sin_now - $previous_sin) / ($omega * $omega)}]
        }
        set previous_time $time
        set previous_value $value
        set previous_cos $cos_now
        set previous_sin $sin_now
    }

    set scale [expr {2.0 / ([lindex $times end] - [lindex $times 0])}]
    set real [expr {$real * $scale}]
    set imag [expr {$imag * $scale}]
    return [list [expr {hypot($real, $imag)}] [expr {atan2($imag, $real) * 180.0 / $pi}]]
}

# Share of the AC power of v in [tstart, tstop] at frequency and its harmonics
proc measure::carrier_share {t v frequency tstart tstop} {
    variable carrier_harmonics
    set level [mean $t $v $tstart $tstop]
    set power [mean $t [lmap value $v {expr {($value - $level) ** 2}}] $tstart $tstop]
    if {$power <= 0} {
        error "fundamental: signal is flat"
    }
    set carried 0.0
    for {set harmonic 1} {$harmonic <= $carrier_harmonics} {incr harmonic} {
        set amplitude [lindex [fundamental $t $v [expr {$harmonic * $frequency}] $tstart $tstop] 0]
        set carried [expr {$carried + $amplitude * $amplitude / 2.0}]
    }
    return [expr {$carried / $power}]
}

# Lag of the fundamental of vq behind that of vi in degrees, in [0, 360), over the same
# whole cycles of vi in [tstart, tstop]
proc measure::fundamental_lag_deg {t vi vq tstart tstop} {
    variable min_carrier_share

    set cycles [whole_cycles $t $vi $tstart $tstop]
    set frequency [expr {$cycles / ($tstop - $tstart)}]
    set phases [dict create]
    foreach name {I Q} v [list $vi $vq] {
        lassign [fundamental $t $v $frequency $tstart $tstop] amplitude phase
        set share [carrier_share $t $v $frequency $tstart $tstop]

        # Refuse a signal whose power is not at the carrier, as when Q is not locked to I
        if {$share < $min_carrier_share} {
            error [format "fundamental: %s carries %.3f of its power at the carrier and its harmonics, need %.2f" \
                $name $share $min_carrier_share]
        }
        dict set phases $name $phase
    }
    return [wrap_deg [expr {[dict get $phases I] - [dict get $phases Q]}]]
}

# Signed deviation of a lag from 90 degrees, in (-180, 180]
proc measure::quadrature_deviation {lag} {
    set deviation [expr {$lag - 90.0}]
    if {$deviation > 180.0} {
        set deviation [expr {$deviation - 360.0}]
    } elseif {$deviation <= -180.0} {
        set deviation [expr {$deviation + 360.0}]
    }
    return $deviation
}

# Deviation of a lag from 90 degrees, 0 to 180
proc measure::phase_error_deg {lag} {
    return [expr {abs([quadrature_deviation $lag])}]
}

# Amplitude

# Peak-to-peak as the mean over whole cycles of each cycle's own peak-to-peak
# The per-cycle mean is used instead of the raw max-min to keep one odd cycle from setting the figure.
proc measure::pp {t v tstart {tstop {}}} {
    set cycles [cycle_pp $t $v $tstart $tstop]
    set total 0.0
    foreach point $cycles {
        set total [expr {$total + [lindex $point 1]}]
    }
    return [expr {$total / [llength $cycles]}]
}

# Peak-to-peak of every whole cycle as a list of {time pp}, time being the cycle's middle
# Cycles are cut at crossings of the window's mid level, so a DC offset is allowed.
proc measure::cycle_pp {t v tstart {tstop {}}} {
    lassign [slice $t $v $tstart $tstop] times values
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high == $low} {
        error "pp: signal is flat"
    }
    set mid [expr {($high + $low) / 2.0}]
    set centred [lmap value $values {expr {$value - $mid}}]

    set points [crossing_points $times $centred rising]
    count_cycles $points pp

    # Refine each cycle's peaks
    set result {}
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        set cycle [lrange $centred [lindex $first 0] [expr {[lindex $second 0] - 1}]]
        set top [expr {[lindex $first 0] + [lsearch -exact -real $cycle [tcl::mathfunc::max {*}$cycle]]}]
        set bottom [expr {[lindex $first 0] + [lsearch -exact -real $cycle [tcl::mathfunc::min {*}$cycle]]}]
        set swing [expr {[lindex [vertex $times $centred $top] 1] \
            - [lindex [vertex $times $centred $bottom] 1]}]
        lappend result [list [expr {([lindex $first 1] + [lindex $second 1]) / 2.0}] $swing]
    }
    return $result
}

proc measure::max_abs {t v tstart {tstop {}}} {
    return [lindex [peak_abs $t $v $tstart $tstop] 1]
}

# Largest |v| in [tstart, tstop] and the first time it is reached, as {time peak}
proc measure::peak_abs {t v tstart {tstop {}}} {
    lassign [slice $t $v $tstart $tstop] times values
    set magnitudes [lmap value $values {expr {abs($value)}}]
    set peak [tcl::mathfunc::max {*}$magnitudes]
    return [list [lindex $times [lsearch -exact -real $magnitudes $peak]] $peak]
}

proc measure::minimum {t v tstart {tstop {}}} {
    lassign [slice $t $v $tstart $tstop] times values
    return [tcl::mathfunc::min {*}$values]
}

# Time-weighted mean by the trapezoid rule
proc measure::mean {t v tstart {tstop {}}} {
    lassign [slice $t $v $tstart $tstop] times values
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Settled windows

# Mean of a slow level over each cycle between successive edges, as a list of {time mean}
# Whole cycles of the carrier cancel the ripple that the tank puts on bias nodes.
proc measure::cycle_means {t v edges} {
    variable min_cycles
    if {[llength $edges] < $min_cycles + 1} {
        error "cycle means: [expr {max([llength $edges] - 1, 0)}] whole cycles, need at least $min_cycles"
    }
    lassign [slice $t $v [lindex $edges 0] [lindex $edges end]] times values
    set result {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend result [list [expr {($start + $stop) / 2.0}] [mean $times $values $start $stop]]
    }
    return $result
}

# Least-squares line through {time value} points, as {slope mean largest_residual}
proc measure::fit_line {points} {
    variable min_cycles
    set count [llength $points]
    if {$count < $min_cycles} {
        error "line fit: $count points, need at least $min_cycles"
    }
    set time_sum 0.0
    set value_sum 0.0
    foreach point $points {
        lassign $point time value
        set time_sum [expr {$time_sum + $time}]
        set value_sum [expr {$value_sum + $value}]
    }
    set time_mean [expr {$time_sum / $count}]
    set value_mean [expr {$value_sum / $count}]

    set moment 0.0
    set spread 0.0
    foreach point $points {
        lassign $point time value
        set moment [expr {$moment + ($time - $time_mean) * ($value - $value_mean)}]
        set spread [expr {$spread + ($time - $time_mean) ** 2}]
    }
    if {$spread <= 0} {
        error "line fit: points have no spread in time"
    }
    set slope [expr {$moment / $spread}]

    set residual 0.0
    foreach point $points {
        lassign $point time value
        set residual [expr {max($residual, abs($value - $value_mean - $slope * ($time - $time_mean)))}]
    }
    return [list $slope $value_mean $residual]
}

# Change of {time value} points across span seconds, from their fitted line
proc measure::drift {points span} {
    return [expr {[lindex [fit_line $points] 0] * $span}]
}

# Change of the per-cycle peak-to-peak across the window, in percent of its mean
proc measure::envelope_drift_pct {t v tstart tstop} {
    lassign [fit_line [cycle_pp $t $v $tstart $tstop]] slope level
    return [expr {100.0 * $slope * ($tstop - $tstart) / $level}]
}

# Largest distance of the per-cycle peak-to-peak from its fitted line, in percent of its mean
# A window centred on an overshoot of the envelope has no slope, so its bend is checked too.
proc measure::envelope_bend_pct {t v tstart tstop} {
    lassign [fit_line [cycle_pp $t $v $tstart $tstop]] slope level residual
    return [expr {100.0 * $residual / $level}]
}

# Edges of a reference's rising crossings over a window given by two of them
proc measure::window_edges {t reference tstart tstop} {
    set slack [expr {($tstop - $tstart) * 1e-6}]
    return [lmap time [crossings_after $t $reference $tstart] {
        if {$time > $tstop + $slack} break
        set time
    }]
}

# Change of a level across the window, from its mean over each cycle of a reference
proc measure::level_drift {t v reference tstart tstop} {
    set points [cycle_means $t $v [window_edges $t $reference $tstart $tstop]]
    return [drift $points [expr {$tstop - $tstart}]]
}

# Largest distance of a level's per-cycle means from their fitted line
proc measure::level_bend {t v reference tstart tstop} {
    set points [cycle_means $t $v [window_edges $t $reference $tstart $tstop]]
    return [lindex [fit_line $points] 2]
}

# Worst drift of columns as {name drift}, failing when a drift or a bend passes the limit
# Each measure is a command prefix called with the column's time and values appended.
proc measure::check_flat {table names prefix drift_measure bend_measure limit unit} {
    set t [column $table time]
    set drifts [dict create]
    foreach name $names {
        set v [column $table $name]
        set drift [{*}$drift_measure $t $v]
        set bend [{*}$bend_measure $t $v]
        if {abs($drift) > $limit} {
            error [format "window not settled: %s%s drifts by %+.3g%s, limit %g%s" \
                $prefix $name $drift $unit $limit $unit]
        }
        if {$bend > $limit} {
            error [format "window not settled: %s%s bends %.3g%s off a straight line, limit %g%s" \
                $prefix $name $bend $unit $limit $unit]
        }
        dict set drifts $name $drift
    }
    return [largest_magnitude $drifts]
}

# Worst envelope drift of tank columns as {name percent}
proc measure::check_envelope {table names tstart tstop} {
    variable envelope_drift_limit_pct
    return [check_flat $table $names "envelope of " \
        [list measure::envelope_window_pct drift $tstart $tstop] \
        [list measure::envelope_window_pct bend $tstart $tstop] $envelope_drift_limit_pct %]
}

# Worst drift of well columns in mV as {name millivolts}
proc measure::check_wells {table names reference tstart tstop} {
    variable well_drift_limit_mv
    return [check_flat $table $names "" \
        [list measure::level_window_mv drift $reference $tstart $tstop] \
        [list measure::level_window_mv bend $reference $tstart $tstop] $well_drift_limit_mv " mV"]
}

# Envelope drift or bend in percent, with the time and values last
proc measure::envelope_window_pct {kind tstart tstop t v} {
    return [envelope_${kind}_pct $t $v $tstart $tstop]
}

# Level drift or bend in mV, with the time and values last
proc measure::level_window_mv {kind reference tstart tstop t v} {
    return [expr {[level_$kind $t $v $reference $tstart $tstop] * 1e3}]
}

# Entry of a dict of signed values with the largest magnitude, as {name value}
proc measure::largest_magnitude {values} {
    set name [lindex [most [dict map {key value} $values {expr {abs($value)}}]] 0]
    return [list $name [dict get $values $name]]
}

# Spectra

# Peak of a sampled response as {x y}, refined with a parabola through its neighbours
proc measure::peak {x y} {
    check_lengths $x $y
    set index [lsearch -exact -real $y [tcl::mathfunc::max {*}$y]]
    if {$index == 0 || $index == [llength $y] - 1} {
        error "peak at [lindex $x $index], the edge of the record"
    }
    return [vertex $x $y $index]
}

# Nearest points either side of the peak where y falls below level, as {low high}
proc measure::band_edges {x y level} {
    check_lengths $x $y
    set highest [tcl::mathfunc::max {*}$y]
    if {$highest < $level} {
        error "response peaks at $highest, below $level"
    }
    set top [lsearch -exact -real $y $highest]
    set edges {}
    foreach {side step} {low -1 high 1} {
        set index $top
        while {[lindex $y $index] >= $level} {
            incr index $step
            if {$index < 0 || $index >= [llength $y]} {
                error "response stays above $level on the $side side of the peak"
            }
        }

        # Interpolate between the last point above and the first below
        set inside [expr {$index - $step}]
        lassign [list [lindex $x $inside] [lindex $y $inside]] x0 y0
        lassign [list [lindex $x $index] [lindex $y $index]] x1 y1
        lappend edges [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
    }
    return $edges
}

# Resonance of an impedance magnitude as {frequency peak quality}, Q from the 3 dB bandwidth
proc measure::resonance {frequency magnitude} {
    lassign [peak $frequency $magnitude] centre top
    lassign [band_edges $frequency $magnitude [expr {$top / sqrt(2.0)}]] low high
    return [list $centre $top [expr {$centre / ($high - $low)}]]
}

# Index of the first point at or past x, failing outside the record
proc measure::bracket {x at} {
    if {$at < [lindex $x 0] || $at > [lindex $x end]} {
        error "$at is outside the record from [lindex $x 0] to [lindex $x end]"
    }
    set index 1
    while {[lindex $x $index] < $at} {
        incr index
    }
    return $index
}

# Value of a spectrum at x, interpolated on log-log axes
proc measure::interpolate_log {x y at} {
    check_lengths $x $y
    set index [bracket $x $at]
    lassign [lrange $x [expr {$index - 1}] $index] x0 x1
    lassign [lrange $y [expr {$index - 1}] $index] y0 y1
    if {$at == $x0} {
        return $y0
    }
    if {$at == $x1} {
        return $y1
    }
    if {$x0 <= 0 || $y0 <= 0 || $y1 <= 0} {
        error "log interpolation at $at needs positive values, has $y0 and $y1 at $x0 and $x1"
    }
    set share [expr {log($at / $x0) / log($x1 / $x0)}]
    return [expr {exp(log($y0) + $share * log($y1 / $y0))}]
}

# Device stress

# End of the kick in seconds, as the deck writes it into kick.txt, failing unless it falls
# from the record's start tfirst to before tlimit, the start of what
proc measure::kick_end {path tfirst tlimit what} {
    set values [read_values $path]
    if {![dict exists $values kick_end]} {
        error "$path has no kick_end"
    }
    set kick_end [dict get $values kick_end]
    if {$kick_end < $tfirst || $kick_end >= $tlimit} {
        error [format "the kick ends at %.4g ns, not between the record's start and %s at %.4g ns" \
            [expr {$kick_end * 1e9}] $what [expr {$tlimit * 1e9}]]
    }
    return $kick_end
}

# Peak of every stress group in [tstart, tstop] as a dict of column -> {time peak}
# A missing group fails, and a stress column outside the groups is measured too.
proc measure::stress_peaks {table tstart {tstop {}}} {
    variable stress_groups
    set time [column $table time]
    set extra [lmap name [dict keys $table stress_*] {
        if {$name in $stress_groups} continue
        set name
    }]
    set peaks [dict create]
    foreach name [concat $stress_groups $extra] {
        dict set peaks $name [peak_abs $time [column $table $name] $tstart $tstop]
    }
    return $peaks
}

# Stress figures from stress_peaks, as {figures group}: stress_peak_v, the time of that peak in
# ns and each group's peak, and the group that holds the peak
proc measure::stress_figures {peaks} {
    set values [dict map {name point} $peaks {lindex $point 1}]
    lassign [most $values] group peak
    set figures [list \
        stress_peak_v $peak \
        stress_peak_ns [expr {[lindex [dict get $peaks $group] 0] * 1e9}]]
    dict for {name value} $values {
        lappend figures ${name}_v $value
    }
    return [list $figures $group]
}

# Selection

proc measure::least {values} {
    return [pick $values <]
}

proc measure::most {values} {
    return [pick $values >]
}

proc measure::pick {values order} {
    if {[dict size $values] == 0} {
        error "nothing to choose from"
    }
    set best {}
    dict for {name value} $values {
        if {$best eq "" || [tcl::mathop::$order $value [lindex $best 1]]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Start-up

# Peak |v| of every half cycle between zero crossings, as a list of {time peak}
proc measure::envelope {t v} {
    set points [crossing_points $t $v both]
    set magnitude [lmap value $v {expr {abs($value)}}]
    set result {}
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        set start [lindex $first 0]
        set half [lrange $magnitude $start [expr {[lindex $second 0] - 1}]]
        set top [expr {$start + [lsearch -exact -real $half [tcl::mathfunc::max {*}$half]]}]
        lappend result [vertex $t $magnitude $top]
    }
    return $result
}

# Settled envelope level, the mean over the tail of the record
proc measure::final_amplitude {t v} {
    variable tail_fraction
    variable settle_tolerance

    set first [lindex $t 0]
    set last [lindex $t end]
    set tail_start [expr {$last - $tail_fraction * ($last - $first)}]
    set tail [lmap point [envelope $t $v] {
        if {[lindex $point 0] < $tail_start} continue
        lindex $point 1
    }]
    if {[llength $tail] < 4} {
        error "final amplitude: [llength $tail] half cycles in the last [expr {$tail_fraction * 100}]% of the record"
    }

    set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    set spread [expr {([tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]) / $final}]
    if {$spread > $settle_tolerance} {
        error [format "final amplitude: envelope not settled, varies by %.1f%% over the tail" \
            [expr {$spread * 100}]]
    }
    return $final
}

# Seconds from the kick until the envelope first reaches 90% of its final level
proc measure::t90 {t v tkick} {
    if {$tkick < [lindex $t 0] || $tkick >= [lindex $t end]} {
        error "t90: kick at $tkick s is outside the record"
    }
    set target [expr {0.9 * [final_amplitude $t $v]}]

    set previous {}
    foreach point [envelope $t $v] {
        lassign $point time peak
        if {$time <= $tkick} {
            continue
        }
        if {$peak >= $target} {
            if {$previous eq ""} {
                return [expr {$time - $tkick}]
            }

            # Interpolate between envelope points
            lassign $previous previous_time previous_peak
            set crossing [expr {$previous_time + ($time - $previous_time) \
                * ($target - $previous_peak) / ($peak - $previous_peak)}]
            return [expr {$crossing - $tkick}]
        }
        set previous $point
    }
    error "t90: envelope never reaches 90% of its final level"
}

# Largest envelope peak of the first whole cycle after the kick
proc measure::kick_level {t v tkick} {
    set peaks [lmap point [envelope $t $v] {
        if {[lindex $point 0] <= $tkick} continue
        lindex $point 1
    }]
    if {[llength $peaks] < 2} {
        error "kick level: [llength $peaks] half cycles after the kick at $tkick s"
    }
    return [tcl::mathfunc::max {*}[lrange $peaks 0 1]]
}

# Growth rate of the envelope in 1/s, from a line through the log of its half-cycle peaks
# The first run of peaks after tstart that stays within [low, high] is fitted, so a decaying
# envelope gives a negative rate. The rates of the run's two halves must agree.
proc measure::growth_rate {t v tstart low high} {
    variable growth_min_cycles
    variable growth_bend_limit
    if {$low <= 0 || $high <= $low} {
        error "growth: no window from $low to $high"
    }

    # Take the first run of peaks inside the window
    set points {}
    foreach point [envelope $t $v] {
        lassign $point time peak
        if {$time <= $tstart} {
            continue
        }
        if {$peak >= $low && $peak <= $high} {
            lappend points [list $time [expr {log($peak)}]]
        } elseif {[llength $points] > 0} {
            break
        }
    }
    set cycles [expr {max([llength $points] - 1, 0) / 2}]
    if {$cycles < $growth_min_cycles} {
        error [format "growth: %d whole cycles between %.3g and %.3g, need at least %d" \
            $cycles $low $high $growth_min_cycles]
    }

    # Fit the whole run and each half
    set rate [lindex [fit_line $points] 0]
    if {$rate == 0} {
        error "growth: envelope neither grows nor decays"
    }
    set half [expr {[llength $points] / 2}]
    set early [lindex [fit_line [lrange $points 0 [expr {$half - 1}]]] 0]
    set late [lindex [fit_line [lrange $points end-[expr {$half - 1}] end]] 0]
    set bend [expr {abs($late - $early) / abs($rate)}]
    if {$bend > $growth_bend_limit} {
        error [format "growth: not exponential, the halves grow at %.3g and %.3g per ns" \
            [expr {$early * 1e-9}] [expr {$late * 1e-9}]]
    }
    return $rate
}

# Growth rate of a kicked oscillator's envelope in 1/s, before the pairs limit, against the
# final amplitude of this record or of a longer run with a larger kick
proc measure::early_growth {t v tkick {final {}}} {
    variable growth_start_factor
    variable growth_stop_fraction
    if {$final eq ""} {
        set final [final_amplitude $t $v]
    }
    set low [expr {$growth_start_factor * [kick_level $t $v $tkick]}]
    set high [expr {$growth_stop_fraction * $final}]
    if {$low >= $high} {
        error [format "growth: no window, %g times the kick is %.3g V, above %g of the final amplitude at %.3g V" \
            $growth_start_factor $low $growth_stop_fraction $high]
    }
    return [growth_rate $t $v $tkick $low $high]
}

# Small-signal loop gain of a parallel tank whose envelope grows at rate, 1 + 2 Q rate / omega0
proc measure::loop_gain {rate centre quality} {
    variable pi
    if {$centre <= 0 || $quality <= 0} {
        error "loop gain: tank at $centre Hz with Q $quality"
    }
    return [expr {1.0 + $quality * $rate / ($pi * $centre)}]
}

# Path of a file in the bench's run folder, or a message on stderr and exit 1
proc measure::run_file {script name} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "$script: SIGNOFF_DIR is not set"
        exit 1
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

# Report a failed measurement on stderr and exit 1, printing no figure
proc measure::fail {script message} {
    puts stderr "$script: $message"
    exit 1
}
