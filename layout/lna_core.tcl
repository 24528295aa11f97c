# Run from build/layout/lna_core: magic -dnull -noconsole -rcfile <kit magicrc> lna_core.tcl
# Every size comes from netlist/lna_core.spice, so the drawing and the schematic LVS compares
# it with are one list. Coordinates are in um, with the centre of the M1/M2 row at the origin.

set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. netlist lna_core.spice]

source [file join $here draw.tcl]
set sizes [read_sizes $netlist]


# Metal3 from y_from up to the vdd strap, tied on the way to the n-well tap rail
proc to_vdd {x y_from} {
    global vdd_strap rail
    set low [expr {[lindex $vdd_strap 0] + 0.3}]
    set top [expr {$low + 1.9}]
    rect m3 [expr {$x - 1.5}] $y_from [expr {$x + 1.5}] [expr {$top + 0.05}]
    via 2 [expr {$x - 1.2}] [expr {[lindex $rail 0] + 0.1}] [expr {$x + 1.2}] [expr {[lindex $rail 1] - 0.1}]
    stack 3 7 [expr {$x - 1.2}] $low [expr {$x + 1.2}] $top
}

# A PMOS of the n-well row: sources on the lower half, drains on the upper half under a Metal4
# overlay, gate up to its bus. The source pads keep clear of the drain leads and of the risers
# that cross the device on Metal4, and the overlay breaks where a riser crosses.
proc pmos_switch {device cx source bus leads risers} {
    global band_y
    set fingers [expr {int([size $device ng])}]
    set finger [expr {[size $device w] / $fingers}]
    set half [expr {$fingers / 2.0 * 0.51}]
    pmos [string tolower $device] $cx $band_y $fingers $finger
    columns $cx $band_y $fingers
    set x1 [expr {$cx - $half - 0.2}]
    set x2 [expr {$cx + $half + 0.2}]
    rect m3 $x1 [expr {$band_y - 1.6}] $x2 [expr {$band_y - 0.4}]
    rect m3 $x1 [expr {$band_y + 0.4}] $x2 [expr {$band_y + 1.7}]

    # drain overlay
    set edges [list [expr {$cx - $half}]]
    foreach x [lsort -real $risers] {
        lappend edges [expr {$x - 1.3}] [expr {$x + 1.3}]
    }
    lappend edges [expr {$cx + $half}]
    foreach {a b} $edges {
        via 3 $a [expr {$band_y + 0.5}] $b [expr {$band_y + 1.6}]
    }

    # source pads up to a Metal5 bar, and on to TopMetal1 for vdd. A narrow device whose lead
    # leaves no room on the regular pitch gets one pad, as far from the lead as the bar allows.
    set pads 0
    for {set x [expr {$cx - $half + 0.6}]} {$x < $cx + $half - 0.5} {set x [expr {$x + 2.0}]} {
        set clear 1
        foreach other [concat $leads $risers] {
            if {abs($x - $other) < 1.8} {set clear 0}
        }
        if {$clear} {
            stack 3 5 [expr {$x - 0.5}] [expr {$band_y - 1.5}] [expr {$x + 0.5}] [expr {$band_y - 0.5}]
            incr pads
        }
    }
    if {!$pads && $source eq "vdd"} {
        set best {}
        set room 0.0
        for {set x [expr {$cx - $half + 0.2}]} {$x <= $cx + $half - 0.2 + 1e-6} {set x [expr {$x + 0.05}]} {
            set gap 1000.0
            foreach other [concat $leads $risers] {set gap [expr {min($gap, abs($x - $other))}]}
            if {$gap > $room} {set room $gap; set best $x}
        }
        if {$room < 1.4} {error "$device: no room for a source pad clear of its leads"}
        stack 3 5 [expr {$best - 0.5}] [expr {$band_y - 1.5}] [expr {$best + 0.5}] [expr {$band_y - 0.5}]
    }
    rect m5 $x1 [expr {$band_y - 1.55}] $x2 [expr {$band_y - 0.45}]
    if {$source eq "vdd"} {
        set reach [expr {max($half, 0.35)}]
        via 5 [expr {$cx - $reach}] [expr {$band_y - 1.5}] [expr {$cx + $reach}] [expr {$band_y - 0.5}]
    }

    # gate, up to its bus from the outer fingers, each over its contact pad
    set outer [expr {($fingers - 1) / 2.0 * 0.51}]
    foreach x [list [expr {$cx - $outer}] [expr {$cx + $outer}]] {
        rect m2 [expr {$x - 0.15}] [expr {$band_y + $finger / 2.0 + 0.1}] [expr {$x + 0.15}] [lindex $bus 1]
        via 2 [expr {$x - 0.1}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $bus 1] - 0.1}]
    }
}

# A control line from the left edge, with its pin there
proc control {net layer y1 y2 x_end} {
    global edge_x
    rect $layer [expr {-$edge_x}] $y1 $x_end $y2
    pin $net $layer [expr {-$edge_x}] $y1 [expr {1.0 - $edge_x}] $y2
}

load lna_core -silent
snap internal

# CAPACITOR PITCH
set unit [size XCDC1 w]
set pitch [expr {$unit + 2.8}]
set reach [expr {$unit / 2.0 + 0.6}]
set top_plate [expr {$unit / 2.0 - 0.2}]

# M1/M2 ROW
# Two-finger units cut from the 4 um finger, 1 : 4 as in the schematic, interleaved so the
# pattern is symmetric about x = 0, with a dummy unit at each end.
set finger [expr {[size XM1 w] / [size XM1 ng]}]
if {$finger != [size XM2 w] / [size XM2 ng]} {error "M1 and M2 must share one finger"}
set m1_units [expr {int([size XM1 ng]) / 2}]
set m2_units [expr {int([size XM2 ng]) / 2}]
set group [expr {$m2_units / $m1_units}]
if {$group * $m1_units != $m2_units || $group % 2} {error "M2/M1 must be an even whole ratio for a symmetric row"}
set kinds {dummy}
for {set k 0} {$k < $m1_units} {incr k} {
    for {set j 0} {$j < $group / 2} {incr j} {lappend kinds m2}
    lappend kinds m1
    for {set j 0} {$j < $group / 2} {incr j} {lappend kinds m2}
}
lappend kinds dummy

