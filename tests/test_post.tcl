# Bias, body and phase noise post script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]

source [file join $root tests helpers.tcl]
set boltzmann 1.380649e-23

# Level that settles from before to after at tstep, as after a start-up transient
proc step {before after tstep t} {
    expr {$t < $tstep ? $before : $after}
}

# Ripple at twice the carrier on a level that settles at 2 ns
proc ripple {before level amplitude t} {
    if {$t < 2e-9} {
        return $before
    }
    sine $amplitude [expr {2 * $::f0}] 0 $level $t
}

# Parallel RLC tank impedance magnitude
proc lorentzian {resistance quality centre frequency} {
    expr {$resistance / sqrt(1.0 + (2.0 * $quality * ($frequency - $centre) / $centre) ** 2)}
}

# Post scripts

# Measure helpers

case "read_columns takes a frequency axis and read_table still wants time" {
    set path [file join $scratch frequency_axis.txt]
    write_table $path [dict create frequency {1e9 2e9 3e9} zmag {10 20 15}]
    set table [measure::read_columns $path frequency]
    expect_equal "columns" [dict keys $table] {frequency zmag}
    expect_equal "zmag" [lmap value [dict get $table zmag] {expr {$value}}] {10.0 20.0 15.0}
    expect_error "read_table" {measure::read_table $path}
}

case "read_columns fails on a falling frequency axis" {
    set path [file join $scratch frequency_falling.txt]
    write_table $path [dict create frequency {1e9 3e9 2e9} zmag {10 20 15}]
    expect_error "falling axis" {measure::read_columns $path frequency}
}

case "minimum keeps to its window" {
    set wave [sample [list v [list step -1.0 0.5 1e-9]] 3e-9 2e-12]
    set t [dict get $wave time]
    expect_near "from 1.5 ns" [measure::minimum $t [dict get $wave v] 1.5e-9] 0.5 1e-12
    expect_near "whole record" [measure::minimum $t [dict get $wave v] 0] -1.0 1e-12
}

case "interpolate_log is exact on a power law" {
    set x [lmap exponent {4 4.3 4.6 5 5.3 5.6 6.2 6.7} {expr {10.0 ** $exponent}}]
    set y [lmap value $x {expr {3e-23 * (1e6 / $value) ** 0.7}}]
    expect_near "at 1 MHz" [expr {[measure::interpolate_log $x $y 1e6] / 3e-23}] 1.0 1e-9
    expect_near "on a sample" [expr {[measure::interpolate_log $x $y 1e5] / [lindex $y 3]}] 1.0 1e-12
    expect_error "beyond the record" {measure::interpolate_log $x $y 1e7}
}

case "peak refines a Lorentzian sampled every 70 MHz" {
    set x {}
    for {set index 0} {$index <= 20} {incr index} {
        lappend x [expr {1.8e9 + 70e6 * $index}]
    }
    set y [lmap frequency $x {lorentzian 600.0 8.0 $f0 $frequency}]
    lassign [measure::peak $x $y] centre top
    expect_near "centre" $centre $f0 2.5e6
    expect_near "top" $top 600.0 0.6
    expect_error "peak at the edge" {measure::peak [lrange $x 0 5] [lrange $y 0 5]}
}

case "band_edges fails when the response stays up on one side" {
    set x {1e9 2e9 3e9 4e9}
    expect_error "high side" {measure::band_edges $x {1 3 10 8} 7.07}
    set edges [measure::band_edges $x {1 3 10 5} 7.0]
    expect_near "low edge" [lindex $edges 0] 2.571428571e9 1e3
    expect_near "high edge" [lindex $edges 1] 3.6e9 1e3
}

case "read_values reads ngspice print lines" {
    set path [file join $scratch values.txt]
    write_text $path "amp_v = 9.876543e-01\nf_osc_ghz = 2.41795\n\ntemp_c = -4.000000e+01\n"
    set values [measure::read_values $path]
    expect_equal "names" [dict keys $values] {amp_v f_osc_ghz temp_c}
    expect_near "amp_v" [dict get $values amp_v] 0.9876543 1e-12
    expect_near "f_osc_ghz" [dict get $values f_osc_ghz] 2.41795 1e-12
    expect_near "temp_c" [dict get $values temp_c] -40.0 1e-12
}

case "read_values skips a post script's notes and nothing else" {
    set path [file join $scratch post_notes.log]
    write_text $path "lo_post: stress peak 1.5119 V in stress_sw at 5.988 ns\nf_ghz = 2.07537\nswing_mvpp = 812.4\n"
    expect_equal "figures" [measure::read_values $path] {f_ghz 2.07537 swing_mvpp 812.4}
    write_text $path "lo_post stress peak 1.5 V\nf_ghz = 2.07537\n"
    expect_failure "an untagged note" "*line 1*" {measure::read_values $path}
    write_text $path "f_ghz = 2.07537\nrow f_bottom: met\n"
    expect_failure "another tag" "*line 2*" {measure::read_values $path}
}

foreach name {amp_garbled amp_f_osc_garbled amp_twice amp_not_a_number} {
    case "read_values fails on $name.txt" {
        expect_error $name {measure::read_values [file join $cases $name.txt]}
    }
}

# LO bias figures

# LO wave with the bias columns, tail and headroom given as {i q} commands
# Any column can be replaced by a {name command} pair in changes.
proc lo_bias_wave {path tails headrooms {changes {}}} {
    set columns [dict create \
        vi [list sine 0.35 $::f0 0 0] \
        vq [list sine 0.30 $::f0 -87 0] \
        ti [list sine 0.9 $::f0 10 0] \
        tq [list sine 1.1 $::f0 -77 0] \
        isup [list sine 2e-3 [expr {2 * $::f0}] 0 5e-3] \
        {*}[stress_columns {stress_bank {constant -1.7}}] \
        well_i [list step 0.2 0.55 2e-9] \
        well_q [list ripple 0.1 0.45 0.02] \
        tail_i [lindex $tails 0] \
        tail_q [lindex $tails 1] \
        headroom_i [lindex $headrooms 0] \
        headroom_q [lindex $headrooms 1]]
    write_table $path [sample [dict merge $columns $changes] 12e-9 2e-12]
    write_kick [file dirname $path]
}

# Tail means 0.30 and 0.27, headroom minima 0.55 and 0.57, each ordered one way and the other
set lower_tail {constant 0.27}
set higher_tail {ripple 0.1 0.30 0.05}
set lower_headroom {ripple 0.1 0.60 0.05}
set higher_headroom {step 0.2 0.57 2e-9}

