# Run from build/layout/lna_dac: magic -dnull -noconsole -rcfile <kit magicrc> lna_dac.tcl
# Every size and the unit count of each leg come from netlist/lna_dac.spice. Coordinates are in
# um, with the origin at the block's lower left corner.

set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. netlist lna_dac.spice]

source [file join $here draw.tcl]
set sizes [read_sizes $netlist]

# UNIT CELLS OF EACH LEG
# The select net of every lna_dac_cell instance names its leg, so a unit written twice or left out
# of the netlist is drawn that way too.
proc leg_units {path} {
    set units [dict create]
    set inside 0
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set line [lindex [split $line ";\$"] 0]
        if {[regexp -nocase {^\.subckt\s+lna_dac\s} $line]} {set inside 1}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0}
        if {$inside && [llength $line] == 6 && [string tolower [lindex $line end]] eq "lna_dac_cell"} {
            dict lappend units [string tolower [lindex $line 2]] [lindex $line 0]
        }
    }
    close $file
    return $units
}
set units [leg_units $netlist]
set legs {sel3_b sel2_b sel1_b sel0_b en_b}
foreach net [dict keys $units] {
    if {$net ni $legs} {error "unit cell on an unknown select net $net"}
}
proc leg_count {leg} {
    global units
    return [expr {[dict exists $units $leg] ? [llength [dict get $units $leg]] : 0}]
}

# A generator device with its diffusion centred on (cx, cy), gate contact on top (side 1) or
# below (side -1). The generator puts its origin 0.095 um from the diffusion's centre, towards the
# contact.
set origin_box [dict create]
proc device {name type cx cy width length side args} {
    global origin_box
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $width l $length nf 1 guard 0 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] conn_gates 1 {*}$args
    set cell [instance list celldef $name]
    if {![dict exists $origin_box $cell]} {
        load $cell
        select top cell
        dict set origin_box $cell [box values]
        load lna_dac
    }
    lassign [dict get $origin_box $cell] x1 y1
    select cell $name
    set oy [expr {$cy + $side * 0.095}]
    move to [expr {round(($cx + $x1) / 0.005)}]i [expr {round(($oy + $y1) / 0.005)}]i
    select clear
}

# Column offset of a single-finger device's contacts from its gate centre
proc contact_x {length} {
    return [expr {$length / 2.0 + 0.19}]
}

# Rectangle in a unit's own frame: row A as drawn, row B turned half a circle about (cx, cy)
proc unit_rect {layer cx cy turn x1 y1 x2 y2} {
    set a [expr {$cx + $turn * $x1}]
    set b [expr {$cx + $turn * $x2}]
    set c [expr {$cy + $turn * $y1}]
    set d [expr {$cy + $turn * $y2}]
    rect $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

proc unit_via {level cx cy turn x1 y1 x2 y2 {gx 0} {gy 0.05}} {
    set a [expr {$cx + $turn * $x1}]
    set b [expr {$cx + $turn * $x2}]
    set c [expr {$cy + $turn * $y1}]
    set d [expr {$cy + $turn * $y2}]
    via $level [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}] $gx $gy
}

load lna_dac -silent
snap internal

# SIZES
set src_width [size XMSRC w]
set src_length [size XMSRC l]
set switch_width [size XMSW w]
set switch_length [size XMSW l]
set src_contact [contact_x $src_length]
set switch_contact [contact_x $switch_length]
# The switch's inner contact lies over the source's drain contact, so mid is one straight link.
set switch_x [expr {$src_contact - $switch_contact}]
set out_x [expr {$switch_x - $switch_contact}]

# FLOORPLAN
set strap 3.0
set height [expr {[size XCDEC w] + 1.2 + 2 * $strap + 2.8}]
set mid_y [expr {$height / 2.0}]
set track 0.7
set bus_half [expr {2 * $track + 0.15}]
set switch_low [expr {$bus_half + 1.0}]
set switch_high [expr {$switch_low + $switch_width}]
set src_low [expr {$switch_high + 0.7}]
set src_high [expr {$src_low + $src_width}]
set vbdac_bus [list [expr {$src_high + 0.9}] [expr {$src_high + 1.4}]]
set pitch 2.4

# Select buses in the array, en_b on top; each select output of the gates runs on its bus
set bus_order {en_b sel0_b sel1_b sel2_b sel3_b}
set k 0
foreach net $bus_order {
    set bus_y($net) [expr {$mid_y + (2 - $k) * $track}]
    incr k
}

