# Measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]

source [file join $root tests helpers.tcl]

proc ramp {slope t} {
    expr {$slope * $t}
}

# Sine whose lag drifts slowly between +swing_deg and -swing_deg
proc wobble {amplitude frequency swing_deg period t} {
    set phase [expr {$swing_deg * cos(2.0 * $::pi * $t / $period) * $::pi / 180.0}]
    expr {$amplitude * sin(2.0 * $::pi * $frequency * $t - $phase)}
}

# Kicked tank settling as amplitude * (1 - exp(-(t - tkick) / tau))
proc settling {amplitude tau tkick frequency t} {
    if {$t < $tkick} {
        return 0.0
    }
    set elapsed [expr {$t - $tkick}]
    expr {$amplitude * (1.0 - exp(-$elapsed / $tau)) * sin(2.0 * $::pi * $frequency * $elapsed)}
}

# Kicked tank growing linearly without settling
proc growing {slope tkick frequency t} {
    if {$t < $tkick} {
        return 0.0
    }
    set elapsed [expr {$t - $tkick}]
    expr {$slope * $elapsed * sin(2.0 * $::pi * $frequency * $elapsed)}
}

# Sine whose amplitude changes linearly, by growth times its value at tzero over span seconds
proc growing_sine {amplitude frequency phase_deg growth tzero span t} {
    set scale [expr {1.0 + $growth * ($t - $tzero) / $span}]
    sine [expr {$amplitude * $scale}] $frequency $phase_deg 0 $t
}

# Sine whose amplitude bows up by bow at half a span either side of tcentre
proc bowed_sine {amplitude frequency bow tcentre halfspan t} {
    set scale [expr {1.0 + $bow * (($t - $tcentre) / $halfspan) ** 2}]
    sine [expr {$amplitude * $scale}] $frequency 0 0 $t
}

# Level that changes by change over span seconds from tzero, with ripple at twice the carrier
proc drifting_level {level change tzero span t} {
    expr {$level + $change * ($t - $tzero) / $span + 0.02 * sin(4.0 * $::pi * $::f0 * $t)}
}

# Waveform files


# Common waves

set quadrature [sample [list \
    vi [list sine 0.35 $f0 0 0] \
    vq [list sine 0.35 $f0 -90 0]] 6e-9 2e-12]

proc lagged {lag_deg {amplitude_i 0.35} {amplitude_q 0.35}} {
    sample [list \
        vi [list sine $amplitude_i $::f0 0 0] \
        vq [list sine $amplitude_q $::f0 [expr {-$lag_deg}] 0]] 6e-9 2e-12
}

# Reading

case "read_table parses a wrdata header and columns" {
    set table [measure::read_table [file join $cases small.txt]]
    expect_equal "columns" [dict keys $table] {time vi i(v1)}
    expect_near "second time" [lindex [dict get $table time] 1] 5e-14 1e-20
    expect_near "last current" [lindex [dict get $table i(v1)] end] -5.3658382e-07 1e-15
}

case "read_table fails on a missing file" {
    expect_error "missing file" {measure::read_table [file join $scratch absent.txt]}
}

case "read_table fails on an empty file" {
    close [open [file join $scratch empty.txt] w]
    expect_error "empty file" {measure::read_table [file join $scratch empty.txt]}
}

foreach name {garbled ragged no_header time_reversed one_row not_a_number} {
    case "read_table fails on $name.txt" {
        expect_error $name {measure::read_table [file join $cases $name.txt]}
    }
}

# Edges and frequency

case "crossings tell rising from falling edges" {
    set t [dict get $quadrature time]
    set vi [dict get $quadrature vi]
    set rising [measure::crossings $t $vi]
    set falling [measure::crossings $t $vi falling]
    expect_near "first rising edge" [lindex $rising 0] [expr {1.0 / $f0}] 1e-13
    expect_near "first falling edge" [lindex $falling 0] [expr {0.5 / $f0}] 1e-13
    expect_equal "rising edges" [llength $rising] 14
}

case "frequency of a 2.44 GHz sine within 0.1%" {
    set t [dict get $quadrature time]
    expect_near "frequency" [measure::frequency $t [dict get $quadrature vi] 0] $f0 [expr {$f0 * 1e-3}]
    expect_near "frequency after 2 ns" [measure::frequency $t [dict get $quadrature vq] 2e-9] \
        $f0 [expr {$f0 * 1e-3}]
}

case "frequency of a 4.88 GHz sine reads twice as high" {
    set double [sample [list v [list sine 0.35 [expr {2 * $f0}] 0 0]] 3e-9 1e-12]
    set ratio [expr {[measure::frequency [dict get $double time] [dict get $double v] 0] / $f0}]
    expect_near "ratio" $ratio 2.0 2e-3
}