case "lo_post prints the bias figures" {
    set dir [run_dir lo_bias]
    lo_bias_wave [file join $dir wave.txt] [list $higher_tail $lower_tail] \
        [list $lower_headroom $higher_headroom]
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    expect_equal "figure names" [dict keys $figures] \
        {f_ghz phase_error_deg swing_mvpp i_supply_ma lag_deg edge_rise_deg edge_fall_deg edge_error_deg offset_i_mv offset_q_mv swing_i_mvpp swing_q_mvpp tank_amp_v tank_amp_max_v envelope_drift_pct stress_peak_v stress_peak_ns stress_sw_v stress_inj_v stress_cas_v stress_buf_v stress_bank_v stress_var_v stress_window_v well_above_tail_v tail_v bbgen_headroom_v well_drift_mv}
    expect_near "well_above_tail_v" [dict get $figures well_above_tail_v] 0.5 1e-3
    expect_near "tail_v" [dict get $figures tail_v] 0.27 1e-4
    expect_near "bbgen_headroom_v" [dict get $figures bbgen_headroom_v] 0.55 1e-4
    expect_near "f_ghz" [dict get $figures f_ghz] 2.44 2.44e-3
    expect_near "envelope_drift_pct" [dict get $figures envelope_drift_pct] 0.0 0.01
    expect_near "well_drift_mv" [dict get $figures well_drift_mv] 0.0 0.05
}

case "lo_post picks the lower tail and headroom whichever core has them" {
    set dir [run_dir lo_bias_swapped]
    lo_bias_wave [file join $dir wave.txt] [list $lower_tail $higher_tail] \
        [list $higher_headroom $lower_headroom]
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    expect_near "tail_v" [dict get $figures tail_v] 0.27 1e-4
    expect_near "bbgen_headroom_v" [dict get $figures bbgen_headroom_v] 0.55 1e-4
}

case "lo_post prints no bias figure for a deck without bias columns" {
    set dir [run_dir lo_old]
    lo_bias_wave [file join $dir wave.txt] [list $lower_tail $higher_tail] \
        [list $higher_headroom $lower_headroom]
    set table [measure::read_table [file join $dir wave.txt]]
    write_table [file join $dir wave.txt] \
        [dict remove $table well_i well_q tail_i tail_q headroom_i headroom_q]
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    expect_equal "figure names" [dict keys $figures] \
        {f_ghz phase_error_deg swing_mvpp i_supply_ma lag_deg edge_rise_deg edge_fall_deg edge_error_deg offset_i_mv offset_q_mv swing_i_mvpp swing_q_mvpp tank_amp_v tank_amp_max_v envelope_drift_pct stress_peak_v stress_peak_ns stress_sw_v stress_inj_v stress_cas_v stress_buf_v stress_bank_v stress_var_v stress_window_v}
}

case "lo_post fails on a partial set of bias columns" {
    set dir [run_dir lo_partial]
    lo_bias_wave [file join $dir wave.txt] [list $lower_tail $higher_tail] \
        [list $higher_headroom $lower_headroom]
    set table [measure::read_table [file join $dir wave.txt]]
    write_table [file join $dir wave.txt] [dict remove $table headroom_q]
    expect_post_failure [run_post lo_post.tcl $dir]
}

# Saturation margins of lo_post

# LO wave with saturation columns, each given as a command
proc lo_saturation_wave {path columns} {
    set base [dict create \
        vi [list sine 0.35 $::f0 0 0] \
        vq [list sine 0.30 $::f0 -87 0] \
        ti [list sine 0.9 $::f0 10 0] \
        tq [list sine 1.1 $::f0 -77 0] \
        isup [list constant 5e-3] \
        {*}[stress_columns [list stress_sw [list sine 1.2 $::f0 0 0.3] stress_bank {constant -1.7}]]]
    write_table $path [sample [dict merge $base $columns] 12e-9 2e-12]
    write_kick [file dirname $path]
}

foreach {label columns mirror cascode} {
    "a cascode lowest" {sat_ref {constant 0.05} sat_tail_cas_i {constant 0.02} sat_tail_cas_q {ripple 0.1 0.03 0.01}} 0.02 0.02
    "a reference lowest" {sat_ref {constant 0.01} sat_tail_cas_i {constant 0.08} sat_tail_cas_q {ripple 0.1 0.06 0.01}} 0.01 0.06
    "a mirror in triode" {sat_ref {ripple 0.1 -0.03 0.01} sat_tail_cas_i {constant 0.08} sat_tail_cas_q {constant 0.07}} -0.03 0.07
} {
    case "lo_post reads the saturation margins with $label" {
        set dir [run_dir lo_saturation]
        lo_saturation_wave [file join $dir wave.txt] $columns
        set figures [expect_figures [run_post lo_post.tcl $dir]]
        expect_near "mirror_margin_v" [dict get $figures mirror_margin_v] $mirror 1e-4
        expect_near "cascode_margin_v" [dict get $figures cascode_margin_v] $cascode 1e-4
    }
}

foreach {label columns expected} {
    "I's the lower" {sat_bbgen_i {constant 0.12} sat_bbgen_q {constant 0.31}} 0.12
    "Q's the lower" {sat_bbgen_i {constant 0.31} sat_bbgen_q {ripple 0.3 0.12 0.01}} 0.12
} {
    case "lo_post reads the bbgen output margin with $label" {
        set dir [run_dir lo_bbgen]
        lo_saturation_wave [file join $dir wave.txt] \
            [dict merge {sat_tail_cas_i {constant 0.5} sat_ref {constant 0.07}} $columns]
        set figures [expect_figures [run_post lo_post.tcl $dir]]
        expect_near "bbgen_margin_v" [dict get $figures bbgen_margin_v] $expected 1e-4
        expect_near "mirror_margin_v" [dict get $figures mirror_margin_v] 0.07 1e-4
    }
}

case "lo_post prints each core's tail current in mA" {
    set dir [run_dir lo_tail_current]
    lo_saturation_wave [file join $dir wave.txt] \
        {sat_tail_cas_i {constant 0.1} itail_i {constant 2.525e-3} itail_q {ripple 1e-3 1.4e-3 1e-4}}
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    expect_near "i_tail_i_ma" [dict get $figures i_tail_i_ma] 2.525 1e-4
    expect_near "i_tail_q_ma" [dict get $figures i_tail_q_ma] 1.4 2e-3
}

case "lo_post prints each stress group's peak" {
    set dir [run_dir lo_stress_groups]
    lo_saturation_wave [file join $dir wave.txt] {sat_tail_cas_i {constant 0.1}}
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    expect_near "stress_sw_v" [dict get $figures stress_sw_v] 1.5 2e-3
    expect_near "stress_bank_v" [dict get $figures stress_bank_v] 1.7 1e-6
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 1.7 1e-6
}

# Stress from the end of the kick in lo_post

# The kick ends at 1.1 ns and the window opens at the 9th rising crossing, 3.69 ns, so a spike
# at 2.0 ns lies in the start-up and one at 1.02 ns inside the kick's own edge. Without a spike
# the peak is the bank's 1.7 V, held from the end of the kick.
proc stress_case {name changes {kick {}}} {
    set dir [run_dir $name]
    lo_saturation_wave [file join $dir wave.txt] $changes
    write_kick $dir $kick
    return $dir
}

