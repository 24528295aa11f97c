# Run from build/layout/lna_bias: magic -dnull -noconsole -rcfile <kit magicrc> lna_bias.tcl
# Every size comes from netlist/lna_bias.spice. Coordinates are in um, with the block's lower
# left corner at the origin.

set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. netlist lna_bias.spice]

source [file join $here draw.tcl]
set sizes [read_sizes $netlist]

# Generator cells take the block's prefix, since the macro loads all three blocks' cells together.
# A generator hands out a name again once its first cell has been renamed, hence the count.
proc bias_prefix {instance} {
    global renamed
    set cell [instance list celldef $instance]
    if {[string match bias_* $cell]} return
    set name bias_$cell
    if {[info exists renamed($name)]} {
        set name ${name}_[incr renamed($name)]
    } else {
        set renamed($name) 0
    }
    cellname rename $cell $name
}

# A MOS generator cell with its gate contact below (-1) or above (1) the fingers. Returns the
# column positions, the diffusion's lower and upper edges and the gate bar's Metal2 box. On a
# long finger the generator's via columns come within 0.105 um of the gate bar (M2.b), so they
# are cut back to 80% there. A finger under 1 um gets its one via1 a column from us instead,
# clear of the bar.
proc bias_mos {name type cx cy fingers finger length gate_side} {
    set cover [expr {$finger < 1.0 ? 0 : ($length > 0.5 ? 80 : 100)}]
    place $name $type $cx $cy w $finger l $length nf $fingers guard 0 \
        botc [expr {$gate_side < 0}] topc [expr {$gate_side > 0}] conn_gates 1 viasrc $cover viadrn $cover
    bias_prefix $name
    set pitch [expr {$length + 0.38}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
    }
    set shift [expr {$type eq "sg13_lv_pmos" ? 0.03 : 0.095}]
    set middle [expr {$cy - $gate_side * $shift}]
    set low [expr {$middle - $finger / 2.0}]
    set high [expr {$middle + $finger / 2.0}]
    set half [expr {($fingers - 1) / 2.0 * $pitch + $length / 2.0 + 0.19}]
    if {!$cover} {
        foreach column $columns {
            via 1 [expr {$column - 0.1}] [expr {$middle - 0.1}] [expr {$column + 0.1}] [expr {$middle + 0.1}] 0.05 0.0
        }
    }
    if {$gate_side < 0} {
        set bar [list [expr {$cx - $half}] [expr {$low - 0.365}] [expr {$cx + $half}] [expr {$low - 0.075}]]
    } else {
        set bar [list [expr {$cx - $half}] [expr {$high + 0.075}] [expr {$cx + $half}] [expr {$high + 0.365}]]
    }
    return [list $columns $low $high $bar]
}

# Fingers of one device in the netlist: its finger width and count
proc fingers_of {device} {
    set count [expr {int(round([size $device ng]))}]
    return [list $count [expr {[size $device w] / $count}]]
}

proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Metal2 riser onto a Metal3 line, with its via2 inside the line
proc riser_to_line {x y_from line} {
    lassign $line low high
    riser $x $y_from [expr {$y_from < $low ? $high : $low}]
    via 2 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}] 0.03 0.0
}

# Metal2 riser onto the Metal1 of a tap strip
proc riser_to_tap {x y_from strip} {
    lassign $strip low high
    riser $x $y_from [expr {$y_from < $low ? $high : $low}]
    via 1 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}] 0.03 0.0
}

# Gate bar down to a Metal3 line on Metal4. Metal2 leaving the bar notches the generator's bar
# once the layout is flattened (M2.b), so the gate leaves on a via2 inside the bar.
proc gate_drop {x bar band} {
    lassign $bar x1 y1 x2 y2
    rect m2 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
    via 2 [expr {$x - 0.15}] [expr {$y1 + 0.045}] [expr {$x + 0.15}] [expr {$y2 - 0.045}] 0.0 0.0
    rect m3 [expr {$x - 0.3}] [expr {$y1 - 0.9}] [expr {$x + 0.3}] [expr {$y2 - 0.045}]
    via 3 [expr {$x - 0.2}] [expr {$y1 - 0.85}] [expr {$x + 0.2}] [expr {$y1 - 0.35}] 0.05 0.0
    rect m4 [expr {$x - 0.3}] [lindex $band 0] [expr {$x + 0.3}] [expr {$y1 - 0.35}]
    via 3 [expr {$x - 0.2}] [expr {[lindex $band 0] + 0.05}] [expr {$x + 0.2}] [expr {[lindex $band 1] - 0.05}] 0.05 0.0
}