case "frequency fails with fewer than 3 cycles" {
    set short [sample [list v [list sine 0.35 $f0 0 0]] 1.1e-9 2e-12]
    expect_error "frequency" {measure::frequency [dict get $short time] [dict get $short v] 0}
}

case "frequency fails on a flat signal" {
    set flat [sample {v {constant 0.0}} 6e-9 2e-12]
    expect_error "frequency" {measure::frequency [dict get $flat time] [dict get $flat v] 0}
}

# Quadrature

# Square wave of levels +-amplitude, high from delay_deg for duty of the cycle, with straight
# edges a twentieth of a cycle long centred on the crossings
proc square {amplitude frequency delay_deg duty t} {
    set edge 0.05
    set phase [expr {fmod($frequency * $t - $delay_deg / 360.0 + 10.0, 1.0)}]
    set rise_distance [expr {min($phase, 1.0 - $phase)}]
    set fall_distance [expr {abs($phase - $duty)}]
    if {$rise_distance < $edge / 2.0} {
        set sign [expr {$phase < 0.5 ? 1.0 : -1.0}]
        return [expr {$amplitude * $sign * 2.0 * $rise_distance / $edge}]
    }
    if {$fall_distance < $edge / 2.0} {
        return [expr {$amplitude * 2.0 * ($duty - $phase) / $edge}]
    }
    expr {$phase < $duty ? $amplitude : -$amplitude}
}

# Lag of the fundamental over the last given whole cycles of vi
proc fundamental_lag {wave {cycles 10}} {
    set t [dict get $wave time]
    set vi [dict get $wave vi]
    lassign [measure::window $t $vi $cycles] tstart tstop
    measure::fundamental_lag_deg $t $vi [dict get $wave vq] $tstart $tstop
}

foreach lag {87 93} {
    case "Q lagging I by $lag degrees" {
        set wave [lagged $lag]
        set t [dict get $wave time]
        set crossing [measure::lag_deg $t [dict get $wave vi] [dict get $wave vq] 1e-9]
        expect_near "rising-crossing lag" $crossing $lag 0.05
        expect_near "falling-crossing lag" \
            [measure::lag_deg $t [dict get $wave vi] [dict get $wave vq] 1e-9 falling] $lag 0.05
        expect_near "fundamental lag" [fundamental_lag $wave] $lag 0.01
        expect_near "phase error" [measure::phase_error_deg [fundamental_lag $wave]] 3.0 0.01
        expect_near "signed deviation" [measure::quadrature_deviation [fundamental_lag $wave]] \
            [expr {$lag - 90.0}] 0.01
    }
}

case "Q leading I by 90 degrees" {
    set wave [lagged -90]
    set t [dict get $wave time]
    expect_near "lag" [measure::lag_deg $t [dict get $wave vi] [dict get $wave vq] 0] 270.0 0.05
    expect_near "fundamental lag" [fundamental_lag $wave] 270.0 0.01
    expect_near "phase error" [measure::phase_error_deg [fundamental_lag $wave]] 180.0 0.01
}

case "signed deviation folds the lag onto -180 to 180" {
    expect_near "small lag" [measure::quadrature_deviation 1.0] -89.0 1e-9
    expect_near "lag past 270" [measure::quadrature_deviation 300.0] -150.0 1e-9
    expect_near "lag of 269" [measure::quadrature_deviation 269.0] 179.0 1e-9
    expect_near "error of 300" [measure::phase_error_deg 300.0] 150.0 1e-9
}

case "lag near 0 averages on the circle" {
    set wave [sample [list \
        vi [list sine 0.35 $f0 0 0] \
        vq [list wobble 0.35 $f0 1.0 6e-9]] 6e-9 1e-12]
    set lag [measure::lag_deg [dict get $wave time] [dict get $wave vi] [dict get $wave vq] 0]
    expect_near "distance from 0" [expr {min($lag, 360.0 - $lag)}] 0.0 0.2
}

case "lag fails when Q runs at another frequency" {
    set wave [sample [list \
        vi [list sine 0.35 $f0 0 0] \
        vq [list sine 0.35 2.0e9 0 0]] 12e-9 2e-12]
    expect_error "lag" {measure::lag_deg [dict get $wave time] [dict get $wave vi] [dict get $wave vq] 0}
    expect_error "fundamental lag" {fundamental_lag $wave 20}
}

case "lag fails on an edge that is neither rising nor falling" {
    set wave [lagged 90]
    expect_error "edge" {measure::lag_deg [dict get $wave time] [dict get $wave vi] [dict get $wave vq] 0 both}
}

case "unequal amplitudes leave the lag alone" {
    set wave [lagged 90 0.5 0.3]
    expect_near "lag" [measure::lag_deg [dict get $wave time] [dict get $wave vi] [dict get $wave vq] 0] \
        90.0 0.05
    expect_near "fundamental lag" [fundamental_lag $wave] 90.0 0.01
}

