# Finger merge tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root scripts merge_fingers.tcl]

# Elements of a case netlist after the merge, as a dict of name -> element
proc merged {case} {
    lassign [merge::parse [case_file $case] pair] elements
    set result [dict create]
    foreach element [merge::merge_fingers $elements] {
        dict set result [dict get $element name] $element
    }
    return $result
}

proc expect_device {elements name nets sizes} {
    if {![dict exists $elements $name]} {
        error "no device $name"
    }
    set element [dict get $elements $name]
    expect_equal "$name nets" [dict get $element nets] $nets
    dict for {key value} $sizes {
        expect_near "$name $key" [dict get $element params $key] $value 1e-9
    }
}

# Run the whole step on a case into the scratch folder and return {counts text}
proc run_case {case} {
    set output [file join [run_dir $case] merged.spice]
    set counts [merge::run [case_file $case] $output [case_file merge_pair.spice] pair]
    return [list $counts [read_text $output]]
}

case "merge two and three fingers alternating drain and source" {
    set elements [merged merge_alternating.spice]
    expect_equal "devices left" [lsort [dict keys $elements]] {C0 C1 C2 X0 X2}
    expect_device $elements X0 {p x1/gp tail well} {w 4 nf 2 ad 21 as 12 pd 43 ps 34}
    expect_device $elements X2 {n x1/gn tail well} {w 6 nf 3 ad 121 as 212 pd 343 ps 434}
}

case "merge a device with drain and source on one net" {
    set elements [merged merge_shared.spice]
    expect_device $elements X0 {vsd gp vsd vss} {w 6 l 0.5 nf 3 ad 0.87 as 1.5 pd 6.87 ps 12.5}
    expect_equal "devices left" [lsort [dict keys $elements]] {C0 X0 X3 X4}
}

case "keep apart other gate, length, bulk, model and drain, merge an l written otherwise" {
    set elements [merged merge_distinct.spice]
    expect_equal "devices left" [lsort [dict keys $elements]] {C0 X0 X1 X2 X3 X4 X5}
    expect_device $elements X0 {p g tail well} {w 5 l 0.15 nf 2 ad 3 as 3 pd 7 ps 7}
    foreach name {X1 X2 X3 X4 X5} {
        expect_device $elements $name [dict get [dict get $elements $name] nets] {w 2 nf 1 ad 1 as 2}
    }
    expect_equal "X4 model" [dict get $elements X4 model] sky130_fd_pr__nfet_01v8_lvt
}

case "write the schematic's ports, renamed nets and summed sizes" {
    lassign [run_case merge_alternating.spice] counts text
    expect_equal "counts" $counts {before 5 after 2 devices 0 capacitors 3}
    set lines [split [string trim $text] \n]
    expect_equal "subckt line" [lindex $lines 1] ".subckt pair p n tail well vg vss"
    expect_equal "last line" [lindex $lines end] ".ends pair"
    expect_equal "merged X0" [lindex $lines 2] \
        "X0 p x1_gp tail well sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=21 as=12 pd=43 ps=34"
    if {[regexp -nocase {\sm=} $text]} {
        error "a multiplier was written"
    }
}

case "keep parasitic capacitors, resistors and MIMs, only renamed" {
    lassign [run_case merge_parasitics.spice] counts text
    expect_equal "counts" $counts {before 1 after 1 devices 2 capacitors 4}
    foreach line {
        "X0 p a_120_n40 sky130_fd_pr__cap_mim_m3_1 l=5.45 w=5.45"
        "X1 a_120_n40 x2_bias vss sky130_fd_pr__res_high_po_0p35 l=20.03"
        "C0 a_120_n40 vss 0.00238f"
        "C1 x2_bias p 0.10577p"
        "C2 vg n 0"
        "C3 tail well 77.4065f"
    } {
        if {[lsearch -exact [split $text \n] $line] < 0} {
            error "missing line: $line"
        }
    }
}

case "net names: x1/n becomes x1_n, Magic's # goes, other characters fail" {
    expect_equal "hierarchical" [merge::net_name x1/xbit0/a] x1_xbit0_a
    expect_equal "generated" [merge::net_name a_6305_n500#] a_6305_n500
    expect_error "a dot" {merge::net_name x1.n}
    expect_error "a bracket" {merge::net_name code\[0\]}
}

case "refuse m= and M=" {
    expect_failure "M=5" "*M=5 refused*" {merge::parse [case_file merge_multiplier.spice] pair}
    set folder [run_dir lower_m]
    set path [file join $folder lower_m.spice]
    set handle [open $path w]
    puts $handle "X0 p vg tail well sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15 m=2"
    close $handle
    expect_failure "m=2" "*m=2 refused*" {merge::parse $path pair}
}

case "refuse a finger with a missing size" {
    expect_failure "no ad" "*has no ad*" {merge::parse [case_file merge_no_area.spice] pair}
}

case "refuse garbled, unknown, empty and missing input" {
    expect_failure "cut capacitor" "*garbled capacitor*" {merge::parse [case_file merge_garbled.spice] pair}
    expect_failure "resistor element" "*unknown line*" {merge::parse [case_file merge_unknown.spice] pair}
    expect_failure "empty" "*no device*" {merge::parse [case_file merge_empty.spice] pair}
    expect_failure "missing" "*missing file*" {merge::parse [case_file merge_absent.spice] pair}
}

case "refuse a missing port and two nets that one name would join" {
    expect_failure "no port" "*port vg*" {run_case merge_no_port.spice}
    expect_failure "clash" "*would both be written x1_g*" {run_case merge_clash.spice}
}

case "leave no old netlist behind a failed merge" {
    set output [file join [run_dir stale] merged.spice]
    merge::run [case_file merge_alternating.spice] $output [case_file merge_pair.spice] pair
    expect_error "garbled" {merge::run [case_file merge_garbled.spice] $output [case_file merge_pair.spice] pair}
    if {[file exists $output]} {
        error "the netlist of the earlier merge is still there"
    }
}

file delete -force $scratch