proc line {layer x1 x2 band} {
    rect $layer [expr {min($x1, $x2)}] [lindex $band 0] [expr {max($x1, $x2)}] [lindex $band 1]
}

# A Metal4 column from one Metal3 line to another, with a via3 on each
proc column4 {x from to} {
    set low [expr {min([lindex $from 0], [lindex $to 0])}]
    set high [expr {max([lindex $from 1], [lindex $to 1])}]
    rect m4 [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high
    foreach band [list $from $to] {
        via 3 [expr {$x - 0.3}] [expr {[lindex $band 0] + 0.05}] [expr {$x + 0.3}] [expr {[lindex $band 1] - 0.05}] 0.05 0.0
    }
}

proc ring {x1 y1 x2 y2} {
    tap $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap [expr {$x2 - 0.5}] $y1 $x2 $y2
}

load lna_bias -silent
snap internal

# HEIGHTS
# Gate lines run under the vss strap, drain buses over the NMOS row's ring, the output lines in
# a channel above them, and the PMOS array under the vdd strap.
set vss_strap {0.0 4.0}
set en_line {0.5 1.0}
set enb_line {1.4 1.9}
set ibias_line {2.3 2.8}
set ring_low {3.3 3.8}
set row_y 6.5
set ring_high {9.2 9.7}
set enb_bus {10.2 10.7}
set ibias_bus {11.1 11.6}
set vbdac_bus {12.0 12.5}
set pad_band {10.2 12.5}
set out_line(vbcg) {13.4 13.9}
set out_line(vbcs) {14.3 14.8}
set out_line(vba1) {15.2 15.7}
set vdd_x 2.0

# SWITCH ISLAND
# The enable inverter's PMOS and the vbdac pull-up in an n-well of their own, sources up to its tap
set island {3.0 10.2}
set island_tap [list [expr {[lindex $island 0] + 0.8}] [lindex $ring_high 0] [expr {[lindex $island 1] - 0.8}] [lindex $ring_high 1]]
rect nwell [lindex $island 0] [expr {$row_y - 2.2}] [lindex $island 1] [expr {[lindex $ring_high 1] + 0.6}]
well_tap {*}$island_tap
rect m1 [expr {$vdd_x - 0.3}] [lindex $ring_high 0] [lindex $island_tap 0] [lindex $ring_high 1]
stack 1 4 [expr {$vdd_x - 0.25}] [expr {[lindex $ring_high 0] + 0.05}] [expr {$vdd_x + 0.25}] [expr {[lindex $ring_high 1] - 0.05}]

set x 5.0
foreach {device drain_line} [list XMINVP $enb_bus XMOFFDAC $vbdac_bus] {
    lassign [fingers_of $device] count finger
    lassign [bias_mos bias_[string tolower $device] sg13_lv_pmos $x $row_y $count $finger [size $device l] -1] columns low high bar
    gate_drop $x $bar $en_line
    riser_to_tap [lindex $columns 0] $row_y $ring_high
    riser_to_line [lindex $columns 1] $row_y $drain_line
    set drain_x($device) [lindex $columns 1]
    set x [expr {$x + 2.4}]
}

# NMOS ROW
# From the left: the inverter's NMOS and the reference clamp, the reference pair, and the three
# replicas, each with its disable switch on its right.
set ring_left 11.6
set x [expr {$ring_left + 1.6}]
foreach {device gate drain_line} [list XMINVN $en_line $enb_bus XMOFFREF $enb_line $ibias_bus] {
    lassign [fingers_of $device] count finger
    lassign [bias_mos bias_[string tolower $device] sg13_lv_nmos $x $row_y $count $finger [size $device l] -1] columns low high bar
    gate_drop $x $bar $gate
    riser_to_tap [lindex $columns 0] $row_y $ring_high
    riser_to_line [lindex $columns 1] $row_y $drain_line
    set at($device) $x
    set x [expr {$x + 2.0}]
}
set enb_x [expr {$x - 0.2}]
set ibias_x [expr {$x + 1.0}]

# Reference pair: single-finger units of the 4 um long finger in the order D A B B A D, so the
# reference (A) and its copy (B) share one centroid. The units of each device are its fingers.
foreach device {XMREF XMMIR} {
    lassign [fingers_of $device] pair_count($device) pair_fingers($device)
    if {$pair_count($device) % 2} {error "$device: the common-centroid pair needs an even finger count"}
}
if {$pair_count(XMREF) != $pair_count(XMMIR) || $pair_fingers(XMREF) != $pair_fingers(XMMIR) || [size XMREF l] != [size XMMIR l]} {
    error "XMref and XMmir must be equal for a 1:1 common-centroid pair"
}
set pair_length [size XMREF l]
set pair_finger $pair_fingers(XMREF)
set kinds {dummy}
for {set k 0} {$k < $pair_count(XMREF) / 2} {incr k} {lappend kinds ref mir mir ref}
lappend kinds dummy
set pair_pitch [expr {$pair_length + 1.6}]
set x [expr {$x + 1.8 + $pair_pitch / 2.0}]
set k 0
foreach kind $kinds {
    lassign [bias_mos bias_pair$k sg13_lv_nmos $x $row_y 1 $pair_finger $pair_length -1] columns low high bar
    lassign $columns source drain
    if {$kind eq "dummy"} {
        lassign $bar x1 y1 x2 y2
        rect m2 [expr {$source - 0.1}] $y1 [expr {$drain + 0.1}] $high
        riser_to_tap $x $high $ring_high
    } else {
        gate_drop $x $bar $ibias_line
        riser_to_tap $source $row_y $ring_high
        riser_to_line $drain $row_y [expr {$kind eq "ref" ? $ibias_bus : $vbdac_bus}]
        set pair_right $x
    }
    set x [expr {$x + $pair_pitch}]
    incr k
}
set vbdac_x [expr {$x - $pair_pitch - 1.0}]

# Replicas: the RF devices' 4 um finger, fingers upright as in the core, gate contact on top and
# shorted to the drains on one Metal3 plate that rises to the pad of its output
set x [expr {$x - $pair_pitch / 2.0 + 1.2}]
set resistor_x [expr {$x + [size XRREPCG w] / 2.0}]
set resistor_y [expr {$row_y - 0.6}]
place bias_xrrepcg rppd $resistor_x $resistor_y w [size XRREPCG w] l [size XRREPCG l] bar 0 guard 0
bias_prefix bias_xrrepcg
set x [expr {$resistor_x + [size XRREPCG w] / 2.0 + 1.4}]
foreach {device switch net} {XMREPCG XMOFFCG vbcg XMREPCS XMOFFCS vbcs XMREPA1 XMOFFA1 vba1} {
    lassign [fingers_of $device] count finger
    set half [expr {$count / 2.0 * 0.51}]
    set x [expr {$x + $half}]
    lassign [bias_mos bias_[string tolower $device] sg13_lv_nmos $x $row_y $count $finger [size $device l] 1] columns low high bar
    set k 0
    foreach column $columns {
        if {$k % 2} {
            column_via 2 [expr {$column - 0.1}] [expr {$row_y + 0.3}] [expr {$row_y + 1.5}]
        } elseif {$device ne "XMREPCG"} {
            riser_to_tap $column $row_y $ring_low
        }
        incr k
    }
    lassign $bar x1 y1 x2 y2
    rect m2 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
    via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.045}] [expr {$x2 - 0.05}] [expr {$y2 - 0.045}] 0.0 0.0
    set plate_left [expr {$x - $half - 0.2}]
    rect m3 $plate_left [expr {$row_y + 0.2}] [expr {$x + $half + 0.2}] [expr {$y2 + 0.05}]

    # replica of M1: source on the head of its resistor
    if {$device eq "XMREPCG"} {
        lassign [head XRREPCG $resistor_x $resistor_y 1] hx1 hy1 hx2 hy2
        rect m2 $hx1 $hy1 [lindex $columns 0] $hy2
        lassign [head XRREPCG $resistor_x $resistor_y -1] hx1 hy1 hx2 hy2
        riser_to_tap $resistor_x $hy2 $ring_low
    }

    # disable switch, drain up to the pad
    set x [expr {$x + $half + 1.5}]
    lassign [fingers_of $switch] count finger
    lassign [bias_mos bias_[string tolower $switch] sg13_lv_nmos $x $row_y $count $finger [size $switch l] -1] columns low high bar
    gate_drop $x $bar $enb_line
    riser_to_tap [lindex $columns 0] $row_y $ring_high
    riser_to_line [lindex $columns 1] $row_y $pad_band
    rect m3 $plate_left [lindex $pad_band 0] [expr {[lindex $columns 1] + 0.3}] [lindex $pad_band 1]
    rect m3 $plate_left [expr {$row_y + 0.2}] [expr {$plate_left + 1.0}] [lindex $pad_band 1]
    set output_x($net) [expr {$plate_left + 0.6}]
    set x [expr {$x + 1.6}]
}
set ring_right [expr {$x + 0.4}]
set edge_x [expr {$ring_right + 2.0}]

