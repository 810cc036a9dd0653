# Insphase quadrature core layout

# Read the device sizes from the schematics
proc read_sizes {file subckt} {
    set handle [open $file]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set cut [string first "\$" $line]
        if {$cut >= 0} { set line [string range $line 0 [expr {$cut - 1}]] }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set inside 0
    set sizes [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq $subckt}]; continue }
            .ends { set inside 0; continue }
        }
        if {!$inside || [string index [lindex $words 0] 0] ne "x"} continue
        set params [dict create nf 1]
        foreach word [lrange $words 1 end] {
            if {![regexp {^(\w+)=(.+)$} $word -> key value]} continue
            if {![string is double -strict $value]} {
                error "$file: $subckt [lindex $words 0] has $key=$value, not a plain number"
            }
            dict set params $key $value
        }
        dict set sizes [lindex $words 0] $params
    }
    if {[dict size $sizes] == 0} { error "$file: no devices found in $subckt" }
    return $sizes
}

# Keep one array a subcircuit, one element a device: lc_core(xcc1) is {nf 1 w 12 l 12}
foreach {subckt file} {
    lc_core spice/lc_core.spice
    cap_bank_unit spice/cap_bank.spice
    varactor spice/varactor.spice
} {
    array set $subckt [read_sizes $file $subckt]
    foreach device [lsort [array names $subckt]] {
        set params [set ${subckt}($device)]
        puts "qvco_core: $subckt $device w=[dict get $params w] l=[dict get $params l] nf=[dict get $params nf]"
    }
}

# Return a size as a real, so that no ratio is an integer division; nf stays whole
proc size {subckt device key} {
    upvar #0 $subckt sizes
    if {![info exists sizes($device)]} { error "$subckt has no device $device" }
    set value [dict get $sizes($device) $key]
    return [expr {$key eq "nf" ? int($value) : double($value)}]
}

# Check the mirrored pairs
foreach {subckt first second} {
    lc_core xmsw1 xmsw2   lc_core xminj1 xminj2   lc_core xcc1 xcc2
    lc_core xci1 xci2     lc_core xrb1 xrb2       lc_core xri1 xri2
    lc_core xrl1 xrl2     lc_core xtrim1 xtrim2
    lc_core xdumo1 xdumo2 lc_core xdumi1 xdumi2
    cap_bank_unit xcp xcn cap_bank_unit xra xrb
    varactor xcp xcn      varactor xrp xrn        varactor xvp xvn
} {
    foreach key {w l nf} {
        if {[size $subckt $first $key] != [size $subckt $second $key]} {
            error "$subckt: $first and $second differ in $key, but the layout mirrors one into the other"
        }
    }
}

# Check the shared core row
set finger_w [expr {[size lc_core xmsw1 w] / [size lc_core xmsw1 nf]}]
if {abs([size lc_core xminj1 w] / [size lc_core xminj1 nf] - $finger_w) > 1e-6
    || [size lc_core xminj1 l] != [size lc_core xmsw1 l]} {
    error "switching and injection pairs share one row, so they need one finger width and length"
}
foreach device {xdumo1 xdumi1} {
    if {abs([size lc_core $device w] - $finger_w) > 1e-6 || [size lc_core $device nf] != 1
        || [size lc_core $device l] != [size lc_core xmsw1 l]} {
        error "the dummy $device is one finger of the core row, w=$finger_w l=[size lc_core xmsw1 l]"
    }
}
if {$finger_w < 4.0 || $finger_w > 6.0} {
    error "the core row's bars are drawn for fingers of 4 to 6 um, not $finger_w"
}
if {abs($finger_w*100 - round($finger_w*100)) > 1e-6} {
    error "the core row's fingers are $finger_w um wide, but their edges are on the 5 nm grid only at a multiple of 10 nm"
}
set row_l [size lc_core xmsw1 l]
if {$row_l < 0.15 || $row_l > 0.5 || abs($row_l*100 - round($row_l*100)) > 1e-6} {
    error "the core row is drawn for l of 0.15 to 0.5 um on a 10 nm grid, not l=$row_l"
}
foreach device {xmsw1 xminj1} {
    set nf [size lc_core $device nf]
    if {$nf < 4 || $nf % 4} {
        error "$device has nf=$nf, but the core row needs an even number of two-finger groups a device to give each pair one centroid"
    }
}

# Pick the poly resistor generator by width
proc poly_resistor {w} {
    foreach {width name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $width) < 1e-6} { return sky130_fd_pr__res_high_po_$name }
    }
    error "res_high_po comes in fixed widths, not w=$w"
}

# Bend a long resistor into up to 12 legs, an even number so that both ends
# are on one side, each leg long enough for its end contact. Magic extracts a
# bent res_high_po as nx * (leg + 0.13) - 4.29 um, so the leg is solved from
# that rather than from the generator's own length formula. The leg is rounded
# to 10 nm: with its half off the 5 nm grid, the extracted length comes out 1 um long.
proc snake {length} {
    for {set nx 12} {$nx >= 2} {incr nx -2} {
        set leg [expr {round((($length + 4.29) / $nx - 0.13) * 100) / 100.0}]
        if {$leg >= 2.7} { return [list $nx $leg] }
    }
    error "res_high_po l=$length is too short to bend"
}

# Offset of a poly resistor's guard ring from its centre line
proc ring_x {w} { return [expr {$w/2.0 + 0.565}] }

# Offset of a snake's end contacts from its centre
proc snake_end {nx} { return [expr {($nx - 1)/2.0*0.83}] }

# Finger pitch of the kit's nfet generator
proc finger_pitch {l} { return [expr {max($l + 0.29, 0.48)}] }

drc off
snap internal
units microns

# Place a kit device with its origin at (x, y)
proc place {type name x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
    select clear
}

proc grid {value} { return [expr {round($value * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}
proc pad {layer x y hw hh} {
    rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
}
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# Via with its landing pads: level 0 is li to m1, level 4 is m4 to m5
proc via {level x y {dir v}} {
    switch $level {
        0 { pad li $x $y 0.145 0.145; pad m1 $x $y 0.15 0.15; pad mcon $x $y 0.085 0.085 }
        1 { if {$dir eq "h"} {set hw 0.19; set hh 0.13} else {set hw 0.13; set hh 0.19}
            pad m1 $x $y $hw $hh; pad m2 $x $y $hw $hh; pad via1 $x $y 0.13 0.13 }
        2 { pad m2 $x $y 0.25 0.25; pad m3 $x $y 0.25 0.25; pad via2 $x $y 0.14 0.14 }
        3 { pad m3 $x $y 0.25 0.25; pad m4 $x $y 0.25 0.25; pad via3 $x $y 0.16 0.16 }
        4 { pad m4 $x $y 0.8 0.8; pad m5 $x $y 0.9 0.9; pad via4 $x $y 0.59 0.59 }
    }
}
proc stack {x y from to {dir v}} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y $dir }
}

# Wide via block from metal `from` up to metal `to`. Magic fills each via area
# with cuts, so the areas are only inset by their enclosures.
proc block {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    set inset {0.06 0.07 0.07 0.13}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set d [lindex $inset [expr {$level - 1}]]
        rect [lindex $vias [expr {$level - 1}]] [expr {$x1+$d}] [expr {$y1+$d}] [expr {$x2-$d}] [expr {$y2-$d}]
    }
}

