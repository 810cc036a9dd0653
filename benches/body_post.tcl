# Body bias bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Measurement window, in cycles of ti before the last rising edge
set window_cycles 20

proc fail {message} {measure::fail body_post $message}

set wave [measure::run_file body_post wave.txt]

# Measure everything before printing, so a failure leaves no figure behind
if {[catch {
    set table [measure::read_table $wave]
    foreach name {time ti iwell_i iwell_q well_i well_q headroom_i headroom_q} {
        set $name [measure::column $table $name]
    }
    lassign [measure::window $time $ti $window_cycles] tstart tstop

    # Average the well currents, positive into the well
    set current_i [expr {[measure::mean $time $iwell_i $tstart $tstop] * 1e6}]
    set current_q [expr {[measure::mean $time $iwell_q $tstart $tstop] * 1e6}]

    # Bias generator levels
    set well [expr {([measure::mean $time $well_i $tstart $tstop] \
        + [measure::mean $time $well_q $tstart $tstop]) / 2.0}]
    set headroom [measure::least [dict create \
        i [measure::minimum $time $headroom_i $tstart $tstop] \
        q [measure::minimum $time $headroom_q $tstart $tstop]]]

    set tank [expr {[measure::pp $time $ti $tstart $tstop] / 2.0}]

    # Check the tank envelope and the well bias are flat across the window
    set envelope_drift [lindex [measure::check_envelope $table {ti} $tstart $tstop] 1]
    set well_drift [lindex [measure::check_wells $table {well_i well_q} $ti $tstart $tstop] 1]

    set figures [list \
        i_body_ua [expr {$current_i + $current_q}] \
        i_body_i_ua $current_i \
        i_body_q_ua $current_q \
        well_above_tail_v $well \
        bbgen_headroom_v [lindex $headroom 1] \
        tank_amp_v $tank \
        envelope_drift_pct $envelope_drift \
        well_drift_mv $well_drift]
} message]} {
    fail $message
}

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