ring $ring_left [lindex $ring_low 0] $ring_right [lindex $ring_high 1]

# Lines under the row and buses over it
line m3 0.0 [expr {$at(XMINVN) + 0.4}] $en_line
line m3 [expr {$at(XMOFFREF) - 0.5}] [expr {$ring_right - 0.3}] $enb_line
line m3 [expr {$ibias_x - 0.4}] [expr {$pair_right + 0.3}] $ibias_line
line m3 [expr {$drain_x(XMINVP) - 0.3}] [expr {$enb_x + 0.4}] $enb_bus
line m3 0.0 [expr {$pair_right + 2.5}] $ibias_bus
line m3 [expr {$drain_x(XMOFFDAC) - 0.3}] [expr {$vbdac_x + 0.4}] $vbdac_bus
column4 $enb_x $enb_line $enb_bus
column4 $ibias_x $ibias_line $ibias_bus

# Ring down to the vss strap at both ends
foreach x [list [expr {$ring_left + 0.25}] [expr {$ring_right - 0.25}]] {
    stack 1 5 [expr {$x - 0.15}] [expr {[lindex $ring_low 0] + 0.1}] [expr {$x + 0.15}] [expr {[lindex $ring_low 1] - 0.1}]
}

# PMOS ARRAY
# Two-finger units of the 2 um by 1 um finger sharing a drain, in rows of one generator device
# each. The units of every leg are dealt over positions that come in pairs mirrored through the
# array's centre, and the one leg with an odd number of units keeps the centre, so every leg's
# centroid is the array's. A dummy device closes each row at both ends.
set legs {XMDIODE XMLEGCG XMLEGCS XMLEGA1}
set leg_net [dict create XMDIODE vbdac XMLEGCG vbcg XMLEGCS vbcs XMLEGA1 vba1]
lassign [fingers_of XMDIODE] count unit_finger
set unit_length [size XMDIODE l]
set total 0
set odd {}
foreach leg $legs {
    lassign [fingers_of $leg] count finger
    if {$finger != $unit_finger || [size $leg l] != $unit_length} {error "$leg: every leg must use the diode's finger"}
    if {$count % 4 == 2} {
        if {$odd ne ""} {error "only one leg may have an odd number of two-finger units"}
        set odd $leg
    } elseif {$count % 4} {error "$leg: fingers must come in two-finger units"}
    set units($leg) [expr {$count / 2}]
    incr total $units($leg)
}
set rows 5
set per_row [expr {$total / $rows}]
if {$per_row * $rows != $total || $per_row % 2 == 0} {error "the array needs an odd count of units in each of $rows rows"}