case "lo_post catches a stress spike in the start-up before the window" {
    set result [run_post lo_post.tcl [stress_case lo_startup_spike {stress_inj {spike 1.0 2.3 2.0e-9 2.1e-9}}]]
    set figures [expect_figures $result]
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 2.3 1e-6
    expect_near "stress_inj_v" [dict get $figures stress_inj_v] 2.3 1e-6
    expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] 2.0 0.005
    expect_near "stress_window_v" [dict get $figures stress_window_v] 1.7 1e-6
    if {![string match "*2.3000 V in stress_inj at 2.0*" [lindex $result 3]]} {
        error "no note of the peak in stress_inj: [string trim [lindex $result 3]]"
    }
}

case "lo_post leaves out a stress spike inside the kick" {
    set figures [expect_figures [run_post lo_post.tcl \
        [stress_case lo_kick_spike {stress_inj {spike 1.0 2.3 1.02e-9 1.08e-9}}]]]
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 1.7 1e-6
    expect_near "stress_inj_v" [dict get $figures stress_inj_v] 1.0 1e-6
    expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] 1.1 1e-6
}

case "lo_post takes the end of the kick from kick.txt" {
    set figures [expect_figures [run_post lo_post.tcl \
        [stress_case lo_early_kick {stress_inj {spike 1.0 2.3 1.02e-9 1.08e-9}} 0.9e-9]]]
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 2.3 1e-6
    expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] 1.02 0.005
}

# The switching pair peaks in the start-up and the buffer pair in the window, one higher and then the other
foreach {switching buffer group time window} {
    1.9 1.8 stress_sw 2.0 1.8
    1.8 1.9 stress_buf 6.0 1.9
} {
    case "lo_post names $group as the peak with the switching pair at $switching V and the buffer pair at $buffer V" {
        set result [run_post lo_post.tcl [stress_case lo_peak_$group [list \
            stress_sw [list spike 1.1 $switching 2.0e-9 2.1e-9] \
            stress_buf [list spike 0.9 $buffer 6.0e-9 6.1e-9] \
            stress_bank {constant 1.2}]]]
        set figures [expect_figures $result]
        expect_near "stress_peak_v" [dict get $figures stress_peak_v] [expr {max($switching, $buffer)}] 1e-6
        expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] $time 0.005
        expect_near "stress_sw_v" [dict get $figures stress_sw_v] $switching 1e-6
        expect_near "stress_buf_v" [dict get $figures stress_buf_v] $buffer 1e-6
        expect_near "stress_window_v" [dict get $figures stress_window_v] $window 1e-6
        if {![string match "* in $group at *" [lindex $result 3]]} {
            error "the peak is not named $group: [string trim [lindex $result 3]]"
        }
    }
}

foreach name {stress_sw stress_inj stress_cas stress_buf stress_bank stress_var} {
    case "lo_post fails without $name" {
        set dir [stress_case lo_no_$name {}]
        set table [measure::read_table [file join $dir wave.txt]]
        write_table [file join $dir wave.txt] [dict remove $table $name]
        expect_post_failure [run_post lo_post.tcl $dir] "*no column $name*"
    }
}

foreach {name edit pattern} {
    no_kick {file delete [file join $dir kick.txt]} "*missing file*kick.txt*"
    kick_without_end {write_text [file join $dir kick.txt] "kick_start = 1e-9\n"} "*no kick_end*"
    kick_not_a_number {write_text [file join $dir kick.txt] "kick_end = soon\n"} "*line 1*"
    kick_after_window_opens {write_kick $dir 5e-9} "*kick ends at 5 ns*"
    kick_before_record {write_kick $dir -1e-9} "*kick ends at -1 ns*"
} {
    case "lo_post fails on $name" {
        set dir [stress_case lo_$name {}]
        eval $edit
        expect_post_failure [run_post lo_post.tcl $dir] $pattern
    }
}

case "lo_post fails on saturation columns without a tail cascode" {
    set dir [run_dir lo_no_cascode]
    lo_saturation_wave [file join $dir wave.txt] {sat_ref {constant 0.05}}
    expect_post_failure [run_post lo_post.tcl $dir]
}

# Settled windows of lo_post

# The lo window runs over the 9th to the 29th rising crossing of vi, the body window over
# those of ti, whose phase of 10 degrees moves them 1/36 of a cycle earlier.
set lo_window [list [expr {9.0 / $f0}] [expr {20.0 / $f0}]]
set body_window [list [expr {(9.0 - 1.0 / 36) / $f0}] [expr {20.0 / $f0}]]

# Sine whose amplitude changes linearly, by growth times its value at the window start
proc growing_tank {amplitude phase_deg growth window t} {
    lassign $window tzero span
    sine [expr {$amplitude * (1.0 + $growth * ($t - $tzero) / $span)}] $::f0 $phase_deg 0 $t
}

# Well level that moves by change across the window, with ripple at twice the carrier
proc drifting_well {level change window t} {
    lassign $window tzero span
    expr {$level + $change * ($t - $tzero) / $span + 0.02 * sin(4.0 * $::pi * $::f0 * $t)}
}

proc settle_case {name changes} {
    set dir [run_dir $name]
    lo_bias_wave [file join $dir wave.txt] [list $::lower_tail $::higher_tail] \
        [list $::higher_headroom $::lower_headroom] $changes
    return $dir
}

# The larger change wins, taken against the window mean, so 0.5% growth reads 0.5 / 1.0025
# and 0.5% decay reads -0.5 / 0.9975.
foreach {growth_i growth_q expected} {0.005 -0.002 0.49875 0.002 -0.005 -0.50125} {
    case "lo_post reads the larger envelope drift, ti $growth_i and tq $growth_q" {
        set dir [settle_case lo_envelope_$growth_i [list \
            ti [list growing_tank 0.9 10 $growth_i $lo_window] \
            tq [list growing_tank 1.1 -77 $growth_q $lo_window]]]
        set figures [expect_figures [run_post lo_post.tcl $dir]]
        expect_near "envelope_drift_pct" [dict get $figures envelope_drift_pct] $expected 0.005
        expect_near "well_drift_mv" [dict get $figures well_drift_mv] 0.0 0.05
    }
}

foreach {well_i_change well_q_change expected} {0.0015 -0.001 1.5 0.001 -0.0015 -1.5} {
    case "lo_post reads the larger well drift, well_i $well_i_change V and well_q $well_q_change V" {
        set dir [settle_case lo_well_$well_i_change [list \
            well_i [list drifting_well 0.55 $well_i_change $lo_window] \
            well_q [list drifting_well 0.45 $well_q_change $lo_window]]]
        set figures [expect_figures [run_post lo_post.tcl $dir]]
        expect_near "well_drift_mv" [dict get $figures well_drift_mv] $expected 0.02
        expect_near "envelope_drift_pct" [dict get $figures envelope_drift_pct] 0.0 0.01
    }
}