# Contact a generator's 0.17 um li ring without widening it
proc ringtap {x y} { pad li $x $y 0.085 0.3; pad mcon $x $y 0.085 0.085; pad m1 $x $y 0.145 0.15 }
proc ringtap_h {x y} { pad li $x $y 0.3 0.085; pad mcon $x $y 0.085 0.085; pad m1 $x $y 0.15 0.145 }

# Label a port on a pad in the top cell
proc label_port {name layer x y} {
    set half [dict get {metal2 0.2 metal3 0.3 metal4 0.3 metal5 1.0} $layer]
    pad $layer $x $y $half $half
    box values $x $y $x $y
    label $name c $layer
}

# Place a MIM centred on its m3 plate and return its capm, plate and bottom
# plate strip as {x1 y1 x2 y2}. Flipped, the strip is on the left.
proc mim {name x y w l {flip 0}} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y [expr {$flip ? "h" : "0"}] w $w l $l
    set s [expr {$flip ? -1 : 1}]
    set capm [lsort -real [list [expr {$x - $s*($w/2.0 + 0.73)}] [expr {$x + $s*($w/2.0 - 0.73)}]]]
    set strip [lsort -real [list [expr {$x + $s*($w/2.0 + 0.43)}] [expr {$x + $s*($w/2.0 + 0.91)}]]]
    set y1 [expr {$y - $l/2.0}]
    set y2 [expr {$y + $l/2.0}]
    return [dict create \
        capm [list [lindex $capm 0] $y1 [lindex $capm 1] $y2] \
        plate [list [expr {$x - $w/2.0 - 0.93}] [expr {$y1 - 0.2}] [expr {$x + $w/2.0 + 0.93}] [expr {$y2 + 0.2}]] \
        strip [list [lindex $strip 0] [expr {$y1 - 0.14}] [lindex $strip 1] [expr {$y2 + 0.14}]]]
}
proc edge {shape part side} {
    return [lindex [dict get $shape $part] [lsearch {x1 y1 x2 y2} $side]]
}

# Unrelated m3 keeps this far from any capm (capm.11)
set capm_clear 1.34

# Set the core row's width and what stands beside it: the row's guard ring, the tail
# links, the deep n-well and the tank spines, which the bank and varactor follow
set sw_pairs [expr {[size lc_core xmsw1 nf]/2}]
set inj_pairs [expr {[size lc_core xminj1 nf]/2}]
set row_nf [expr {4*($sw_pairs + $inj_pairs) + 4}]
set row_pitch [finger_pitch $row_l]
set row_half [expr {$row_nf*$row_pitch/2.0}]
set row_ring_x [expr {$row_half + 0.57}]
set tail_x [expr {$row_half + 1.4}]
set dnw_x [expr {$tail_x + 2.3}]
set spine_x [expr {$dnw_x + 2.43}]
set spine_w 3.2

# ---------------------------------------------------------------------------
# Bank unit, symmetric about x = 0, p plate on the left

set unit_h 11.5
set rail_x {vss -4.2 von -3.0 code0 -1.8 code1 -0.6 code2 0.6 code3 1.8 vmid 3.0 vdd 4.2}

# Check the sizes the unit is drawn for
set unit_cap [size cap_bank_unit xcp w]
if {$unit_cap < 3.5 || $unit_cap > 6.2 || [size cap_bank_unit xcp l] != $unit_cap} {
    error "the bank unit is drawn for square plates of 3.5 to 6.2 um, not [size cap_bank_unit xcp w] x [size cap_bank_unit xcp l]"
}
set sw_nf [size cap_bank_unit xsw nf]
if {$sw_nf != 5 || [size cap_bank_unit xsw l] != 0.15} {
    error "the bank unit's switch is drawn for nf=5 and l=0.15"
}
lassign [snake [size cap_bank_unit xra l]] unit_nx unit_leg
if {$unit_leg > 9.2} {
    error "the bank unit's resistors fit up to l=107, not l=[size cap_bank_unit xra l]"
}
foreach device {xbn xbu} {
    if {[size cap_bank_unit $device w] > 1.2 || [size cap_bank_unit $device l] != 0.5} {
        error "the bank unit's level devices are drawn for w up to 1.2 and l=0.5"
    }
}
foreach {device w} {xinvn 0.42 xinvp 0.84} {
    if {[size cap_bank_unit $device w] != $w || [size cap_bank_unit $device l] != 0.15} {
        error "the bank unit's code inverter is drawn for 0.42 and 0.84 by 0.15"
    }
}

# Keep the plates' inner edges and tops, and the resistor ends, where the
# wiring lands, whatever the sizes
set plate_inner 6.6
set plate_top 6.925
set plate_outer [expr {$plate_inner + $unit_cap + 1.86}]
set unit_cap_x [expr {$plate_inner + $unit_cap/2.0 + 0.93}]
set unit_cap_y [expr {$plate_top - $unit_cap/2.0 - 0.2}]
set unit_res_y [expr {10.08 - $unit_leg/2.0}]
set unit_ring_bottom [expr {$unit_res_y - $unit_leg/2.0 - 0.565}]
set unit_res_inner [expr {9.5 - [snake_end $unit_nx]}]
set unit_res_outer [expr {9.5 + [snake_end $unit_nx]}]
set unit_ring_inner [expr {$unit_res_inner - 0.74}]
set xbn_gate [expr {6.4 - [size cap_bank_unit xbn w]/2.0 - 0.275}]
set xbu_gate [expr {min(5.8, 6.4 - [size cap_bank_unit xbu w]/2.0 - 0.275)}]

# Place the unit's devices
load qvco_bank_unit
place sky130_fd_pr__nfet_01v8 xsw 0 3.0 0 w [expr {[size cap_bank_unit xsw w]/$sw_nf}] l [size cap_bank_unit xsw l] nf $sw_nf
mim xcp -$unit_cap_x $unit_cap_y $unit_cap $unit_cap
mim xcn $unit_cap_x $unit_cap_y $unit_cap $unit_cap 1
set unit_res [poly_resistor [size cap_bank_unit xra w]]
place $unit_res xra -9.5 $unit_res_y v w [size cap_bank_unit xra w] l $unit_leg snake 1 nx $unit_nx
place $unit_res xrb 9.5 $unit_res_y 180 w [size cap_bank_unit xrb w] l $unit_leg snake 1 nx $unit_nx
place sky130_fd_pr__nfet_01v8 xbn -1.5 6.4 0 w [size cap_bank_unit xbn w] l [size cap_bank_unit xbn l] guard 0
place sky130_fd_pr__nfet_01v8_lvt xbu 1.5 6.4 0 w [size cap_bank_unit xbu w] l [size cap_bank_unit xbu l] guard 0
place sky130_fd_pr__nfet_01v8 xinvn -1.2 9.6 0 w [size cap_bank_unit xinvn w] l [size cap_bank_unit xinvn l] guard 0
place sky130_fd_pr__pfet_01v8 xinvp 1.4 9.6 0 w [size cap_bank_unit xinvp w] l [size cap_bank_unit xinvp l]

# Wire the switch to the bottom plates (a left, b right)
hwire m2 -6.9 0.91 3.45 0.5
hwire m2 -0.91 6.9 2.55 0.5
foreach x {-1.2 -0.24 0.72} { via 1 $x 3.45 }
foreach x {-0.72 0.24 1.2} { via 1 $x 2.55 }
foreach side {-1 1} {
    set y [expr {$side < 0 ? 3.45 : 2.55}]
    via 2 [expr {6.3*$side}] $y
    hwire m3 [expr {6.05*$side}] [expr {6.95*$side}] $y 0.5
}

