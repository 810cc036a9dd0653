# Finger merge of an extracted netlist

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval merge {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable sizes {w l ad as pd ps}
}

# Logical lines of a SPICE file as {line_number text}, comments dropped and
# continuations joined
proc merge::read_lines {path} {
    set text [measure::read_text $path]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation with no line to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Net name as the benches probe it: x1/n becomes x1_n, and Magic's # is dropped
proc merge::net_name {name} {
    set renamed [string map {/ _} [string trimright $name #]]
    if {![regexp {^[A-Za-z0-9_]+$} $renamed]} {
        error "net $name has characters that ngspice can't take"
    }
    return $renamed
}

# Port order of a subcircuit in its schematic
proc merge::ports {path cell} {
    foreach entry [read_lines $path] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt"
            && [string equal -nocase [lindex $words 1] $cell]} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "$path has no .subckt $cell"
}

# Split an X line into nets, model and a dict of numeric parameters
proc merge::split_instance {words where} {
    variable number
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {![string match *=* $word]} {
            if {[dict size $params] > 0} {
                error "$where: $word after the parameters"
            }
            lappend positional $word
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
            error "$where: garbled parameter $word"
        }
        set key [string tolower $key]
        if {$key eq "m"} {
            error "$where: $word refused, because copies made with m share one mismatch draw"
        }
        if {![regexp "^$number\$" $value]} {
            error "$where: $key=$value is not a number"
        }
        if {[dict exists $params $key]} {
            error "$where: $key given twice"
        }
        dict set params $key $value
    }
    if {[llength $positional] < 2} {
        error "$where: no nets and model"
    }
    return [list [lrange $positional 0 end-1] [lindex $positional end] $params]
}

# Parse Magic's flat netlist into a list of elements, each a dict with kind
# (mosfet, device or capacitor), name, nets, model or value, and params
proc merge::parse {path cell} {
    variable number
    variable sizes
    set elements {}
    set names [dict create]
    set subckt ""
    set closed 0
    foreach entry [read_lines $path] {
        lassign $entry line text
        set where "$path:$line"
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$closed && $first ne ".end"} {
            error "$where: $first after .ends"
        }

        # Wrapper lines
        switch -- $first {
            .subckt {
                if {$subckt ne "" || [llength $elements] > 0} {
                    error "$where: .subckt inside the netlist"
                }
                if {![string equal -nocase [lindex $words 1] $cell]} {
                    error "$where: subcircuit [lindex $words 1], expected $cell"
                }
                set subckt [lrange $words 2 end]
                continue
            }
            .ends {
                if {$subckt eq ""} {
                    error "$where: .ends with no .subckt"
                }
                set closed 1
                continue
            }
            .end {
                continue
            }
        }

        # Element names must be unique, as ngspice reads them
        set name [lindex $words 0]
        if {[dict exists $names [string tolower $name]]} {
            error "$where: $name given twice"
        }
        dict set names [string tolower $name] 1

        switch -- [string index $first 0] {
            c {
                if {[llength $words] != 4 || ![regexp -nocase "^$number\[afpnu\]?\$" [lindex $words 3]]} {
                    error "$where: garbled capacitor: $text"
                }
                lappend elements [dict create kind capacitor name $name \
                    nets [lrange $words 1 2] value [lindex $words 3]]
            }
            x {
                lassign [split_instance $words $where] nets model params
                if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
                    if {[llength $nets] != 4} {
                        error "$where: MOSFET $name has [llength $nets] nets, expected 4"
                    }
                    foreach key $sizes {
                        if {![dict exists $params $key]} {
                            error "$where: MOSFET $name has no $key"
                        }
                    }
                    dict for {key value} $params {
                        if {$key ni $sizes && $key ne "nf"} {
                            error "$where: MOSFET $name has $key, which the merge does not sum"
                        }
                    }
                    if {![dict exists $params nf]} {
                        dict set params nf 1
                    }
                    if {![string is integer -strict [dict get $params nf]] || [dict get $params nf] < 1} {
                        error "$where: MOSFET $name has nf=[dict get $params nf]"
                    }
                    if {[dict get $params w] <= 0 || [dict get $params l] <= 0} {
                        error "$where: MOSFET $name has no size"
                    }
                    set kind mosfet
                } elseif {[regexp {^sky130_fd_pr__res_} $model] && [llength $nets] == 3} {
                    set kind device
                } elseif {[regexp {^sky130_fd_pr__cap_mim_} $model] && [llength $nets] == 2} {
                    set kind device
                } else {
                    error "$where: unknown device $model with [llength $nets] nets"
                }
                lappend elements [dict create kind $kind name $name nets $nets model $model params $params]
            }
            default {
                error "$where: unknown line: $text"
            }
        }
    }
    if {[llength $elements] == 0} {
        error "$path holds no device"
    }
    if {$subckt ne "" && !$closed} {
        error "$path: .subckt $cell has no .ends"
    }
    return [list $elements $subckt]
}