foreach {name changes pattern} [list \
        ti_growing [list ti [list growing_tank 0.9 10 0.03 $lo_window]] "*envelope of ti*" \
        tq_falling [list tq [list growing_tank 1.1 -77 -0.03 $lo_window]] "*envelope of tq*" \
        well_i_rising [list well_i [list drifting_well 0.55 0.010 $lo_window]] "*well_i drifts*" \
        well_q_falling [list well_q [list drifting_well 0.45 -0.010 $lo_window]] "*well_q drifts*"] {
    case "lo_post fails on $name across the window" {
        expect_post_failure [run_post lo_post.tcl [settle_case lo_$name $changes]] $pattern
    }
}

# A bow of 3% or 10 mV about the window middle has no slope but bends the ends off the line
proc bowed_tank {amplitude phase_deg bow window t} {
    lassign $window tzero span
    set x [expr {2.0 * ($t - $tzero) / $span - 1.0}]
    sine [expr {$amplitude * (1.0 + $bow * $x * $x)}] $::f0 $phase_deg 0 $t
}

proc bowed_well {level bow window t} {
    lassign $window tzero span
    set x [expr {2.0 * ($t - $tzero) / $span - 1.0}]
    expr {$level + $bow * $x * $x}
}

foreach {name changes pattern} [list \
        tq_bowed [list tq [list bowed_tank 1.1 -77 0.03 $lo_window]] "*envelope of tq bends*" \
        well_i_bowed [list well_i [list bowed_well 0.55 0.010 $lo_window]] "*well_i bends*"] {
    case "lo_post fails on $name across the window" {
        expect_post_failure [run_post lo_post.tcl [settle_case lo_$name $changes]] $pattern
    }
}

case "lo_post checks the envelope of a deck without bias columns" {
    set dir [settle_case lo_old_growing [list ti [list growing_tank 0.9 10 0.03 $lo_window]]]
    set table [measure::read_table [file join $dir wave.txt]]
    write_table [file join $dir wave.txt] \
        [dict remove $table well_i well_q tail_i tail_q headroom_i headroom_q]
    expect_post_failure [run_post lo_post.tcl $dir] "*envelope of ti*"
}

foreach name {ti tq} {
    case "lo_post fails without $name" {
        set dir [settle_case lo_no_$name {}]
        set table [measure::read_table [file join $dir wave.txt]]
        write_table [file join $dir wave.txt] [dict remove $table $name]
        expect_post_failure [run_post lo_post.tcl $dir] "*no column $name*"
    }
}

# Body figures

# Body wave with the well currents and headrooms given as {i q} commands
proc body_wave {currents headrooms {duration 12e-9} {tank {sine 0.9 2.44e9 10 0}}} {
    sample [list \
        ti $tank \
        iwell_i [lindex $currents 0] \
        iwell_q [lindex $currents 1] \
        well_i [list step 0.2 0.55 2e-9] \
        well_q [list ripple 0.1 0.45 0.02] \
        headroom_i [lindex $headrooms 0] \
        headroom_q [lindex $headrooms 1]] $duration 2e-12
}

# Well currents, settling from 5 uA at start-up
proc well_current {microamps} {
    list ripple 5e-6 [expr {$microamps * 1e-6}] 0.2e-6
}

proc write_body {name wave} {
    set dir [run_dir $name]
    write_table [file join $dir wave.txt] $wave
    return $dir
}

set body_good [body_wave [list [well_current 0.4] [well_current 0.4]] \
    [list $lower_headroom $higher_headroom]]

case "body_post prints every figure" {
    set figures [expect_figures [run_post body_post.tcl [write_body body_good $body_good]]]
    expect_equal "figure names" [dict keys $figures] \
        {i_body_ua i_body_i_ua i_body_q_ua well_above_tail_v bbgen_headroom_v tank_amp_v envelope_drift_pct well_drift_mv}
    expect_near "i_body_ua" [dict get $figures i_body_ua] 0.8 1e-3
    expect_near "i_body_i_ua" [dict get $figures i_body_i_ua] 0.4 1e-3
    expect_near "i_body_q_ua" [dict get $figures i_body_q_ua] 0.4 1e-3
    expect_near "well_above_tail_v" [dict get $figures well_above_tail_v] 0.5 1e-3
    expect_near "bbgen_headroom_v" [dict get $figures bbgen_headroom_v] 0.55 1e-4
    expect_near "tank_amp_v" [dict get $figures tank_amp_v] 0.9 1e-3
    expect_near "envelope_drift_pct" [dict get $figures envelope_drift_pct] 0.0 0.01
    expect_near "well_drift_mv" [dict get $figures well_drift_mv] 0.0 0.05
}

foreach {current_i current_q headrooms} [list \
        0.4 0.3 [list $lower_headroom $higher_headroom] \
        0.3 0.4 [list $higher_headroom $lower_headroom]] {
    case "body_post with I at $current_i uA and Q at $current_q uA" {
        set wave [body_wave [list [well_current $current_i] [well_current $current_q]] $headrooms]
        set figures [expect_figures [run_post body_post.tcl [write_body body_$current_i $wave]]]
        expect_near "i_body_ua" [dict get $figures i_body_ua] 0.7 1e-3
        expect_near "i_body_i_ua" [dict get $figures i_body_i_ua] $current_i 1e-3
        expect_near "i_body_q_ua" [dict get $figures i_body_q_ua] $current_q 1e-3
        expect_near "bbgen_headroom_v" [dict get $figures bbgen_headroom_v] 0.55 1e-4
    }
}

case "body_post counts current out of a well as negative" {
    set wave [body_wave [list [well_current -0.1] [well_current 0.4]] \
        [list $lower_headroom $higher_headroom]]
    set figures [expect_figures [run_post body_post.tcl [write_body body_negative $wave]]]
    expect_near "i_body_ua" [dict get $figures i_body_ua] 0.3 1e-3
    expect_near "i_body_i_ua" [dict get $figures i_body_i_ua] -0.1 1e-3
}

case "body_post reads a small envelope and well drift" {
    set wave [dict merge $body_good [sample [list \
        ti [list growing_tank 0.9 10 0.005 $body_window] \
        well_q [list drifting_well 0.45 -0.0015 $body_window]] 12e-9 2e-12]]
    set figures [expect_figures [run_post body_post.tcl [write_body body_small_drift $wave]]]
    expect_near "envelope_drift_pct" [dict get $figures envelope_drift_pct] 0.49875 0.005
    expect_near "well_drift_mv" [dict get $figures well_drift_mv] -1.5 0.02
}

foreach {name column command pattern} [list \
        growing ti [list growing_tank 0.9 10 0.03 $body_window] "*envelope of ti*" \
        bowed ti [list bowed_tank 0.9 10 -0.03 $body_window] "*envelope of ti bends*" \
        well_q_bowed well_q [list bowed_well 0.45 -0.010 $body_window] "*well_q bends*" \
        well_i well_i [list drifting_well 0.55 0.010 $body_window] "*well_i drifts*" \
        well_q well_q [list drifting_well 0.45 -0.010 $body_window] "*well_q drifts*"] {
    case "body_post fails on $name drifting across the window" {
        set wave [dict merge $body_good [sample [list $column $command] 12e-9 2e-12]]
        expect_post_failure [run_post body_post.tcl [write_body body_drift_$name $wave]] $pattern
    }
}

