# Model bench: fit the real-number model at one corner and compare it with transistors

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_fit.tcl]

# Transient lengths: a point whose window has not settled at the first is run once at the second
set tstops {30n 50n}

set started [clock milliseconds]

proc fail {message} {measure::fail model $message}

proc progress {message} {
    puts stderr "model: $message"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file isfile $env($name)]} {
        fail "$name names no file: $env($name)"
    }
}

# Run one deck in its own folder and fail on any ngspice error
proc run_deck {name text} {
    global dir
    set folder [file join $dir $name]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle
    foreach stale [glob -nocomplain -directory $folder wave.txt admittance.txt] {
        file delete $stale
    }

    set saved [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $saved
    set log [measure::read_text [file join $folder run.log]]
    if {$status != 0} {
        error "$name: ngspice failed, see [file join $folder run.log]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|fatal|timestep too small|singular matrix} $line]} {
            error "$name: ngspice reports \"[string trim $line]\""
        }
    }
    return $folder
}

# Compile the model with one parameter file and return the grid it prints
proc model_grid {name params_file} {
    global dir root corner
    set folder [file join $dir $name]
    file mkdir $folder
    set handle [open [file join $folder model_params.svh] w]
    puts $handle "`include \"$params_file\""
    puts $handle "`define MODEL_PARAMS `[model::macro_name $corner]"
    close $handle
    exec iverilog -g2012 -I $folder -o [file join $folder grid.vvp] \
        [file join $root model insphase.sv] [file join $root model insphase_grid.sv] 2>@1
    exec vvp -n [file join $folder grid.vvp] > [file join $folder grid.txt] 2>@1
    return [model::read_grid [file join $folder grid.txt]]
}

if {[catch {
    set model::inductance [model::tank_inductance [file join $root spice tank_ind.spice]]

    # Bank weights and varactor from the admittance of tank I
    progress "admittance at [llength [model::ac_points]] points"
    set folder [run_deck ac [model::ac_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]]
    set parts [model::tank_parts [model::read_admittance [file join $folder admittance.txt]] $vdd]

    # Transients at the four ends and the check point
    set runs [dict create]
    foreach point [model::transient_points] {
        lassign $point name code tune
        foreach tstop $tstops {
            progress "transient $name (code $code, tune $tune) to $tstop"
            set deck [model::transient_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $code $tune $tstop]
            set folder [run_deck $name $deck]
            if {![catch {model::measure_run [file join $folder wave.txt]} figures]} {
                break
            }
            if {![string match "window not settled*" $figures] || $tstop eq [lindex $tstops end]} {
                error "$name: $figures"
            }
            progress "$name: $figures"
        }
        dict set figures tstop_ns [expr {[string trimright $tstop n]}]
        dict set runs $name $figures
    }

    # Fit the tank to the four ends
    set ends {}
    foreach point [lrange [model::transient_points] 0 3] {
        lassign $point name code tune
        lappend ends [list $code $tune [dict get $runs $name f_hz]]
    }
    set fit [model::fit $parts $ends $vdd]
    set params [dict get $fit params]

    # Swing, current and start-up from the same four runs
    set end_names {c0_t0 c0_t1 c15_t0 c15_t1}
    set end_frequencies [lmap name $end_names {dict get $runs $name f_hz}]
    lassign [model::frequency_line $end_frequencies [lmap name $end_names {dict get $runs $name swing_mvpp}]] swing slope
    dict set params SWING_MVPP $swing
    dict set params SWING_MVPP_PER_GHZ $slope
    lassign [model::frequency_line $end_frequencies [lmap name $end_names {dict get $runs $name isupply_ma}]] supply slope
    dict set params ISUPPLY_MA $supply
    dict set params ISUPPLY_MA_PER_GHZ $slope
    dict set params T_START_NS [tcl::mathfunc::max {*}[lmap name $end_names {dict get $runs $name t90_ns}]]

    # Run the model with the fresh fit
    set fresh_file [file join $dir params_$corner.svh]
    set handle [open $fresh_file w]
    puts -nonewline $handle [model::params_text $corner $params benches/model.tcl]
    close $handle
    progress "model grid in Icarus"
    set fresh [model_grid grid_fresh $fresh_file]
    set grid [dict get $fresh grid]
    set point [dict get $fresh point]

    # Compare with the transistors at the check point
    set check [dict get $runs c8_mid]
    set model_hz [model::grid_value $grid 8 0.5]
    if {abs([dict get $point f_hz] - $model_hz) > 1e-6 * $model_hz} {
        error "the running model shows [dict get $point f_hz] Hz against its own function's $model_hz Hz"
    }
    set figures [list \
        f_error_pct [expr {100.0 * abs($model_hz - [dict get $check f_hz]) / [dict get $check f_hz]}] \
        overlap_steps [lindex [model::overlap_steps $grid] 0] \
        overlap_code [lindex [model::overlap_steps $grid] 1] \
        f_model_ghz [expr {$model_hz / 1e9}] \
        f_transistor_ghz [expr {[dict get $check f_hz] / 1e9}] \
        swing_error_pct [expr {100.0 * ([dict get $point swing_mvpp] - [dict get $check swing_mvpp]) / [dict get $check swing_mvpp]}] \
        isupply_error_pct [expr {100.0 * ([dict get $point isupply_ma] - [dict get $check isupply_ma]) / [dict get $check isupply_ma]}]]

    # Residuals of the fit at the four ends, from the model
    foreach name $end_names point [lrange [model::transient_points] 0 3] {
        lassign $point - code tune
        set measured [dict get $runs $name f_hz]
        lappend figures residual_${name}_pct \
            [expr {100.0 * ([model::grid_value $grid $code $tune] - $measured) / $measured}]
    }

    # Fitted values and the transient figures
    foreach name $model::parameter_names {
        lappend figures [string tolower $name] [dict get $params $name]
    }
    lappend figures var_swing_v [dict get $fit swing_v] var_tanh_error_f [dict get $fit tanh_error_f]
    dict for {name run} $runs {
        dict for {key value} $run {
            lappend figures ${name}_$key $value
        }
    }
} message]} {
    fail $message
}

foreach {name value} $figures {
    puts [format "%s = %.9g" $name $value]
}
flush stdout

# Drift from the committed parameters, last, so that a first make model-params still
# finds the fit printed when no parameter file exists yet
if {[catch {
    set committed_file [file join $root model params $corner.svh]
    model::read_params $committed_file $corner
    progress "model grid with $committed_file"
    set committed [model_grid grid_committed $committed_file]
    set drift [model::drift_pct $grid [dict get $committed grid]]
} message]} {
    fail "committed parameters: $message"
}
puts [format "params_drift_pct = %.6g" $drift]
puts [format "run_time_s = %.1f" [expr {([clock milliseconds] - $started) / 1e3}]]
