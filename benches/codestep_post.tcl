# Code-step bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Settling band, as a share of one code step
set band_steps 0.1

# Whole cycles at the end of a window that give its final frequency, lag and bank level
set final_cycles 10

# Share of each window, at its end, over which the frequency must already stay in the band
set hold_fraction 0.3

# Time left out before each code edge, so that the final cycles end before the edge starts
set guard 0.5e-9

# Largest distance of the lag from 90 degrees that still counts as I leading Q
set rotation_limit_deg 45.0

proc fail {message} {measure::fail codestep_post $message}

# Name of a step from its codes
proc step_label {from to} {
    set change [expr {$from ^ $to}]
    set one_bit [expr {$change != 0 && ($change & ($change - 1)) == 0}]
    if {$from == 0 && $to == 15} {
        return up
    } elseif {$from == 15 && $to == 0} {
        return down
    } elseif {$one_bit && $to < $from} {
        return bit
    } elseif {$one_bit} {
        return bit_on
    }
    error "step from code $from to $to is neither full scale nor one bit"
}

# Edges of the last whole cycles before tstop, as {first last}
proc final_window {time signal tstart tstop cycles} {
    set rising [lmap edge [measure::crossings_after $time $signal $tstart] {
        if {$edge > $tstop} break
        set edge
    }]
    if {[llength $rising] < $cycles + 1} {
        error "[expr {max([llength $rising] - 1, 0)}] whole cycles before [format %.3g $tstop] s, need $cycles"
    }
    return [list [lindex $rising end-$cycles] [lindex $rising end]]
}

proc mean_value {points} {
    set total 0.0
    foreach point $points {
        set total [expr {$total + [lindex $point 1]}]
    }
    return [expr {$total / [llength $points]}]
}

set wave [measure::run_file codestep_post wave.txt]