case "body_post fails on a missing wave" {
    expect_post_failure [run_post body_post.tcl [run_dir body_missing]]
}

foreach name {ti iwell_i iwell_q well_i well_q headroom_i headroom_q} {
    case "body_post fails without $name" {
        expect_post_failure [run_post body_post.tcl [write_body body_no_$name [dict remove $body_good $name]]]
    }
}

case "body_post fails on a garbled line" {
    set dir [write_body body_garbled $body_good]
    garble [file join $dir wave.txt]
    expect_post_failure [run_post body_post.tcl $dir]
}

case "body_post fails on 10 cycles" {
    set wave [body_wave [list [well_current 0.4] [well_current 0.4]] \
        [list $lower_headroom $higher_headroom] [expr {10.5 / $f0}]]
    expect_post_failure [run_post body_post.tcl [write_body body_short $wave]]
}

case "body_post fails without oscillation" {
    set wave [body_wave [list [well_current 0.4] [well_current 0.4]] \
        [list $lower_headroom $higher_headroom] 12e-9 {constant 0.0}]
    expect_post_failure [run_post body_post.tcl [write_body body_flat $wave]]
}

# Phase noise figures

set rp 600.0
set quality 8.0
set room 300.15

# Place the oscillation well below the passive resonance, so a figure taken at f0 shows
set f_osc 2.3e9
set read_point [expr {$f_osc + 1e6}]
set amp_text "amp_v = 1.000000e+00\nf_osc_ghz = 2.300000e+00\ntemp_c = 2.700000e+01\n"

# Tank impedance on frequency points from first to last
proc tank_table {spacing first last count {resistance 600.0}} {
    set frequencies [sweep $spacing $first $last $count]
    dict create frequency $frequencies \
        zmag [lmap frequency $frequencies {lorentzian $resistance $::quality $::f0 $frequency}]
}

# Device noise around the carrier, falling as f^-0.7 through density at f_osc + 1 MHz
# The 10 MHz grid misses that point, and the slope moves the density by 4 % between
# f_osc + 1 MHz and f0 + 1 MHz.
proc noise_table {density {first 1.8e9} {last 3.2e9} {count 141}} {
    set frequencies [sweep linear $first $last $count]
    dict create frequency $frequencies \
        sdiff [lmap frequency $frequencies {expr {$density * ($::read_point / $frequency) ** 0.7}}]
}

# Density that gives a noise factor F at 27 C against the 600 ohm tank
proc density_for {factor} {
    expr {($factor - 1.0) * 4.0 * $::boltzmann * $::room / $::rp}
}

# Biased tank as the bench writes it: a parallel RLC with the cross-coupled pair's
# transconductance and coupling capacitors across it, and the pair's transfer into the held tank
# The pair's 8.4 mS at a gate ratio of 0.82 outweighs the tank's loss, as in the bench.
proc biased_tank {resistance quality centre {first 1.8e9} {last 3.2e9} {count 281}} {
    set transconductance 8.4e-3
    set coupling 290e-15
    lassign {-0.82 -0.01} ratio_re ratio_im
    lassign {250.0 40.0} drive_re drive_im
    set tank_on [dict create frequency {} tank_re {} tank_im {} gate_re {} gate_im {}]
    set pair [dict create frequency {} hold_re {} hold_im {} gate_re {} gate_im {}]
    foreach frequency [sweep linear $first $last $count] {
        set susceptance [expr {$quality / $resistance * ($frequency / $centre - $centre / $frequency)}]
        set pair_re [expr {-$transconductance / 2.0}]
        set pair_im [expr {-2.0 * $::pi * $frequency * $coupling / 2.0}]
        lassign [complex_inverse [expr {1.0 / $resistance - $pair_re * $ratio_re}] \
            [expr {$susceptance - $pair_re * $ratio_im}]] tank_re tank_im
        lassign [complex_product $ratio_re $ratio_im $tank_re $tank_im] gate_re gate_im
        lassign [complex_product [expr {2.0 * $pair_re}] [expr {2.0 * $pair_im}] $drive_re $drive_im] \
            hold_re hold_im
        foreach name {frequency tank_re tank_im gate_re gate_im} {
            dict lappend tank_on $name [set $name]
        }
        foreach {name value} [list frequency $frequency hold_re $hold_re hold_im $hold_im \
                gate_re $drive_re gate_im $drive_im] {
            dict lappend pair $name $value
        }
    }
    list $tank_on $pair
}

proc complex_product {a_re a_im b_re b_im} {
    list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]
}

proc complex_inverse {re im} {
    set magnitude [expr {$re * $re + $im * $im}]
    list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]
}

# Phase of a parallel RLC's impedance at a frequency, in degrees
proc rlc_phase_deg {resistance quality centre frequency} {
    set susceptance [expr {$quality / $resistance * ($frequency / $centre - $centre / $frequency)}]
    expr {atan2(-$susceptance, 1.0 / $resistance) * 180.0 / $::pi}
}

# Biased tank of 400 ohm and Q 5 at 2.35 GHz, 50 MHz above f_osc
set biased_default [biased_tank 400.0 5.0 2.35e9]

# Write a bench run; the biased tank, noise sources and netlist are the defaults unless replaced after
proc write_pnoise {name tank noise {amp default}} {
    set dir [run_dir $name]
    if {$amp eq "default"} {
        set amp $::amp_text
    }
    if {$tank ne ""} {
        write_table [file join $dir tank.txt] $tank
    }
    if {$noise ne ""} {
        write_table [file join $dir noise.txt] $noise
    }
    if {$amp ne ""} {
        write_text [file join $dir amp.txt] $amp
    }
    lassign $::biased_default tank_on pair
    write_table [file join $dir tank_on.txt] $tank_on
    write_table [file join $dir pair.txt] $pair
    file copy -force [case_file pnoise_sources.txt] [file join $dir sources.txt]
    file copy -force [case_file pnoise_netlist.txt] [file join $dir netlist.txt]
    return $dir
}

# Rewrite a run file through a command that takes and returns its text
proc edit_run_file {dir name command} {
    set path [file join $dir $name]
    write_text $path [{*}$command [read_text $path]]
}

# Scale every noise column of a sources file by a factor, leaving the two frequency columns
proc scale_sources {factor text} {
    set lines [split [string trimright $text \n] \n]
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set scaled [lmap value [lrange $fields 2 end] {format %.7e [expr {$value * $factor}]}]
        lappend result " [join [concat [lrange $fields 0 1] $scaled] { }]"
    }
    return "[join $result \n]\n"
}

# Scale one named column of a sources file
proc scale_column {column factor text} {
    set lines [split [string trimright $text \n] \n]
    set index [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $column]
    if {$index < 0} {
        error "no column $column"
    }
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lset fields $index [format %.7e [expr {[lindex $fields $index] * $factor}]]
        lappend result " [join $fields { }]"
    }
    return "[join $result \n]\n"
}