# SELECT GATES AND ENABLE INVERTER
# One column per gate input: the PMOS above the channel, the NMOS below it, one Metal2 gate bar
# across. Inputs run from the left edge on Metal3 tracks above the select buses. The contacts stay
# on Metal1, since the generator's Metal2 strips on a 0.5 um finger are under the least area and
# too close to the gate pad.
set logic_x 2.5
set input_order {en code0 code1 code2 code3}
set k 0
foreach net $input_order {
    set input_y($net) [expr {$bus_y(en_b) + 0.9 + $k * $track}]
    incr k
}
set p_low [expr {$input_y(code3) + 0.15 + 0.5 + 0.365}]
set n_high [expr {$bus_y(sel3_b) - 0.15 - 0.5 - 0.365}]

proc gate_column {p_device n_device x} {
    global p_low n_high
    set p_width [size $p_device w]
    set n_width [size $n_device w]
    device [string tolower $p_device] sg13_lv_pmos $x [expr {$p_low + $p_width / 2.0}] $p_width [size $p_device l] -1 viasrc 0 viadrn 0
    device [string tolower $n_device] sg13_lv_nmos $x [expr {$n_high - $n_width / 2.0}] $n_width [size $n_device l] 1 viasrc 0 viadrn 0
    rect m2 [expr {$x - 0.1}] [expr {$n_high + 0.2}] [expr {$x + 0.1}] [expr {$p_low - 0.2}]
}

proc gate_input {net x} {
    global input_y input_end
    via 2 [expr {$x - 0.1}] [expr {$input_y($net) - 0.1}] [expr {$x + 0.1}] [expr {$input_y($net) + 0.1}] 0 0.05
    if {![info exists input_end($net)] || $input_end($net) < $x + 0.1} {
        set input_end($net) [expr {$x + 0.1}]
    }
}

# A contact column's Metal1 run up to the vdd rail (1) or down to the vss rail (-1)
proc to_rail {x side} {
    global p_low n_high p_rail n_rail
    if {$side > 0} {
        rect m1 [expr {$x - 0.13}] [expr {$p_low + 0.2}] [expr {$x + 0.13}] [lindex $p_rail 1]
    } else {
        rect m1 [expr {$x - 0.13}] [lindex $n_rail 0] [expr {$x + 0.13}] [expr {$n_high - 0.2}]
    }
}

set p_high [expr {$p_low + 1.0}]
foreach device {XMENP XMN0P XMN0Q XMN1P XMN1Q XMN2P XMN2Q XMN3P XMN3Q} {
    set p_high [expr {max($p_high, $p_low + [size $device w])}]
}
set n_low [expr {$n_high - 1.0}]
foreach device {XMENN XMN0A XMN0B XMN1A XMN1B XMN2A XMN2B XMN3A XMN3B} {
    set n_low [expr {min($n_low, $n_high - [size $device w])}]
}
set p_rail [list [expr {$p_high + 0.6}] [expr {$p_high + 1.1}]]
set n_rail [list [expr {$n_low - 1.1}] [expr {$n_low - 0.6}]]

# Enable inverter, drains out on the left to en_b
set x $logic_x
gate_column XMENP XMENN $x
gate_input en $x
set c [contact_x [size XMENP l]]
to_rail [expr {$x + $c}] 1
to_rail [expr {$x + $c}] -1
set p_mid [expr {$p_low + [size XMENP w] / 2.0}]
set n_mid [expr {$n_high - [size XMENN w] / 2.0}]
set riser [expr {$x - 0.8}]
rect m1 [expr {$riser - 0.15}] [expr {$p_mid - 0.15}] [expr {$x - $c + 0.13}] [expr {$p_mid + 0.15}]
rect m1 [expr {$riser - 0.15}] [expr {$n_mid - 0.15}] [expr {$x - $c + 0.13}] [expr {$n_mid + 0.15}]
via 1 [expr {$riser - 0.1}] [expr {$p_mid - 0.1}] [expr {$riser + 0.1}] [expr {$p_mid + 0.1}]
via 1 [expr {$riser - 0.1}] [expr {$n_mid - 0.1}] [expr {$riser + 0.1}] [expr {$n_mid + 0.1}]
rect m2 [expr {$riser - 0.1}] [expr {$n_mid - 0.15}] [expr {$riser + 0.1}] [expr {$p_mid + 0.15}]
via 2 [expr {$riser - 0.1}] [expr {$bus_y(en_b) - 0.1}] [expr {$riser + 0.1}] [expr {$bus_y(en_b) + 0.1}] 0 0.05
set output_start(en_b) [expr {$riser - 0.1}]