set row_pitch 1.6
set count [llength $kinds]
set ring_x [expr {($count / 2.0) * $row_pitch + 1.0}]
set vss_strap {-1.6 -0.4}
set rfin_strap {0.3 1.7}
set d2_bus {4.0 6.0}
set d1_bus {6.6 8.6}
set g2_bus {-6.0 -4.0}
set vbcg_bus {-8.6 -6.6}

for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $kinds $i]
    set x [expr {($i - ($count - 1) / 2.0) * $row_pitch}]
    nmos unit$i $x 0 2 $finger 0

    # sources, on the outer columns
    foreach edge [list [expr {$x - 0.61}] [expr {$x + 0.41}]] {
        if {$kind eq "m1"} {
            column_via 2 $edge 0.45 1.55
            column_via 3 $edge 0.45 1.55
        } else {
            column_via 2 $edge [expr {[lindex $vss_strap 0] + 0.1}] [expr {[lindex $vss_strap 1] - 0.1}]
        }
    }

    # drain, on the middle column, up to its bus
    if {$kind eq "dummy"} {
        column_via 2 [expr {$x - 0.1}] [expr {[lindex $vss_strap 0] + 0.1}] [expr {[lindex $vss_strap 1] - 0.1}]
    } else {
        set bus [expr {$kind eq "m1" ? $d1_bus : $d2_bus}]
        rect m2 [expr {$x - 0.15}] 1.7 [expr {$x + 0.15}] [lindex $bus 1]
        via 2 [expr {$x - 0.1}] [expr {[lindex $bus 0] + 0.2}] [expr {$x + 0.1}] [expr {[lindex $bus 1] - 0.2}]
    }

    # gate, down to its bus
    switch $kind {
        m1 {set bus $vbcg_bus}
        m2 {set bus $g2_bus}
        dummy {set bus {-3.2 -2.7}}
    }
    rect m2 [expr {$x - 0.355}] [lindex $bus 0] [expr {$x + 0.355}] -2.025
    via [expr {$kind eq "dummy" ? 1 : 2}] [expr {$x - 0.1}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $bus 1] - 0.1}]
}

# BYPASS NMOS
# XMBN closes the row on the left in a tap ring of its own, so rfin's strap runs straight on into
# its drains. Its sources rise to the bpb bar and its gate drops to the bp line.
set bypass_fingers [expr {int([size XMBN ng])}]
set bypass_finger [expr {[size XMBN w] / $bypass_fingers}]
set bypass_half [expr {($bypass_fingers * 0.51 + 0.3) / 2.0}]
set bypass_x [expr {-$ring_x - 0.64 - $bypass_half}]
set bypass_ring [expr {$bypass_x - $bypass_half - 1.14}]
set bypass_tap [expr {$bypass_finger / 2.0 + 0.7}]
set bpb_bus {4.0 5.6}
set bp_line {-3.9 -3.4}
nmos xmbn $bypass_x 0 $bypass_fingers $bypass_finger 0
set x [expr {0.5 - $ring_x}]
tap $bypass_ring [expr {-$bypass_tap - 0.5}] $x [expr {-$bypass_tap}]
tap $bypass_ring $bypass_tap $x [expr {$bypass_tap + 0.5}]
tap $bypass_ring [expr {-$bypass_tap - 0.5}] [expr {$bypass_ring + 0.5}] [expr {$bypass_tap + 0.5}]
set drains {}
for {set k 0} {$k <= $bypass_fingers} {incr k} {
    set x [expr {$bypass_x + ($k - $bypass_fingers / 2.0) * 0.51}]
    if {$k % 2} {
        column_via 2 [expr {$x - 0.1}] 0.45 1.55
        column_via 3 [expr {$x - 0.1}] 0.45 1.55
        lappend drains $x
    } else {
        rect m2 [expr {$x - 0.15}] 1.7 [expr {$x + 0.15}] [lindex $bpb_bus 1]
        via 2 [expr {$x - 0.1}] [expr {[lindex $bpb_bus 0] + 0.2}] [expr {$x + 0.1}] [expr {[lindex $bpb_bus 1] - 0.2}]
        set bpb_end [expr {$x + 0.2}]
    }
}
# With an odd finger count a gate contact pad sits on the centre line, and the even count's wider
# riser would leave Metal2 notches beside the next pads.
set gate_half [expr {$bypass_fingers % 2 ? 0.15 : 0.355}]
rect m2 [expr {$bypass_x - $gate_half}] [lindex $bp_line 0] [expr {$bypass_x + $gate_half}] [expr {-$bypass_finger / 2.0 - 0.025}]

# bpb's termination, its lower head on the ring's Metal1
set x [expr {$bypass_ring - 3.1 - [size XRBT w] / 2.0}]
set y 2.0
resistor XRBT $x $y
set low [expr {$y - [size XRBT l] / 2.0}]
rect m1 $x [expr {$low - 0.385}] [expr {$bypass_ring + 0.25}] [expr {$low - 0.095}]
lassign [head_via XRBT $x $y 1] x1 y1 x2 y2
rect m3 $x1 $y1 $x2 [lindex $bpb_bus 1]

# SUBSTRATE RING AND STRAPS
tap [expr {-$ring_x}] -3.2 $ring_x -2.7
tap [expr {-$ring_x}] 2.7 $ring_x 3.2
tap [expr {-$ring_x}] -3.2 [expr {0.5 - $ring_x}] 3.2
tap [expr {$ring_x - 0.5}] -3.2 $ring_x 3.2
rect m3 [expr {-$ring_x}] [lindex $vss_strap 0] $ring_x [lindex $vss_strap 1]
foreach side {-1 1} {
    set edge [expr {$side * ($ring_x - 0.25)}]
    stack 1 3 [expr {$edge - 0.15}] [expr {[lindex $vss_strap 0] + 0.1}] [expr {$edge + 0.15}] [expr {[lindex $vss_strap 1] - 0.1}]
}
rect m4 [expr {[lindex $drains 0] - 0.1}] [lindex $rfin_strap 0] [expr {$ring_x - 1.0}] [lindex $rfin_strap 1]
set bus_x [expr {$ring_x - 0.5}]
rect m3 [expr {-$bus_x}] [lindex $d2_bus 0] $bus_x [lindex $d2_bus 1]
rect m3 [expr {-$bus_x}] [lindex $d1_bus 0] $bus_x [lindex $d1_bus 1]

