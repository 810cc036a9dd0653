# Bias copy with raised pair gates

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval raised {
    variable number {[0-9]+(?:\.[0-9]*)?}

    # Kit's res_high_po at typical, as signoff simulates it, for widths of 0.69 um or more
    variable head_sheet 345.8312
    variable head_width 0.1558
    variable body_sheet 325.0
    variable width_loss 0.001
    variable length_gain 0.247

    # Shortest res_high_po that the kit's device generator draws
    variable shortest 0.5
}

proc raised::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Effective body width and head resistance of one width
proc raised::geometry {width} {
    variable head_sheet
    variable head_width
    variable width_loss
    set effective [expr {$width - $width_loss}]
    list $effective [expr {$head_sheet / ($effective + $head_width)}]
}

proc raised::resistance {width length} {
    variable body_sheet
    variable length_gain
    lassign [geometry $width] effective head
    expr {$head + $body_sheet * ($length + $length_gain) / $effective}
}

# Length that gives a resistance, the inverse of resistance
proc raised::length {width resistance} {
    variable body_sheet
    variable length_gain
    lassign [geometry $width] effective head
    expr {($resistance - $head) * $effective / $body_sheet - $length_gain}
}

# Ladder resistors (xl0, xl1, ...) of a bias netlist, checked to form one chain from vdd to
# vss at one width. A resistor off the chain is a stub that feeds a tap of its own from a
# chain tap and carries no current. Returns a dict with the chain and stubs in order, each
# resistor as {line_index top bottom width length}, and the width.
proc raised::ladder {text} {
    variable number
    set resistors [dict create]
    set index 0
    foreach line [split $text \n] {
        if {[regexp "^(xl\[0-9\]+)\\s+(\\S+)\\s+(\\S+)\\s+vss\\s+sky130_fd_pr__res_high_po\\s+w=($number)\\s+l=($number)\\s*\$" \
                $line -> name top bottom width length]} {
            if {[dict exists $resistors $name]} {
                error "ladder resistor $name given twice"
            }
            dict set resistors $name [list $index $top $bottom $width $length]
        }
        incr index
    }
    if {[dict size $resistors] < 2} {
        error "no ladder of res_high_po resistors xl0, xl1, ... from vdd to vss"
    }

    # Follow the chain from vdd
    set node vdd
    set chain {}
    set nodes {vdd}
    while {$node ne "vss"} {
        set next {}
        dict for {name resistor} $resistors {
            if {[lindex $resistor 1] eq $node && [lindex $resistor 2] ni $nodes} {
                set below [lindex $resistor 2]
                set onward [expr {$below eq "vss" || [llength [dict filter $resistors script {- other} {
                    expr {[lindex $other 1] eq $below}
                }]] > 0}]
                if {!$onward} {
                    continue
                }
                if {$next ne ""} {
                    error "ladder branches at $node"
                }
                set next $name
            }
        }
        if {$next eq ""} {
            error "ladder stops at $node before vss"
        }
        lappend chain $next
        set node [lindex [dict get $resistors $next] 2]
        lappend nodes $node
    }

    # Stubs hang from a chain tap and feed nothing else
    set stubs {}
    dict for {name resistor} $resistors {
        if {$name in $chain} {
            continue
        }
        lassign $resistor - top bottom
        if {$top ni $nodes || $bottom in $nodes} {
            error "ladder resistor $name is neither on the chain nor a stub from one of its taps"
        }
        lappend stubs $name
    }

    set widths [lmap name [dict keys $resistors] {lindex [dict get $resistors $name] 3}]
    if {[llength [lsort -unique -real $widths]] != 1} {
        error "ladder resistors differ in width ([join $widths {, }])"
    }
    set ends [lmap name [concat $chain $stubs] {lindex [dict get $resistors $name] 2}]
    if {"vg" ni $ends} {
        error "ladder has no vg tap"
    }
    return [dict create chain $chain stubs $stubs resistors $resistors width [lindex $widths 0]]
}

# Taps from vdd down as {node fraction_of_vdd}, stub taps last, and the chain's resistance
proc raised::taps {ladder} {
    set width [dict get $ladder width]
    set drops {}
    set total 0.0
    foreach name [dict get $ladder chain] {
        set resistor [dict get $ladder resistors $name]
        set drop [resistance $width [lindex $resistor 4]]
        lappend drops [lindex $resistor 2] $drop
        set total [expr {$total + $drop}]
    }
    set taps [dict create vdd 1.0]
    set above 0.0
    foreach {node drop} $drops {
        set above [expr {$above + $drop}]
        dict set taps $node [expr {1.0 - $above / $total}]
    }
    foreach name [dict get $ladder stubs] {
        lassign [dict get $ladder resistors $name] - top bottom
        dict set taps $bottom [dict get $taps $top]
    }
    return [list [lmap {node ratio} $taps {list $node $ratio}] $total]
}

# Words for the pair gates at a target, a fraction of vdd or a tap
proc raised::describe {target} {
    if {[string is double -strict $target]} {
        return [format "pair gates at %.4f vdd" $target]
    }
    return "pair gates on the $target tap"
}

