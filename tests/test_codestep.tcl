# Code-step measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]

source [file join $root tests helpers.tcl]

# Synthetic bank: 2.60 GHz at code 0, 25 MHz lower for every code, so a tenth of a step is 2.5 MHz
set hertz_per_code -25e6

proc code_frequency {code} {
    expr {2.60e9 + $::hertz_per_code * $code}
}

set edge 100e-12
set code_step 25e6

# Steps as {time from to tau bank_offset}: the code edge starts at time and lasts 100 ps,
# the frequency settles exponentially with tau from the middle of the edge, and
# bank_offset is where the bit 3 node settles against vdd/2 once that bit is off.
proc step_middle {step} {
    expr {[lindex $step 0] + $::edge / 2.0}
}

# Phase of a carrier whose frequency follows the steps
proc stepped_phase {steps t} {
    set cycles [expr {[code_frequency [lindex $steps 0 1]] * $t}]
    foreach step $steps {
        lassign $step time from to tau
        set elapsed [expr {$t - [step_middle $step]}]
        if {$elapsed > 0} {
            set change [expr {[code_frequency $to] - [code_frequency $from]}]
            set cycles [expr {$cycles + $change * ($elapsed - $tau * (1.0 - exp(-$elapsed / $tau)))}]
        }
    }
    expr {2.0 * $::pi * $cycles}
}

proc stepped_sine {amplitude phase_deg steps t} {
    expr {$amplitude * sin([stepped_phase $steps $t] + $phase_deg * $::pi / 180.0)}
}

# Q lagging I by 90 degrees until tflip, then leading
proc flipping_sine {amplitude tflip steps t} {
    stepped_sine $amplitude [expr {$t < $tflip ? -90 : 90}] $steps $t
}

# Code written by the deck, moving linearly over each edge
proc code_level {steps t} {
    set code [lindex $steps 0 1]
    foreach step $steps {
        lassign $step time from to
        set share [expr {min(max(($t - $time) / $::edge, 0.0), 1.0)}]
        set code [expr {$code + ($to - $from) * $share}]
    }
    return $code
}

# Bit 3 bank node: 0.18 V while the bit is on, settling to vdd/2 plus an offset once it is off,
# with ripple at twice the carrier
proc bank_node {steps t} {
    set code [lindex $steps 0 1]
    set level 0.9
    foreach step $steps {
        lassign $step time from to tau offset
        if {$t < [step_middle $step]} {
            break
        }
        set code $to
        if {!($to & 8)} {
            set elapsed [expr {$t - [step_middle $step]}]
            set final [expr {0.9 + $offset}]
            set level [expr {$final + (0.18 - $final) * exp(-$elapsed / 1e-9)}]
        }
    }
    if {$code & 8} {
        set level 0.18
    }
    expr {$level + 0.05 * sin(2.0 * [stepped_phase $steps $t])}
}

# Record of the whole bench, vq given as a command and any stress column changed by stress
proc codestep_wave {steps {duration 54e-9} {vq {}} {stress {}}} {
    if {$vq eq ""} {
        set vq [list stepped_sine 0.35 -90 $steps]
    }
    sample [list \
        vi [list stepped_sine 0.35 0 $steps] \
        vq $vq \
        code [list code_level $steps] \
        bank_bit3 [list bank_node $steps] \
        supply [list constant 1.8] \
        {*}[stress_columns $stress]] $duration 5e-12
}

# Deck's sequence from code 8 with the steps 16 ns apart, taus in ns and bank offsets in V
proc sequence {tau_bit tau_up tau_down {offset_bit -0.005} {offset_down 0.003}} {
    list \
        [list 6e-9 8 0 [expr {$tau_bit * 1e-9}] $offset_bit] \
        [list 22e-9 0 15 [expr {$tau_up * 1e-9}] 0.0] \
        [list 38e-9 15 0 [expr {$tau_down * 1e-9}] $offset_down]
}

# Settling time into a tenth of a step for a change of steps code steps
proc expected_settle_ns {tau_ns steps} {
    expr {$tau_ns * log($steps / 0.1)}
}

proc write_codestep {name wave} {
    set dir [run_dir $name]
    write_table [file join $dir wave.txt] $wave
    write_kick $dir
    return $dir
}

# Helpers