# FLOORPLAN
# Upwards from the row: the coupling capacitors, the high vss strap, A1 and A2 with their loads
# and the output shunt capacitors between them, the n-well row of switches under the vdd strap,
# and the bypass capacitors on top.
set cc_y [expr {[lindex $d1_bus 1] + 2.0 + $reach}]
set cc_top [expr {$cc_y + $reach}]
set cc_inner [expr {$pitch / 2.0 + 2.2}]
set amp_x [expr {$cc_inner + $pitch}]
set amp_y [expr {$cc_top + 7.1}]
set load_y [expr {$amp_y + 9.5}]
set feed_y [expr {$amp_y + 5.5}]
set feed_x [expr {$amp_x - 10.0}]
set riser_x [expr {$amp_x - 7.5}]

if {[size XCLG3 w] != [size XCLG4 w] || [size XRLG3 w] != [size XRLG4 w] || [size XRLG3 l] != [size XRLG4 l]} {
    error "the output shunts must be a matched pair"
}
set shunt_reach [expr {[size XCLG3 w] / 2.0 + 0.6}]
set shunt_x [expr {$feed_x - 1.35 - $shunt_reach}]
set shunt_y [expr {$cc_top + 2.0 + $shunt_reach}]
set shunt_top [expr {$shunt_y + $shunt_reach}]
set shunt_head [expr {[size XRLG3 l] / 2.0 + 0.725}]
set shunt_r_y [expr {$shunt_top + 0.4 + $shunt_head}]

# Switch row: the NMOS output shunts XMLG3 and XMLG4 either side of x = 0 in a gap of the n-well,
# their holds laid across the row outwards from them, XMLG1 and XMLG2 over their shunt resistors
# beside R1 and R2, and the PMOS of the bypass holds at the ends, under their resistors
proc switch_width {device} {
    return [expr {[size $device ng] * 0.51 + 0.3}]
}
foreach {a b} {XMLG3 XMLG4 XRLG3 XRLG4 XCLG3 XCLG4 XRLH3 XRLH4 XMHP XMHN XRHP XRHN XMBS XMBG} {
    foreach key {w l ng} {
        if {[dict exists $sizes $a $key] && [size $a $key] != [size $b $key]} {error "$a and $b must be a matched pair"}
    }
}
set band_half 0.0
foreach device {XMLG1 XMLG2 XMLG3 XMLG4 XMHP XMHN} {
    set width [expr {[size $device w] / [size $device ng]}]
    if {$width < 3.6} {error "$device: fingers under 3.6 um leave no room for the source and drain bars"}
    set band_half [expr {max($band_half, $width / 2.0)}]
}
set lg_x [expr {max(1.75 + [switch_width XMLG4] / 2.0, [size XRLG4 w] / 2.0 + 1.5)}]
set island [expr {$lg_x + [switch_width XMLG4] / 2.0 + 1.7}]
set load_x [expr {$cc_inner + 2 * $pitch}]
set band_edge 0.0
set well_inner 1000.0
foreach {load shunt device} {XR1 XRLG1 XMLG1 XR2 XRLG2 XMLG2} {
    set x [expr {$load_x + [size $load w] / 2.0 + 1.5 + [size $shunt w] / 2.0}]
    set shunt_at($shunt) $x
    set switch_at($device) [expr {$x + 1.6}]
    set band_edge [expr {max($band_edge, $switch_at($device) + [switch_width $device] / 2.0 + 1.0)}]
    set well_inner [expr {min($well_inner, $switch_at($device) - [switch_width $device] / 2.0 - 1.0)}]
}

# Cbn and Cbp blocks of three by two units over the row, XMBG and XMBS outside them, and the holds
# past the switches and past the end of XMLG2, whichever reaches further
set bypass_units [unit_names XCBP]
set twin_units [unit_names XCBN]
if {[llength $bypass_units] != 6 || [llength $twin_units] != 6} {error "Cbp and Cbn are drawn as six units each"}
if {[size [lindex $bypass_units 0] w] != [size [lindex $twin_units 0] w]} {error "Cbp and Cbn units must match"}
set bypass_unit [size [lindex $bypass_units 0] w]
set bypass_pitch [expr {$bypass_unit + 2.8}]
set bypass_reach [expr {$bypass_unit / 2.0 + 0.6}]
set block_x [expr {$bypass_reach + 1.0}]
set block_outer [expr {$block_x + 2 * $bypass_pitch + $bypass_reach}]
set switch_x [expr {$block_outer + 2.0 + [switch_width XMBS] / 2.0 + 1.2}]
set hold_x [expr {max($band_edge + 2.5, $switch_x + [switch_width XMBS] / 2.0 + 3.5)}]
set band_edge [expr {$hold_x + [switch_width XMHP] / 2.0 + 1.0}]
set edge_x [expr {max(120.0, $band_edge + 14.5)}]

set band_y [expr {$shunt_r_y + $shunt_head + 1.0 + $band_half + 2.0}]
set rail [list [expr {$band_y - $band_half - 1.9}] [expr {$band_y - $band_half - 0.75}]]
set bus_y [expr {$band_y + $band_half + 0.9}]
foreach net {lg_n lg bp vba1 vba2} {
    set line($net) [list $bus_y [expr {$bus_y + 0.5}]]
    set bus_y [expr {$bus_y + 1.0}]
}
set hold_across_y [expr {$band_y + 2.2}]
if {$island + [size XRLH4 l] + 3.0 > $well_inner} {error "the output shunt holds reach into the n-well of XMLG1 and XMLG2"}

# Bypass capacitors: the blocks are mirrored, so the output risers pass over their middle column.
# Each hold resistor stands further out than its switch, over its PMOS.
if {abs($riser_x - $block_x - $bypass_pitch) > $bypass_unit / 2.0 - 2.0} {error "the output risers miss the middle column of Cbp and Cbn"}
set block_low [expr {$bus_y + 0.8}]
set block_y [expr {$block_low + $bypass_reach + $bypass_pitch}]
set block_top [expr {$block_y + $bypass_reach}]
set hold_head [expr {[size XRHP l] / 2.0 + 0.725}]
set hold_y [expr {$block_low + 1.0 + $hold_head}]
set plate_y [expr {$hold_y + $hold_head + 0.4}]
set switch_y [expr {$plate_y - 1.05}]
set b_y [expr {$block_top + 1.8}]
set top_y [expr {$b_y + 2.6}]