# nand of code_k and en: the en column (q, b) on the left, the code column (p, a) on the right.
# q and p share their sel drains between the columns, b and a their series node.
for {set bit 0} {$bit < 4} {incr bit} {
    set left [expr {$logic_x + 2.4 + $bit * 4.8}]
    set right [expr {$left + 2.2}]
    set q XMN${bit}Q
    set p XMN${bit}P
    set b XMN${bit}B
    set a XMN${bit}A
    gate_column $q $b $left
    gate_column $p $a $right
    gate_input en $left
    gate_input code$bit $right

    set cq [contact_x [size $q l]]
    set cp [contact_x [size $p l]]
    set cb [contact_x [size $b l]]
    set ca [contact_x [size $a l]]
    to_rail [expr {$left - $cq}] 1
    to_rail [expr {$right + $cp}] 1
    to_rail [expr {$left - $cb}] -1

    # sel: the PMOS drains joined between the columns, down to the select track
    set p_mid [expr {$p_low + min([size $q w], [size $p w]) / 2.0}]
    set middle [expr {($left + $right) / 2.0}]
    rect m1 [expr {$left + $cq - 0.13}] [expr {$p_mid - 0.15}] [expr {$right - $cp + 0.13}] [expr {$p_mid + 0.15}]
    via 1 [expr {$middle - 0.1}] [expr {$p_mid - 0.1}] [expr {$middle + 0.1}] [expr {$p_mid + 0.1}]
    set net sel${bit}_b
    rect m2 [expr {$middle - 0.1}] [expr {$bus_y($net) - 0.15}] [expr {$middle + 0.1}] [expr {$p_mid + 0.15}]
    via 2 [expr {$middle - 0.1}] [expr {$bus_y($net) - 0.1}] [expr {$middle + 0.1}] [expr {$bus_y($net) + 0.1}] 0 0.05
    set output_start($net) [expr {$middle - 0.1}]

    # series node of the NMOS stack
    set n_mid [expr {$n_high - min([size $b w], [size $a w]) / 2.0}]
    rect m1 [expr {$left + $cb - 0.13}] [expr {$n_mid - 0.15}] [expr {$right - $ca + 0.13}] [expr {$n_mid + 0.15}]

    # sel: the NMOS drain out to the right and up to the select track
    set riser [expr {$right + 0.8}]
    rect m1 [expr {$right + $ca - 0.13}] [expr {$n_mid - 0.15}] [expr {$riser + 0.15}] [expr {$n_mid + 0.15}]
    via 1 [expr {$riser - 0.1}] [expr {$n_mid - 0.1}] [expr {$riser + 0.1}] [expr {$n_mid + 0.1}]
    rect m2 [expr {$riser - 0.1}] [expr {$n_mid - 0.15}] [expr {$riser + 0.1}] [expr {$bus_y($net) + 0.15}]
    via 2 [expr {$riser - 0.1}] [expr {$bus_y($net) - 0.1}] [expr {$riser + 0.1}] [expr {$bus_y($net) + 0.1}] 0 0.05
}
set logic_right [expr {$logic_x + 2.4 + 3 * 4.8 + 2.2 + 1.2}]

# Gate rails: the n-well with its tap under the vdd rail, the substrate tap under the vss rail,
# both carried to their straps on Metal5
set well_left [expr {$logic_x - 1.6}]
rect nwell $well_left [expr {$p_low - 0.5}] $logic_right [expr {[lindex $p_rail 1] + 0.4}]
well_tap [expr {$well_left + 0.4}] [expr {[lindex $p_rail 0] + 0.1}] [expr {$logic_right - 0.4}] [expr {[lindex $p_rail 1] - 0.1}]
rect m1 [expr {$well_left + 0.3}] [lindex $p_rail 0] [expr {$logic_right - 0.3}] [lindex $p_rail 1]
tap [expr {$well_left + 0.4}] [expr {[lindex $n_rail 0] + 0.1}] [expr {$logic_right - 0.4}] [expr {[lindex $n_rail 1] - 0.1}]
rect m1 [expr {$well_left + 0.3}] [lindex $n_rail 0] [expr {$logic_right - 0.3}] [lindex $n_rail 1]
foreach x [list [expr {$logic_x + 1.2}] [expr {$logic_right - 3.0}]] {
    stack 1 5 [expr {$x - 0.5}] [expr {[lindex $p_rail 0] + 0.1}] [expr {$x + 0.5}] [expr {[lindex $p_rail 1] - 0.1}]
    rect m5 [expr {$x - 0.6}] [lindex $p_rail 0] [expr {$x + 0.6}] [expr {$height - 1.0}]
    stack 1 5 [expr {$x - 0.5}] [expr {[lindex $n_rail 0] + 0.1}] [expr {$x + 0.5}] [expr {[lindex $n_rail 1] - 0.1}]
    rect m5 [expr {$x - 0.6}] 1.0 [expr {$x + 0.6}] [lindex $n_rail 1]
}