# Join the switch gates to the code spine
hwire m1 -0.625 0.625 4.275 0.23
hwire m1 -1.105 1.105 1.725 0.23
stack 0 4.275 1 3 h
stack 0 1.725 1 3 h
vwire m3 0 1.5 10.85 0.4
hwire m3 -2.1 2.1 10.6 0.5

# Wire resistor ends to plates and bias
foreach side {-1 1} {
    set outer [expr {$unit_res_outer*$side}]
    stack $outer 8.2 0 3
    rect m3 [expr {$outer-0.25}] 6.4 [expr {$outer+0.25}] 8.45
    rect m3 [expr {$outer+0.25*$side}] 6.4 [expr {($plate_outer - 0.5)*$side}] $plate_top
    stack [expr {$unit_res_inner*$side}] 8.2 0 2
}
hwire m2 -$unit_res_inner $unit_res_inner 8.2 0.4

# Wire the level devices
via 1 -1.895 6.4
via 1 -1.105 6.4
via 1 -1.5 $xbn_gate h
via 1 1.105 6.4
via 1 1.895 6.4
via 1 1.5 $xbu_gate h
vwire m2 -1.105 6.4 8.2 0.26
vwire m2 1.105 6.4 8.2 0.26
hwire m2 -1.5 0 $xbn_gate 0.26
via 2 0 $xbn_gate
hwire m2 -2.5 -1.895 6.4 0.26
via 2 -2.5 6.4
hwire m3 -3.0 -2.5 6.4 0.5
via 3 -3.0 6.4
hwire m2 1.895 2.5 6.4 0.26
via 2 2.5 6.4
hwire m3 2.5 3.0 6.4 0.5
via 3 3.0 6.4

# Wire the code inverter
via 1 -1.42 9.6
via 1 -0.98 9.6
via 1 1.18 9.6
via 1 1.62 9.6
via 1 -1.2 9.115 h
via 1 1.4 8.86 h
rect m2 -1.39 8.73 1.59 9.245
via 2 0 9.0
hwire m2 -0.98 1.18 9.6 0.26
via 2 0.8 9.7
vwire m3 0.8 5.6 9.7 0.3
via 2 0.8 5.6
hwire m2 0.8 1.5 5.6 0.26
vwire m2 1.5 [expr {min(5.6, $xbu_gate)}] [expr {max(5.6, $xbu_gate)}] 0.26

# Enlarge the unused top gate pads to the minimum metal area
rect m1 -1.345 9.97 -1.055 10.27
rect m1 1.255 10.225 1.545 10.525

# Tie supplies and guard rings
hwire m2 -4.2 -1.42 9.6 0.3
stack -4.2 9.6 2 4
hwire m2 1.62 4.2 9.6 0.3
ringtap 2.19 9.6
via 1 2.19 9.6
stack 4.2 9.6 2 4
ringtap -1.77 2.0
via 1 -1.77 2.0
hwire m2 -4.2 -1.77 2.0 0.3
stack -4.2 2.0 1 4

# Tie the resistor rings to the switch ring's vss tie
ringtap 1.77 2.0
hwire m1 -$unit_ring_inner -4.2 2.0 0.29
hwire m1 1.77 $unit_ring_inner 2.0 0.29
foreach side {-1 1} {
    set x [expr {$unit_ring_inner*$side}]
    ringtap $x [expr {$unit_ring_bottom + 0.3}]
    vwire m1 $x 2.0 [expr {$unit_ring_bottom + 0.3}] 0.29
}

# Draw rails and tank spines, each spine with a pad back onto its top plate
foreach {net x} $rail_x { vwire m4 $x 0 $unit_h 0.5 }
foreach side {-1 1} {
    set x [expr {$spine_x*$side}]
    rect m4 [expr {min($spine_x - 0.8, $plate_outer - 1.2)*$side}] 6.1 [expr {$x+0.8*$side}] 8.8
    via 4 $x 8.0
    vwire m5 $x 0 $unit_h $spine_w
}

# ---------------------------------------------------------------------------
# Bank: 15 units in one column, bits 1, 2, 4 and 8 units, LSB nearest the core

load qvco_bank
set bits {3 3 3 3 3 3 3 3 2 2 2 2 1 1 0}
set y 0
foreach bit $bits {
    box values 0 0 0 0
    getcell qvco_bank_unit child 0 0 parent 0 $y
    via 3 [dict get $rail_x code$bit] [expr {$y + 10.6}]
    set y [expr {$y + $unit_h}]
}
set bank_h $y

# ---------------------------------------------------------------------------
# Varactor, symmetric about x = 0, p side on the left

load qvco_varactor
set var_cap_w [size varactor xcp w]
set var_cap_l [size varactor xcp l]
set var_fet_l [size varactor xvp l]
set var_fet_nf [size varactor xvp nf]
set var_finger [expr {[size varactor xvp w] / $var_fet_nf}]
set var_pitch [finger_pitch $var_fet_l]
set var_fet_half [expr {($var_fet_nf - 1)*$var_pitch/2.0 + max($var_fet_l + 0.58, 0.77)/2.0 + 0.425}]
lassign [snake [size varactor xrp l]] var_nx var_leg
set var_res [poly_resistor [size varactor xrp w]]
set res_end [snake_end $var_nx]
set res_ring_x [expr {$res_end + 0.74}]
set res_ring_y [expr {$var_leg/2.0 + 0.565}]

# Gate bars end on the bottom plate beside the capm, where via2 is allowed
set var_inner 1.2
set var_xc [expr {$var_cap_w/2.0 + 1.23}]
set var_yc [expr {$var_cap_l/2.0 + 0.5}]
set fet_x [expr {max($var_xc, 1.68 + $var_fet_half)}]
set fet_y [expr {$var_finger/2.0 + 3.0}]
set fet_top [expr {$fet_y + $var_finger/2.0 + 0.785}]
set res_y [expr {$fet_top + 3.37 + $res_ring_y}]
set res_x [expr {max($var_xc, $var_inner + 0.5 + $res_ring_x)}]

# Place the coupling MIMs, gate capacitors and bias resistors
set var_plate {}
foreach {side name flip} {-1 xcp 0 1 xcn 1} {
    lappend var_plate [mim $name [expr {$var_xc*$side}] $var_yc $var_cap_w $var_cap_l $flip]
}
set var_capm_top [edge [lindex $var_plate 0] capm y2]
if {$spine_x + 0.8 > [edge [lindex $var_plate 1] capm x2] - 0.5} {
    error "the tank spines at x=+-$spine_x are beyond the varactor's coupling MIMs"
}
place sky130_fd_pr__nfet_01v8 xvp -$fet_x $fet_y 0 w $var_finger l $var_fet_l nf $var_fet_nf
place sky130_fd_pr__nfet_01v8 xvn $fet_x $fet_y 0 w $var_finger l $var_fet_l nf $var_fet_nf
place $var_res xrp -$res_x $res_y 0 w [size varactor xrp w] l $var_leg snake 1 nx $var_nx
place $var_res xrn $res_x $res_y h w [size varactor xrn w] l $var_leg snake 1 nx $var_nx