# EDGES AND SUPPLY STRAPS
# Straps stay under 5 um wide, or TopMetal2 wants 5 um between them.
set vss_low {-80.0 -75.2}
set vss_high [list [expr {$cc_top + 3.2}] [expr {$cc_top + 8.0}]]
set vdd_strap [list [expr {$band_y - $band_half - 3.0}] [expr {$band_y - $band_half + 1.8}]]
pin vss m7 [expr {-$edge_x}] [lindex $vss_low 0] $edge_x [lindex $vss_low 1]
set strap_pieces [list [expr {-$edge_x}] [expr {-$riser_x - 3.0}] [expr {3.0 - $riser_x}] [expr {$riser_x - 3.0}] [expr {$riser_x + 3.0}] $edge_x]
foreach {x1 x2} $strap_pieces {
    rect m7 $x1 [lindex $vdd_strap 0] $x2 [lindex $vdd_strap 1]
}
pin vdd m7 [expr {-$edge_x}] [lindex $vdd_strap 0] [lindex $strap_pieces 1] [lindex $vdd_strap 1]
rect m7 [expr {-$edge_x}] [lindex $vss_high 0] $edge_x [lindex $vss_high 1]

# Both vss straps joined at the edges
foreach side {-1 1} {
    set x [expr {$side * ($edge_x - 3.0)}]
    to_strap $x [lindex $vss_high 1] [lindex $vss_low 0] [lindex $vss_low 1]
    to_strap $x [lindex $vss_low 0] [lindex $vss_high 0] [lindex $vss_high 1]
}

# Row ring down to the low vss strap, on the left past XMBN's ring
foreach {side edge} [list -1 [expr {-$bypass_ring}] 1 $ring_x] {
    set x [expr {$side * ($edge + 1.0)}]
    rect m1 [expr {min($side * $edge, $x + $side * 0.6)}] -2.5 [expr {max($side * $edge, $x + $side * 0.6)}] -1.0
    stack 1 4 [expr {$x - 0.4}] -2.3 [expr {$x + 0.4}] -1.2
    to_strap $x -1.2 [lindex $vss_low 0] [lindex $vss_low 1]
}

# GATE-SIDE CAPACITORS
# Cdc under the row, CS to its left and CG to its right
set cap_y [expr {[lindex $vbcg_bus 0] - 7.4 - $reach}]
capacitors [unit_names XCDC] 3 [expr {-$pitch}] $cap_y $pitch $pitch
capacitors [unit_names XCS] 1 [expr {-2 * $pitch}] $cap_y $pitch $pitch
capacitors [unit_names XCG] 1 [expr {2 * $pitch}] $cap_y $pitch $pitch

# rfin: source strap up to TopMetal1, then down onto Cdc
via 4 -1.5 0.5 1.5 1.5
via 5 -1.5 0.5 1.5 1.5
rect m6 -3.0 [expr {$cap_y + $top_plate - 1.0}] 3.0 1.92
pin rfin m6 -3.0 -14.0 3.0 -12.0

# g2: bus down to Cdc's bottom plates
foreach x [list [expr {-$pitch}] $pitch] {
    stack 3 5 [expr {$x - 2.5}] [expr {[lindex $g2_bus 0] + 0.3}] [expr {$x + 2.5}] [expr {[lindex $g2_bus 1] - 0.3}]
    rect m5 [expr {$x - 3.0}] [expr {$cap_y + $reach - 1.0}] [expr {$x + 3.0}] [expr {[lindex $g2_bus 1] - 0.25}]
}

# vbcg: bus from the left edge under the row, its right end up to TopMetal1 and down onto CG
set x [expr {2 * $pitch}]
control vbcg m3 {*}$vbcg_bus [expr {$x + 2.3}]
stack 3 5 [expr {$x - 2.0}] [expr {[lindex $vbcg_bus 0] + 0.3}] [expr {$x + 2.0}] [expr {[lindex $vbcg_bus 1] - 0.3}]
via 5 [expr {$x - 1.5}] [expr {[lindex $vbcg_bus 0] + 0.5}] [expr {$x + 1.5}] [expr {[lindex $vbcg_bus 1] - 0.5}]
rect m6 [expr {$x - 2.0}] [expr {$cap_y + $top_plate - 1.0}] [expr {$x + 2.0}] [expr {[lindex $vbcg_bus 1] - 0.08}]

# CG and CS bottom plates down to vss
foreach x [list [expr {-2 * $pitch}] [expr {2 * $pitch}]] {
    set low [lindex $vss_low 0]
    rect m5 [expr {$x - 8.0}] [expr {$low + 1.0}] [expr {$x + 8.0}] [expr {$cap_y - $pitch - $reach + 1.0}]
    stack 5 7 [expr {$x - 7.0}] [expr {$low + 0.9}] [expr {$x + 7.0}] [expr {[lindex $vss_low 1] - 0.9}]
}

# FEEDBACK AND CS BIAS
# Rf stands beside the row from the g2 bus to fb, Cf sits on its right under CC2, and Rbg drops
# from the g2 bus, carried left past XMBN, to vbcs on CS's top plate.
set rf_x [expr {$ring_x + 3.2}]
set rbg_x [expr {-2 * $pitch - $top_plate - 3.6}]
rect m3 [expr {$rbg_x - 1.5}] [lindex $g2_bus 0] [expr {$rf_x + 1.0}] [lindex $g2_bus 1]
set x $rf_x
set y [expr {([lindex $g2_bus 0] + [lindex $g2_bus 1]) / 2.0 + [size XRF l] / 2.0 + 0.24}]
resistor XRF $x $y
head_via XRF $x $y -1
lassign [head_via XRF $x $y 1 5] x1 y1 x2 y2
set cf_unit [size XCF1 w]
set cf_reach [expr {$cf_unit / 2.0 + 0.6}]
set cf_y [expr {$cc_y - $reach - 1.55 - $cf_reach}]
set cf_x 72.0
capacitors [unit_names XCF] 2 $cf_x $cf_y [expr {$cf_unit + 2.8}] [expr {$cf_unit + 2.8}]
rect m5 [expr {$x1 - 0.1}] [expr {$y1 - 0.2}] [expr {$cf_x - $cf_reach + 1.0}] [expr {$y2 + 0.2}]
rect m6 [expr {$cf_x - 2.0}] [expr {$cf_y + $cf_unit / 2.0 - 1.0}] [expr {$cf_x + 2.0}] [expr {$cc_y - $top_plate + 0.6}]