# An offset of d on a sine of amplitude a moves its rising crossing earlier by asin(d/a)
# and its falling crossing later by as much, and leaves the fundamental where it was.
foreach {name offset_i offset_q} {Q 0 0.05 I 0.05 0} {
    case "DC offset of 50 mV on $name moves the crossings and not the fundamental" {
        set wave [sample [list \
            vi [list sine 0.35 $f0 0 $offset_i] \
            vq [list sine 0.35 $f0 -90 $offset_q]] 6e-9 2e-12]
        set t [dict get $wave time]
        set shift [expr {asin(0.05 / 0.35) * 180.0 / $pi}]
        set sign [expr {$name eq "Q" ? -1.0 : 1.0}]
        expect_near "fundamental lag" [fundamental_lag $wave] 90.0 0.01
        expect_near "rising-crossing lag" \
            [measure::lag_deg $t [dict get $wave vi] [dict get $wave vq] 0 rising] \
            [expr {90.0 + $sign * $shift}] 0.05
        expect_near "falling-crossing lag" \
            [measure::lag_deg $t [dict get $wave vi] [dict get $wave vq] 0 falling] \
            [expr {90.0 - $sign * $shift}] 0.05
    }
}

# A 55% duty cycle with the rising edge in place moves the falling edge by 18 degrees and
# the centre of the pulse, where the fundamental peaks, by 9.
case "square wave with a duty-cycle error" {
    set wave [sample [list \
        vi [list square 0.4 $f0 0 0.5] \
        vq [list square 0.4 $f0 90 0.55]] 6e-9 2e-12]
    set t [dict get $wave time]
    expect_near "rising-crossing lag" [measure::lag_deg $t [dict get $wave vi] [dict get $wave vq] 0] 90.0 0.05
    expect_near "falling-crossing lag" \
        [measure::lag_deg $t [dict get $wave vi] [dict get $wave vq] 0 falling] 108.0 0.05
    expect_near "fundamental lag" [fundamental_lag $wave] 99.0 0.02

    # A square wave with edges a twentieth of a cycle long keeps 0.861 of its power at the
    # fundamental and 0.990 up to the seventh harmonic
    lassign [measure::window $t [dict get $wave vi] 10] tstart tstop
    expect_near "share of I" [measure::carrier_share $t [dict get $wave vi] $f0 $tstart $tstop] 0.990 0.003
}

case "fundamental of a known sine" {
    set wave [sample [list v [list sine 0.35 $f0 30 0.1]] 6e-9 2e-12]
    set t [dict get $wave time]
    lassign [measure::window $t [dict get $wave v] 10] tstart tstop
    lassign [measure::fundamental $t [dict get $wave v] $f0 $tstart $tstop] amplitude phase
    expect_near "amplitude" $amplitude 0.35 1e-4

    # The window opens where 0.1 + 0.35 sin(x) crosses zero rising, at x = -asin(0.1 / 0.35),
    # so the phase of cos(x - 90) read from there is -90 less that angle
    expect_near "phase" $phase [expr {-90.0 - asin(0.1 / 0.35) * 180.0 / $pi}] 0.05
    expect_near "share" [measure::carrier_share $t [dict get $wave v] $f0 $tstart $tstop] 1.0 1e-3
}

case "fundamental lag fails on a window that is not a whole number of cycles" {
    set wave [lagged 90]
    set t [dict get $wave time]
    set period [expr {1.0 / $f0}]
    lassign [measure::window $t [dict get $wave vi] 10] tstart
    foreach cycles {10.3 9.7} {
        expect_error "$cycles cycles" {measure::fundamental_lag_deg $t [dict get $wave vi] \
            [dict get $wave vq] $tstart [expr {$tstart + $cycles * $period}]}
    }
    expect_near "10 cycles" [measure::fundamental_lag_deg $t [dict get $wave vi] [dict get $wave vq] \
        $tstart [expr {$tstart + 10 * $period}]] 90.0 0.01
}

case "fundamental lag fails on a window that is too short" {
    set wave [lagged 90]
    set t [dict get $wave time]
    lassign [measure::window $t [dict get $wave vi] 2] tstart tstop
    expect_error "2 cycles" {measure::fundamental_lag_deg $t [dict get $wave vi] [dict get $wave vq] \
        $tstart $tstop}
    expect_error "empty window" {measure::fundamental_lag_deg $t [dict get $wave vi] [dict get $wave vq] \
        $tstop $tstart}
}

# The last 10 cycles of the 6 ns waves run from the 4th to the 14th rising crossing of vi
set fundamental_start [expr {4.0 / $f0}]
set fundamental_span [expr {10.0 / $f0}]

