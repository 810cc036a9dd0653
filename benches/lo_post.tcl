# LO bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Measurement window, in cycles of vi before the last rising edge
set window_cycles 20

proc fail {message} {measure::fail lo_post $message}

# Optional early window, given as two times in seconds, for the tank lag while a bench
# forces the rotation
set forced {}
if {[llength $argv] > 0} {
    if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 0]] \
            || ![string is double -strict [lindex $argv 1]]} {
        fail "arguments must be the start and end of the forced window in seconds"
    }
    set forced $argv
}

set wave [measure::run_file lo_post wave.txt]

# Measure everything before printing, so a failure leaves no figure behind
if {[catch {
    set table [measure::read_table $wave]
    foreach name {time vi vq ti tq isup} {
        set $name [measure::column $table $name]
    }
    lassign [measure::window $time $vi $window_cycles] tstart tstop

    # Frequency and quadrature of the fundamental, which the mixer's coupled gates see
    set f_ghz [expr {[measure::frequency $time $vi $tstart] / 1e9}]
    set lag [measure::fundamental_lag_deg $time $vi $vq $tstart $tstop]
    set phase_error [measure::phase_error_deg $lag]

    # Crossing errors, which the buffers' output offset moves in opposite directions
    set edge_rise [measure::quadrature_deviation [measure::lag_deg $time $vi $vq $tstart rising]]
    set edge_fall [measure::quadrature_deviation [measure::lag_deg $time $vi $vq $tstart falling]]
    set edge_error [expr {max(abs($edge_rise), abs($edge_fall))}]
    set offset_i [expr {[measure::mean $time $vi $tstart $tstop] * 1e3}]
    set offset_q [expr {[measure::mean $time $vq $tstart $tstop] * 1e3}]

    # Buffer swing
    set swing_i [expr {[measure::pp $time $vi $tstart $tstop] * 1e3}]
    set swing_q [expr {[measure::pp $time $vq $tstart $tstop] * 1e3}]
    set swing [lindex [measure::least [dict create i $swing_i q $swing_q]] 1]

    # Tank amplitude as half the peak-to-peak
    set tank [dict create]
    foreach name {ti tq} {
        dict set tank $name [expr {[measure::pp $time [set $name] $tstart $tstop] / 2.0}]
    }
    set tank_least [lindex [measure::least $tank] 1]
    set tank_most [lindex [measure::most $tank] 1]

    set supply [expr {[measure::mean $time $isup $tstart $tstop] * 1e3}]

    # Check the tank envelope is flat across the window
    set envelope_drift [lindex [measure::check_envelope $table {ti tq} $tstart $tstop] 1]

    # Take the device stress from the end of the kick, with the window's own peak beside it
    # A thin-oxide limit holds at every instant, so the start-up overshoot counts. The kick
    # itself is left out, because its size is the bench's choice.
    set stress_group {}
    if {[llength [dict keys $table stress_*]] > 0} {
        set kick_end [measure::kick_end [measure::run_file lo_post kick.txt] \
            [lindex $time 0] $tstart "the window"]
        lassign [measure::stress_figures [measure::stress_peaks $table $kick_end]] \
            stress_figures stress_group
        set window_figures [lindex [measure::stress_figures \
            [measure::stress_peaks $table $tstart $tstop]] 0]
        lappend stress_figures stress_window_v [dict get $window_figures stress_peak_v]
    }

    set figures [list \
        f_ghz $f_ghz \
        phase_error_deg $phase_error \
        swing_mvpp $swing \
        i_supply_ma $supply \
        lag_deg $lag \
        edge_rise_deg $edge_rise \
        edge_fall_deg $edge_fall \
        edge_error_deg $edge_error \
        offset_i_mv $offset_i \
        offset_q_mv $offset_q \
        swing_i_mvpp $swing_i \
        swing_q_mvpp $swing_q \
        tank_amp_v $tank_least \
        tank_amp_max_v $tank_most \
        envelope_drift_pct $envelope_drift]
    if {$stress_group ne ""} {
        lappend figures {*}$stress_figures
    }

    # Add the saturation margins of mirror and cascode devices when the deck writes them
    # The window mean is taken, because the margin that sets a mirror ratio is the DC one.
    set saturation [dict create]
    foreach name [dict keys $table sat_*] {
        dict set saturation $name [measure::mean $time [dict get $table $name] $tstart $tstop]
    }
    if {[dict size $saturation] > 0} {
        set cascodes [dict filter $saturation key sat_tail_cas_*]
        if {[dict size $cascodes] == 0} {
            error "saturation columns without a tail cascode (sat_tail_cas_*)"
        }
        lappend figures \
            mirror_margin_v [lindex [measure::least $saturation] 1] \
            cascode_margin_v [lindex [measure::least $cascodes] 1]
        set bbgen [dict filter $saturation key sat_bbgen_\[iq\]]
        if {[dict size $bbgen] > 0} {
            lappend figures bbgen_margin_v [lindex [measure::least $bbgen] 1]
        }
    }

    # Add each core's tail current when the deck writes it
    foreach name {itail_i itail_q} figure {i_tail_i_ma i_tail_q_ma} {
        if {[dict exists $table $name]} {
            lappend figures $figure [expr {[measure::mean $time [dict get $table $name] $tstart $tstop] * 1e3}]
        }
    }

    # Add the well bias figures when the deck writes them
    # A partial set of bias columns fails instead of being skipped, because it points at a broken deck.
    set bias_names {well_i well_q tail_i tail_q headroom_i headroom_q}
    set missing [lmap name $bias_names {
        if {[dict exists $table $name]} continue
        set name
    }]
    if {[llength $missing] == 0} {
        foreach name $bias_names {
            set $name [dict get $table $name]
        }
        set well [expr {([measure::mean $time $well_i $tstart $tstop] \
            + [measure::mean $time $well_q $tstart $tstop]) / 2.0}]

        # Check the well bias is flat across the window
        set well_drift [lindex [measure::check_wells $table {well_i well_q} $vi $tstart $tstop] 1]

        set tail [measure::least [dict create \
            i [measure::mean $time $tail_i $tstart $tstop] \
            q [measure::mean $time $tail_q $tstart $tstop]]]
        set headroom [measure::least [dict create \
            i [measure::minimum $time $headroom_i $tstart $tstop] \
            q [measure::minimum $time $headroom_q $tstart $tstop]]]
        lappend figures \
            well_above_tail_v $well \
            tail_v [lindex $tail 1] \
            bbgen_headroom_v [lindex $headroom 1] \
            well_drift_mv $well_drift
    } elseif {[llength $missing] < [llength $bias_names]} {
        error "bias columns incomplete, no [join $missing {, }]"
    } else {
        puts stderr "lo_post: no bias columns, so the well drift is not checked"
    }

    # Add the tank lag in the forced window
    if {[llength $forced] == 2} {
        lassign [measure::slice $time $ti {*}$forced] forced_time forced_ti
        lassign [measure::slice $time $tq {*}$forced] - forced_tq
        lappend figures forced_lag_deg \
            [measure::lag_deg $forced_time $forced_ti $forced_tq [lindex $forced 0]]
    }
} message]} {
    fail $message
}

if {$stress_group ne ""} {
    puts stderr [format "lo_post: stress peak %.4f V in %s at %.3f ns" \
        [dict get $figures stress_peak_v] $stress_group [dict get $figures stress_peak_ns]]
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