set x $rbg_x
set y [expr {([lindex $g2_bus 0] + [lindex $g2_bus 1]) / 2.0 - [size XRBG l] / 2.0 - 0.24}]
resistor XRBG $x $y
head_via XRBG $x $y 1
lassign [head_via XRBG $x $y -1 5] x1 y1 x2 y2
rect m5 [expr {$x - 0.7}] [expr {$y1 - 1.8}] [expr {$x + 0.7}] [expr {$y2 + 0.05}]
via 5 [expr {$x - 0.6}] [expr {$y1 - 1.7}] [expr {$x + 0.6}] [expr {$y1 - 0.7}]
control vbcs m6 [expr {$y1 - 5.0}] [expr {$y1 - 0.28}] [expr {-2 * $pitch - $top_plate + 0.4}]

# COUPLING CAPACITORS
capacitors [unit_names XCC1] 3 [expr {-$cc_inner - 2 * $pitch}] $cc_y $pitch $pitch
capacitors [unit_names XCC2] 3 $cc_inner $cc_y $pitch $pitch
foreach {x bus} [list [expr {-$cc_inner}] $d1_bus $cc_inner $d2_bus] {
    stack 3 5 [expr {$x - 2.0}] [expr {[lindex $bus 0] + 0.2}] [expr {$x + 2.0}] [expr {[lindex $bus 1] - 0.2}]
    via 5 [expr {$x - 1.5}] [expr {[lindex $bus 0] + 0.4}] [expr {$x + 1.5}] [expr {[lindex $bus 1] - 0.4}]
    rect m6 [expr {$x - 2.5}] [expr {[lindex $bus 0] - 0.02}] [expr {$x + 2.5}] [expr {$cc_y - $top_plate + 0.6}]
}

# AMPLITUDE-ADJUSTING AMPLIFIERS
# A1 on the left and A2 on the right, mirrored about x = 0: the device over the middle coupling
# unit, its load resistor above it, the bias feed towards the centre.
proc amplifier {device load feed out side} {
    global amp_x amp_y load_y feed_y cc_y reach vss_high shunt_x line riser_x top_y
    set cx [expr {$side * $amp_x}]
    set cy $amp_y
    set fingers [expr {int([size $device ng])}]
    set half [expr {$fingers / 2.0 * 0.51}]
    nmos [string tolower $device] $cx $cy $fingers [expr {[size $device w] / $fingers}] 0
    set ring [expr {$half + 1.2}]
    tap [expr {$cx - $ring}] [expr {$cy - 3.2}] [expr {$cx + $ring}] [expr {$cy - 2.7}]
    tap [expr {$cx - $ring}] [expr {$cy + 2.7}] [expr {$cx + $ring}] [expr {$cy + 3.2}]
    tap [expr {$cx - $ring}] [expr {$cy - 3.2}] [expr {$cx - $ring + 0.5}] [expr {$cy + 3.2}]
    tap [expr {$cx + $ring - 0.5}] [expr {$cy - 3.2}] [expr {$cx + $ring}] [expr {$cy + 3.2}]

    # sources and drains on alternate columns
    columns $cx $cy $fingers
    rect m3 [expr {$cx - $half - 2.4}] [expr {$cy - 1.6}] [expr {$cx + $half + 2.4}] [expr {$cy - 0.4}]
    pin $out m3 [expr {$cx - $half - 0.2}] [expr {$cy + 0.4}] [expr {$cx + $half + 0.2}] [expr {$cy + 1.7}]

    # ring onto the source strap, and up to the high vss strap
    foreach end {-1 1} {
        set x [expr {$cx + $end * ($ring - 0.25)}]
        stack 1 3 [expr {$x - 0.15}] [expr {$cy - 1.5}] [expr {$x + 0.15}] [expr {$cy - 0.5}]
    }
    set x [expr {$cx + $side * ($half + 2.0)}]
    via 3 [expr {$x - 0.4}] [expr {$cy - 1.5}] [expr {$x + 0.4}] [expr {$cy - 0.5}]
    to_strap $x [expr {$cy - 1.55}] [lindex $vss_high 0] [lindex $vss_high 1]

    # gate down onto the coupling capacitor's bottom plate
    set plate [expr {$cc_y + $reach}]
    rect m2 [expr {$cx - $half}] [expr {$plate + 0.8}] [expr {$cx + $half}] [expr {$cy - 2.025}]
    stack 2 5 [expr {$cx - 4.0}] [expr {$plate + 1.0}] [expr {$cx + 4.0}] [expr {$plate + 2.2}]
    rect m5 [expr {$cx - 4.5}] [expr {$plate - 1.0}] [expr {$cx + 4.5}] [expr {$plate + 2.25}]

    # load from out up to vdd
    resistor $load $cx $load_y
    lassign [head_via $load $cx $load_y -1] x1 y1 x2 y2
    rect m3 [expr {$cx - 2.5}] [expr {$cy + 0.4}] [expr {$cx + 2.5}] $y2
    lassign [head_via $load $cx $load_y 1] x1 y1 x2 y2
    to_vdd $cx $y1

    # out across to its shunt capacitor's top plate
    set x [expr {$cx - $side * 1.2}]
    stack 3 6 [expr {$x - 1.0}] [expr {$cy + 4.1}] [expr {$x + 1.0}] [expr {$cy + 5.9}]
    set plate_edge [expr {$side * ($shunt_x + [size XCLG3 w] / 2.0 - 1.2)}]
    rect m6 [expr {min($plate_edge, $x + 1.42)}] [expr {$cy + 3.68}] [expr {max($plate_edge, $x - 1.42)}] [expr {$cy + 6.32}]

    # and up on TopMetal2 through a gap in the vdd strap to its pin on the top edge
    set x [expr {$side * $riser_x}]
    via 6 [expr {$x - 1.0}] [expr {$cy + 4.05}] [expr {$x + 1.0}] [expr {$cy + 5.95}]
    rect m7 [expr {$x - 1.0}] [expr {$cy + 3.68}] [expr {$x + 1.0}] $top_y
    pin $out m7 [expr {$x - 1.0}] [expr {$top_y - 2.0}] [expr {$x + 1.0}] $top_y

    # bias feed from its bus down onto the bottom plate
    set x [expr {$cx - $side * 10.0}]
    resistor $feed $x $feed_y
    lassign [head_via $feed $x $feed_y -1 5] x1 y1 x2 y2
    rect m5 [expr {$x - 1.0}] [expr {$plate - 1.0}] [expr {$x + 1.0}] [expr {$y2 + 0.05}]
    lassign [head_via $feed $x $feed_y 1 4] x1 y1 x2 y2
    set bias $line([expr {$side < 0 ? "vba1" : "vba2"}])
    rect m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [lindex $bias 1]
    via 3 [expr {$x - 0.3}] [expr {[lindex $bias 0] + 0.1}] [expr {$x + 0.3}] [expr {[lindex $bias 1] - 0.1}]
}
amplifier XM3 XR3 XRB1 outn -1
amplifier XM4 XR4 XRB2 outp 1