case "cycle_frequencies of a 2.44 GHz sine" {
    set wave [sample [list v [list sine 0.35 $f0 0 0]] 6e-9 2e-12]
    set points [measure::cycle_frequencies [dict get $wave time] [dict get $wave v] 1e-9 5e-9]
    expect_equal "cycles" [llength $points] 9
    foreach point $points {
        expect_near "frequency" [lindex $point 1] $f0 [expr {$f0 * 1e-5}]
    }
    expect_near "first middle" [lindex $points 0 0] [expr {3.5 / $f0}] 1e-13
    expect_error "two cycles" {measure::cycle_frequencies [dict get $wave time] [dict get $wave v] 1e-9 1.9e-9}
}

case "settle_time interpolates the band edge" {
    set points {{1e-9 10.0} {2e-9 6.0} {3e-9 -2.0} {4e-9 0.5} {5e-9 0.0}}
    expect_near "settle" [measure::settle_time $points 0.0 1.0 0.5e-9] [expr {3.5e-9 / 3.0 + 2e-9}] 1e-15
    expect_near "already inside" [measure::settle_time {{1e-9 0.5} {2e-9 0.0} {3e-9 0.1}} 0.0 1.0 0] 0.0 0
    expect_error "outside at the end" {measure::settle_time {{1e-9 0.0} {2e-9 0.0} {3e-9 3.0}} 0.0 1.0 0}
}

case "code_steps finds each step at the middle of its edge" {
    set steps [sequence 1 1 1]
    set wave [sample [list code [list code_level $steps]] 54e-9 5e-12]
    set found [measure::code_steps [dict get $wave time] [dict get $wave code]]
    expect_equal "count" [llength $found] 3
    foreach step $steps result $found {
        expect_near "time" [lindex $result 0] [step_middle $step] 1e-13
        expect_equal "codes" [lrange $result 1 2] [lrange $step 1 2]
    }
}

case "code_steps fails on a code that ends or starts between levels" {
    set t {0 1e-9 2e-9 3e-9}
    expect_error "ends" {measure::code_steps $t {0 0 0 7.5}}
    expect_error "starts" {measure::code_steps $t {7.5 8 8 8}}
    expect_equal "short level at the end" [measure::code_steps $t {0 0 0 1}] {{2.5e-9 0 1}}
}

# Figures

set good_steps [sequence 1.2 0.9 1.0]
set good_dir [write_codestep good [codestep_wave $good_steps]]

case "codestep_post settles each step as tau ln(steps / 0.1)" {
    set figures [expect_figures [run_post codestep_post.tcl $good_dir]]
    expect_equal "figure names" [dict keys $figures] \
        {settle_ns settle_ns_bit settle_ns_up settle_ns_down lag_deg_bit lag_deg_up lag_deg_down code_step_mhz f_code0_ghz f_code15_ghz bank_offset_mv bank_offset_mv_bit bank_offset_mv_down stress_peak_v stress_peak_ns stress_sw_v stress_inj_v stress_cas_v stress_buf_v stress_bank_v stress_var_v}
    expect_near "settle_ns_bit" [dict get $figures settle_ns_bit] [expected_settle_ns 1.2 8] 0.05
    expect_near "settle_ns_up" [dict get $figures settle_ns_up] [expected_settle_ns 0.9 15] 0.05
    expect_near "settle_ns_down" [dict get $figures settle_ns_down] [expected_settle_ns 1.0 15] 0.05
    expect_near "settle_ns" [dict get $figures settle_ns] [expected_settle_ns 1.2 8] 0.05
    expect_near "code_step_mhz" [dict get $figures code_step_mhz] 25.0 0.01
    expect_near "f_code0_ghz" [dict get $figures f_code0_ghz] 2.60 2e-5
    expect_near "f_code15_ghz" [dict get $figures f_code15_ghz] 2.225 2e-5
    foreach label {bit up down} {
        expect_near "lag_deg_$label" [dict get $figures lag_deg_$label] 90.0 0.1
    }
}

case "codestep_post reads the bank node against vdd/2" {
    set figures [expect_figures [run_post codestep_post.tcl $good_dir]]
    expect_near "bank_offset_mv_bit" [dict get $figures bank_offset_mv_bit] -5.0 0.1
    expect_near "bank_offset_mv_down" [dict get $figures bank_offset_mv_down] 3.0 0.1
    expect_near "bank_offset_mv" [dict get $figures bank_offset_mv] -5.0 0.1
}