# Q lagging by 90 degrees plus slip cycles more at the end of the window than at its start
proc slipping {amplitude slip t} {
    set lag [expr {90.0 + 360.0 * $slip * ($t - $::fundamental_start) / $::fundamental_span}]
    sine $amplitude $::f0 [expr {-$lag}] 0 $t
}

# Sine limited to level on both sides
proc clipped {amplitude level phase_deg t} {
    expr {max(-$level, min($level, [sine $amplitude $::f0 $phase_deg 0 $t]))}
}

# A frequency off by slip cycles over the window leaves sinc(slip)^2 of the power at the carrier,
# and a sine puts none at the harmonics
case "fundamental lag fails on a Q that slips a quarter cycle across the window" {
    set wave [sample [list vi [list sine 0.35 $f0 0 0] vq [list slipping 0.35 0.25]] 6e-9 2e-12]
    set t [dict get $wave time]
    set vq [dict get $wave vq]
    lassign [measure::window $t [dict get $wave vi] 10] tstart tstop
    expect_near "window start" $tstart $fundamental_start 1e-13
    set sinc [expr {sin($pi / 4.0) / ($pi / 4.0)}]
    expect_near "share" [measure::carrier_share $t $vq $f0 $tstart $tstop] \
        [expr {$sinc * $sinc}] 0.005
    expect_failure "quarter-cycle slip" "*fundamental: Q carries*" {fundamental_lag $wave}
}

case "fundamental lag of a Q clipped at 70% of its peak" {
    set wave [sample [list vi [list sine 0.35 $f0 0 0] vq [list clipped 0.35 0.245 -90]] 6e-9 2e-12]
    set t [dict get $wave time]
    set vq [dict get $wave vq]
    lassign [measure::window $t [dict get $wave vi] 10] tstart tstop
    expect_near "share" [measure::carrier_share $t $vq $f0 $tstart $tstop] 1.0 0.002
    expect_near "fundamental lag" [fundamental_lag $wave] 90.0 0.01
}

case "fundamental lag fails on a flat Q" {
    set wave [sample [list vi [list sine 0.35 $f0 0 0] vq {constant 0.2}] 6e-9 2e-12]
    expect_error "flat" {fundamental_lag $wave}
}

# Selection

case "least and most pick the right swing in both orders" {
    foreach {amplitude_i amplitude_q small large} {0.5 0.3 q i 0.3 0.5 i q} {
        set wave [lagged 90 $amplitude_i $amplitude_q]
        set t [dict get $wave time]
        set swings [dict create \
            i [measure::pp $t [dict get $wave vi] 0] \
            q [measure::pp $t [dict get $wave vq] 0]]
        lassign [measure::least $swings] name value
        expect_equal "least name" $name $small
        expect_near "least value" $value 0.6 6e-4
        lassign [measure::most $swings] name value
        expect_equal "most name" $name $large
        expect_near "most value" $value 1.0 1e-3
    }
}

case "least and most on plain values" {
    expect_equal "least" [measure::least {a 3 b -1 c 2}] {b -1}
    expect_equal "most" [measure::most {a 3 b -1 c 2}] {a 3}
    expect_error "empty" {measure::least {}}
}

# Amplitude and current

case "pp of a 0.7 Vpp sine is 700 mVpp" {
    set pp [measure::pp [dict get $quadrature time] [dict get $quadrature vi] 0]
    expect_near "swing" [expr {$pp * 1e3}] 700.0 0.7
}

foreach offset {0.1 0.9} {
    case "pp of a 0.7 Vpp sine on $offset V" {
        set wave [sample [list v [list sine 0.35 $f0 30 $offset]] 6e-9 2e-12]
        set pp [measure::pp [dict get $wave time] [dict get $wave v] 0]
        expect_near "swing" [expr {$pp * 1e3}] 700.0 0.7
    }
}

case "max_abs finds the larger side" {
    set wave [sample [list v [list sine 0.6 $f0 0 -0.2]] 6e-9 2e-12]
    expect_near "peak" [measure::max_abs [dict get $wave time] [dict get $wave v] 1e-9] 0.8 1e-3
}

case "peak_abs gives the first time of the largest magnitude inside its window" {
    set t {0 1e-9 2e-9 3e-9 4e-9}
    set v {0.5 -2.0 1.0 2.0 -0.3}
    expect_equal "whole record" [measure::peak_abs $t $v 0] {1e-9 2.0}
    expect_equal "from 1.5 ns" [measure::peak_abs $t $v 1.5e-9] {3e-9 2.0}
    expect_equal "to 2.5 ns" [measure::peak_abs $t $v 0 2.5e-9] {1e-9 2.0}
    lassign [measure::peak_abs $t $v 3.5e-9] time peak
    expect_equal "time from 3.5 ns" $time 3.5e-9
    expect_near "interpolated peak from 3.5 ns" $peak 0.85 1e-12
}