# Join source and drain of both gate capacitors on one vsd bar
set var_bar [expr {$fet_x + $var_fet_half + 1.0}]
hwire m2 -$var_bar $var_bar $fet_y 0.6
foreach side {-1 1} {
    set xc [expr {$fet_x*$side}]
    for {set j 0} {$j <= $var_fet_nf} {incr j} {
        via 1 [expr {$xc + ($j - $var_fet_nf/2.0)*$var_pitch}] $fet_y
    }

    # Join the gates to the bottom plate
    set g0 [expr {$xc - ($var_fet_nf-1)/2.0*$var_pitch - 0.23}]
    set g1 [expr {$xc + ($var_fet_nf-1)/2.0*$var_pitch + 0.23}]
    set inner [expr {$var_inner*$side}]
    foreach y [list [expr {$fet_y + $var_finger/2.0 + 0.275}] [expr {$fet_y - $var_finger/2.0 - 0.275}]] {
        rect m1 $g0 [expr {$y-0.115}] $inner [expr {$y+0.115}]
        rect m1 $g1 [expr {$y-0.115}] $inner [expr {$y+0.115}]
        stack $inner $y 1 3 h
    }

    # Wire the resistor to the plate and vtune
    set rin [expr {($res_x - $res_end)*$side}]
    set rout [expr {($res_x + $res_end)*$side}]
    set rin_y [expr {$res_y - $var_leg/2.0 + 0.28}]
    set rout_y [expr {$res_y - $var_leg/2.0 + 1.78}]
    stack $rin $rin_y 0 2
    hwire m2 $rin $inner $rin_y 0.3
    via 2 $inner $rin_y
    stack $rout $rout_y 0 2

    # Tie the top plate to its spine beyond the capm
    set xs [expr {$spine_x*$side}]
    rect m4 [expr {$xs-0.8}] [expr {$var_capm_top - 0.5}] [expr {$xs+0.8}] [expr {$var_capm_top + 2.1}]
    via 4 $xs [expr {$var_capm_top + 1.4}]

    # Tie the rings to the vss tie above
    set ring_top [expr {$res_y + $res_ring_y}]
    ringtap_h $xc $fet_top
    ringtap_h $xc [expr {$res_y - $res_ring_y}]
    vwire m1 $xc $fet_top [expr {$res_y - $res_ring_y}] 0.3
    set ring_inner [expr {($res_x - $res_ring_x)*$side}]
    ringtap $ring_inner [expr {$ring_top - 1.0}]
    vwire m1 $ring_inner [expr {$ring_top - 1.0}] [expr {$var_capm_top + 1.6}] 0.3
}

# Drop the vss tie onto the trunk that the half draws over x = 0
set var_tie_y [expr {$var_capm_top + 1.6}]
hwire m1 [expr {-($res_x - $res_ring_x)}] [expr {$res_x - $res_ring_x}] $var_tie_y 0.3
stack 0 $var_tie_y 1 5
set var_vtune_y $rout_y
hwire m2 -$var_bar $var_bar $var_vtune_y 0.3
set var_h [expr {max($var_capm_top + 3.0, $res_y + $res_ring_y + 0.6)}]

# ---------------------------------------------------------------------------
# LC core, symmetric about x = 0, p side on the left

# Check the sizes the core is drawn for
foreach {device low high} {xcc1 6 24 xci1 3 16 xtrim1 3 12} {
    foreach key {w l} {
        set value [size lc_core $device $key]
        if {$value < $low || $value > $high} {
            error "the core's $device is drawn for plates of $low to $high um, not $key=$value"
        }
    }
}
if {[size lc_core xrl1 l] < 1.0 || [size lc_core xrl1 l] > 15.0} {
    error "the core's xrl1 is drawn for l=1 to 15 um, not l=[size lc_core xrl1 l]"
}

load qvco_lc_core
set row_y 26.0
set half_w [expr {$finger_w/2.0}]
place sky130_fd_pr__nfet_01v8 xmrow 0 $row_y 0 w $finger_w l $row_l nf $row_nf

# Order the row's groups of two fingers (A = xmsw1, B = xmsw2, Ip = xminj1, In = xminj2).
# The left half runs A B B A from its end, then Ip In In Ip towards the centre. When each
# device has a multiple of four groups, the right half is the left half turned about the
# row's centre with A and B, and Ip and In, exchanged. The row with its drain bars and gate
# tracks then maps p onto n under that turn, which keeps the two sides' parasitics alike,
# and each device's groups still balance about the centre. Otherwise the right half mirrors
# the left, which needs only an even number of groups a device. Examples by nf of xmsw1 and
# xminj1:
#   8/4     A B B A Ip In In Ip A B B A
#   12/8    A B B A A B Ip In In Ip Ip In In Ip B A A B B A
#   16/8    A B B A A B B A Ip In In Ip In Ip Ip In B A A B B A A B
#   24/16   A B B A A B B A A B B A Ip In In Ip Ip In In Ip In Ip Ip In In Ip Ip In
#           B A A B B A A B B A A B
proc row_order {sw_pairs inj_pairs} {
    set left {}
    for {set i 0} {$i < $sw_pairs} {incr i} { lappend left [lindex {sw1 sw2 sw2 sw1} [expr {$i % 4}]] }
    for {set i 0} {$i < $inj_pairs} {incr i} { lappend left [lindex {inj1 inj2 inj2 inj1} [expr {$i % 4}]] }
    if {$sw_pairs % 4 == 0 && $inj_pairs % 4 == 0} {
        return [concat $left [string map {sw1 sw2 sw2 sw1 inj1 inj2 inj2 inj1} [lreverse $left]]]
    }
    return [concat $left [lreverse $left]]
}

# Groups left to right, a dummy group at each end
set groups [concat dummy [row_order $sw_pairs $inj_pairs] dummy]
puts "qvco_core: core row [string map {sw1 A sw2 B inj1 Ip inj2 In} $groups]"
set gate_net {dummy tail sw1 gp sw2 gn inj1 gip inj2 gin}
set drain_net {dummy {} sw1 p sw2 n inj1 p inj2 n}
proc strip_x {j} { global row_nf row_pitch; return [expr {($j - $row_nf/2.0)*$row_pitch}] }
proc gate_x {i} { global row_nf row_pitch; return [expr {($i - ($row_nf-1)/2.0)*$row_pitch}] }

# Check that both pairs share the row's centre, from the fingers' own positions
set k 0
set centroid [dict create]
foreach group $groups {
    dict lappend centroid $group [gate_x [expr {2*$k}]] [gate_x [expr {2*$k+1}]]
    incr k
}
foreach {first second} {sw1 sw2 inj1 inj2} {
    set centre {}
    foreach device [list $first $second] {
        set fingers [dict get $centroid $device]
        lappend centre [expr {round([tcl::mathop::+ {*}$fingers]/[llength $fingers]*1e4)/1e4}]
    }
    puts [format "qvco_core: centroids of xm%s and xm%s at %.4f and %.4f um from the row's centre" \
        $first $second {*}$centre]
    if {[lindex $centre 0] != 0 || [lindex $centre 1] != 0} {
        error "the core row puts xm$first and xm$second off the row's centre"
    }
}