case "codestep_post picks the slowest step and bank node when they come last" {
    set wave [codestep_wave [sequence 0.9 1.0 1.3 0.003 -0.005]]
    set figures [expect_figures [run_post codestep_post.tcl [write_codestep slow_last $wave]]]
    expect_near "settle_ns_bit" [dict get $figures settle_ns_bit] [expected_settle_ns 0.9 8] 0.05
    expect_near "settle_ns_down" [dict get $figures settle_ns_down] [expected_settle_ns 1.3 15] 0.05
    expect_near "settle_ns" [dict get $figures settle_ns] [expected_settle_ns 1.3 15] 0.05
    expect_near "bank_offset_mv_bit" [dict get $figures bank_offset_mv_bit] 3.0 0.1
    expect_near "bank_offset_mv" [dict get $figures bank_offset_mv] -5.0 0.1
}

case "codestep_post fails on a step that never settles" {
    set wave [codestep_wave [sequence 1.0 1.0 6.0]]
    expect_post_failure [run_post codestep_post.tcl [write_codestep unsettled $wave]] \
        "*not settled in the down step window*"
}

case "codestep_post fails on a step that settles only near the end of its window" {
    set wave [codestep_wave [sequence 1.0 3.0 1.0]]
    expect_post_failure [run_post codestep_post.tcl [write_codestep late $wave]] \
        "*not settled in the up step window*"
}

case "codestep_post fails when Q leads I" {
    set wave [codestep_wave $good_steps 54e-9 [list stepped_sine 0.35 90 $good_steps]]
    expect_post_failure [run_post codestep_post.tcl [write_codestep swapped $wave]] "*I no longer leads Q*"
}

case "codestep_post fails when the rotation turns after the last step" {
    set wave [codestep_wave $good_steps 54e-9 [list flipping_sine 0.35 45e-9 $good_steps]]
    expect_post_failure [run_post codestep_post.tcl [write_codestep flipped $wave]] \
        "*I no longer leads Q after the down step*"
}

case "codestep_post fails when the frequency rises with the code" {
    set hertz_per_code 25e6
    set wave [codestep_wave $good_steps]
    set hertz_per_code -25e6
    expect_post_failure [run_post codestep_post.tcl [write_codestep rising $wave]] "*not below code 0*"
}

# The carrier follows the bit step as if the code had risen from 0 to 8
case "codestep_post fails when one step moves the frequency against the code" {
    set carrier_steps [lreplace $good_steps 0 0 {6e-9 0 8 1.2e-9 0.0}]
    set wave [codestep_wave $good_steps 54e-9 [list stepped_sine 0.35 -90 $carrier_steps]]
    dict set wave vi [dict get [codestep_wave $carrier_steps] vi]
    expect_post_failure [run_post codestep_post.tcl [write_codestep against $wave]] "*bit step*against the code*"
}

case "codestep_post fails without a one-bit step" {
    set wave [codestep_wave [lrange $good_steps 1 2]]
    expect_post_failure [run_post codestep_post.tcl [write_codestep no_bit $wave]] "*no bit step*"
}

case "codestep_post fails on a code that never steps" {
    set wave [codestep_wave [list [list 80e-9 0 15 1e-9 0.0]] 12e-9]
    expect_post_failure [run_post codestep_post.tcl [write_codestep no_step $wave]] "*never steps*"
}

# The start-up frequency falls from code 12 towards code 8 with a tau of 5 ns, 11 MHz away at 6 ns
case "codestep_post fails on a start-up still drifting" {
    set wave [codestep_wave [concat [list [list -5e-9 12 8 5e-9 0.0]] $good_steps]]
    expect_post_failure [run_post codestep_post.tcl [write_codestep drifting_start $wave]] \
        "*not settled in the start-up window*"
}

# Stress from the end of the kick