case "mean of a supply current with ripple" {
    set wave [sample [list i [list sine 2e-3 [expr {2 * $f0}] 0 5e-3]] 6e-9 1e-12]
    set stop [expr {20.0 / (2 * $f0)}]
    expect_near "mean" [measure::mean [dict get $wave time] [dict get $wave i] 0 $stop] 5e-3 5e-6
}

case "mean of a ramp from mid-sample" {
    set wave [sample {i {ramp 1e6}} 1e-9 3e-12]
    expect_near "mean" [measure::mean [dict get $wave time] [dict get $wave i] 0.25e-9 0.9e-9] \
        0.575e-3 1e-12
}

# Settled windows

# Window of 20 cycles from the 9th to the 29th rising crossing of a sine of phase 0
set window_start [expr {9.0 / $f0}]
set window_stop [expr {29.0 / $f0}]
set window_span [expr {$window_stop - $window_start}]

foreach {growth expected} {0.0 0.0 0.03 2.9557 -0.03 -3.0457 0.005 0.4988} {
    case "envelope_drift_pct of a sine growing by [expr {$growth * 100}]% across the window" {
        set wave [sample [list v [list growing_sine 0.5 $f0 10 $growth $window_start $window_span]] 12e-9 2e-12]
        set drift [measure::envelope_drift_pct [dict get $wave time] [dict get $wave v] \
            $window_start $window_stop]
        expect_near "drift" $drift $expected 0.01
    }
}

foreach change {0.0 0.010 -0.001} {
    case "level_drift of a well moving by [expr {$change * 1e3}] mV under ripple" {
        set wave [sample [list \
            vi [list sine 0.35 $f0 0 0] \
            well [list drifting_level 0.6 $change $window_start $window_span]] 12e-9 2e-12]
        set t [dict get $wave time]
        set drift [measure::level_drift $t [dict get $wave well] [dict get $wave vi] \
            $window_start $window_stop]
        expect_near "drift" [expr {$drift * 1e3}] [expr {$change * 1e3}] 0.02
    }
}

# The window reaches a quarter cycle past the 9th and 29th crossings, so that its 20 cycle
# middles sit at x = -0.95 to 0.95 of the half window. There x squared averages 0.3325, so
# a bow b leaves the ends 0.57 b off the flat fitted line.
foreach bow {0.03 -0.03} {
    case "envelope_bend_pct of a sine bowed by [expr {$bow * 100}]% is 0.57 of the bow" {
        set wave [sample [list v [list bowed_sine 0.5 $f0 $bow [expr {19.0 / $f0}] [expr {10.0 / $f0}]]] 12e-9 2e-12]
        set t [dict get $wave time]
        set v [dict get $wave v]
        set start [expr {8.75 / $f0}]
        set stop [expr {29.25 / $f0}]
        expect_near "bend" [measure::envelope_bend_pct $t $v $start $stop] \
            [expr {100.0 * 0.57 * abs($bow) / (1.0 + 0.3325 * $bow)}] 0.01
        expect_near "drift" [measure::envelope_drift_pct $t $v $start $stop] 0.0 0.01
    }
}

proc bowed_level {level bow tcentre halfspan t} {
    expr {$level + $bow * (($t - $tcentre) / $halfspan) ** 2}
}

case "level_bend of a well bowed by 10 mV is 5.7 mV and of a ramp is zero" {
    set wave [sample [list \
        vi [list sine 0.35 $f0 0 0] \
        bowed [list bowed_level 0.6 0.010 [expr {19.0 / $f0}] [expr {10.0 / $f0}]] \
        ramp [list drifting_level 0.6 0.010 $window_start $window_span]] 12e-9 2e-12]
    set t [dict get $wave time]
    set vi [dict get $wave vi]
    set start [expr {8.75 / $f0}]
    set stop [expr {29.25 / $f0}]
    expect_near "bowed bend" [expr {[measure::level_bend $t [dict get $wave bowed] $vi $start $stop] * 1e3}] \
        5.7 0.02
    expect_near "ramp bend" [expr {[measure::level_bend $t [dict get $wave ramp] $vi $start $stop] * 1e3}] \
        0.0 0.02
}

case "cycle_means averages out the ripple on each cycle" {
    set wave [sample [list vi [list sine 0.35 $f0 0 0] well [list drifting_level 0.6 0.0 0 1]] 6e-9 1e-12]
    set t [dict get $wave time]
    set edges [measure::crossings $t [dict get $wave vi]]
    set means [measure::cycle_means $t [dict get $wave well] $edges]
    expect_equal "cycles" [llength $means] [expr {[llength $edges] - 1}]
    foreach point $means {
        expect_near "cycle mean" [lindex $point 1] 0.6 1e-4
    }
    expect_near "first middle" [lindex $means 0 0] [expr {1.5 / $f0}] 1e-13
}

