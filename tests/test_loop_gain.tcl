# Loop gain tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

source [file join $root tests helpers.tcl]

# Growth rate of a parallel tank of Q at f0 with a loop gain of gain
proc rate_for {gain quality} {
    expr {($gain - 1.0) * $::pi * $::f0 / $quality}
}

# Tank whose envelope grows at early_rate until tswitch and at late_rate after it
proc two_rates {kick early_rate late_rate tswitch t} {
    set elapsed [expr {$t - 1e-9}]
    if {$elapsed < 0} {
        return 0.0
    }
    set bent [expr {$elapsed > $tswitch ? ($late_rate - $early_rate) * ($elapsed - $tswitch) : 0.0}]
    expr {$kick * exp($early_rate * $elapsed + $bent) * sin(2.0 * $::pi * $::f0 * $elapsed)}
}

# Write a start-up run of a kicked tank, its rerun with a smaller kick and its impedance
# The rerun's kick is a thousandth of the first unless given, and it lasts growth_span seconds.
proc write_startup {name kick final rate resistance quality {growth_kick {}} {growth_span 30e-9}} {
    if {$growth_kick eq ""} {
        set growth_kick [expr {$kick / 1000.0}]
    }
    set dir [run_dir $name]
    write_table [file join $dir wave.txt] \
        [sample [list ti [list growing_tank $kick $final $rate 1e-9 $::f0]] 40e-9 2e-12]
    write_table [file join $dir growth.txt] \
        [sample [list ti [list growing_tank $growth_kick $final $rate 1e-9 $::f0]] $growth_span 2e-12]
    write_table [file join $dir tank.txt] [rlc_table $resistance $quality $::f0]
    return $dir
}

# Known answers

case "resonance of a 340 ohm tank of Q 5 at 2.44 GHz" {
    set table [rlc_table 340.0 5.0 $f0]
    lassign [measure::resonance [dict get $table frequency] [dict get $table zmag]] centre top quality
    expect_near "centre" $centre $f0 1e6
    expect_near "peak" $top 340.0 0.1
    expect_near "Q" $quality 5.0 0.01
}

case "loop_gain is 1 + 2 Q rate / omega0" {
    expect_near "Q 5, 0.5 per ns" [measure::loop_gain 0.5e9 2.44e9 5.0] \
        [expr {1.0 + 2.0 * 5.0 * 0.5e9 / (2.0 * $pi * 2.44e9)}] 1e-12
    expect_near "no growth" [measure::loop_gain 0.0 2.44e9 5.0] 1.0 1e-12
    expect_error "no tank" {measure::loop_gain 0.5e9 0.0 5.0}
}

foreach {gain quality} {1.5 8.0 2.5 16.0} {
    case "startup_post reads a loop gain of $gain with a tank of Q $quality" {
        set rate [rate_for $gain $quality]
        set figures [expect_figures [run_post startup_post.tcl \
            [write_startup known_$gain 1e-3 0.4 $rate 400.0 $quality]]]
        expect_near "loop_gain" [dict get $figures loop_gain] $gain 0.01
        expect_near "growth_per_ns" [dict get $figures growth_per_ns] [expr {$rate * 1e-9}] \
            [expr {0.01 * $rate * 1e-9}]
        expect_near "tank_r_ohm" [dict get $figures tank_r_ohm] 400.0 0.4
        expect_near "tank_q" [dict get $figures tank_q] $quality [expr {0.005 * $quality}]
        expect_near "tank_f_ghz" [dict get $figures tank_f_ghz] [expr {$f0 * 1e-9}] 1e-3
    }
}

# The wave is flat before the kick, so its first half cycle has no crossing to start from
# and the kick level is the peak 1.25 cycles after the kick.
case "early_growth starts clear of the kick and stops before the knee" {
    set rate [rate_for 2.0 10.0]
    set wave [sample [list ti [list growing_tank 2e-3 0.4 $rate 1e-9 $f0]] 40e-9 2e-12]
    set time [dict get $wave time]
    set tank [dict get $wave ti]
    set kick [expr {2e-3 * exp($rate * 1.25 / $f0)}]
    expect_near "kick" [measure::kick_level $time $tank 1e-9] $kick [expr {0.01 * $kick}]
    expect_near "rate" [expr {[measure::early_growth $time $tank 1e-9] / $rate}] 1.0 0.01
}

# The first half cycle after the kick is the larger one in one order and the smaller in the other
foreach phase {0 180} {
    case "kick_level takes the larger half cycle with the tank started at $phase degrees" {
        set wave [sample [list ti [list sine 0.01 $f0 $phase 0.002]] 3e-9 2e-12]
        expect_near "kick" [measure::kick_level [dict get $wave time] [dict get $wave ti] 0.05e-9] \
            0.012 1e-4
    }
}

# Decay

case "a decaying tank reads a loop gain of 0.6" {
    set rate [rate_for 0.6 8.0]
    set wave [sample [list ti [list growing_tank 0.4 1e3 $rate 1e-9 $f0]] 30e-9 2e-12]
    set growth [measure::growth_rate [dict get $wave time] [dict get $wave ti] 1e-9 0.01 0.3]
    expect_near "rate" [expr {$growth / $rate}] 1.0 0.01
    set gain [measure::loop_gain $growth $f0 8.0]
    expect_near "loop_gain" $gain 0.6 0.01
    if {$gain >= 1.0} {
        error "loop gain $gain of a decaying tank is not below 1"
    }
}