set bar_y [dict create p [expr {$row_y+0.55}] n [expr {$row_y-0.55}] tail_top [expr {$row_y+1.5}] tail_bottom [expr {$row_y-1.5}]]
set track_top [dict create]
set track_bottom [dict create]
# Stack the gate tracks outwards from the row, below with each pair's order swapped
foreach net {gp gn gip gin} step {0 1 2 3} {
    dict set track_top $net [expr {$row_y + $half_w + 1.3 + 0.6*$step}]
}
foreach net {gn gp gin gip} step {0 1 2 3} {
    dict set track_bottom $net [expr {$row_y - $half_w - 1.3 - 0.6*$step}]
}

# Each gate net leaves the row on the side of its cross-coupling MIM and bias resistor
set link_x [dict create tail $tail_x gp [expr {$tail_x + 0.9}] gn [expr {-$tail_x - 0.9}] \
    gip [expr {-$tail_x - 1.8}] gin [expr {$tail_x + 1.8}]]

# Draw the drain and source bars. The end strips and the dummies' middle strips
# float, so that no finger has its source and drain on one net.
hwire m2 -$spine_x [strip_x $row_nf] [dict get $bar_y p] 0.5
hwire m2 [strip_x 0] $spine_x [dict get $bar_y n] 0.5
hwire m2 -$tail_x $tail_x [dict get $bar_y tail_top] 0.5
hwire m2 -$tail_x $tail_x [dict get $bar_y tail_bottom] 0.5
for {set j 2} {$j < $row_nf} {incr j 2} {
    via 1 [strip_x $j] [dict get $bar_y tail_top]
    via 1 [strip_x $j] [dict get $bar_y tail_bottom]
}
set k 0
foreach group $groups {
    set x [strip_x [expr {2*$k+1}]]
    set net [dict get $drain_net $group]
    if {$net ne ""} { via 1 $x [dict get $bar_y $net] }
    incr k
}

# Contact the gates. Below l=0.26 the generator gives even fingers a bottom contact and
# odd fingers a top one. From 0.26 on every finger has both, and both are wired, so that
# no contact is left as an m1 island below the minimum area.
set both_contacts [expr {$row_l >= 0.26}]
set contact_half [expr {max($row_l - 0.16, 0.17)/2.0 + 0.06}]
set yb [expr {$row_y - $half_w - 0.275}]
set yt [expr {$row_y + $half_w + 0.275}]
set reach [dict create]
set k 0
foreach group $groups {
    set net [dict get $gate_net $group]
    set xb [gate_x [expr {2*$k}]]
    set xt [gate_x [expr {2*$k+1}]]
    if {$net eq "tail" && $k == 0} {
        # Tie the inner dummy gate to the tail strip, link the outer one in poly. The tie
        # stops short of the next finger's top contact where there is one.
        set tie [expr {[strip_x 2] + 0.115}]
        if {$both_contacts} { set tie [expr {min($tie, [gate_x 2] - $contact_half - 0.14)}] }
        rect m1 [expr {$xt+0.02}] [expr {$row_y+$half_w-0.1}] $tie [expr {$yt+0.115}]
        rect poly [expr {$xb-0.165}] [expr {$yb-0.165}] [expr {$xt+$row_l/2.0}] [expr {$row_y-$half_w-0.11}]
        rect m1 [expr {$xb-0.145}] [expr {$yb-0.34}] [expr {$xb+0.145}] [expr {$yb+0.115}]
        if {$both_contacts} {
            rect m1 [expr {$xb-0.145}] [expr {$yt-0.115}] [expr {$xt+0.02}] [expr {$yt+0.115}]
            rect m1 [expr {$xb-0.145}] [expr {$yb-0.115}] [expr {$xt+0.145}] [expr {$yb+0.115}]
        }
    } elseif {$net eq "tail"} {
        set tie [expr {[strip_x [expr {2*$k}]] - 0.115}]
        if {$both_contacts} { set tie [expr {max($tie, [gate_x [expr {2*$k-1}]] + $contact_half + 0.14)}] }
        rect m1 $tie [expr {$yb-0.115}] [expr {$xb-0.02}] [expr {$row_y-$half_w+0.1}]
        rect poly [expr {$xb-$row_l/2.0}] [expr {$row_y+$half_w+0.11}] [expr {$xt+0.165}] [expr {$yt+0.165}]
        rect m1 [expr {$xt-0.145}] [expr {$yt-0.115}] [expr {$xt+0.145}] [expr {$yt+0.34}]
        if {$both_contacts} {
            rect m1 [expr {$xb-0.02}] [expr {$yb-0.115}] [expr {$xt+0.145}] [expr {$yb+0.115}]
            rect m1 [expr {$xb-0.145}] [expr {$yt-0.115}] [expr {$xt+0.145}] [expr {$yt+0.115}]
        }
    } else {
        set y1 [dict get $track_top $net]
        set y0 [dict get $track_bottom $net]
        set top [expr {$both_contacts ? [list $xb $xt] : [list $xt]}]
        set bottom [expr {$both_contacts ? [list $xb $xt] : [list $xb]}]
        foreach x $top {
            vwire m1 $x $yt [expr {$y1+0.13}] 0.29
            via 1 $x $y1 h
            dict lappend reach top_$net $x
        }
        foreach x $bottom {
            vwire m1 $x [expr {$y0-0.13}] $yb 0.29
            via 1 $x $y0 h
            dict lappend reach bottom_$net $x
        }
    }
    incr k
}

# Run each track from its link only as far as its own last finger
foreach net {gp gn gip gin} {
    set x [dict get $link_x $net]
    foreach side {top bottom} {
        set y [dict get [set track_$side] $net]
        set ends [concat $x [dict get $reach ${side}_$net]]
        hwire m2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $y 0.3
        via 2 $x $y
    }
    vwire m3 $x [dict get $track_bottom $net] [dict get $track_top $net] 0.4
}

# Link the tail bars on both ends, down to the replica
set tail_y [expr {[dict get $track_bottom gip] - 1.0}]
foreach side {-1 1} {
    set x [expr {$tail_x*$side}]
    via 2 $x [dict get $bar_y tail_top]
    via 2 $x [dict get $bar_y tail_bottom]
    vwire m3 $x $tail_y [dict get $bar_y tail_top] 0.4
}
hwire m3 -$tail_x $tail_x $tail_y 0.5

# Widen the replica's diffusion to the schematic's junction areas, beyond the
# 0.29 um that the generator draws on each side
set rep_w [size lc_core xmrep w]
if {$rep_w != 10 || [size lc_core xmrep nf] != 1} {
    error "the replica junction is drawn for w=10 and nf=1"
}
set rep_half [expr {$rep_w/2.0}]
set rep_y [expr {$tail_y - 0.4 - $rep_half}]
place sky130_fd_pr__nfet_01v8 xmrep 0 $rep_y 0 w $rep_w l [size lc_core xmrep l] guard 0
set rep_source [expr {[size lc_core xmrep as] / $rep_w - 0.29}]
set rep_drain [expr {[size lc_core xmrep ad] / $rep_w - 0.29}]
if {$rep_source < -1e-6 || $rep_drain < -1e-6} {
    error "xmrep needs as and ad of at least [expr {0.29*$rep_w}], what the generator draws"
}
if {$rep_source > 1e-6} {
    rect ndiffusion [expr {-0.365-$rep_source}] [expr {$rep_y-$rep_half}] -0.365 [expr {$rep_y+$rep_half}]
}
if {$rep_drain > 1e-6} {
    rect ndiffusion 0.365 [expr {$rep_y-$rep_half}] [expr {0.365+$rep_drain}] [expr {$rep_y+$rep_half}]
}

