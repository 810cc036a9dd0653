# Phase noise bench figures, Leeson estimate

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Offset from the carrier, in hertz
set offset 1e6

set boltzmann 1.380649e-23

proc fail {message} {measure::fail pnoise_post $message}

set tank_file [measure::run_file pnoise_post tank.txt]
set noise_file [measure::run_file pnoise_post noise.txt]
set amp_file [measure::run_file pnoise_post amp.txt]

# Measure everything before printing, so a failure leaves no figure behind
if {[catch {
    set tank [measure::read_columns $tank_file frequency]
    set noise [measure::read_columns $noise_file frequency]
    set values [measure::read_values $amp_file]
    foreach name {amp_v f_osc_ghz temp_c} {
        if {![dict exists $values $name]} {
            error "$amp_file has no $name"
        }
    }
    set amplitude [dict get $values amp_v]
    set f_osc [expr {[dict get $values f_osc_ghz] * 1e9}]
    set kelvin [expr {[dict get $values temp_c] + 273.15}]
    if {$amplitude <= 0} {
        error "amp_v is $amplitude, must be positive"
    }
    if {$f_osc <= 0} {
        error "f_osc_ghz is [dict get $values f_osc_ghz], must be positive"
    }
    if {$kelvin <= 0} {
        error "temp_c is [dict get $values temp_c], below absolute zero"
    }

    # Find the loaded tank resonance and its 3 dB bandwidth
    set frequency [measure::column $tank frequency]
    set impedance [measure::column $tank zmag]
    lassign [measure::peak $frequency $impedance] f0 rp
    lassign [measure::band_edges $frequency $impedance [expr {$rp / sqrt(2.0)}]] low high
    set q [expr {$f0 / ($high - $low)}]

    # Compare the device noise with the tank's own thermal noise
    # The density is read at f_osc + 1 MHz, not at 1 MHz, because Leeson's noise factor is
    # that of the white noise next to the carrier. The noise sweep must cover that point.
    set read_point [expr {$f_osc + $offset}]
    set noise_frequency [measure::column $noise frequency]
    set noise_density [measure::column $noise sdiff]
    if {[catch {measure::interpolate_log $noise_frequency $noise_density $read_point} density]} {
        error "$noise_file: sdiff at f_osc + 1 MHz: $density"
    }
    if {$density < 0} {
        error "sdiff is $density A^2/Hz at $read_point Hz, must not be negative"
    }
    set noise_factor [expr {1.0 + $density / (4.0 * $boltzmann * $kelvin / $rp)}]

    # Apply Leeson's formula at the oscillation frequency, without the flicker corner
    set power [expr {$amplitude ** 2 / (2.0 * $rp)}]
    set leeson [expr {10.0 * log10(2.0 * $noise_factor * $boltzmann * $kelvin / $power \
        * ($f_osc / (2.0 * $q * $offset)) ** 2)}]

    set figures [list \
        l_1mhz_dbc $leeson \
        tank_q $q \
        tank_rp_ohm $rp \
        noise_factor $noise_factor \
        f0_ghz [expr {$f0 / 1e9}] \
        f_osc_ghz [expr {$f_osc / 1e9}]]
} message]} {
    fail $message
}

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
puts stderr "pnoise_post: l_1mhz_dbc is a Leeson estimate from the loaded tank and the device noise, not a periodic noise analysis"