case "startup_post fails on a tank that dies away" {
    set dir [write_startup decaying 0.4 1e3 [rate_for 0.6 8.0] 400.0 8.0]
    expect_post_failure [run_post startup_post.tcl $dir]
}

# Failures

case "growth_rate fails on a window of three cycles" {
    set wave [sample [list ti [list growing_tank 1e-3 0.4 [rate_for 2.0 2.0] 1e-9 $f0]] 20e-9 2e-12]
    expect_failure "three cycles" "*whole cycles*" {
        measure::growth_rate [dict get $wave time] [dict get $wave ti] 1e-9 3e-3 0.1
    }
}

case "growth_rate fails on an envelope whose rate doubles halfway" {
    set rate [rate_for 1.5 8.0]
    set wave [sample [list ti [list two_rates 1e-3 $rate [expr {2.0 * $rate}] 5e-9]] 12e-9 2e-12]
    expect_failure "bent" "*not exponential*" {
        measure::growth_rate [dict get $wave time] [dict get $wave ti] 1e-9 3e-3 0.1
    }
}

case "growth_rate fails on an empty or upturned window" {
    set wave [sample [list ti [list sine 0.1 $f0 0 0]] 4e-9 2e-12]
    expect_failure "upturned" "*no window*" {
        measure::growth_rate [dict get $wave time] [dict get $wave ti] 0 0.2 0.1
    }
    expect_failure "flat" "*whole cycles*" {
        measure::growth_rate [dict get $wave time] [dict get $wave ti] 0 0.2 0.3
    }
}

case "startup_post fails when the small kick leaves no room below a tenth of the final amplitude" {
    set dir [write_startup big_kick 0.05 0.4 [rate_for 1.5 8.0] 400.0 8.0 0.05]
    expect_post_failure [run_post startup_post.tcl $dir] "*no window*"
}

# A rerun cut off while still growing must be judged against the first run's final amplitude
case "startup_post reads the growth of a rerun that ends before it settles" {
    set rate [rate_for 2.5 7.0]
    set dir [write_startup cut_growth 7e-3 1.2 $rate 500.0 7.0 7e-4 4.6e-9]
    set figures [expect_figures [run_post startup_post.tcl $dir]]
    expect_near "loop_gain" [dict get $figures loop_gain] 2.5 0.03
}

foreach {label file} {"growth record" growth.txt "tank table" tank.txt} {
    case "startup_post fails on a missing $label" {
        set dir [write_startup missing_$file 1e-3 0.4 [rate_for 1.5 8.0] 400.0 8.0]
        file delete [file join $dir $file]
        expect_post_failure [run_post startup_post.tcl $dir] "*missing file*"
    }

    case "startup_post fails on a garbled $label" {
        set dir [write_startup garbled_$file 1e-3 0.4 [rate_for 1.5 8.0] 400.0 8.0]
        garble [file join $dir $file]
        expect_post_failure [run_post startup_post.tcl $dir] "*non-numeric*"
    }
}

foreach {name table pattern} [list \
        below_range [rlc_table 400.0 8.0 $f0 1.4e9 2.2e9 401] "*edge of the record*" \
        above_range [rlc_table 400.0 8.0 $f0 2.7e9 4.0e9 651] "*edge of the record*" \
        edge_cut [rlc_table 400.0 8.0 $f0 2.3e9 4.0e9 851] "*stays above*" \
        time_axis [dict create time [sweep linear 1.4e9 4.0e9 11] zmag [lrepeat 11 1.0]] "*first column*"] {
    case "startup_post fails on a tank table with $name" {
        set dir [write_startup tank_$name 1e-3 0.4 [rate_for 1.5 8.0] 400.0 8.0]
        write_table [file join $dir tank.txt] $table
        expect_post_failure [run_post startup_post.tcl $dir] $pattern
    }
}

# End to end through ngspice

# The deck's tank is 1 kOhm, 2.8364 nH and 1.505 pF with its kick capacitor, and its
# negative conductance is 2 mS at small signal.
case "ngspice tank with a negative conductance of twice its loss reads a loop gain of 2" {
    set dir [run_dir ngspice_loop_gain]
    run_ngspice $dir [case_file loop_gain_tank.cir] {wave.txt growth.txt tank.txt}
    set figures [expect_figures [run_post startup_post.tcl $dir]]

    set capacitance 1.505e-12
    set centre [expr {1.0 / (2.0 * $pi * sqrt(2.8364e-9 * $capacitance))}]
    set quality [expr {2.0 * $pi * $centre * 1e3 * $capacitance}]
    expect_near "loop_gain" [dict get $figures loop_gain] 2.0 0.04
    expect_near "growth_per_ns" [dict get $figures growth_per_ns] \
        [expr {1e-9 / (2.0 * 1e3 * $capacitance)}] 0.01
    expect_near "tank_r_ohm" [dict get $figures tank_r_ohm] 1000.0 1.0
    expect_near "tank_q" [dict get $figures tank_q] $quality 0.1
    expect_near "tank_f_ghz" [dict get $figures tank_f_ghz] [expr {$centre * 1e-9}] 2e-3
}

file delete -force $scratch
exit [expr {$failures > 0}]