# PATH LOADS
# R1 and R2 over the outer coupling units, from their top plates up to vdd, each with its
# low-gain shunt resistor beside it on the outer side, lower heads joined on d1 or d2
foreach {load shunt side} {XR1 XRLG1 -1 XR2 XRLG2 1} {
    set x [expr {$side * $load_x}]
    resistor $load $x $load_y
    lassign [head_via $load $x $load_y -1] x1 y1 x2 y2
    set plate [expr {$cc_y + $reach}]
    rect m3 [expr {$x - 1.5}] [expr {$plate + 0.6}] [expr {$x + 1.5}] $y2
    stack 3 6 [expr {$x - 1.2}] [expr {$plate + 1.1}] [expr {$x + 1.2}] [expr {$plate + 2.4}]
    rect m6 [expr {$x - 1.8}] [expr {$plate - 1.4}] [expr {$x + 1.8}] [expr {$plate + 2.82}]
    set rx [expr {$side * $shunt_at($shunt)}]
    set ry [expr {$load_y - [size $load l] / 2.0 + [size $shunt l] / 2.0}]
    resistor $shunt $rx $ry
    head_via $shunt $rx $ry -1
    rect m3 [expr {min($x, $rx)}] $y1 [expr {max($x, $rx)}] $y2
    lassign [head_via $load $x $load_y 1] x1 y1 x2 y2
    to_vdd $x $y1
    lassign [head_via $shunt $rx $ry 1 4] x1 y1 x2 y2
    rect m4 [expr {$rx - 0.5}] $y1 [expr {$rx + 0.5}] [expr {$band_y + 1.65}]
}

# OUTPUT SHUNTS
# Each series MIM sits between its amplifier and x = 0, top plate on the output, with its
# resistor above it under the switch
foreach {cap shunt side} {XCLG3 XRLG3 -1 XCLG4 XRLG4 1} {
    capacitor $cap [expr {$side * $shunt_x}] $shunt_y
    set x [expr {$side * $lg_x}]
    resistor $shunt $x $shunt_r_y
    lassign [head_via $shunt $x $shunt_r_y -1 5] x1 y1 x2 y2
    set inside [expr {$side * ($shunt_x - $shunt_reach + 2.0)}]
    rect m5 [expr {min($x - 1.0, $inside)}] [expr {$shunt_top - 1.0}] [expr {max($x + 1.0, $inside)}] [expr {$y2 + 0.05}]
    lassign [head_via $shunt $x $shunt_r_y 1 4] x1 y1 x2 y2
    rect m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {$band_y + 1.65}]
}

# SWITCH ROW
# Two n-well pieces under the vdd strap, each tapped along its lower edge, with a TopMetal1 plate
# for vdd under the strap and up over the PMOS source bars. Between the pieces the NMOS output
# shunts stand in tap rings, their sources on a Metal4 column down to the high vss strap.
rect m6 [expr {1.0 - $edge_x}] [lindex $vdd_strap 0] [expr {$edge_x - 1.0}] [expr {max([lindex $vdd_strap 1], $band_y)}]
foreach {a b} $strap_pieces {
    via 6 [expr {$a + 0.5}] [expr {[lindex $vdd_strap 0] + 0.5}] [expr {$b - 0.5}] [expr {[lindex $vdd_strap 1] - 0.5}]
}
foreach side {-1 1} {
    set x1 [expr {$side * $well_inner}]
    set x2 [expr {$side * $band_edge}]
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    rect nwell $left [expr {$band_y - $band_half - 2.0}] $right [expr {$band_y + $band_half + 0.3}]
    well_tap [expr {$left + 0.4}] [expr {$band_y - $band_half - 1.52}] [expr {$right - 0.4}] [expr {$band_y - $band_half - 1.02}]
    via 1 [expr {$left + 0.4}] [expr {$band_y - $band_half - 1.47}] [expr {$right - 0.4}] [expr {$band_y - $band_half - 1.07}]
    rect m2 [expr {$left + 0.3}] [lindex $rail 0] [expr {$right - 0.3}] [lindex $rail 1]
    set x [expr {$side * ($hold_x - 2.5)}]
    stack 2 6 [expr {$x - 0.6}] [expr {[lindex $rail 0] + 0.1}] [expr {$x + 0.6}] [expr {[lindex $rail 1] - 0.1}]
}

pmos_switch XMLG1 [expr {-$switch_at(XMLG1)}] vdd $line(lg_n) [list [expr {-$shunt_at(XRLG1)}]] {}
pmos_switch XMLG2 $switch_at(XMLG2) vdd $line(lg_n) [list $shunt_at(XRLG2)] {}
pmos_switch XMHN [expr {-$hold_x}] vdd $line(bp) {} {}
pmos_switch XMHP $hold_x vdd $line(bp) {} {}