# Bias netlist with the vg tap moved, the other taps and the chain's resistance kept
# The target is a fraction of vdd, or the name of another tap for vg to share through a
# stub of the shortest drawable length, for a level within a resistor's heads of that tap.
# The chain is rewritten from the new taps, so a vg above vbg swaps their order, and a
# resistor that neither ends nor ended on vg keeps its line.
proc raised::move_tap {text target} {
    variable shortest
    set ladder [ladder $text]
    lassign [taps $ladder] taps total
    set width [dict get $ladder width]
    set names [concat [dict get $ladder chain] [dict get $ladder stubs]]

    # Place vg among the other taps, or on one of them
    set taps [lmap tap $taps {
        if {[lindex $tap 0] eq "vg"} continue
        set tap
    }]
    set shared {}
    if {[string is double -strict $target]} {
        if {$target <= 0.0 || $target >= 1.0} {
            error "gate ratio $target must lie between 0 and 1"
        }
        lappend taps [list vg $target]
    } elseif {$target in [lmap tap $taps {lindex $tap 0}] && $target ni {vdd vss}} {
        set shared $target
    } else {
        error "target $target is neither a fraction of vdd nor a tap between vdd and vss"
    }
    set taps [lsort -real -decreasing -index 1 $taps]

    # Resistors between neighbouring taps
    set lines [split $text \n]
    set kept [dict create]
    dict for {name resistor} [dict get $ladder resistors] {
        lassign $resistor index top bottom - length
        if {"vg" ni [list $top $bottom]} {
            dict set kept $top,$bottom [list [lindex $lines $index] $length]
        }
    }
    set spans {}
    foreach upper [lrange $taps 0 end-1] lower [lrange $taps 1 end] {
        lassign $upper top top_ratio
        lassign $lower bottom bottom_ratio
        if {$top_ratio - $bottom_ratio <= 0.0} {
            error "vg at $target falls on tap $bottom"
        }
        if {[dict exists $kept $top,$bottom]} {
            lassign [dict get $kept $top,$bottom] line length
            lappend spans [list $top $bottom $length $line]
        } else {
            set length [length $width [expr {($top_ratio - $bottom_ratio) * $total}]]
            lappend spans [list $top $bottom $length {}]
        }
    }

    # Draw the new lengths on the 5 nm grid, except the last, which takes the resistance
    # that the others leave to 1 nm, so the chain's resistance stays within 10 ppm
    set moved [lsearch -all -exact -index 3 $spans {}]
    foreach position [lrange $moved 0 end-1] {
        lset spans $position 2 [expr {round([lindex $spans $position 2] / 0.005) * 0.005}]
    }
    set last [lindex $moved end]
    set others 0.0
    foreach span [lreplace $spans $last $last] {
        set others [expr {$others + [resistance $width [lindex $span 2]]}]
    }
    lset spans $last 2 [length $width [expr {$total - $others}]]
    if {$shared ne ""} {
        lappend spans [list $shared vg $shortest {}]
    }

    set written {}
    foreach span $spans name $names {
        lassign $span top bottom length line
        if {$line eq ""} {
            if {$length < $shortest - 1e-9} {
                error [format "vg at %s leaves %s to %s %.3f um long, under the kit's %.2f um" \
                    $target $top $bottom $length $shortest]
            }
            set line [format "%s %s %s vss sky130_fd_pr__res_high_po w=%s l=%.3f" \
                $name $top $bottom $width $length]
        } else {
            regsub {^xl[0-9]+} $line $name line
        }
        lappend written $line
    }

    # Replace the old lines, the first ladder line taking the whole new ladder
    set indices [lsort -integer -decreasing [lmap name $names {
        lindex [dict get $ladder resistors $name] 0
    }]]
    foreach index [lrange $indices 0 end-1] {
        set lines [lreplace $lines $index $index]
    }
    set lines [lreplace $lines [lindex $indices end] [lindex $indices end] {*}$written]
    return [join [lreplace $lines 0 0 "* Bias generator, [describe $target], for wells tied to vss"] \n]
}

# Sign-off configuration that reads the bias cell from bias_path
proc raised::config {text bias_path target} {
    set lines [lreplace [split $text \n] 0 0 "# Insphase with [describe $target], for wells tied to vss"]
    set text [string trimright [join $lines \n]]
    append text \n\n "# Bias generator with the vg tap moved" \n \
        {[[cell]]} \n "name = \"bias\"" \n "schematic = \"$bias_path\"" \n
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/raised_gate_bias.tcl GATE_RATIO|TAP OUT_FOLDER"
        exit 1
    }
    lassign $argv target folder
    if {[catch {
        set bias [raised::move_tap [measure::read_text spice/bias.spice] $target]
        file mkdir $folder
        set bias_path [file join $folder bias.spice]
        set config_path [file join $folder insphase.toml]
        raised::write_text $bias_path $bias
        raised::write_text $config_path \
            [raised::config [measure::read_text signoff/insphase.toml] $bias_path $target]
        lassign [raised::taps [raised::ladder $bias]] taps total
    } message]} {
        puts stderr "raised_gate_bias: $message"
        exit 1
    }
    puts [format "raised_gate_bias: wrote %s and %s, chain %.1f Ohm at typical" $bias_path $config_path $total]
    foreach tap $taps {
        puts [format "raised_gate_bias:   %-5s %.4f vdd" {*}$tap]
    }
}