# Input tracks from the left edge, with their pins
foreach net $input_order {
    set y $input_y($net)
    rect m3 0 [expr {$y - 0.15}] $input_end($net) [expr {$y + 0.15}]
    pin $net m3 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}

# UNIT ARRAY
# Two rows of unit cells, row B turned half a circle about the array's centre, so a unit and its
# image across the centre form a pair. Pairs go to the binary legs from the centre outwards, the
# 8-unit leg first, then the fixed leg. The odd units left over (the 1-unit leg and one fixed unit)
# take the centre column, and any free slot becomes a dummy. A dummy column closes each end.
set total 0
foreach leg $legs {incr total [leg_count $leg]}
set columns [expr {($total + 1) / 2}]
set first_x [expr {$logic_right + 5.0}]
set centre [expr {($columns + 1) / 2.0}]

set pairs {}
if {$columns % 2} {
    set centre_column [expr {($columns + 1) / 2}]
    set spare [list [list $centre_column 1] [list $centre_column -1]]
} else {
    set spare {}
}
for {set step 0} {$step < $columns} {incr step} {
    set low [expr {int(floor($centre - 0.5 - $step))}]
    set high [expr {$columns + 1 - $low}]
    if {$low < 1 || $low >= $high} continue
    lappend pairs [list [list $low 1] [list $high -1]] [list [list $high 1] [list $low -1]]
}
set slots [dict create]
set left_over {}
foreach leg $legs {
    set count [leg_count $leg]
    for {set k 0} {$k < $count / 2} {incr k} {
        set pairs [lassign $pairs pair]
        foreach slot $pair {dict set slots $slot $leg}
    }
    if {$count % 2} {lappend left_over $leg}
}
foreach pair $pairs {lappend spare {*}$pair}
foreach leg $left_over {
    set spare [lassign $spare slot]
    dict set slots $slot $leg
}

proc column_x {column} {
    global first_x pitch
    return [expr {$first_x + $column * $pitch}]
}