# An NMOS switch in its own tap ring: sources on the lower bar, drains on the upper one, both on
# Metal3, the gate contacted on the side given (1 top, -1 bottom). Returns the ring's box.
proc nmos_switch {device cx cy gate_side} {
    set fingers [expr {int([size $device ng])}]
    set finger [expr {[size $device w] / $fingers}]
    set half [expr {$fingers / 2.0 * 0.51}]
    place [string tolower $device] sg13_lv_nmos $cx $cy w $finger l 0.13 nf $fingers guard 0 \
        botc [expr {$gate_side < 0}] topc [expr {$gate_side > 0}] conn_gates 1
    columns $cx $cy $fingers
    rect m3 [expr {$cx - $half - 0.2}] [expr {$cy - 1.6}] [expr {$cx + $half + 0.2}] [expr {$cy - 0.4}]
    rect m3 [expr {$cx - $half - 0.2}] [expr {$cy + 0.4}] [expr {$cx + $half + 0.2}] [expr {$cy + 1.7}]
    set rx [expr {$half + 1.2}]
    set ry [expr {$finger / 2.0 + 1.2}]
    set ring [list [expr {$cx - $rx}] [expr {$cy - $ry}] [expr {$cx + $rx}] [expr {$cy + $ry}]]
    lassign $ring x1 y1 x2 y2
    tap $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap [expr {$x2 - 0.5}] $y1 $x2 $y2

    # gate out past the ring on Metal2, over the whole contact bar
    set edge [expr {$cy + $gate_side * ($finger / 2.0 + 0.025)}]
    set far [expr {$cy + $gate_side * ($ry + 0.5)}]
    rect m2 [expr {$cx - $half}] [expr {min($edge, $far)}] [expr {$cx + $half}] [expr {max($edge, $far)}]
    return $ring
}

# Output shunts: sources and the ring onto one bar, down to the high vss strap; drains on a
# Metal4 overlay that meets the shunt resistors' risers; gates up to lg
foreach {device side} {XMLG3 -1 XMLG4 1} {
    set x [expr {$side * $lg_x}]
    lassign [nmos_switch $device $x $band_y 1] x1 y1 x2 y2
    stack 1 3 [expr {$x - 0.15 - $side * ($x - $x1 - 0.25)}] [expr {$band_y - 1.5}] [expr {$x + 0.15 - $side * ($x - $x1 - 0.25)}] [expr {$band_y - 0.5}]
    via 3 [expr {$x - 1.0}] [expr {$band_y + 0.5}] [expr {$x + 1.0}] [expr {$band_y + 1.6}]
    rect m2 [expr {$x - 0.15}] $y2 [expr {$x + 0.15}] [lindex $line(lg) 1]
    via 2 [expr {$x - 0.1}] [expr {[lindex $line(lg) 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $line(lg) 1] - 0.1}]
}
rect m3 [expr {-$lg_x}] [expr {$band_y - 1.6}] $lg_x [expr {$band_y - 0.4}]
via 3 -0.6 [expr {$band_y - 1.5}] 0.6 [expr {$band_y - 0.5}]
rect m4 -1.1 [lindex $vss_high 0] 1.1 [expr {$band_y - 0.4}]
stack 4 7 -1.0 [expr {[lindex $vss_high 0] + 0.6}] 1.0 [expr {[lindex $vss_high 1] - 0.6}]

# A resistor laid across the row, and the Metal2 pad of its head on one side (-1 left, 1 right)
proc resistor_across {instance cx cy} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd [string tolower $instance] w [size $instance w] l [size $instance l] bar 0 guard 0
    select cell [string tolower $instance]
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [expr {round(($cx - ($x2 - $x1) / 2.0) / 0.005)}]i [expr {round(($cy - ($y2 - $y1) / 2.0) / 0.005)}]i
    select clear
}

proc head_across {instance cx cy side} {
    set half [expr {[size $instance w] / 2.0 - 0.07}]
    set inner [expr {[size $instance l] / 2.0 + 0.055}]
    set outer [expr {[size $instance l] / 2.0 + 0.425}]
    set a [expr {$cx + $side * $inner}]
    set b [expr {$cx + $side * ($outer + 0.3)}]
    return [list [expr {min($a, $b)}] [expr {$cy - $half}] [expr {max($a, $b)}] [expr {$cy + $half}]]
}

# Output shunt holds: inner head onto the switch's drain overlay, outer head down to the vdd plate
foreach {hold side} {XRLH3 -1 XRLH4 1} {
    set x [expr {$side * ($island + 1.0 + [size $hold l] / 2.0 + 0.725)}]
    resistor_across $hold $x $hold_across_y
    lassign [head_across $hold $x $hold_across_y [expr {-$side}]] x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 $y2
    via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    via 3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set inner [expr {$side * ($lg_x + 1.0)}]
    rect m4 [expr {min($inner, $x1)}] [expr {$band_y + 0.45}] [expr {max($inner, $x2)}] [expr {$band_y + 1.65}]
    rect m4 [expr {min($x1, $x2) - 0.05}] [expr {$band_y + 0.45}] [expr {max($x1, $x2) + 0.05}] [expr {$y2 + 0.05}]
    lassign [head_across $hold $x $hold_across_y $side] x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 $y2
    via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set cx [expr {($x1 + $x2) / 2.0}]
    rect m3 [expr {$cx - 0.6}] [expr {[lindex $vdd_strap 0] + 0.3}] [expr {$cx + 0.6}] [expr {$y2 + 0.05}]
    stack 3 6 [expr {$cx - 0.5}] [expr {[lindex $vdd_strap 0] + 0.4}] [expr {$cx + 0.5}] [expr {[lindex $vdd_strap 0] + 1.6}]
}