set middle [expr {($total - 1) / 2}]
set place($middle) $odd
foreach leg $legs {
    set dealt($leg) 0
    set share($leg) [expr {($units($leg) - ($leg eq $odd)) / 2}]
}
for {set p 0} {$p < $middle} {incr p} {
    set best {}
    set lag -1e9
    foreach leg $legs {
        if {$dealt($leg) >= $share($leg)} continue
        set behind [expr {double($p + 1) * $share($leg) / $middle - $dealt($leg)}]
        if {$behind > $lag + 1e-9} {set lag $behind; set best $leg}
    }
    set place($p) $best
    set place([expr {$total - 1 - $p}]) $best
    incr dealt($best)
}

set unit_pitch [expr {$unit_length + 0.38}]
set fingers [expr {2 * $per_row}]
set main_half [expr {$fingers / 2.0 * $unit_pitch + 0.15}]
set dummy_half [expr {$unit_pitch + 0.15}]
set array_left 4.0
set left_x [expr {$array_left + $dummy_half}]
set main_x [expr {$left_x + $dummy_half + 0.8 + $main_half}]
set right_x [expr {$main_x + $main_half + 0.8 + $dummy_half}]
set array_right [expr {$right_x + $dummy_half}]
set row_pitch 6.4
set first_row [expr {[lindex $out_line(vba1) 1] + 4.0}]
set vbdac_riser [expr {$array_right + 1.6}]
set bus_names {vbdac vbcg vbcs vba1}