# Drop the repeated frequency column of a sources file
proc single_scale {text} {
    set lines [split [string trimright $text \n] \n]
    set result [lmap line $lines {regsub {^(\s*\S+)\s+\S+} $line {\1}}]
    return "[join $result \n]\n"
}

# Change the second frequency on the third line of a sources file
proc split_scale {text} {
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 2]]
    lset fields 1 [format %.7e [expr {[lindex $fields 1] + 1e5}]]
    lset lines 2 " [join $fields { }]"
    return [join $lines \n]
}

# Move the sources 100 MHz up, away from f_osc + 1 MHz
proc shift_sources {text} {
    string map {2.3005000e+09 2.4005000e+09 2.3010000e+09 2.4010000e+09 2.3015000e+09 2.4015000e+09} $text
}

# Drop the netlist line of one element
proc drop_element {name text} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] "^\\s*\\d+ : [string map {. \\.} $name] "]
    return [join $lines \n]
}

# Give the core's gate nets the names of the schematic (xci.gp) in place of Magic's (xci_gp)
proc schematic_names {text} {
    regsub -all {xncore\.xc([iq])_} $text {xncore.xc\1.}
}

# Leeson's formula worked out from its parts
proc leeson_by_hand {factor resistance quality amplitude kelvin carrier offset} {
    set thermal [expr {$::boltzmann * $kelvin}]
    set signal_power [expr {$amplitude * $amplitude / 2.0 / $resistance}]
    set half_bandwidth [expr {$carrier / $quality / 2.0}]
    expr {10.0 * log10(2.0 * $factor * $thermal / $signal_power)
        + 20.0 * log10($half_bandwidth / $offset)}
}

set log_tank [tank_table log 1.6e9 3.6e9 301]
set noise_f2 [noise_table [density_for 2.0]]

foreach {spacing tank} [list log $log_tank linear [tank_table linear 1.8e9 3.2e9 281]] {
    case "pnoise_post recovers a Lorentzian tank on $spacing points" {
        set figures [expect_figures [run_post pnoise_post.tcl [write_pnoise tank_$spacing $tank $noise_f2]]]
        set names {
            l_1mhz_dbc tank_q tank_rp_ohm noise_factor f0_ghz f_osc_ghz q_loaded_on
            rp_loaded_on_ohm f0_on_ghz f_offset_mhz tank_phase_deg share_switch share_injection
            share_tail share_bias share_tank share_other
        }
        expect_equal "figure names" [dict keys $figures] [lrange $names 0 end]
        expect_near "tank_q" [dict get $figures tank_q] 8.0 0.16
        expect_near "tank_rp_ohm" [dict get $figures tank_rp_ohm] 600.0 6.0
        expect_near "f0_ghz" [dict get $figures f0_ghz] 2.44 2.44e-3
        expect_near "f_osc_ghz" [dict get $figures f_osc_ghz] 2.3 1e-6
    }
}

case "pnoise_post matches Leeson worked by hand at f_osc for F = 2" {
    set figures [expect_figures [run_post pnoise_post.tcl [write_pnoise leeson $log_tank $noise_f2]]]
    set expected [leeson_by_hand 2.0 600.0 8.0 1.0 $room $f_osc 1e6]
    expect_near "expected" $expected -123.86 0.05
    expect_near "l_1mhz_dbc" [dict get $figures l_1mhz_dbc] $expected 0.1
    expect_near "noise_factor" [dict get $figures noise_factor] 2.0 0.01
}

# Make the floor give F = 2 only at f_osc + 1 MHz, with flicker noise far above it at 1 MHz
# Reading the density at 1 MHz, at f_osc or at f0 + 1 MHz gives F = 50 or 1.5 instead.
case "pnoise_post reads sdiff at f_osc + 1 MHz" {
    set frequencies [list 1e5 1e6 1e7 1e8 1.8e9 $f_osc $read_point [expr {$f_osc + 2e6}] 3.2e9]
    set factors {400 50 10 3 1.5 1.5 2.0 1.5 1.5}
    set noise [dict create frequency $frequencies \
        sdiff [lmap factor $factors {density_for $factor}]]
    set figures [expect_figures [run_post pnoise_post.tcl [write_pnoise read_point $log_tank $noise]]]
    expect_near "noise_factor" [dict get $figures noise_factor] 2.0 1e-3
    expect_near "l_1mhz_dbc" [dict get $figures l_1mhz_dbc] \
        [leeson_by_hand 2.0 600.0 8.0 1.0 $room $f_osc 1e6] 0.1
}

case "pnoise_post rises 1.76 dB when the device noise doubles" {
    set single [expect_figures [run_post pnoise_post.tcl [write_pnoise single $log_tank $noise_f2]]]
    set dir [write_pnoise double $log_tank [noise_table [density_for 3.0]]]
    edit_run_file $dir sources.txt [list scale_sources [expr {sqrt(2.0)}]]
    set double [expect_figures [run_post pnoise_post.tcl $dir]]
    expect_near "noise_factor" [dict get $double noise_factor] 3.0 0.015
    expect_near "rise" [expr {[dict get $double l_1mhz_dbc] - [dict get $single l_1mhz_dbc]}] \
        [expr {10.0 * log10(1.5)}] 0.02
}

case "pnoise_post falls 6 dB when the amplitude doubles" {
    set single [expect_figures [run_post pnoise_post.tcl [write_pnoise amp_1v $log_tank $noise_f2]]]
    set double [expect_figures [run_post pnoise_post.tcl [write_pnoise amp_2v $log_tank $noise_f2 \
        "amp_v = 2.0\nf_osc_ghz = 2.3\ntemp_c = 27\n"]]]
    expect_near "fall" [expr {[dict get $single l_1mhz_dbc] - [dict get $double l_1mhz_dbc]}] \
        [expr {20.0 * log10(2.0)}] 0.01
}

case "pnoise_post labels its figure as a Leeson estimate" {
    lassign [run_post pnoise_post.tcl [write_pnoise label $log_tank $noise_f2]] status figures output errors
    if {![string match "*Leeson estimate*" $errors]} {
        error "no Leeson estimate note on stderr"
    }
}

# Biased tank and noise sources

case "pnoise_post takes the pair's transconductance out of the biased tank" {
    set figures [expect_figures [run_post pnoise_post.tcl [write_pnoise biased $log_tank $noise_f2]]]
    expect_near "q_loaded_on" [dict get $figures q_loaded_on] 5.0 0.1
    expect_near "rp_loaded_on_ohm" [dict get $figures rp_loaded_on_ohm] 400.0 4.0
    expect_near "f0_on_ghz" [dict get $figures f0_on_ghz] 2.35 5e-4
    expect_near "f_offset_mhz" [dict get $figures f_offset_mhz] -50.0 0.5
    expect_near "tank_phase_deg" [dict get $figures tank_phase_deg] \
        [rlc_phase_deg 400.0 5.0 2.35e9 $f_osc] 0.2
}