# Measure everything before printing, so a failure leaves no figure behind
if {[catch {
    set table [measure::read_table $wave]
    foreach name {time vi vq code supply} {
        set $name [measure::column $table $name]
    }
    set bank_names [lsearch -all -inline -regexp [dict keys $table] {^bank_bit[0-3]$}]
    if {[llength $bank_names] != 1} {
        error "need one bank_bit0 to bank_bit3 column, have [llength $bank_names]"
    }
    set bank_name [lindex $bank_names 0]
    set bank [dict get $table $bank_name]
    set bank_bit [string index $bank_name end]

    # Split the record at the code steps
    set steps [measure::code_steps $time $code]
    if {[llength $steps] == 0} {
        error "the code never steps"
    }
    set labels {}
    foreach step $steps {
        set label [step_label {*}[lrange $step 1 2]]
        if {$label in $labels} {
            error "two steps are labelled $label"
        }
        lappend labels $label
    }
    foreach label {up down bit} {
        if {$label ni $labels} {
            error "no $label step in the record"
        }
    }

    # Final frequency, lag and bank level of every window, the start-up first
    set starts [concat [list [lindex $time 0]] [lmap step $steps {lindex $step 0}]]
    set stops [concat [lmap start [lrange $starts 1 end] {expr {$start - $guard}}] \
        [list [lindex $time end]]]
    set windows {}
    foreach start $starts stop $stops {
        lassign [final_window $time $vi $start $stop $final_cycles] first last
        set frequencies [measure::cycle_frequencies $time $vi $start $stop]
        lassign [measure::slice $time $vi $first $last] times window_vi
        lassign [measure::slice $time $vq $first $last] - window_vq
        lappend windows [dict create \
            start $start stop $stop \
            frequencies $frequencies \
            final [mean_value [measure::cycle_frequencies $time $vi $first $last]] \
            lag [measure::lag_deg $times $window_vi $window_vq $first] \
            bank [expr {[measure::mean $time $bank $first $last] \
                - [measure::mean $time $supply $first $last] / 2.0}]]
    }

    # Take the code step from the full-scale ends
    set finals [dict create]
    foreach label $labels window [lrange $windows 1 end] {
        dict set finals $label [dict get $window final]
    }
    set f_code15 [dict get $finals up]
    set f_code0 [dict get $finals down]
    set code_step [expr {($f_code0 - $f_code15) / 15.0}]
    if {$code_step <= 0} {
        error [format "code 15 runs at %.6g GHz, not below code 0 at %.6g GHz" \
            [expr {$f_code15 / 1e9}] [expr {$f_code0 / 1e9}]]
    }
    set band [expr {$band_steps * $code_step}]

    # Check every window settles well before its end
    set index 0
    foreach window $windows {
        set name [expr {$index == 0 ? "start-up" : "[lindex $labels [expr {$index - 1}]] step"}]
        set start [dict get $window start]
        set stop [dict get $window stop]
        set hold_start [expr {$stop - $hold_fraction * ($stop - $start)}]
        set late [lmap point [dict get $window frequencies] {
            if {[lindex $point 0] < $hold_start} continue
            set point
        }]
        foreach point $late {
            set offset [expr {([lindex $point 1] - [dict get $window final]) / $code_step}]
            if {abs($offset) > $band_steps} {
                error [format "frequency not settled in the %s window: %+.3f code steps from its final value at %.3f ns" \
                    $name $offset [expr {[lindex $point 0] * 1e9}]]
            }
        }
        incr index
    }

    # Settling time, rotation and bank level of every step
    set settle [dict create]
    set lags [dict create]
    set bank_offsets [dict create]
    foreach label $labels step $steps previous [lrange $windows 0 end-1] window [lrange $windows 1 end] {
        lassign $step step_time from to
        set change [expr {[dict get $window final] - [dict get $previous final]}]
        if {($to - $from) * $change >= 0} {
            error [format "the %s step moves the frequency by %+.4g MHz, against the code" \
                $label [expr {$change / 1e6}]]
        }
        dict set settle $label [expr {[measure::settle_time [dict get $window frequencies] \
            [dict get $window final] $band $step_time] * 1e9}]

        set lag [dict get $window lag]
        if {abs($lag - 90.0) > $rotation_limit_deg} {
            error [format "I no longer leads Q after the %s step: lag %.1f degrees" $label $lag]
        }
        dict set lags $label $lag

        # Keep the bank level where the saved bit has just turned off
        if {(($from >> $bank_bit) & 1) && !(($to >> $bank_bit) & 1)} {
            dict set bank_offsets $label [expr {[dict get $window bank] * 1e3}]
        }
    }
    if {[dict size $bank_offsets] == 0} {
        error "no step turns off bit $bank_bit, whose bank node is saved"
    }

    # Take the device stress over every step, from the end of the kick
    set kick_end [measure::kick_end [measure::run_file codestep_post kick.txt] \
        [lindex $time 0] [lindex $steps 0 0] "the first step"]
    lassign [measure::stress_figures [measure::stress_peaks $table $kick_end]] stress_figures stress_group

    set figures [list settle_ns [lindex [measure::most $settle] 1]]
    dict for {label value} $settle {
        lappend figures settle_ns_$label $value
    }
    dict for {label value} $lags {
        lappend figures lag_deg_$label $value
    }
    lappend figures \
        code_step_mhz [expr {$code_step / 1e6}] \
        f_code0_ghz [expr {$f_code0 / 1e9}] \
        f_code15_ghz [expr {$f_code15 / 1e9}] \
        bank_offset_mv [lindex [measure::largest_magnitude $bank_offsets] 1]
    dict for {label value} $bank_offsets {
        lappend figures bank_offset_mv_$label $value
    }
    lappend figures {*}$stress_figures
} message]} {
    fail $message
}

puts stderr [format "codestep_post: stress peak %.4f V in %s at %.3f ns" \
    [dict get $figures stress_peak_v] $stress_group [dict get $figures stress_peak_ns]]
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