for {set r 0} {$r < $rows} {incr r} {
    set cy [expr {$first_row + $r * $row_pitch}]
    set gate_line($r) [list [expr {$cy - 1.34}] [expr {$cy - 1.04}]]
    set k 0
    foreach net $bus_names {
        set bus($r,$net) [list [expr {$cy + 1.6 + $k * 0.9}] [expr {$cy + 2.1 + $k * 0.9}]]
        incr k
    }
}

for {set r 0} {$r < $rows} {incr r} {
    set cy [expr {$first_row + $r * $row_pitch}]
    set source_bar [list [expr {$cy - 0.7}] [expr {$cy - 0.2}]]
    lassign [bias_mos bias_row$r sg13_lv_pmos $main_x $cy $fingers $unit_finger $unit_length -1] columns low high bar
    set k 0
    foreach column $columns {
        if {$k % 2 == 0} {
            via 2 [expr {$column - 0.1}] [expr {$cy - 0.65}] [expr {$column + 0.1}] [expr {$cy - 0.25}] 0.0 0.05
        } else {
            set leg $place([expr {$r * $per_row + $k / 2}])
            set net [dict get $leg_net $leg]
            riser_to_line $column [expr {$cy + 0.5}] $bus($r,$net)
        }
        incr k
    }

    # gate bar onto its vbdac line
    lassign $bar x1 y1 x2 y2
    line m3 $x1 $vbdac_riser $gate_line($r)
    for {set k 0} {$k < $fingers} {incr k 2} {
        set finger_x [expr {[lindex $columns $k] + $unit_pitch / 2.0}]
        via 2 [expr {$finger_x - 0.1}] [expr {$y1 + 0.045}] [expr {$finger_x + 0.1}] [expr {$y2 - 0.045}] 0.0 0.0
    }

    # dummies with every terminal on one Metal2 plate, down to the source bar
    foreach x [list $left_x $right_x] side {left right} {
        lassign [bias_mos bias_row${r}_$side sg13_lv_pmos $x $cy 2 $unit_finger $unit_length -1] columns low high bar
        rect m2 [expr {[lindex $columns 0] - 0.1}] [lindex $bar 1] [expr {[lindex $columns end] + 0.1}] [expr {$high - 0.03}]
        via 2 [expr {$x - 0.8}] [lindex $source_bar 0] [expr {$x + 0.8}] [lindex $source_bar 1] 0.0 0.0
    }
    line m3 [expr {$vdd_x - 0.4}] [expr {$right_x + $dummy_half}] $source_bar
    via 3 [expr {$vdd_x - 0.3}] [expr {[lindex $source_bar 0] + 0.05}] [expr {$vdd_x + 0.3}] [expr {[lindex $source_bar 1] - 0.05}] 0.05 0.0
}
column4 $vbdac_x $vbdac_bus $gate_line(0)
for {set r 0} {$r < $rows} {incr r} {
    line m3 [expr {$main_x - $main_half}] [expr {$vbdac_riser + 0.4}] $bus($r,vbdac)
    foreach band [list $gate_line($r) $bus($r,vbdac)] {
        via 3 [expr {$vbdac_riser - 0.3}] [expr {[lindex $band 0] + 0.05}] [expr {$vbdac_riser + 0.3}] [expr {[lindex $band 1] - 0.05}] 0.05 0.0
    }
}

# Leg buses out to their columns over the replicas, and each output out to the right edge
foreach net [lrange $bus_names 1 end] {
    set x $output_x($net)
    for {set r 0} {$r < $rows} {incr r} {
        line m3 [expr {$main_x - $main_half}] [expr {$x + 0.4}] $bus($r,$net)
    }
    column4 $x $pad_band $bus([expr {$rows - 1}],$net)
    for {set r 0} {$r < $rows - 1} {incr r} {
        via 3 [expr {$x - 0.3}] [expr {[lindex $bus($r,$net) 0] + 0.05}] [expr {$x + 0.3}] [expr {[lindex $bus($r,$net) 1] - 0.05}] 0.05 0.0
    }
    via 3 [expr {$x - 0.3}] [expr {[lindex $out_line($net) 0] + 0.05}] [expr {$x + 0.3}] [expr {[lindex $out_line($net) 1] - 0.05}] 0.05 0.0
    line m3 [expr {$x - 0.4}] $edge_x $out_line($net)
    pin $net m3 [expr {$edge_x - 1.0}] [lindex $out_line($net) 0] $edge_x [lindex $out_line($net) 1]
}