case "drift and cycle_means fail on too few cycles" {
    expect_error "two points" {measure::drift {{0 1.0} {1e-9 2.0}} 1e-9}
    expect_error "equal times" {measure::drift {{1e-9 1.0} {1e-9 2.0} {1e-9 3.0}} 1e-9}
    set t [dict get $quadrature time]
    expect_error "two edges" {measure::cycle_means $t [dict get $quadrature vi] [list 1e-9 2e-9]}
    expect_error "short window" {measure::level_drift $t [dict get $quadrature vq] \
        [dict get $quadrature vi] 1e-9 2e-9}
}

case "largest_magnitude picks by size, keeps the sign, in both orders" {
    expect_equal "negative first" [measure::largest_magnitude {ti -0.6 tq 0.4}] {ti -0.6}
    expect_equal "negative last" [measure::largest_magnitude {ti 0.4 tq -0.6}] {tq -0.6}
    expect_equal "positive last" [measure::largest_magnitude {ti -0.2 tq 0.5}] {tq 0.5}
    expect_error "empty" {measure::largest_magnitude {}}
}

# Start-up

set tau 5e-9
set settled [sample [list v [list settling 0.4 $tau 1e-9 $f0]] 60e-9 4e-12]

case "t90 of an exponential envelope is tau ln 10" {
    set t90 [measure::t90 [dict get $settled time] [dict get $settled v] 1e-9]
    set expected [expr {$tau * log(10.0)}]
    expect_near "t90" $t90 $expected [expr {0.02 * $expected}]
    expect_near "final" [measure::final_amplitude [dict get $settled time] [dict get $settled v]] 0.4 4e-3
}

case "envelope follows half cycles" {
    set envelope [measure::envelope [dict get $quadrature time] [dict get $quadrature vi]]
    expect_equal "half cycles" [llength $envelope] 28
    lassign [lindex $envelope 0] time peak
    expect_near "first peak time" $time [expr {0.75 / $f0}] 1e-12
    expect_near "first peak" $peak 0.35 1e-4
}

case "t90 fails on a growing envelope" {
    set wave [sample [list v [list growing 1e7 1e-9 $f0]] 30e-9 4e-12]
    expect_error "t90" {measure::t90 [dict get $wave time] [dict get $wave v] 1e-9}
}

case "t90 fails on a slow exponential" {
    set wave [sample [list v [list settling 0.4 20e-9 1e-9 $f0]] 40e-9 4e-12]
    expect_error "t90" {measure::t90 [dict get $wave time] [dict get $wave v] 1e-9}
}

# Post scripts

# Full LO wave, Q lagging by 87 degrees
proc lo_wave {path duration {stress 1}} {
    set columns [list \
        vi [list sine 0.35 $::f0 0 0] \
        vq [list sine 0.30 $::f0 -87 0] \
        ti [list sine 0.9 $::f0 10 0] \
        tq [list sine 1.1 $::f0 -77 0] \
        isup [list sine 2e-3 [expr {2 * $::f0}] 0 5e-3]]
    if {$stress} {
        lappend columns {*}[stress_columns [list \
            stress_bank [list sine 1.2 $::f0 0 0.3] \
            stress_var {constant -1.7}]]
    }
    write_table $path [sample $columns $duration 2e-12]
    write_kick [file dirname $path]
}

case "lo_post prints every figure" {
    set dir [run_dir lo_good]
    lo_wave [file join $dir wave.txt] 12e-9
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    expect_equal "figure names" [dict keys $figures] \
        {f_ghz phase_error_deg swing_mvpp i_supply_ma lag_deg edge_rise_deg edge_fall_deg edge_error_deg offset_i_mv offset_q_mv swing_i_mvpp swing_q_mvpp tank_amp_v tank_amp_max_v envelope_drift_pct stress_peak_v stress_peak_ns stress_sw_v stress_inj_v stress_cas_v stress_buf_v stress_bank_v stress_var_v stress_window_v}
    expect_near "f_ghz" [dict get $figures f_ghz] 2.44 2.44e-3
    expect_near "phase_error_deg" [dict get $figures phase_error_deg] 3.0 0.01
    expect_near "lag_deg" [dict get $figures lag_deg] 87.0 0.01
    expect_near "edge_rise_deg" [dict get $figures edge_rise_deg] -3.0 0.05
    expect_near "edge_fall_deg" [dict get $figures edge_fall_deg] -3.0 0.05
    expect_near "edge_error_deg" [dict get $figures edge_error_deg] 3.0 0.05
    expect_near "offset_i_mv" [dict get $figures offset_i_mv] 0.0 0.05
    expect_near "offset_q_mv" [dict get $figures offset_q_mv] 0.0 0.05
    expect_near "swing_mvpp" [dict get $figures swing_mvpp] 600.0 0.6
    expect_near "swing_i_mvpp" [dict get $figures swing_i_mvpp] 700.0 0.7
    expect_near "swing_q_mvpp" [dict get $figures swing_q_mvpp] 600.0 0.6
    expect_near "i_supply_ma" [dict get $figures i_supply_ma] 5.0 5e-3
    expect_near "tank_amp_v" [dict get $figures tank_amp_v] 0.9 1e-3
    expect_near "tank_amp_max_v" [dict get $figures tank_amp_max_v] 1.1 1e-3
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 1.7 1e-6
    expect_near "envelope_drift_pct" [dict get $figures envelope_drift_pct] 0.0 0.01
}