# One unit cell at column x, turned (-1) in row B. Leg "dummy" ties every terminal to vdd.
proc unit {name x turn leg} {
    global mid_y src_width src_length switch_width switch_length src_contact switch_contact
    global switch_x out_x switch_low switch_high src_low src_high vbdac_bus bus_y
    set src_y [expr {$mid_y + $turn * ($src_low + $src_high) / 2.0}]
    set switch_y [expr {$mid_y + $turn * ($switch_low + $switch_high) / 2.0}]
    device ${name}src sg13_lv_pmos $x $src_y $src_width $src_length $turn viagate 0
    device ${name}sw sg13_lv_pmos [expr {$x + $turn * $switch_x}] $switch_y $switch_width $switch_length [expr {-$turn}]

    # mid: source drain to switch source
    unit_rect m2 $x $mid_y $turn [expr {$src_contact - 0.1}] [expr {$switch_high - 0.3}] [expr {$src_contact + 0.1}] [expr {$src_low + 0.3}]

    # source to vdd on the Metal5 plate
    unit_via 2 $x $mid_y $turn [expr {-$src_contact - 0.1}] [expr {$src_low + 0.3}] [expr {0.1 - $src_contact}] [expr {$src_high - 0.3}]
    unit_via 3 $x $mid_y $turn [expr {-$src_contact - 0.1}] [expr {$src_low + 0.3}] [expr {0.1 - $src_contact}] [expr {$src_high - 0.3}]
    unit_via 4 $x $mid_y $turn [expr {-$src_contact - 0.1}] [expr {$src_low + 0.3}] [expr {0.1 - $src_contact}] [expr {$src_high - 0.3}]

    if {$leg eq "dummy"} {
        # source gate and drain onto the source column, switch gate and drain onto mid
        unit_rect m1 $x $mid_y $turn [expr {-$src_contact - 0.13}] [expr {$src_high - 0.3}] [expr {0.13 - $src_contact}] [expr {$src_high + 0.25}]
        unit_rect m2 $x $mid_y $turn [expr {-$src_contact - 0.1}] [expr {$src_low + 0.1}] [expr {$src_contact + 0.1}] [expr {$src_low + 0.3}]
        unit_rect m2 $x $mid_y $turn [expr {$out_x - 0.1}] [expr {$switch_high - 0.3}] [expr {$src_contact + 0.1}] [expr {$switch_high - 0.1}]
        unit_rect m2 $x $mid_y $turn [expr {$out_x - 0.1}] [expr {$switch_low - 0.32}] [expr {$src_contact + 0.1}] [expr {$switch_low + 0.3}]
        return
    }

    # switch drain onto the vba2 band
    unit_via 2 $x $mid_y $turn [expr {$out_x - 0.1}] [expr {$switch_low + 0.3}] [expr {$out_x + 0.1}] [expr {$switch_high - 0.3}]
    unit_via 3 $x $mid_y $turn [expr {$out_x - 0.1}] [expr {$switch_low + 0.3}] [expr {$out_x + 0.1}] [expr {$switch_high - 0.3}]

    # source gate up to vbdac, switch gate down to its select bus. The source's gate pad is left on
    # Metal1: the generator's Metal2 pad over a 1 um gate comes within 0.15 um of the contact strips.
    unit_via 1 $x $mid_y $turn -0.1 [expr {$src_high + 0.12}] 0.1 [expr {$src_high + 0.32}] 0.05 0.005
    unit_rect m2 $x $mid_y $turn -0.1 [expr {$src_high + 0.12}] 0.1 [lindex $vbdac_bus 1]
    unit_via 2 $x $mid_y $turn -0.1 [expr {[lindex $vbdac_bus 0] + 0.1}] 0.1 [expr {[lindex $vbdac_bus 1] - 0.1}]
    set bus [expr {$turn * ($bus_y($leg) - $mid_y)}]
    unit_rect m2 $x $mid_y $turn [expr {$switch_x - 0.1}] [expr {$bus - 0.15}] [expr {$switch_x + 0.1}] [expr {$switch_low - 0.2}]
    unit_via 2 $x $mid_y $turn [expr {$switch_x - 0.1}] [expr {$bus - 0.1}] [expr {$switch_x + 0.1}] [expr {$bus + 0.1}]
}

for {set column 0} {$column <= $columns + 1} {incr column} {
    foreach turn {1 -1} {
        set leg dummy
        if {[dict exists $slots [list $column $turn]]} {set leg [dict get $slots [list $column $turn]]}
        set row [expr {$turn > 0 ? "a" : "b"}]
        unit unit${row}${column} [column_x $column] $turn $leg
    }
}
set array_left [expr {[column_x 0] - $pitch / 2.0}]
set array_right [expr {[column_x [expr {$columns + 1}]] + $pitch / 2.0}]

