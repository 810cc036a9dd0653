# Start-up bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Kick time in seconds, unless given as the first argument or in TKICK
set kick_time 1e-9

proc fail {message} {measure::fail startup_post $message}

if {[llength $argv] > 0} {
    set kick_time [lindex $argv 0]
} elseif {[info exists env(TKICK)] && $env(TKICK) ne ""} {
    set kick_time $env(TKICK)
}
if {![regexp {^[-+0-9.eE]+$} $kick_time] || ![string is double -strict $kick_time]} {
    fail "kick time \"$kick_time\" is not a number"
}

set wave [measure::run_file startup_post wave.txt]
set growth_file [measure::run_file startup_post growth.txt]
set impedance_file [measure::run_file startup_post tank.txt]

if {[catch {
    set table [measure::read_table $wave]
    set time [measure::column $table time]
    set tank [measure::column $table ti]
    set t90 [measure::t90 $time $tank $kick_time]
    set amplitude [measure::final_amplitude $time $tank]

    # Compare the early growth after the small kick with the loaded tank's bandwidth, cores off
    set impedance [measure::read_columns $impedance_file frequency]
    lassign [measure::resonance [measure::column $impedance frequency] \
        [measure::column $impedance zmag]] centre resistance quality
    set small [measure::read_table $growth_file]
    set growth [measure::early_growth [measure::column $small time] [measure::column $small ti] \
        $kick_time $amplitude]
    set gain [measure::loop_gain $growth $centre $quality]
} message]} {
    fail $message
}

puts [format "t90_ns = %.6g" [expr {$t90 * 1e9}]]
puts [format "amp_final_v = %.6g" $amplitude]
puts [format "loop_gain = %.6g" $gain]
puts [format "growth_per_ns = %.6g" [expr {$growth * 1e-9}]]
puts [format "tank_r_ohm = %.6g" $resistance]
puts [format "tank_q = %.6g" $quality]
puts [format "tank_f_ghz = %.6g" [expr {$centre * 1e-9}]]