# Tie the replica's gate to its source, leaving the drain floating
rect m1 -0.335 [expr {$rep_y+$rep_half-0.1}] -0.105 [expr {$rep_y+$rep_half+0.39}]
rect m1 -0.335 [expr {$rep_y-$rep_half-0.39}] -0.105 [expr {$rep_y-$rep_half+0.1}]
stack 0 $tail_y 1 3 h

# Draw the deep n-well and tie its n-well ring to the p-well ring (the well node).
# The kit's ring procedure reads the box in internal units.
set dnw_bottom 4.0
set dnw_top [expr {max(32.0, [dict get $track_top gin] + 0.9)}]
set well_tie_y [expr {$row_y - $half_w - 0.4}]
set dnw_ring_x [expr {$dnw_x + 0.03}]
box values -$dnw_x $dnw_bottom $dnw_x $dnw_top
units internal
sky130::deep_nwell_draw
units microns
foreach side {-1 1} {
    foreach x [list $row_ring_x $dnw_ring_x] {
        ringtap [expr {$x*$side}] $well_tie_y
        via 1 [expr {$x*$side}] $well_tie_y
    }
    hwire m2 [expr {$row_ring_x*$side}] [expr {$dnw_ring_x*$side}] $well_tie_y 0.3
}

# Drop the drains onto the tank spines through wide via blocks
foreach side {-1 1} {
    set net [expr {$side < 0 ? "p" : "n"}]
    set y [dict get $bar_y $net]
    set x [expr {$spine_x*$side}]
    block 2 5 [expr {$x-1.39}] [expr {$y-1.2}] [expr {$x+1.39}] [expr {$y+1.2}]
    rect m5 [expr {$x-1.6}] [expr {$y-1.5}] [expr {$x+1.6}] [expr {$y+1.5}]
}

# Well bypass below the deep n-well: well on the top plate, tail on the bottom
# plate, both tied at the ring's bottom edge. The ties stay over the plate, so
# under a row wider than xcw they move in from the tail links.
set ring_bottom [expr {$dnw_bottom - 0.03}]
set cw_w [size lc_core xcw w]
set cw_l [size lc_core xcw l]
set cw_top [expr {$ring_bottom - 0.25 - $capm_clear - 0.05}]
set cw [mim xcw 0 [expr {$cw_top - $cw_l/2.0}] $cw_w $cw_l]
set tie_x [expr {min($tail_x, [edge $cw capm x2] - 0.5, -[edge $cw capm x1] - 0.5)}]
if {$tie_x < 2.0} {
    error "xcw is too narrow for its ties clear of the replica"
}
ringtap_h -$tie_x $ring_bottom
stack -$tie_x $ring_bottom 1 4
vwire m4 -$tie_x [expr {$cw_top - 0.5}] $ring_bottom 0.5
vwire m3 $tie_x $ring_bottom $tail_y 0.4
via 3 $tie_x $ring_bottom
set strip_x1 [edge $cw strip x1]
set strip_x2 [edge $cw strip x2]
hwire m4 $tie_x $strip_x2 $ring_bottom 0.5
rect m4 $strip_x1 [expr {[edge $cw strip y2] - 0.2}] $strip_x2 $ring_bottom
set core_bottom [edge $cw plate y1]

# Cross coupling above the deep n-well: bottom plates out to the spines, top
# plates down onto the gate links
set link_via_y [expr {$dnw_top + 1.0}]
set cc_w [size lc_core xcc1 w]
set cc_l [size lc_core xcc1 l]
set cc_bottom [expr {$link_via_y + 0.25 + $capm_clear}]
set cc_x [expr {max($cc_w/2.0 + 0.93 + 0.6, [dict get $link_x gp] + 1.23 - $cc_w/2.0)}]
set cc(-1) [mim xcc2 -$cc_x [expr {$cc_bottom + $cc_l/2.0}] $cc_w $cc_l 1]
set cc(1) [mim xcc1 $cc_x [expr {$cc_bottom + $cc_l/2.0}] $cc_w $cc_l]
foreach {side net} {-1 gn 1 gp} {
    set x [dict get $link_x $net]
    if {$x < [edge $cc($side) capm x1] + 0.5 || $x > [edge $cc($side) capm x2] - 0.5} {
        error "xcc is too narrow to land on the $net link"
    }
    vwire m3 $x [dict get $track_top $net] $link_via_y 0.4
    via 3 $x $link_via_y
    vwire m4 $x [expr {$link_via_y - 0.25}] [expr {$cc_bottom + 0.5}] 0.5
}
foreach side {-1 1} {
    set strip_out [edge $cc($side) strip [expr {$side < 0 ? "x1" : "x2"}]]
    set strip_in [edge $cc($side) strip [expr {$side < 0 ? "x2" : "x1"}]]
    set x_in [expr {min(abs($strip_in), $spine_x - 1.53)*$side}]
    set x_out [expr {max(abs($strip_out), $spine_x + 1.53)*$side}]
    rect m4 $x_out [expr {$cc_bottom - 2.3}] $x_in [expr {$cc_bottom - 0.3}]
    rect m4 $strip_out [expr {$cc_bottom - 0.3}] $strip_in [expr {$cc_bottom + 0.2}]
    rect via4 [expr {($spine_x - 1.2)*$side}] [expr {$cc_bottom - 2.17}] [expr {($spine_x + 1.2)*$side}] [expr {$cc_bottom - 0.43}]
}
set cc_top [expr {$cc_bottom + $cc_l}]

# Trim capacitors between the spines, above the cross coupling: xtrim1 has its
# top plate on p, xtrim2 (flipped) on n
set trim_w [size lc_core xtrim1 w]
set trim_l [size lc_core xtrim1 l]
set trim_y [expr {$cc_top + 0.2 + $capm_clear + 0.2 + $trim_l/2.0}]
set trim_pitch [expr {$trim_l + 0.4 + $capm_clear}]
set y $trim_y
foreach {name flip} {xtrim1 0 xtrim2 1} {
    set trim [mim $name 0 $y $trim_w $trim_l $flip]
    set y1 [expr {[edge $trim capm y1] + 0.3}]
    set y2 [expr {[edge $trim capm y2] - 0.3}]
    set top_side [expr {$flip ? 1 : -1}]
    set top_edge [edge $trim capm [expr {$flip ? "x2" : "x1"}]]
    set strip_edge [edge $trim strip [expr {$flip ? "x2" : "x1"}]]
    set spine_out [expr {($spine_x + 1.39)*$top_side}]
    set spine_in [expr {($spine_x - 1.39)*$top_side}]
    if {abs($strip_edge) > $spine_x + 1.39 - 1.18} {
        error "$name is too wide for its spine ties"
    }

    # Tie the top plate to its own spine, the strip to the other
    rect m4 $spine_out $y1 [expr {$top_edge - 0.5*$top_side}] $y2
    rect via4 [expr {($spine_x + 1.26)*$top_side}] [expr {$y1 + 0.13}] $spine_in [expr {$y2 - 0.13}]
    rect m4 $strip_edge [edge $trim strip y1] [expr {-$spine_out}] [edge $trim strip y2]
    rect via4 [expr {-($spine_x + 1.26)*$top_side}] [expr {$y1 + 0.13}] [expr {-$spine_in}] [expr {$y2 - 0.13}]
    set trim_top [edge $trim capm y2]
    set y [expr {$y + $trim_pitch}]
}