# 30 mV on Q's 0.3 V moves its rising crossing 5.74 degrees earlier and its falling one as much
# later, so the crossing errors part either side of the fundamental's -3 degrees
foreach {name offset_i offset_q rise fall} {Q 0 0.03 -8.739 2.739 I 0.03 0 2.739 -8.739} {
    case "lo_post with an offset on $name keeps the fundamental and moves the crossings" {
        set dir [run_dir lo_offset_$name]
        write_table [file join $dir wave.txt] [sample [list \
            vi [list sine 0.30 $f0 0 $offset_i] \
            vq [list sine 0.30 $f0 -87 $offset_q] \
            ti [list sine 0.9 $f0 10 0] \
            tq [list sine 1.1 $f0 -77 0] \
            isup [list constant 5e-3]] 12e-9 2e-12]
        set figures [expect_figures [run_post lo_post.tcl $dir]]
        expect_near "phase_error_deg" [dict get $figures phase_error_deg] 3.0 0.01
        expect_near "edge_rise_deg" [dict get $figures edge_rise_deg] $rise 0.05
        expect_near "edge_fall_deg" [dict get $figures edge_fall_deg] $fall 0.05
        expect_near "edge_error_deg" [dict get $figures edge_error_deg] 8.739 0.05
        expect_near "offset_i_mv" [dict get $figures offset_i_mv] [expr {$offset_i * 1e3}] 0.05
        expect_near "offset_q_mv" [dict get $figures offset_q_mv] [expr {$offset_q * 1e3}] 0.05
    }
}

case "lo_post leaves out stress_peak_v without stress columns" {
    set dir [run_dir lo_no_stress]
    lo_wave [file join $dir wave.txt] 12e-9 0
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    if {[dict exists $figures stress_peak_v]} {
        error "stress_peak_v printed"
    }
    expect_near "f_ghz" [dict get $figures f_ghz] 2.44 2.44e-3
}

case "lo_post fails on a missing wave" {
    expect_post_failure [run_post lo_post.tcl [run_dir lo_missing]]
}

case "lo_post fails on an empty wave" {
    set dir [run_dir lo_empty]
    close [open [file join $dir wave.txt] w]
    expect_post_failure [run_post lo_post.tcl $dir]
}

foreach name {garbled ragged no_header time_reversed one_row not_a_number} {
    case "lo_post fails on $name.txt" {
        set dir [run_dir lo_$name]
        file copy [file join $cases $name.txt] [file join $dir wave.txt]
        expect_post_failure [run_post lo_post.tcl $dir]
    }
}

case "lo_post fails on 10 cycles" {
    set dir [run_dir lo_short]
    lo_wave [file join $dir wave.txt] [expr {10.5 / $f0}]
    expect_post_failure [run_post lo_post.tcl $dir]
}

case "lo_post fails without oscillation" {
    set dir [run_dir lo_flat]
    write_table [file join $dir wave.txt] [sample {
        vi {constant 0.0} vq {constant 0.0} ti {constant 0.0} tq {constant 0.0} isup {constant 5e-3}
    } 12e-9 2e-12]
    expect_post_failure [run_post lo_post.tcl $dir]
}

case "lo_post fails on missing columns" {
    set dir [run_dir lo_no_columns]
    write_table [file join $dir wave.txt] [dict remove $quadrature isup]
    expect_post_failure [run_post lo_post.tcl $dir]
}

# Tank I growing by e every 3.33 ns from 1 mV to 0.4 V, and a 400 ohm tank of Q 8
set startup_rate 0.3e9
set startup_dir [run_dir startup_good]
write_table [file join $startup_dir wave.txt] \
    [sample [list ti [list growing_tank 1e-3 0.4 $startup_rate 1e-9 $f0]] 60e-9 4e-12]
write_table [file join $startup_dir growth.txt] \
    [sample [list ti [list growing_tank 1e-4 0.4 $startup_rate 1e-9 $f0]] 30e-9 4e-12]
