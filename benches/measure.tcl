# Waveform measurements

namespace eval measure {
    # Fewest whole cycles any cycle-based figure accepts
    variable min_cycles 3

    # Share of the record taken as settled, and the envelope spread allowed in it
    variable tail_fraction 0.2
    variable settle_tolerance 0.03

    # Least mean vector length of the per-cycle lags before Q counts as unlocked
    variable min_lag_coherence 0.9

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
    variable number
    set text [measure::read_text $path]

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
        if {[string trim $line] eq ""} {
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

# Phase

# Lag of vq behind vi in degrees, averaged on the circle, in [0, 360)
proc measure::lag_deg {t vi vq tstart} {
    variable pi
    variable min_cycles
    variable min_lag_coherence

    set rising_i [crossings_after $t $vi $tstart]
    set rising_q [crossings_after $t $vq $tstart]
    count_cycles $rising_i "lag, I"
    if {[llength $rising_q] == 0} {
        error "lag: Q has no rising crossing"
    }

    # Sum one unit vector per I cycle
    set sum_cos 0.0
    set sum_sin 0.0
    set count 0
    set next 0
    foreach start [lrange $rising_i 0 end-1] stop [lrange $rising_i 1 end] {
        while {$next < [llength $rising_q] && [lindex $rising_q $next] < $start} {
            incr next
        }
        if {$next >= [llength $rising_q]} {
            break
        }
        set angle [expr {2.0 * $pi * ([lindex $rising_q $next] - $start) / ($stop - $start)}]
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

    set lag [expr {fmod(atan2($sum_sin, $sum_cos) * 180.0 / $pi + 360.0, 360.0)}]
    if {$lag >= 360.0} {
        set lag 0.0
    }
    return $lag
}

# Deviation of the lag from 90 degrees, 0 to 180
proc measure::phase_error_deg {t vi vq tstart} {
    set deviation [expr {[lag_deg $t $vi $vq $tstart] - 90.0}]
    if {$deviation > 180.0} {
        set deviation [expr {$deviation - 360.0}]
    } elseif {$deviation <= -180.0} {
        set deviation [expr {$deviation + 360.0}]
    }
    return [expr {abs($deviation)}]
}

# Amplitude

# Peak-to-peak as the mean over whole cycles of each cycle's own peak-to-peak
# Cycles are cut at crossings of the window's mid level, so a DC offset is allowed.
# The per-cycle mean is used instead of the raw max-min to keep one odd cycle from setting the figure.
proc measure::pp {t v tstart {tstop {}}} {
    lassign [slice $t $v $tstart $tstop] times values
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high == $low} {
        error "pp: signal is flat"
    }
    set mid [expr {($high + $low) / 2.0}]
    set centred [lmap value $values {expr {$value - $mid}}]

    set points [crossing_points $times $centred rising]
    set cycles [count_cycles $points pp]

    # Average each cycle's refined peaks
    set total 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        set cycle [lrange $centred [lindex $first 0] [expr {[lindex $second 0] - 1}]]
        set top [expr {[lindex $first 0] + [lsearch -exact -real $cycle [tcl::mathfunc::max {*}$cycle]]}]
        set bottom [expr {[lindex $first 0] + [lsearch -exact -real $cycle [tcl::mathfunc::min {*}$cycle]]}]
        set total [expr {$total + [lindex [vertex $times $centred $top] 1] \
            - [lindex [vertex $times $centred $bottom] 1]}]
    }
    return [expr {$total / $cycles}]
}

proc measure::max_abs {t v tstart {tstop {}}} {
    lassign [slice $t $v $tstart $tstop] times values
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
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

# Value of a spectrum at x, interpolated on log-log axes
proc measure::interpolate_log {x y at} {
    check_lengths $x $y
    if {$at < [lindex $x 0] || $at > [lindex $x end]} {
        error "$at is outside the record from [lindex $x 0] to [lindex $x end]"
    }
    set index 1
    while {[lindex $x $index] < $at} {
        incr index
    }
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