# Well over both rows, tapped along each end
set well_half [expr {$src_high + 0.5}]
rect nwell [expr {$array_left - 1.3}] [expr {$mid_y - $well_half}] [expr {$array_right + 1.3}] [expr {$mid_y + $well_half}]
foreach x [list [expr {$array_left - 0.6}] [expr {$array_right + 0.6}]] {
    well_tap [expr {$x - 0.15}] [expr {$mid_y - $src_high}] [expr {$x + 0.15}] [expr {$mid_y + $src_high}]
    foreach turn {1 -1} {
        set y [expr {$mid_y + $turn * ($src_low + $src_high) / 2.0}]
        stack 1 5 [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
    }
}

# vdd plate on Metal5 over both rows, up to the vdd strap
rect m5 [expr {$array_left - 1.0}] [expr {$mid_y - $src_high}] [expr {$array_right + 1.0}] [expr {$height - 1.0}]

# vba2 bands on Metal4 over the switch rows, joined past the right end
set vba2_x [expr {$array_right + 2.0}]
foreach turn {1 -1} {
    set y1 [expr {$mid_y + $turn * ($switch_low + 0.2)}]
    set y2 [expr {$mid_y + $turn * ($switch_high - 0.2)}]
    rect m4 [expr {[column_x 1] - 0.5}] [expr {min($y1, $y2)}] [expr {$vba2_x + 0.6}] [expr {max($y1, $y2)}]
}
rect m4 [expr {$vba2_x - 0.6}] [expr {$mid_y - $switch_high + 0.2}] [expr {$vba2_x + 0.6}] [expr {$mid_y + $switch_high - 0.2}]

# vbdac buses over the source gates, joined on Metal4 past the left end
set vbdac_x [expr {$array_left - 2.2}]
foreach turn {1 -1} {
    set y1 [expr {$mid_y + $turn * [lindex $vbdac_bus 0]}]
    set y2 [expr {$mid_y + $turn * [lindex $vbdac_bus 1]}]
    rect m3 [expr {$vbdac_x - 0.4}] [expr {min($y1, $y2)}] [expr {[column_x [expr {$columns + 1}]] + 0.3}] [expr {max($y1, $y2)}]
    via 3 [expr {$vbdac_x - 0.3}] [expr {min($y1, $y2) + 0.1}] [expr {$vbdac_x + 0.3}] [expr {max($y1, $y2) - 0.1}]
}
rect m4 [expr {$vbdac_x - 0.4}] [expr {$mid_y - [lindex $vbdac_bus 1]}] [expr {$vbdac_x + 0.4}] [expr {$mid_y + [lindex $vbdac_bus 1]}]

# Select buses from the gates across the array; en_b goes on to XMoff
set off_x [expr {$vba2_x + 2.9}]
foreach net $bus_order {
    set end [expr {$net eq "en_b" ? $off_x + 0.3 : [column_x $columns] + 0.8}]
    rect m3 $output_start($net) [expr {$bus_y($net) - 0.15}] $end [expr {$bus_y($net) + 0.15}]
}

# REPLICA AND DISCHARGE
# XMrep is one finger of M4 as the core draws it (4 um, upright), with XMoff on its left, both in
# one substrate ring. Drains on the left contacts, sources on the right.
set rep_x [expr {$off_x + 2.2}]
set rep_width [size XMREP w]
set off_width [size XMOFF w]
set off_y [expr {$bus_y(en_b) - 1.2 - $off_width / 2.0}]
device xmrep sg13_lv_nmos $rep_x $mid_y $rep_width [size XMREP l] -1
device xmoff sg13_lv_nmos $off_x $off_y $off_width [size XMOFF l] 1
set rep_contact [contact_x [size XMREP l]]
set off_contact [contact_x [size XMOFF l]]
set rep_low [expr {$mid_y - $rep_width / 2.0}]

set ring [list [expr {$off_x - 1.6}] [expr {$rep_low - 1.7}] [expr {$rep_x + 1.6}] [expr {$mid_y + $rep_width / 2.0 + 1.2}]]
lassign $ring x1 y1 x2 y2
tap $x1 $y1 $x2 [expr {$y1 + 0.5}]
tap $x1 [expr {$y2 - 0.5}] $x2 $y2
tap $x1 $y1 [expr {$x1 + 0.5}] $y2
tap [expr {$x2 - 0.5}] $y1 $x2 $y2

# sources onto the ring
rect m1 [expr {$rep_x + $rep_contact - 0.13}] [expr {$mid_y - 0.3}] [expr {$x2 - 0.1}] [expr {$mid_y + 0.3}]
rect m1 [expr {$off_x + $off_contact - 0.13}] [expr {$y1 + 0.1}] [expr {$off_x + $off_contact + 0.13}] [expr {$off_y}]

# replica gate onto its drain, over the gate pad's neck
rect m2 [expr {$rep_x - $rep_contact - 0.1}] [expr {$rep_low - 0.32}] [expr {$rep_x - $rep_contact + 0.1}] [expr {$rep_low + 0.3}]
rect m2 [expr {$rep_x - $rep_contact - 0.1}] [expr {$rep_low - 0.32}] [expr {$rep_x + 0.1}] [expr {$rep_low - 0.075}]

# discharge gate up to en_b
rect m2 [expr {$off_x - 0.1}] [expr {$off_y + $off_width / 2.0 + 0.2}] [expr {$off_x + 0.1}] [expr {$bus_y(en_b) + 0.15}]
via 2 [expr {$off_x - 0.1}] [expr {$bus_y(en_b) - 0.1}] [expr {$off_x + 0.1}] [expr {$bus_y(en_b) + 0.1}] 0 0.05

# drains onto a Metal4 bar from the array's vba2 join
set bar [list [expr {$mid_y - 1.2}] [expr {$mid_y - 0.4}]]
foreach x [list [expr {$off_x - $off_contact}] [expr {$rep_x - $rep_contact}]] y [list $off_y $mid_y] {
    foreach level {2 3} {
        via $level [expr {$x - 0.1}] [expr {min($y, [lindex $bar 0]) + 0.0}] [expr {$x + 0.1}] [expr {max($y, [lindex $bar 1])}] 0 0.05
    }
}
rect m4 [expr {$vba2_x - 0.6}] [lindex $bar 0] [expr {$rep_x + 1.0}] [lindex $bar 1]

# ring down to the vss strap
set x [expr {($x1 + $x2) / 2.0}]
stack 1 4 [expr {$x - 0.5}] [expr {$y1 + 0.1}] [expr {$x + 0.5}] [expr {$y1 + 0.4}]
rect m4 [expr {$x - 0.6}] 1.0 [expr {$x + 0.6}] [expr {$y1 + 0.45}]
via 4 [expr {$x - 0.5}] 1.2 [expr {$x + 0.5}] 2.0

# DECAP
# Top plate on vba2 through a TopMetal1 strap to the replica's bar, bottom plate on the vss strap
set cap_side [size XCDEC w]
set cap_reach [expr {$cap_side / 2.0 + 0.6}]
set cap_x [expr {$x2 + 1.6 + 1.0 + $cap_reach}]
set width [expr {$cap_x + $cap_reach + 1.0}]
capacitor XCDEC $cap_x $mid_y

set x [expr {$rep_x + 1.0}]
set y [expr {$mid_y + $rep_width / 2.0 + 2.2}]
rect m4 [expr {$x - 0.6}] [lindex $bar 0] [expr {$x + 0.6}] [expr {$y + 0.6}]
via 4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
via 5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
rect m6 [expr {$x - 0.92}] [expr {$y - 0.92}] [expr {$cap_x - $cap_reach + 3.0}] [expr {$y + 0.92}]

# EDGES AND PINS
# vss strap along the bottom with a gap over the vbdac pin; the decap's bottom plate joins the
# pieces on either side.
set vbdac_pin [expr {$width - 4.0}]
rect m5 [expr {$cap_x - $cap_reach + 0.5}] [expr {$strap - 0.5}] [expr {$vbdac_pin - 1.6}] [expr {$mid_y - $cap_reach + 0.5}]
rect m5 [expr {$vbdac_pin + 1.6}] [expr {$strap - 0.5}] [expr {$cap_x + $cap_reach - 0.5}] [expr {$mid_y - $cap_reach + 0.5}]
pin vss m5 0 0 [expr {$vbdac_pin - 1.6}] $strap
pin vss m5 [expr {$vbdac_pin + 1.6}] 0 $width $strap
pin vdd m5 0 [expr {$height - $strap}] $width $height

# vbdac: the lower bus along the bottom of the block and down to its pin
set y [expr {$mid_y - [lindex $vbdac_bus 1]}]
rect m3 [column_x [expr {$columns + 1}]] $y [expr {$vbdac_pin + 0.5}] [expr {$y + 0.5}]
rect m3 [expr {$vbdac_pin - 0.5}] 0 [expr {$vbdac_pin + 0.5}] [expr {$y + 0.5}]
pin vbdac m3 [expr {$vbdac_pin - 0.5}] 0 [expr {$vbdac_pin + 0.5}] 1.0

# vba2: from the replica's drain under the decap to the right edge
set x [expr {$rep_x - $rep_contact - 0.1}]
rect m3 $x [lindex $bar 0] $width [lindex $bar 1]
pin vba2 m3 [expr {$width - 1.0}] [lindex $bar 0] $width [lindex $bar 1]

# CELL NAMES
# Generator cells take the block's prefix, so the macro can load every block's cells together.
foreach cell [cellname list allcells] {
    if {$cell ne "lna_dac" && $cell ne "(UNNAMED)" && ![string match dac_* $cell]} {
        cellname rename $cell dac_$cell
    }
}

# OUTPUT
puts "lna_dac: [format %.2f $width] um by [format %.2f $height] um"
save lna_dac
writeall force
gds write lna_dac.gds
quit -noprompt