write_table [file join $startup_dir tank.txt] [rlc_table 400.0 8.0 $f0]

case "startup_post with the default kick time" {
    set figures [expect_figures [run_post startup_post.tcl $startup_dir]]
    expect_equal "figure names" [dict keys $figures] \
        {t90_ns amp_final_v loop_gain growth_per_ns tank_r_ohm tank_q tank_f_ghz}
    set expected [expr {[growing_tank_t90 1e-3 0.4 $startup_rate] * 1e9}]
    expect_near "t90_ns" [dict get $figures t90_ns] $expected [expr {0.02 * $expected}]
    expect_near "amp_final_v" [dict get $figures amp_final_v] 0.4 4e-3
    expect_near "loop_gain" [dict get $figures loop_gain] \
        [expr {1.0 + 8.0 * $startup_rate / ($pi * $f0)}] 0.01
}

case "startup_post takes the kick time from TKICK and from its argument" {
    set ::env(TKICK) 2e-9
    set from_env [expect_figures [run_post startup_post.tcl $startup_dir]]
    unset ::env(TKICK)
    set from_arg [expect_figures [run_post startup_post.tcl $startup_dir 2e-9]]
    set expected [expr {[growing_tank_t90 1e-3 0.4 $startup_rate] * 1e9 - 1.0}]
    expect_near "t90_ns from TKICK" [dict get $from_env t90_ns] $expected 0.25
    expect_near "t90_ns from argument" [dict get $from_arg t90_ns] $expected 0.25
}

case "startup_post fails on an unsettled tank" {
    set dir [run_dir startup_growing]
    set wave [sample [list ti [list growing 1e7 1e-9 $f0]] 30e-9 4e-12]
    write_table [file join $dir wave.txt] $wave
    file copy [file join $startup_dir growth.txt] [file join $dir growth.txt]
    write_table [file join $dir tank.txt] [rlc_table 400.0 8.0 $f0]
    expect_post_failure [run_post startup_post.tcl $dir] "*not settled*"
}


case "startup_post fails on a missing wave" {
    expect_post_failure [run_post startup_post.tcl [run_dir startup_missing]]
}

case "startup_post fails on a bad kick time" {
    expect_post_failure [run_post startup_post.tcl $startup_dir soon]
}

# End to end through ngspice

set deck {* Ideal quadrature sources
vip ip 0 sin(0.9 0.175 2.44g 0 0 0)
vin in 0 sin(0.9 0.175 2.44g 0 0 180)
vqp qp 0 sin(0.9 0.175 2.44g 0 0 -92)
vqn qn 0 sin(0.9 0.175 2.44g 0 0 88)
vti tank_i 0 sin(0 0.6 2.44g 0 0 0)
vtq tank_q 0 sin(0 0.6 2.44g 0 0 -92)
vsup sup 0 dc 1.8
rsup sup 0 180
.param kick_end=1.1n
.csparam kick_end={kick_end}
vspike spike 0 pwl(0 0 0.5n 0 0.55n 2.5 0.6n 0 2n 0 2.05n 1.9 2.1n 0)
.control
set num_threads=1
tran 2p 12n
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ti = v(tank_i)
let tq = v(tank_q)
let isup = -i(vsup)
let stress_sw = v(spike)
let stress_inj = v(ip) - v(qn)
let stress_cas = v(sup) / 2
let stress_buf = v(ip) - v(in)
let stress_bank = v(sup) * 0.6
let stress_var = v(tank_i)
print kick_end > kick.txt
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vi vq ti tq isup stress_sw stress_inj stress_cas stress_buf stress_bank stress_var
.endc
.end
}

case "ngspice wave through lo_post" {
    set dir [run_dir ngspice]
    write_text [file join $dir lo.cir] $deck
    run_ngspice $dir lo.cir wave.txt

    set figures [expect_figures [run_post lo_post.tcl $dir]]
    expect_near "f_ghz" [dict get $figures f_ghz] 2.44 2.44e-3
    expect_near "phase_error_deg" [dict get $figures phase_error_deg] 2.0 0.05
    expect_near "swing_mvpp" [dict get $figures swing_mvpp] 700.0 1.0
    expect_near "i_supply_ma" [dict get $figures i_supply_ma] 10.0 0.01

    # The 2.5 V spike before the kick's end is left out, the 1.9 V one at 2.05 ns counts,
    # and the window holds the bank's 1.08 V
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 1.9 1e-6
    expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] 2.05 1e-6
    expect_near "stress_window_v" [dict get $figures stress_window_v] 1.08 1e-6
    expect_near "stress_inj_v" [dict get $figures stress_inj_v] [expr {0.35 * sin(44.0 * $pi / 180.0)}] 1e-3
}

file delete -force $scratch
exit [expr {$failures > 0}]