# Bias and injection columns outside the spines: xrb beside the spine, then
# xrl under xri, which share their ring line at the injection node. Magic refuses
# a ring line that partly overlaps another cell's, so rings of unequal widths are
# drawn 0.44 um apart instead and joined by an li bridge.
set rb_l [size lc_core xrb1 l]
set ri_l [size lc_core xri1 l]
set rl_l [size lc_core xrl1 l]
set rb_ring [ring_x [size lc_core xrb1 w]]
set ri_ring [ring_x [size lc_core xri1 w]]
set rl_ring [ring_x [size lc_core xrl1 w]]
set column_rb [expr {max($cc_x + $cc_w/2.0 + 0.93, $spine_x + $spine_w/2.0) + $rb_ring + 0.26}]
set column_ri [expr {$column_rb + $rb_ring + max($ri_ring, $rl_ring) + 1.02}]
set rb_y [expr {([dict get $track_top gp] + [dict get $track_top gn])/2.0 + $rb_l/2.0 + 1.0}]
set rl_y [expr {([dict get $track_top gip] + [dict get $track_top gin])/2.0 + $rl_l/2.0 + 1.0}]
set junction_y [expr {$rl_y + $rl_l/2.0 + 2.645}]
set ring_gap [expr {$rl_ring == $ri_ring ? 0.0 : 0.44}]
set ri_y [expr {$junction_y + $ring_gap + $ri_l/2.0 + 2.645}]
set ci_w [size lc_core xci1 w]
set ci_l [size lc_core xci1 l]
set ci_x [expr {$column_ri + max(0.25 + $capm_clear, $rl_ring + 0.3) + $ci_w/2.0 + 0.73}]
foreach {side suffix other rb_net ri_net} {-1 1 2 gn gip 1 2 1 gp gin} {
    set xb [expr {$column_rb*$side}]
    set xi [expr {$column_ri*$side}]
    place [poly_resistor [size lc_core xrb$other w]] xrb$other $xb $rb_y 0 w [size lc_core xrb$other w] l $rb_l
    place [poly_resistor [size lc_core xrl$suffix w]] xrl$suffix $xi $rl_y 0 w [size lc_core xrl$suffix w] l $rl_l
    place [poly_resistor [size lc_core xri$suffix w]] xri$suffix $xi $ri_y 0 w [size lc_core xri$suffix w] l $ri_l

    # Extend the row's top tracks to the gate ends
    foreach {x net} [list $xb $rb_net $xi $ri_net] {
        set y [dict get $track_top $net]
        hwire m2 $x [dict get $link_x $net] $y 0.3
        via 1 $x $y
    }

    # Join xrl, xri and the xci top plate at the injection node
    vwire m1 $xi [expr {$rl_y + $rl_l/2.0 + 1.0}] [expr {$ri_y - $ri_l/2.0 - 1.0}] 0.3
    stack $xi $junction_y 1 4
    if {$ring_gap > 0} {
        rect li [expr {$xi - 0.085}] $junction_y [expr {$xi + 0.085}] [expr {$junction_y + $ring_gap}]
    }
    set ci [mim xci$suffix [expr {$ci_x*$side}] $junction_y $ci_w $ci_l [expr {$side < 0}]]
    set near [expr {$side < 0 ? "x2" : "x1"}]
    hwire m4 $xi [expr {[edge $ci capm $near] + 0.5*$side}] $junction_y 0.5

    # Raise the bottom plate strip onto its stub to the cross wiring
    set strip_out [edge $ci strip [expr {$side < 0 ? "x1" : "x2"}]]
    set strip_in [edge $ci strip $near]
    set ci_top [edge $ci capm y2]
    set ci_bottom [edge $ci capm y1]
    set stub_x($side) [expr {$strip_in + 0.7*$side}]
    set stub_y [expr {$ci_top + 0.31}]
    rect m4 $strip_out [edge $ci strip y2] $strip_in $stub_y
    rect m4 [expr {$stub_x($side) - 0.7}] $stub_y [expr {$stub_x($side) + 0.7}] [expr {$ci_top + 1.74}]
    rect via4 [expr {$stub_x($side) - 0.59}] [expr {$ci_top + 0.43}] [expr {$stub_x($side) + 0.59}] [expr {$ci_top + 1.61}]

    # Collect bias ends and ring ties to raise to the vg bar and the vss shield
    set rise($side) [list \
        $xb [expr {$rb_y + $rb_l/2.0 + 1.0}] vg \
        $xi [expr {$ri_y + $ri_l/2.0 + 1.0}] vg \
        [expr {$xb - $rb_ring*$side}] [expr {$rb_y + $rb_l/2.0 + 1.6}] vss \
        [expr {$xi + $ri_ring*$side}] [expr {$ri_y + $ri_l/2.0 + 1.6}] vss]
    foreach {x y net} $rise($side) {
        if {$net eq "vss"} { ringtap $x $y }
        via 1 $x $y
    }
}

# Raise bias ends and ring ties to m3 pads under the vg bar and the wide vss
# shield, which the top cell draws across both halves
set vg_y [expr {max(max($trim_top, $ci_top) + $capm_clear + 0.25, $ri_y + $ri_l/2.0 + 2.645 + 0.6)}]
set shield_tie_y [expr {$vg_y + 1.2}]
foreach side {-1 1} {
    foreach {x y net} $rise($side) {
        set top [expr {$net eq "vg" ? $vg_y : $shield_tie_y}]
        vwire m2 $x $y $top 0.3
        via 2 $x $top
        if {$net eq "vss"} { via 3 $x $top }
    }
    vwire m5 $stub_x($side) $stub_y $vg_y 1.6
}
set core_top [expr {$vg_y + 0.8}]

# ---------------------------------------------------------------------------
# Half: core on top, varactor, bank; the tank spines and the vss trunk run the
# full height

load qvco_half
set bank_y 0
set var_y [expr {$bank_h + 1.0}]
set core_y [expr {$var_y + $var_h - $core_bottom + 1.0}]
set half_top [expr {$core_y + $core_top}]
box values 0 0 0 0
getcell qvco_bank child 0 0 parent 0 $bank_y
getcell qvco_varactor child 0 0 parent 0 $var_y
getcell qvco_lc_core child 0 0 parent 0 $core_y
foreach side {-1 1} { vwire m5 [expr {$spine_x*$side}] 0 $half_top $spine_w }

# Lead the bank rails out at the bottom
set rail_bottom -12.0
foreach {net x} $rail_x { vwire m4 $x $rail_bottom 0 0.5 }

# Run the vss trunk from the bank's vss rail over the varactor to the core's top
set vss_x [dict get $rail_x vss]
set trunk_y [expr {$bank_h - 0.7}]
pad via4 $vss_x $trunk_y 0.59 0.59
hwire m5 [expr {$vss_x - 0.8}] 0 $trunk_y 1.6
vwire m5 0 [expr {$trunk_y - 0.8}] $half_top 1.6

# ---------------------------------------------------------------------------
# Top: I half on the left, Q half mirrored on the right

load qvco_core
set stub_at [expr {abs($stub_x(1))}]
set guard_w 3.2
set half_x [expr {max($var_bar + 0.5, $stub_at + 2.4 + $guard_w/2.0, 15.6)}]
box values 0 0 0 0
getcell qvco_half child 0 0 parent -$half_x 0
getcell qvco_half h child 0 0 parent $half_x 0