# Merge parallel fingers: same model, gate, bulk and l, and the same pair of
# drain and source nets in either order. A finger written the other way round
# adds its source side to the merged drain.
proc merge::merge_fingers {elements} {
    set merged {}
    set index [dict create]
    foreach element $elements {
        if {[dict get $element kind] ne "mosfet"} {
            lappend merged $element
            continue
        }
        lassign [dict get $element nets] drain gate source bulk
        set params [dict get $element params]
        set key [list [dict get $element model] $gate $bulk [expr {double([dict get $params l])}] \
            [lsort [list $drain $source]]]
        if {![dict exists $index $key]} {
            dict set index $key [llength $merged]
            lappend merged $element
            continue
        }
        set position [dict get $index $key]
        set device [lindex $merged $position]
        set sum [dict get $device params]
        set flipped [expr {$drain ne [lindex [dict get $device nets] 0]}]
        foreach key {w nf} {
            dict set sum $key [expr {[dict get $sum $key] + [dict get $params $key]}]
        }
        foreach {own other} {ad as as ad pd ps ps pd} {
            set from [expr {$flipped ? $other : $own}]
            dict set sum $own [expr {[dict get $sum $own] + [dict get $params $from]}]
        }
        dict set device params $sum
        lset merged $position $device
    }
    return $merged
}

proc merge::format_number {value} {
    return [format %.10g $value]
}

# Netlist text of the merged elements under the schematic's port order
proc merge::netlist {elements cell ports} {
    set lines [list "* $cell, extracted by Magic, parallel fingers merged" ".subckt $cell [join $ports]"]
    foreach element $elements {
        set nets [lmap net [dict get $element nets] {net_name $net}]
        set name [dict get $element name]
        switch -- [dict get $element kind] {
            capacitor {
                lappend lines "$name [join $nets] [dict get $element value]"
            }
            device {
                set params [dict get $element params]
                lappend lines "$name [join $nets] [dict get $element model] [join [lmap {key value} $params {string cat $key = $value}]]"
            }
            mosfet {
                set params [dict get $element params]
                set words {}
                foreach key {w l nf ad as pd ps} {
                    lappend words $key=[format_number [dict get $params $key]]
                }
                lappend lines "$name [join $nets] [dict get $element model] [join $words]"
            }
        }
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# Check that renaming joins no two nets and that every port is a net
proc merge::check_nets {elements ports subckt} {
    set renamed [dict create]
    foreach element $elements {
        foreach net [dict get $element nets] {
            set name [net_name $net]
            if {[dict exists $renamed $name] && [dict get $renamed $name] ne $net} {
                error "nets [dict get $renamed $name] and $net would both be written $name"
            }
            dict set renamed $name $net
        }
    }
    foreach port $ports {
        if {![dict exists $renamed $port]} {
            error "port $port is no net of the extracted netlist"
        }
    }
    if {[llength $subckt] > 0 && [lsort [lmap net $subckt {net_name $net}]] ne [lsort $ports]} {
        error "the extracted ports ($subckt) differ from the schematic's ($ports)"
    }
}

proc merge::count {elements kind} {
    set count 0
    foreach element $elements {
        if {[dict get $element kind] eq $kind} {
            incr count
        }
    }
    return $count
}

# Merge input into output and return the MOSFET counts before and after. The
# output is removed first, so that a failed merge never leaves an old netlist.
proc merge::run {input output schematic cell} {
    file delete $output
    set ports [ports $schematic $cell]
    lassign [parse $input $cell] elements subckt
    check_nets $elements $ports $subckt
    set merged [merge_fingers $elements]
    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts -nonewline $handle [netlist $merged $cell $ports]
    close $handle
    file rename -force $output.part $output
    return [dict create before [count $elements mosfet] after [count $merged mosfet] \
        devices [count $elements device] capacitors [count $elements capacitor]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl INPUT OUTPUT SCHEMATIC CELL"
        exit 1
    }
    lassign $argv input output schematic cell
    if {[catch {merge::run $input $output $schematic $cell} counts]} {
        puts stderr "merge_fingers: $counts"
        exit 1
    }
    puts [format "%s: %d MOSFETs extracted, %d after merging fingers, %d other devices and %d capacitors kept, wrote %s" \
        $cell [dict get $counts before] [dict get $counts after] [dict get $counts devices] \
        [dict get $counts capacitors] $output]
}
