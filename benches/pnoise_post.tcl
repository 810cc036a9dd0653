# Phase noise bench figures, Leeson estimate

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Offset from the carrier, in hertz
set offset 1e6

set boltzmann 1.380649e-23

# Group rules for the noise sources of the copy, tried in order; a source that matches none is other
# A rule tests a MOSFET's gate net, any of an element's first four fields, or its flattened name.
# Resistors on a pair's gate nets go with that pair, because their noise reaches the tank
# only through its transconductance. The MOSFETs gated by the tail are the row-end dummies
# and the replica junction.
set group_rules {
    switch    gate {^xncore\.xc[iq][._]g[pn]$}
    injection gate {^xncore\.xc[iq][._]gi[pn]$}
    injection node {^xncore\.xc[iq][._][gx]i[pn]$}
    switch    node {^xncore\.xc[iq][._]g[pn]$}
    other     gate {^ntail_[iq]$}
    tail      name {^\w\.xnt[iq]\.}
    bias      name {^(\w\.xn(bias|bb|wp[iq])\.|rnref$)}
    tank      name {^\w\.xn(core|li|buf|ml)\.}
}
set group_names {switch injection tail bias tank}

# Largest mismatch between the sum of the sources and the total noise
set sum_tolerance 0.01

# Largest mismatch between the density behind the shares and the one behind noise_factor
set density_tolerance 0.02

proc fail {message} {measure::fail pnoise_post $message}

# Read the noise sources, dropping the second frequency column that wrdata all writes
proc read_sources {path} {
    set lines [split [measure::read_text $path] \n]
    set header [lindex $lines 0]
    if {[catch {lrange $header 0 1} first_two]} {
        error "$path line 1: garbled header"
    }
    if {$first_two eq {frequency frequency}} {
        set line_number 0
        set lines [lmap line $lines {
            incr line_number
            if {[string trim $line] eq ""} continue
            if {![regexp {^\s*(\S+)\s+(\S+)(.*)$} $line -> first second rest]} {
                error "$path line $line_number: fewer than two fields"
            }
            if {$line_number > 1 && $first ne $second} {
                error "$path line $line_number: the two frequency columns differ"
            }
            string cat " " $first $rest
        }]
    }
    return [measure::parse_columns [join $lines \n] $path frequency]
}

# Read the element lines of ngspice's expanded listing into a dict of name and first four fields
proc read_netlist {path} {
    set elements [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {![regexp {^\s*\d+\s*:\s*([a-z]\S*)\s+(.*)$} $line -> name fields]} {
            continue
        }
        dict set elements $name [lrange [regexp -all -inline {\S+} $fields] 0 3]
    }
    if {[dict size $elements] == 0} {
        error "$path has no element lines"
    }
    return $elements
}

# Group of one noise source from its flattened name and nodes
proc classify {name nodes} {
    foreach {group test pattern} $::group_rules {
        switch $test {
            gate {
                set hit [expr {[string index $name 0] eq "m" \
                    && [regexp $pattern [lindex $nodes 1]]}]
            }
            node {
                set hit [expr {[lsearch -regexp $nodes $pattern] >= 0}]
            }
            name {
                set hit [regexp $pattern $name]
            }
        }
        if {$hit} {
            return $group
        }
    }
    return other
}

# Value of a column at x, interpolated linearly
proc interpolate {x y at} {
    measure::check_lengths $x $y
    set index [measure::bracket $x $at]
    lassign [lrange $x [expr {$index - 1}] $index] x0 x1
    lassign [lrange $y [expr {$index - 1}] $index] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
}

proc complex_divide {a_re a_im b_re b_im} {
    set magnitude [expr {$b_re * $b_re + $b_im * $b_im}]
    if {$magnitude == 0} {
        error "division by a zero response"
    }
    list [expr {($a_re * $b_re + $a_im * $b_im) / $magnitude}] \
        [expr {($a_im * $b_re - $a_re * $b_im) / $magnitude}]
}