# The phase is positive with f_osc below the biased resonance and negative above it
foreach {label centre offset} {below 2.35e9 -50.0 above 2.25e9 50.0} {
    case "pnoise_post signs the tank phase with f_osc $label the resonance" {
        set dir [write_pnoise phase_$label $log_tank $noise_f2]
        lassign [biased_tank 400.0 5.0 $centre] tank_on pair
        write_table [file join $dir tank_on.txt] $tank_on
        write_table [file join $dir pair.txt] $pair
        set figures [expect_figures [run_post pnoise_post.tcl $dir]]
        set expected [rlc_phase_deg 400.0 5.0 $centre $f_osc]
        expect_near "expected" [expr {abs($expected)}] 12.25 0.2
        expect_near "tank_phase_deg" [dict get $figures tank_phase_deg] $expected 0.2
        expect_near "f_offset_mhz" [dict get $figures f_offset_mhz] $offset 0.5
    }
}

case "pnoise_post sorts the noise sources of tests/cases into groups" {
    set figures [expect_figures [run_post pnoise_post.tcl [write_pnoise shares $log_tank $noise_f2]]]
    foreach {group expected} {switch 20 injection 12 tail 5 bias 3 tank 52 other 8} {
        expect_near "share_$group" [dict get $figures share_$group] $expected 0.01
    }
}

foreach {label edit} {
    "a single frequency column" {edit_run_file $dir sources.txt single_scale}
    "the schematic's net names" {edit_run_file $dir netlist.txt schematic_names}
} {
    case "pnoise_post gives the same shares with $label" {
        set dir [write_pnoise "shares_[lindex $label end]" $log_tank $noise_f2]
        eval $edit
        set figures [expect_figures [run_post pnoise_post.tcl $dir]]
        foreach {group expected} {switch 20 injection 12 tail 5 bias 3 tank 52 other 8} {
            expect_near "share_$group" [dict get $figures share_$group] $expected 0.01
        }
    }
}

foreach {name edit pattern} {
    sources_over_total {edit_run_file $dir sources.txt {scale_column onoise_spectrum 1.1}} "*add up to*"
    source_not_in_netlist {edit_run_file $dir netlist.txt {drop_element rtune}} "*add up to*"
    sources_against_noise {edit_run_file $dir sources.txt {scale_sources 1.2}} "*gives*"
    sources_off_read_point {edit_run_file $dir sources.txt shift_sources} "*onoise_spectrum at f_osc*"
    sources_two_scales {edit_run_file $dir sources.txt split_scale} "*frequency columns differ*"
    netlist_empty {write_text [file join $dir netlist.txt] "\t* run at tt\n"} "*no element lines*"
    no_sources {file delete [file join $dir sources.txt]} "*missing file*"
    no_netlist {file delete [file join $dir netlist.txt]} "*missing file*"
    no_tank_on {file delete [file join $dir tank_on.txt]} "*missing file*"
    no_pair {file delete [file join $dir pair.txt]} "*missing file*"
    pair_without_gain {write_table [file join $dir pair.txt] [dict create \
        frequency [dict get [lindex $biased_default 1] frequency] \
        hold_re [lrepeat 281 0.0] hold_im [lrepeat 281 0.0] \
        gate_re [lrepeat 281 250.0] gate_im [lrepeat 281 40.0]]} "*conductance*"
    pair_on_other_grid {write_table [file join $dir pair.txt] \
        [lindex [biased_tank 400.0 5.0 2.35e9 1.8e9 3.2e9 141] 1]} "*rows*"
    biased_tank_below_resonance {write_table [file join $dir tank_on.txt] \
        [lindex [biased_tank 400.0 5.0 3.5e9] 0]} "*"
} {
    case "pnoise_post fails on $name" {
        set dir [write_pnoise pnoise_$name $log_tank $noise_f2]
        eval $edit
        expect_post_failure [run_post pnoise_post.tcl $dir] $pattern
    }
}

# Build a device noise sweep on decades up to 20 MHz, which stops far below the carrier
set offset_noise [dict create frequency [sweep log 1e4 2e7 13]]
dict set offset_noise sdiff [lmap frequency [dict get $offset_noise frequency] {density_for 2.0}]

foreach {name tank noise amp} [list \
        no_tank "" $noise_f2 $amp_text \
        no_noise $log_tank "" $amp_text \
        no_amp $log_tank $noise_f2 "" \
        no_zmag [dict remove $log_tank zmag] $noise_f2 $amp_text \
        no_sdiff $log_tank [dict remove $noise_f2 sdiff] $amp_text \
        time_axis [dict create time [dict get $log_tank frequency] zmag [dict get $log_tank zmag]] \
            $noise_f2 $amp_text \
        high_side_cut [tank_table log 1.6e9 2.5e9 201] $noise_f2 $amp_text \
        low_side_cut [tank_table log 2.4e9 3.6e9 201] $noise_f2 $amp_text \
        noise_at_offset_only $log_tank $offset_noise $amp_text \
        noise_below_read_point $log_tank [noise_table [density_for 2.0] 1.8e9 $f_osc 51] $amp_text \
        noise_above_read_point $log_tank [noise_table [density_for 2.0] 2.302e9 3.2e9 51] $amp_text \
        f_osc_in_hertz $log_tank $noise_f2 "amp_v = 1.0\nf_osc_ghz = 2.3e9\ntemp_c = 27\n" \
        zero_f_osc $log_tank $noise_f2 "amp_v = 1.0\nf_osc_ghz = 0\ntemp_c = 27\n" \
        zero_amp $log_tank $noise_f2 "amp_v = 0\nf_osc_ghz = 2.3\ntemp_c = 27\n"] {
    case "pnoise_post fails on $name" {
        expect_post_failure [run_post pnoise_post.tcl [write_pnoise pnoise_$name $tank $noise $amp]]
    }
}

foreach {name pattern} {
        amp_garbled "*line 3*"
        amp_no_temp "*no temp_c*"
        amp_no_f_osc "*no f_osc_ghz*"
        amp_f_osc_garbled "*line 2*"
        amp_twice "*twice*"
        amp_not_a_number "*line 1*"} {
    case "pnoise_post fails on $name.txt" {
        set dir [write_pnoise pnoise_$name $log_tank $noise_f2 ""]
        file copy [file join $cases $name.txt] [file join $dir amp.txt]
        expect_post_failure [run_post pnoise_post.tcl $dir] $pattern
    }
}

foreach file {tank noise tank_on pair sources} {
    case "pnoise_post fails on a garbled line in $file.txt" {
        set dir [write_pnoise garbled_$file $log_tank $noise_f2]
        garble [file join $dir $file.txt]
        expect_post_failure [run_post pnoise_post.tcl $dir]
    }
}

# End to end through ngspice