# N-well and its taps: one strip under the array and one over it
set last_row [expr {$first_row + ($rows - 1) * $row_pitch}]
set well_low [expr {$first_row - 3.0}]
set tap_low [list [expr {$first_row - 2.6}] [expr {$first_row - 2.1}]]
set top_bus [lindex $bus([expr {$rows - 1}],vba1) 1]
set tap_high [list [expr {$top_bus + 0.6}] [expr {$top_bus + 1.1}]]
set well_high [expr {[lindex $tap_high 1] + 0.5}]
rect nwell [expr {$array_left - 1.0}] $well_low [expr {$array_right + 0.6}] $well_high
well_tap $array_left [lindex $tap_low 0] [expr {$array_right - 0.2}] [lindex $tap_low 1]
well_tap $array_left [lindex $tap_high 0] [expr {$array_right - 0.2}] [lindex $tap_high 1]
rect m1 [expr {$vdd_x - 0.3}] [lindex $tap_low 0] $array_left [lindex $tap_low 1]
stack 1 3 [expr {$vdd_x - 0.25}] [expr {[lindex $tap_low 0] + 0.05}] [expr {$vdd_x + 0.25}] [expr {[lindex $tap_low 1] - 0.05}]
via 3 [expr {$vdd_x - 0.3}] [expr {[lindex $tap_low 0] + 0.05}] [expr {$vdd_x + 0.3}] [expr {[lindex $tap_low 1] - 0.05}] 0.05 0.0

# EDGES AND SUPPLY STRAPS
set top_y [expr {[lindex $tap_high 1] + 3.0}]
set vdd_strap [list [expr {$top_y - 3.6}] $top_y]
pin vss m5 0.0 [lindex $vss_strap 0] $edge_x [lindex $vss_strap 1]
pin vdd m5 0.0 [lindex $vdd_strap 0] $edge_x [lindex $vdd_strap 1]
rect m4 [expr {$vdd_x - 0.4}] [lindex $ring_high 0] [expr {$vdd_x + 0.4}] $top_y
via 4 [expr {$vdd_x - 0.3}] [expr {[lindex $vdd_strap 0] + 0.3}] [expr {$vdd_x + 0.3}] [expr {$top_y - 0.3}] 0.05 0.05
for {set x [expr {$array_left + 2.0}]} {$x < $array_right - 4.0} {set x [expr {$x + 6.0}]} {
    stack 1 5 [expr {$x - 0.3}] [expr {[lindex $tap_high 0] + 0.05}] [expr {$x + 0.3}] [expr {[lindex $tap_high 1] - 0.05}]
}

# Pins: ibias and en on the left edge, vbdac on the top edge near its right end, under the strap
pin ibias m3 0.0 [lindex $ibias_bus 0] 1.0 [lindex $ibias_bus 1]
pin en m3 0.0 [lindex $en_line 0] 1.0 [lindex $en_line 1]
set x [expr {$edge_x - 3.0}]
set vbdac_top [list [expr {$top_y - 1.0}] [expr {$top_y - 0.3}]]
rect m4 [expr {$vbdac_riser - 0.4}] [lindex $gate_line(0) 0] [expr {$vbdac_riser + 0.4}] [lindex $vbdac_top 1]
via 3 [expr {$vbdac_riser - 0.3}] [expr {[lindex $vbdac_top 0] + 0.05}] [expr {$vbdac_riser + 0.3}] [expr {[lindex $vbdac_top 1] - 0.05}] 0.05 0.0
line m3 [expr {$vbdac_riser - 0.4}] [expr {$x + 0.4}] $vbdac_top
pin vbdac m3 [expr {$x - 0.4}] [lindex $vbdac_top 0] [expr {$x + 0.4}] $top_y

# OUTPUT
writeall force
gds write lna_bias.gds
quit -noprompt