set tank_file [measure::run_file pnoise_post tank.txt]
set noise_file [measure::run_file pnoise_post noise.txt]
set amp_file [measure::run_file pnoise_post amp.txt]
set tank_on_file [measure::run_file pnoise_post tank_on.txt]
set pair_file [measure::run_file pnoise_post pair.txt]
set sources_file [measure::run_file pnoise_post sources.txt]
set netlist_file [measure::run_file pnoise_post netlist.txt]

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
    lassign [measure::resonance [measure::column $tank frequency] [measure::column $tank zmag]] f0 rp q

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
    set tank_noise [expr {4.0 * $boltzmann * $kelvin / $rp}]
    set noise_factor [expr {1.0 + $density / $tank_noise}]

    # Apply Leeson's formula at the oscillation frequency, without the flicker corner
    set power [expr {$amplitude ** 2 / (2.0 * $rp)}]
    set leeson [expr {10.0 * log10(2.0 * $noise_factor * $boltzmann * $kelvin / $power \
        * ($f_osc / (2.0 * $q * $offset)) ** 2)}]

    # Read the biased tank and the pair's transfer on one frequency grid
    set tank_on [measure::read_columns $tank_on_file frequency]
    set pair [measure::read_columns $pair_file frequency]
    set grid [measure::column $tank_on frequency]
    set pair_grid [measure::column $pair frequency]
    if {[llength $grid] != [llength $pair_grid]} {
        error "$tank_on_file has [llength $grid] rows and $pair_file [llength $pair_grid]"
    }
    foreach point $grid pair_point $pair_grid {
        if {abs($point - $pair_point) > 1e-9 * abs($point)} {
            error "$tank_on_file and $pair_file differ in frequency at $point"
        }
    }
    foreach name {tank_re tank_im gate_re gate_im} {
        set on_$name [measure::column $tank_on $name]
    }
    foreach name {hold_re hold_im gate_re gate_im} {
        set pair_$name [measure::column $pair $name]
    }

    # Take the switching pair's transconductance out of the biased tank's admittance
    # Each side of the 1 Ohm hold carries half the differential voltage, so the current per
    # gate volt is hold / (2 gate). Only its real part is taken out, because the imaginary
    # part is the cross-coupling capacitors and Cgd, which load the tank.
    set admittance_re {}
    set admittance_im {}
    set impedance_on {}
    foreach tank_re $on_tank_re tank_im $on_tank_im gate_re $on_gate_re gate_im $on_gate_im \
            hold_re $pair_hold_re hold_im $pair_hold_im drive_re $pair_gate_re drive_im $pair_gate_im {
        set transconductance [expr {[lindex [complex_divide $hold_re $hold_im $drive_re $drive_im] 0] / 2.0}]
        lassign [complex_divide [expr {1.0 + $transconductance * $gate_re}] \
            [expr {$transconductance * $gate_im}] $tank_re $tank_im] y_re y_im
        lappend admittance_re $y_re
        lappend admittance_im $y_im
        lappend impedance_on [expr {1.0 / hypot($y_re, $y_im)}]
    }

    # Find the biased tank's Q and resistance as for the tank with the cores off
    lassign [measure::peak $grid $impedance_on] peak_on rp_on
    lassign [measure::band_edges $grid $impedance_on [expr {$rp_on / sqrt(2.0)}]] low_on high_on
    set q_on [expr {$peak_on / ($high_on - $low_on)}]

    # Find the biased tank's resonance where its susceptance turns from inductive to capacitive
    # The crossing nearest the impedance peak is taken.
    set f0_on {}
    foreach crossing [measure::crossings $grid $admittance_im rising] {
        if {$f0_on eq "" || abs($crossing - $peak_on) < abs($f0_on - $peak_on)} {
            set f0_on $crossing
        }
    }
    if {$f0_on eq ""} {
        error "$tank_on_file: the biased tank's susceptance never turns capacitive"
    }
    set conductance [interpolate $grid $admittance_re $f0_on]
    if {$conductance <= 0} {
        error "the biased tank's conductance at resonance is $conductance S, so the pair's gain is still in it"
    }

    # Find the phase of the biased tank's impedance at the oscillation frequency
    if {[catch {
        set y_re [interpolate $grid $admittance_re $f_osc]
        set y_im [interpolate $grid $admittance_im $f_osc]
    } message]} {
        error "$tank_on_file at f_osc: $message"
    }
    set tank_phase [expr {atan2(-$y_im, $y_re) * 180.0 / $measure::pi}]

    # Sort the device noise at f_osc + 1 MHz into groups by the nets of each source
    set sources [read_sources $sources_file]
    set elements [read_netlist $netlist_file]
    set source_frequency [measure::column $sources frequency]
    if {[catch {interpolate $source_frequency \
            [measure::column $sources onoise_spectrum] $read_point} spectrum]} {
        error "$sources_file: onoise_spectrum at f_osc + 1 MHz: $spectrum"
    }
    set groups [dict create]
    foreach group [concat $group_names other] {
        dict set groups $group 0.0
    }
    set source_sum 0.0
    dict for {column values} $sources {
        if {![regexp {^onoise[._](.+)$} $column -> name] || ![dict exists $elements $name]} {
            continue
        }
        set level [interpolate $source_frequency [lmap value $values {expr {$value * $value}}] $read_point]
        set group [classify $name [dict get $elements $name]]
        dict set groups $group [expr {[dict get $groups $group] + $level}]
        set source_sum [expr {$source_sum + $level}]
    }

    # Check the sources add up to the total and to the density behind noise_factor
    set spectrum_power [expr {$spectrum * $spectrum}]
    if {$spectrum_power <= 0} {
        error "$sources_file: onoise_spectrum is $spectrum at f_osc + 1 MHz"
    }
    if {abs($source_sum / $spectrum_power - 1.0) > $sum_tolerance} {
        error [format "%s: the sources add up to %.1f%% of onoise_spectrum" \
            $sources_file [expr {100.0 * $source_sum / $spectrum_power}]]
    }
    if {abs($source_sum / 4.0 / $density - 1.0) > $density_tolerance} {
        error [format "%s gives %.4g A^2/Hz at f_osc + 1 MHz and %s %.4g" \
            $sources_file [expr {$source_sum / 4.0}] $noise_file $density]
    }

    # Take each group's share of the device and tank noise, with the tank's thermal noise
    # in the tank group
    # The two 1 Ohm holds turn a differential current into twice its value in volts.
    set total [expr {$source_sum / 4.0 + $tank_noise}]
    set shares [dict create]
    dict for {group level} $groups {
        set current [expr {$level / 4.0}]
        if {$group eq "tank"} {
            set current [expr {$current + $tank_noise}]
        }
        dict set shares $group [expr {100.0 * $current / $total}]
    }

    set figures [list \
        l_1mhz_dbc $leeson \
        tank_q $q \
        tank_rp_ohm $rp \
        noise_factor $noise_factor \
        f0_ghz [expr {$f0 / 1e9}] \
        f_osc_ghz [expr {$f_osc / 1e9}] \
        q_loaded_on $q_on \
        rp_loaded_on_ohm $rp_on \
        f0_on_ghz [expr {$f0_on / 1e9}] \
        f_offset_mhz [expr {($f_osc - $f0_on) / 1e6}] \
        tank_phase_deg $tank_phase]
    foreach group [concat $group_names other] {
        lappend figures share_$group [dict get $shares $group]
    }
} message]} {
    fail $message
}

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
puts stderr "pnoise_post: l_1mhz_dbc is a Leeson estimate from the loaded tank and the device noise, not a periodic noise analysis"