# Join the bank rails of both halves, one bar a net
set bar_y -1.0
foreach {net x} $rail_x {
    set bar_y [expr {$bar_y - 1.2}]
    hwire m3 [expr {-$half_x - 4.6}] [expr {$half_x + 4.6}] $bar_y 0.6
    via 3 [expr {-$half_x + $x}] $bar_y
    via 3 [expr {$half_x - $x}] $bar_y
    label_port $net metal3 0 $bar_y
}

# Join the varactor control lines across the axis
set vsd_y [expr {$var_y + $fet_y}]
set vtune_y [expr {$var_y + $var_vtune_y}]
hwire m2 [expr {-$half_x + $var_bar - 1.0}] [expr {$half_x - $var_bar + 1.0}] $vsd_y 0.6
hwire m2 [expr {-$half_x + $var_bar - 1.0}] [expr {$half_x - $var_bar + 1.0}] $vtune_y 0.3
label_port vsd metal2 0 $vsd_y
label_port vtune metal2 0 $vtune_y

# Join the gate bias of both cores
set reach [expr {2*$half_x + 2.0}]
set vg_top [expr {$core_y + $vg_y}]
hwire m3 -$reach $reach $vg_top 0.5
label_port vg metal3 0 $vg_top

# Quadrature cross wiring: one m4 bar a tank node, all four the same length and
# each between two vss shields. Every spine and every injection stub runs up
# through all the bars and drops a via only onto its own. A vss line runs beside
# each stub at the same distance, so that the two inner stubs do not couple I to Q.
# Magic extracts fringe capacitance out to 8 um, so the lowest shield is 8 um
# wide over vg. Narrower, it leaves the lowest bar alone coupled to vg.
set shield_w 1.6
set base_w 8.0
set cross_w 2.0
set cross_gap 1.0
set spines [dict create ti_p [expr {-$half_x - $spine_x}] ti_n [expr {-$half_x + $spine_x}] \
    tq_n [expr {$half_x - $spine_x}] tq_p [expr {$half_x + $spine_x}]]
set stubs [dict create tq_p [expr {-$half_x - $stub_at}] tq_n [expr {-$half_x + $stub_at}] \
    ti_n [expr {$half_x + $stub_at}] ti_p [expr {$half_x - $stub_at}]]
set vss_lines [list [expr {-2*$half_x}] -$half_x 0 $half_x [expr {2*$half_x}]]
proc shield {y1 y2} {
    global reach vss_lines
    rect m4 -$reach $y1 $reach $y2
    foreach x $vss_lines { pad via4 $x [expr {($y1 + $y2)/2.0}] 0.59 0.59 }
}

# Stack the shields and the cross bars
set y [expr {$vg_top - 0.8 + $base_w}]
shield [expr {$vg_top - 0.8}] $y
foreach net {ti_p ti_n tq_n tq_p} {
    set y [expr {$y + $cross_gap + $cross_w/2.0}]
    hwire m4 -$reach $reach $y $cross_w
    foreach x [list [dict get $spines $net] [dict get $stubs $net]] { pad via4 $x $y 0.59 0.59 }
    set y [expr {$y + $cross_w/2.0 + $cross_gap}]
    shield $y [expr {$y + $shield_w}]
    set y [expr {$y + $shield_w}]
}
set top_y [expr {$y + 1.0}]

# Run every vertical up through the stack. Above the cores the spines carry
# only the injection current, so they narrow to 1.6 um there.
set rise_y [expr {$core_y + $core_top - 1.0}]
foreach x [concat [dict values $spines] [dict values $stubs] -$half_x $half_x] {
    vwire m5 $x $rise_y $top_y 1.6
}
foreach x [list [expr {-2*$half_x}] 0 [expr {2*$half_x}]] {
    vwire m5 $x [expr {$core_y + $ci_bottom - 1.0}] $top_y $guard_w
}

# Label the tank ports at the top of the spines
dict for {net x} $spines { label_port $net metal5 $x [expr {$top_y - 1.0}] }

# Label the core nodes
label_port tail_i metal3 -$half_x [expr {$core_y + $tail_y}]
label_port tail_q metal3 $half_x [expr {$core_y + $tail_y}]
set well_x [expr {($row_ring_x + $dnw_ring_x)/2.0}]
label_port well_i metal2 [expr {-$half_x - $well_x}] [expr {$core_y + $well_tie_y}]
label_port well_q metal2 [expr {$half_x + $well_x}] [expr {$core_y + $well_tie_y}]

# Name the inner nets that the benches probe, with the schematic's flattened names.
# The labels sit in the top cell over the halves' own wiring, so Magic's flat
# extraction names those nets xci_gp and so on, whatever the halves call them.
proc label_net {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    select area label
    setlabel layer $layer
    setlabel sticky true
    select clear
}
set bit0_y [expr {$bank_y + [lsearch $bits 0]*$unit_h}]
set gate_label_y [expr {$var_y + $fet_y + $var_finger/2.0 + 0.275}]
foreach {half side} {i -1 q 1} {
    foreach net {gp gn gip gin} {
        label_net xc${half}_$net metal3 [expr {$side*($half_x - [dict get $link_x $net])}] [expr {$core_y + $row_y}]
    }
    label_net xv${half}_gp metal2 [expr {$side*($half_x + $var_inner)}] $gate_label_y
    label_net xv${half}_gn metal2 [expr {$side*($half_x - $var_inner)}] $gate_label_y
    label_net xb${half}_xbit0_a metal2 [expr {$side*($half_x + 5.0)}] [expr {$bit0_y + 3.45}]
    label_net xb${half}_xbit0_b metal2 [expr {$side*($half_x - 5.0)}] [expr {$bit0_y + 2.55}]
}

# Order the ports as in the schematic
set index 1
foreach name {ti_p ti_n tq_p tq_n tail_i tail_q well_i well_q vg vmid vsd von vtune
              code0 code1 code2 code3 vdd vss} {
    if {[catch {port $name index $index}]} {}
    incr index
}

# ---------------------------------------------------------------------------
# Check and write

select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) at [lrange $boxes 0 2]"
    incr total [llength $boxes]
}
puts "qvco_core: $total Magic DRC errors"
lassign [select bbox] x1 y1 x2 y2
puts [format "qvco_core: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1)*($y2 - $y1)}]]

file mkdir build/layout
gds write build/layout/qvco_core.gds

# Keep the .mag views too: Magic drops NPC when it reads GDS back, so a
# res_high_po read from GDS extracts as res_generic_po
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} { cellname filepath $cell build/layout }
}
writeall force
puts "qvco_core: wrote build/layout/qvco_core.gds"

# List the I core's row groups, left to right, for the layout picture
set handle [open build/layout/qvco_core_row.txt w]
puts $handle "# group x1 y1 x2 y2 (um in qvco_core), the I core's row from left to right"
set k 0
foreach group $groups {
    puts $handle [format "%s %.3f %.3f %.3f %.3f" \
        [string map {sw1 A sw2 B inj1 Ip inj2 In dummy D} $group] \
        [expr {-$half_x + [strip_x [expr {2*$k}]]}] [expr {$core_y + $row_y - $half_w}] \
        [expr {-$half_x + [strip_x [expr {2*$k + 2}]]}] [expr {$core_y + $row_y + $half_w}]]
    incr k
}
close $handle
puts "qvco_core: wrote build/layout/qvco_core_row.txt"
quit -noprompt