# CONTROL LINES
# Every bias and control pin is on the left edge, which faces the bias and DAC blocks. bp's pin is
# on the row's line to XMBN, which climbs the left edge to its bus over the switch row.
control lg_n m3 {*}$line(lg_n) [expr {$switch_at(XMLG2) + [switch_width XMLG2] / 2.0}]
control lg m3 {*}$line(lg) [expr {$lg_x + 0.3}]
control vba1 m3 {*}$line(vba1) [expr {0.5 - $feed_x}]
control vba2 m3 {*}$line(vba2) [expr {$feed_x + 0.5}]
control bp m2 {*}$bp_line [expr {$bypass_x + $gate_half}]
set x [expr {1.5 - $edge_x}]
rect m2 [expr {$x - 0.25}] [lindex $bp_line 0] [expr {$x + 0.25}] [lindex $line(bp) 1]
via 2 [expr {$x - 0.1}] [expr {[lindex $line(bp) 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $line(bp) 1] - 0.1}]
rect m3 [expr {$x - 0.3}] [lindex $line(bp) 0] [expr {$hold_x + 0.3}] [lindex $line(bp) 1]

# BYPASS CAPACITORS
# Top plates on the outputs, where the risers cross the middle column; bottom plates (bpc, bpcn)
# out on a Metal5 strap to the switch's drains and the hold resistor's top head
foreach {units side} [list $twin_units -1 $bypass_units 1] {
    set first [expr {$side < 0 ? -$block_outer + $bypass_reach : $block_x}]
    capacitors $units 3 $first $block_y $bypass_pitch $bypass_pitch
    foreach y [list $block_y [expr {$block_y - $bypass_pitch}]] {
        via 6 [expr {$side * $riser_x - 1.0}] [expr {$y - 0.95}] [expr {$side * $riser_x + 1.0}] [expr {$y + 0.95}]
    }
}

foreach {switch hold pmos side} {XMBG XRHN XMHN -1 XMBS XRHP XMHP 1} {
    set x [expr {$side * $switch_x}]
    set hx [expr {$side * $hold_x}]

    # hold resistor from the PMOS's drains in the row up to the strap
    resistor $hold $hx $hold_y
    lassign [head_via $hold $hx $hold_y -1 4] x1 y1 x2 y2
    rect m4 [expr {$hx - 0.5}] [expr {$band_y + 0.45}] [expr {$hx + 0.5}] $y2
    lassign [head_via $hold $hx $hold_y 1 5] x1 y1 x2 y2
    set strap [list [expr {$plate_y - 0.6}] [expr {$plate_y + 0.6}]]
    rect m5 [expr {min($side * ($block_outer - 1.0), $hx + $side * 0.6)}] [lindex $strap 0] \
        [expr {max($side * ($block_outer - 1.0), $hx + $side * 0.6)}] [lindex $strap 1]
    rect m5 [expr {$hx - 0.5}] $y1 [expr {$hx + 0.5}] [lindex $strap 1]

    # switch: the inner shared drains on the upper bar up to the strap, gate down to bp
    lassign [nmos_switch $switch $x $switch_y -1] x1 y1 x2 y2
    stack 3 5 [expr {$x + 0.4 * $side - 0.6}] [expr {$switch_y + 0.5}] [expr {$x + 0.4 * $side + 0.6}] [expr {$switch_y + 1.6}]
    rect m2 [expr {$x - 0.15}] [lindex $line(bp) 0] [expr {$x + 0.15}] $y1
    via 2 [expr {$x - 0.1}] [expr {[lindex $line(bp) 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $line(bp) 1] - 0.1}]
    set ring($switch) [list $x1 $y1 $x2 $y2]
}

# XMBG: sources and ring onto the lower bar, out on Metal3 to the vss column at the left edge
lassign $ring(XMBG) x1 y1 x2 y2
set x [expr {-$switch_x}]
stack 1 3 [expr {$x1 + 0.1}] [expr {$switch_y - 1.5}] [expr {$x1 + 0.4}] [expr {$switch_y - 0.5}]
rect m3 [expr {3.0 - $edge_x - 1.1}] [expr {$switch_y - 1.6}] $x [expr {$switch_y - 0.4}]
via 3 [expr {3.0 - $edge_x - 0.9}] [expr {$switch_y - 1.5}] [expr {3.0 - $edge_x + 0.9}] [expr {$switch_y - 0.5}]

# XMBS: ring out on Metal2 under the hold resistor's head to the vss column at the right edge,
# sources from the lower bar up to b beside the strap's stack
lassign $ring(XMBS) x1 y1 x2 y2
set y [expr {$switch_y - 3.0}]
rect m2 [expr {$x2 - 0.4}] [expr {$y - 0.3}] [expr {$edge_x - 3.0 + 1.1}] [expr {$y + 0.3}]
via 1 [expr {$x2 - 0.35}] [expr {$y - 0.25}] [expr {$x2 - 0.15}] [expr {$y + 0.25}]
stack 2 4 [expr {$edge_x - 3.0 - 0.9}] [expr {$y - 0.25}] [expr {$edge_x - 3.0 + 0.9}] [expr {$y + 0.25}]
set x [expr {$switch_x - 1.2}]
via 3 [expr {$x - 0.6}] [expr {$switch_y - 1.5}] [expr {$x + 0.6}] [expr {$switch_y - 0.5}]
rect m4 [expr {$x - 0.65}] [expr {$switch_y - 1.55}] [expr {$x + 0.65}] [expr {$b_y + 0.8}]

# vss columns at the edges, from the high vss strap up past the bypass switches
foreach side {-1 1} {
    set x [expr {$side * ($edge_x - 3.0)}]
    rect m4 [expr {$x - 1.1}] [lindex $vss_high 1] [expr {$x + 1.1}] [expr {$switch_y + 2.0}]
}

# b: up the left edge from XMBN's sources, across the top above the capacitors to XMBS
set x [expr {9.0 - $edge_x}]
rect m3 [expr {$x - 0.8}] [lindex $bpb_bus 0] $bpb_end [lindex $bpb_bus 1]
via 3 [expr {$x - 0.6}] [expr {[lindex $bpb_bus 0] + 0.2}] [expr {$x + 0.6}] [expr {[lindex $bpb_bus 1] - 0.2}]
rect m4 [expr {$x - 0.8}] [lindex $bpb_bus 0] [expr {$x + 0.8}] [expr {$b_y + 0.8}]
rect m4 [expr {$x - 0.8}] [expr {$b_y - 0.8}] [expr {$switch_x - 0.55}] [expr {$b_y + 0.8}]

# OUTPUT
writeall force
gds write lna_core.gds
quit -noprompt