# Tanks and a noise copy in the shape of the bench
# The cores-off tank is 600 ohm with Q 8 at 2.44 GHz. The copy's resistors across the held
# tank I add up to 600 ohm, so F is 2 with shares of 20, 12.5, 5, 3 and 57.5 (7.5 of it from
# a resistor, the rest the tank's thermal noise), and 2 left over. The biased tank is 400 ohm
# across 5 nH and 0.9 pF, loaded by 290 fF couplings onto 60 fF gates, with 8.4 mS pairs.
set pnoise_deck {* Noisy tanks for the phase noise post script
iin 0 t dc 0 ac 1
rp t 0 600 noisy=0
lp t 0 4.8923n
cp t 0 0.86956p

* Noise copy
inref sn sp dc 0 ac 1
rsp sp 0 1 noisy=0
rsn sn 0 1 noisy=0
.subckt core p n
r1 p xci_gp 750
r2 xci_gp n 750
r3 p xci_gin 1200
r4 xci_gin n 1200
r5 p n 4k
.ends
.subckt source a b
r1 a b 6k
.ends
xncore sp sn core
xnti sp sn source
rnref sp sn 10k
rother sp sn 15k

* Biased tank and pair
ibac n p dc 0 ac 0
rswp p tp 1e-3 noisy=0
rswn n tn 1e-3 noisy=0
rtp tp tn 400 noisy=0
ltp tp tn 5n
ctp tp tn 0.9p
cc1 n gp 290f
cc2 p gn 290f
cg1 gp 0 60f
cg2 gn 0 60f
rg1 gp 0 1g noisy=0
rg2 gn 0 1g noisy=0
gsw1 p 0 gp 0 8.4m
gsw2 n 0 gn 0 8.4m
rhp p 0 1e12 noisy=0
rhn n 0 1e12 noisy=0
igp 0 gp dc 0 ac 0
ign gn 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac lin 401 1.8g 3.2g
let zmag = mag(v(t))
wrdata tank.txt zmag
noise v(sp,sn) inref lin 3 2.3005g 2.3015g 1
setplot noise1
wrdata sources.txt all
let sdiff = onoise_spectrum^2/4
wrdata noise.txt sdiff
alter iin acmag=0
alter ibac acmag=1
ac lin 281 1.8g 3.2g
let tank = v(p)-v(n)
let gate = v(gp)-v(gn)
let tank_re = real(tank)
let tank_im = imag(tank)
let gate_re = real(gate)
let gate_im = imag(gate)
wrdata tank_on.txt tank_re tank_im gate_re gate_im
alter ibac acmag=0
alter rswp r=1e12
alter rswn r=1e12
alter rhp r=1
alter rhn r=1
alter igp acmag=1
alter ign acmag=1
ac lin 281 1.8g 3.2g
let hold = v(p)-v(n)
let gate = v(gp)-v(gn)
let hold_re = real(hold)
let hold_im = imag(hold)
let gate_re = real(gate)
let gate_im = imag(gate)
wrdata pair.txt hold_re hold_im gate_re gate_im
listing expand > netlist.txt
let amp_v = 1.0
let f_osc_ghz = 2.3
let temp_c = 27
print amp_v > amp.txt
print f_osc_ghz >> amp.txt
print temp_c >> amp.txt
.endc
.end
}

case "ngspice tanks and noise through pnoise_post" {
    set dir [run_dir ngspice_pnoise]
    write_text [file join $dir tank.cir] $pnoise_deck
    run_ngspice $dir tank.cir {tank.txt noise.txt amp.txt tank_on.txt pair.txt sources.txt netlist.txt}

    set figures [expect_figures [run_post pnoise_post.tcl $dir]]
    expect_near "f0_ghz" [dict get $figures f0_ghz] 2.44 2.44e-3
    expect_near "tank_q" [dict get $figures tank_q] 8.0 0.08
    expect_near "tank_rp_ohm" [dict get $figures tank_rp_ohm] 600.0 1.0
    expect_near "noise_factor" [dict get $figures noise_factor] 2.0 0.01
    expect_near "f_osc_ghz" [dict get $figures f_osc_ghz] 2.3 1e-6
    expect_near "l_1mhz_dbc" [dict get $figures l_1mhz_dbc] \
        [leeson_by_hand 2.0 600.0 8.0 1.0 $room $f_osc 1e6] 0.1

    # Biased tank from its parts, the 60 fF gates in series with the couplings
    set capacitance [expr {0.9e-12 + 290e-15 * 60e-15 / (290e-15 + 60e-15) / 2.0}]
    set centre [expr {1.0 / (2.0 * $pi * sqrt(5e-9 * $capacitance))}]
    set quality [expr {400.0 * sqrt($capacitance / 5e-9)}]
    expect_near "centre" $centre 2.3405e9 1e6
    expect_near "q_loaded_on" [dict get $figures q_loaded_on] $quality 0.1
    expect_near "rp_loaded_on_ohm" [dict get $figures rp_loaded_on_ohm] 400.0 4.0
    expect_near "f0_on_ghz" [dict get $figures f0_on_ghz] [expr {$centre / 1e9}] 1e-3
    expect_near "tank_phase_deg" [dict get $figures tank_phase_deg] \
        [rlc_phase_deg 400.0 $quality $centre $f_osc] 0.3

    foreach {group expected} {switch 20 injection 12.5 tail 5 bias 3 tank 57.5 other 2} {
        expect_near "share_$group" [dict get $figures share_$group] $expected 0.2
    }
}

# Forced window of the reverse bench

# Q leading I by 90 before tflip and lagging by 90 after it
proc flipped {amplitude tflip t} {
    set phase [expr {$t < $tflip ? 90 : -90}]
    sine $amplitude $::f0 $phase 0 $t
}

proc reverse_wave {path} {
    write_table $path [sample [list \
        vi [list sine 0.35 $::f0 0 0] \
        vq [list flipped 0.35 4e-9] \
        ti [list sine 0.9 $::f0 0 0] \
        tq [list flipped 0.9 4e-9] \
        isup [list constant 8e-3]] 14e-9 2e-12]
}

case "lo_post reads the forced window apart from the end" {
    set dir [run_dir forced]
    reverse_wave [file join $dir wave.txt]
    set figures [expect_figures [run_post lo_post.tcl $dir 0.5e-9 3.5e-9]]
    expect_near "forced_lag_deg" [dict get $figures forced_lag_deg] 270.0 1.0
    expect_near "lag_deg" [dict get $figures lag_deg] 90.0 1.0
    expect_near "phase_error_deg" [dict get $figures phase_error_deg] 0.0 1.0
}

case "lo_post prints no forced lag without a window" {
    set dir [run_dir unforced]
    reverse_wave [file join $dir wave.txt]
    set figures [expect_figures [run_post lo_post.tcl $dir]]
    if {[dict exists $figures forced_lag_deg]} {
        error "forced_lag_deg printed without a window"
    }
}

foreach {label arguments} {
    one_time {0.5e-9}
    not_a_time {0.5e-9 soon}
    three_times {0.5e-9 1e-9 2e-9}
} {
    case "lo_post fails on a forced window given as $label" {
        set dir [run_dir forced_$label]
        reverse_wave [file join $dir wave.txt]
        expect_post_failure [run_post lo_post.tcl $dir {*}$arguments]
    }
}

file delete -force $scratch
exit [expr {$failures > 0}]