# The steps of the sequence start at 6, 22 and 38 ns, and the kick ends at 1.1 ns
case "codestep_post takes the stress peak through the steps and leaves out the kick" {
    set wave [codestep_wave $good_steps 54e-9 {} {
        stress_sw {spike 1.1 2.5 0.5e-9 1.0e-9}
        stress_buf {spike 0.9 2.2 39.0e-9 39.1e-9}
    }]
    set result [run_post codestep_post.tcl [write_codestep stress_down $wave]]
    set figures [expect_figures $result]
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 2.2 1e-6
    expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] 39.0 0.01
    expect_near "stress_buf_v" [dict get $figures stress_buf_v] 2.2 1e-6
    expect_near "stress_sw_v" [dict get $figures stress_sw_v] 1.1 1e-6
    expect_near "stress_var_v" [dict get $figures stress_var_v] 0.8 1e-6
    if {![string match "*2.2000 V in stress_buf at 39.0*" [lindex $result 3]]} {
        error "no note of the peak in stress_buf: [string trim [lindex $result 3]]"
    }
}

case "codestep_post catches a stress spike in the start-up before the first step" {
    set wave [codestep_wave $good_steps 54e-9 {} {stress_cas {spike 0.6 2.1 3.0e-9 3.1e-9}}]
    set figures [expect_figures [run_post codestep_post.tcl [write_codestep stress_startup $wave]]]
    expect_near "stress_peak_v" [dict get $figures stress_peak_v] 2.1 1e-6
    expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] 3.0 0.01
}

# The switching pair peaks after the 0 to 15 step and the bank switch after 15 to 0, one higher and then the other
foreach {switching bank group time} {1.9 1.7 stress_sw 23.0 1.7 1.9 stress_bank 39.0} {
    case "codestep_post names $group as the peak with the switching pair at $switching V and the bank at $bank V" {
        set wave [codestep_wave $good_steps 54e-9 {} [list \
            stress_sw [list spike 1.1 $switching 23.0e-9 23.1e-9] \
            stress_bank [list spike 1.2 $bank 39.0e-9 39.1e-9]]]
        set result [run_post codestep_post.tcl [write_codestep stress_$group $wave]]
        set figures [expect_figures $result]
        expect_near "stress_peak_v" [dict get $figures stress_peak_v] [expr {max($switching, $bank)}] 1e-6
        expect_near "stress_peak_ns" [dict get $figures stress_peak_ns] $time 0.01
        expect_near "stress_sw_v" [dict get $figures stress_sw_v] $switching 1e-6
        expect_near "stress_bank_v" [dict get $figures stress_bank_v] $bank 1e-6
        if {![string match "* in $group at *" [lindex $result 3]]} {
            error "the peak is not named $group: [string trim [lindex $result 3]]"
        }
    }
}

# Inputs

set good_wave [measure::read_table [file join $good_dir wave.txt]]

foreach name {stress_sw stress_inj stress_cas stress_buf stress_bank stress_var} {
    case "codestep_post fails without $name" {
        set dir [write_codestep no_$name [dict remove $good_wave $name]]
        expect_post_failure [run_post codestep_post.tcl $dir] "*no column $name*"
    }
}

foreach {name edit pattern} {
    no_kick {file delete [file join $dir kick.txt]} "*missing file*kick.txt*"
    kick_after_first_step {write_kick $dir 7e-9} "*kick ends at 7 ns*first step*"
} {
    case "codestep_post fails on $name" {
        set dir [write_codestep codestep_$name $good_wave]
        eval $edit
        expect_post_failure [run_post codestep_post.tcl $dir] $pattern
    }
}

foreach name {vi vq code supply bank_bit3} {
    case "codestep_post fails without $name" {
        set dir [write_codestep no_$name [dict remove $good_wave $name]]
        expect_post_failure [run_post codestep_post.tcl $dir]
    }
}

case "codestep_post fails on a missing wave" {
    expect_post_failure [run_post codestep_post.tcl [run_dir missing]] "*missing file*"
}

foreach name {garbled ragged no_header time_reversed one_row not_a_number} {
    case "codestep_post fails on $name.txt" {
        set dir [run_dir codestep_$name]
        file copy [file join $cases $name.txt] [file join $dir wave.txt]
        expect_post_failure [run_post codestep_post.tcl $dir]
    }
}

case "codestep_post fails on a garbled line" {
    set dir [write_codestep garbled_line $good_wave]
    set path [file join $dir wave.txt]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 100 [string map {e- x-} [lindex $lines 100]]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    expect_post_failure [run_post codestep_post.tcl $dir] "*line 101*"
}

file delete -force $scratch
exit [expr {$failures > 0}]
