# Model parameter files from the model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_fit.tcl]

set corners {tt ss_cold ff_hot ss_hot ff_cold}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/model_params.tcl RUN_FOLDER PARAMS_FOLDER"
    exit 1
}
lassign $argv runs target

# Read the fitted values a corner's run printed
proc read_fit {path} {
    set text [measure::read_text $path]
    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq "" || [string match "model: *" $line]} continue
        if {![regexp "^(\\w+) = (${measure::number})\$" $line -> name value]} {
            error "$path line $line_number: not a \"name = number\" line"
        }
        dict set values $name $value
    }
    set params [dict create]
    foreach name $model::parameter_names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "$path: no fitted $key"
        }
        dict set params $name [dict get $values $key]
    }
    return $params
}

# Read every corner before writing any file
set texts [dict create]
if {[catch {
    foreach corner $corners {
        set log [file join $runs $corner command.log]
        puts "model_params: reading $log"
        dict set texts $corner [model::params_text $corner [read_fit $log] scripts/model_params.tcl]
    }
} message]} {
    puts stderr "model_params: $message"
    exit 1
}

file mkdir $target
dict for {corner text} $texts {
    set path [file join $target $corner.svh]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "model_params: wrote $path"
}
