# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> lna_core.tcl
# Every size comes from netlist/lna_core.spice, so the drawing and the schematic LVS compares
# it with are one list. Coordinates are in um, with the centre of the M1/M2 row at the origin.

set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. netlist lna_core.spice]

# NETLIST SIZES
proc read_sizes {path} {
    set sizes [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set line [lindex [split $line ";\$"] 0]
        if {![regexp -nocase {^x} $line]} continue
        set name [string toupper [lindex $line 0]]
        set values [dict create]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=([0-9.eE+-]+)u?$} $word -> key value]} {
                dict set values $key $value
            }
        }
        dict set sizes $name $values
    }
    close $file
    return $sizes
}
set sizes [read_sizes $netlist]

proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

# Instances written as repeated units (XCDC1, XCDC2 or XCC1A, XCC1B), in netlist order
proc unit_names {prefix} {
    global sizes
    set found {}
    foreach name [dict keys $sizes] {
        if {[regexp "^${prefix}(\[0-9\]+|\[A-Z\])\$" $name]} {lappend found $name}
    }
    if {![llength $found]} {error "no units of $prefix in the netlist"}
    foreach name $found {
        if {[size $name w] != [size [lindex $found 0] w] || [size $name l] != [size [lindex $found 0] l]} {
            error "$prefix units differ in size: LVS merges only equal units"
        }
    }
    return $found
}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A via with its two metals grown around it (gx, gy). The via box holds 0.005 of enclosure, so a
# 0.2 um column takes a 0.2 um via with no growth across and 0.05 along it.
proc via {level x1 y1 x2 y2 {gx -1} {gy -1}} {
    set grow [lindex {0 0.05 0.05 0.05 0.05 0.42 0.5} $level]
    if {$gx < 0} {set gx $grow}
    if {$gy < 0} {set gy $grow}
    foreach metal [list m$level m[expr {$level + 1}]] {
        rect $metal [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

# Vias from metal..to metal on one rectangle
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# A via on a 0.2 um Metal2 column, from y1 to y2
proc column_via {level x y1 y2} {
    via $level $x $y1 [expr {$x + 0.2}] $y2 0 0.05
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# A generator cell placed on its centre
proc place {name type cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round(($cx - ($x2 - $x1) / 2.0) / 0.005)}]i [expr {round(($cy - ($y2 - $y1) / 2.0) / 0.005)}]i
    select clear
}

proc nmos {name cx cy fingers finger_width guard} {
    place $name sg13_lv_nmos $cx $cy w $finger_width l 0.13 nf $fingers guard $guard \
        botc 1 topc 0 conn_gates 1
}

proc resistor {instance cx cy} {
    place [string tolower $instance] rppd $cx $cy w [size $instance w] l [size $instance l] bar 0 guard 0
}

proc capacitor {instance cx cy} {
    place [string tolower $instance] cap_cmim $cx $cy w [size $instance w] l [size $instance l]
}

# Head of a straight rppd: its Metal2 pad, top (+1) or bottom (-1)
proc head {instance cx cy side} {
    set half [expr {[size $instance w] / 2.0 - 0.07}]
    set inner [expr {[size $instance l] / 2.0 + 0.055}]
    set outer [expr {[size $instance l] / 2.0 + 0.425}]
    if {$side > 0} {
        return [list [expr {$cx - $half}] [expr {$cy + $inner}] [expr {$cx + $half}] [expr {$cy + $outer}]]
    }
    return [list [expr {$cx - $half}] [expr {$cy - $outer}] [expr {$cx + $half}] [expr {$cy - $inner}]]
}

# Unit capacitors in rows of a given length, left to right and then downwards, with neighbouring
# plates joined: bottom plates on Metal5, top plates on TopMetal1
proc capacitors {instances columns x0 y0 pitch_x pitch_y} {
    set half [expr {[size [lindex $instances 0] w] / 2.0}]
    set bottom [expr {$half + 0.6}]
    set top [expr {$half - 0.2}]
    set places {}
    set k 0
    foreach instance $instances {
        set x [expr {$x0 + ($k % $columns) * $pitch_x}]
        set y [expr {$y0 - ($k / $columns) * $pitch_y}]
        capacitor $instance $x $y
        lappend places [list $x $y]
        incr k
    }
    foreach place $places {
        lassign $place x y
        foreach other $places {
            lassign $other u v
            if {abs($u - $x - $pitch_x) < 0.01 && abs($v - $y) < 0.01} {
                rect m5 [expr {$x + $bottom}] [expr {$y - $half / 2}] [expr {$u - $bottom}] [expr {$y + $half / 2}]
                rect m6 [expr {$x + $top}] [expr {$y - $half / 2}] [expr {$u - $top}] [expr {$y + $half / 2}]
            }
            if {abs($u - $x) < 0.01 && abs($y - $v - $pitch_y) < 0.01} {
                rect m5 [expr {$x - $half / 2}] [expr {$v + $bottom}] [expr {$x + $half / 2}] [expr {$y - $bottom}]
                rect m6 [expr {$x - $half / 2}] [expr {$v + $top}] [expr {$x + $half / 2}] [expr {$y - $top}]
            }
        }
    }
}

load lna_core -silent
snap internal

# CAPACITOR PITCH
set unit [size XCDC1 w]
set pitch [expr {$unit + 2.8}]
set reach [expr {$unit / 2.0 + 0.6}]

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

# SUBSTRATE RING AND STRAPS
proc tap {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect psc $x1 $y1 $x2 $y2
}
tap [expr {-$ring_x}] -3.2 $ring_x -2.7
tap [expr {-$ring_x}] 2.7 $ring_x 3.2
tap [expr {-$ring_x}] -3.2 [expr {0.5 - $ring_x}] 3.2
tap [expr {$ring_x - 0.5}] -3.2 $ring_x 3.2
rect m3 [expr {-$ring_x}] [lindex $vss_strap 0] $ring_x [lindex $vss_strap 1]
foreach side {-1 1} {
    set edge [expr {$side * ($ring_x - 0.25)}]
    stack 1 3 [expr {$edge - 0.15}] [expr {[lindex $vss_strap 0] + 0.1}] [expr {$edge + 0.15}] [expr {[lindex $vss_strap 1] - 0.1}]
}
rect m4 [expr {1.0 - $ring_x}] [lindex $rfin_strap 0] [expr {$ring_x - 1.0}] [lindex $rfin_strap 1]
set bus_x [expr {$ring_x - 0.5}]
rect m3 [expr {-$bus_x}] [lindex $d2_bus 0] $bus_x [lindex $d2_bus 1]
rect m3 [expr {-$bus_x}] [lindex $d1_bus 0] $bus_x [lindex $d1_bus 1]
rect m3 [expr {-$bus_x}] [lindex $g2_bus 0] 74.5 [lindex $g2_bus 1]
rect m3 [expr {-$bus_x - 20.0}] [lindex $vbcg_bus 0] $bus_x [lindex $vbcg_bus 1]

# EDGES AND SUPPLY STRAPS
set edge_x 120.0
# Straps stay under 5 um wide, or TopMetal2 wants 5 um between them.
set vss_low {-80.0 -75.2}
set vdd_strap {64.0 68.8}
set vss_high {71.0 75.8}
pin vss m7 [expr {-$edge_x}] [lindex $vss_low 0] $edge_x [lindex $vss_low 1]
pin vdd m7 [expr {-$edge_x}] [lindex $vdd_strap 0] $edge_x [lindex $vdd_strap 1]
rect m7 [expr {-$edge_x}] [lindex $vss_high 0] $edge_x [lindex $vss_high 1]

# Metal4 down or up to a TopMetal2 strap, landing at y1..y2
proc to_strap {x y_from y1 y2} {
    rect m4 [expr {$x - 1.1}] [expr {min($y_from, $y1)}] [expr {$x + 1.1}] [expr {max($y_from, $y2)}]
    stack 4 7 [expr {$x - 1.0}] [expr {$y1 + 0.6}] [expr {$x + 1.0}] [expr {$y2 - 0.6}]
}

# A resistor head up to metal 'to'. The pads grow away from the body to keep the minimum area
# of a narrow head.
proc head_via {instance cx cy side {to 3}} {
    lassign [head $instance $cx $cy $side] x1 y1 x2 y2
    if {$side > 0} {set y2 [expr {$y2 + 0.3}]} else {set y1 [expr {$y1 - 0.3}]}
    for {set level 2} {$level < $to} {incr level} {
        via $level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Metal3 from y_from up to the vdd strap, with its stack under the strap
proc to_vdd {x y_from} {
    global vdd_strap
    rect m3 [expr {$x - 1.5}] $y_from [expr {$x + 1.5}] [lindex $vdd_strap 1]
    stack 3 7 [expr {$x - 1.2}] [expr {[lindex $vdd_strap 0] + 0.6}] [expr {$x + 1.2}] [expr {[lindex $vdd_strap 1] - 0.6}]
}

# Both vss straps joined at the edges
foreach side {-1 1} {
    set x [expr {$side * ($edge_x - 3.0)}]
    to_strap $x [lindex $vss_high 1] [lindex $vss_low 0] [lindex $vss_low 1]
    to_strap $x [lindex $vss_low 0] [lindex $vss_high 0] [lindex $vss_high 1]
}

# Row ring down to the low vss strap
foreach side {-1 1} {
    set x [expr {$side * ($ring_x + 1.0)}]
    rect m1 [expr {min($side * $ring_x, $x + $side * 0.6)}] -2.5 [expr {max($side * $ring_x, $x + $side * 0.6)}] -1.0
    stack 1 4 [expr {$x - 0.4}] -2.3 [expr {$x + 0.4}] -1.2
    to_strap $x -1.2 [lindex $vss_low 0] [lindex $vss_low 1]
}

# GATE-SIDE CAPACITORS
# Cdc under the row, CG to its left and CS to its right
set cap_y [expr {[lindex $vbcg_bus 0] - 7.4 - $reach}]
set top_plate [expr {$unit / 2.0 - 0.2}]
capacitors [unit_names XCDC] 3 [expr {-$pitch}] $cap_y $pitch $pitch
capacitors [unit_names XCG] 1 [expr {-2 * $pitch}] $cap_y $pitch $pitch
capacitors [unit_names XCS] 1 [expr {2 * $pitch}] $cap_y $pitch $pitch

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

# vbcg: bus end up to TopMetal1 and down onto CG
set x [expr {-2 * $pitch}]
stack 3 5 [expr {$x - 2.0}] [expr {[lindex $vbcg_bus 0] + 0.3}] [expr {$x + 2.0}] [expr {[lindex $vbcg_bus 1] - 0.3}]
via 5 [expr {$x - 1.5}] [expr {[lindex $vbcg_bus 0] + 0.5}] [expr {$x + 1.5}] [expr {[lindex $vbcg_bus 1] - 0.5}]
rect m6 [expr {$x - 2.0}] [expr {$cap_y + $top_plate - 1.0}] [expr {$x + 2.0}] [expr {[lindex $vbcg_bus 1] - 0.08}]
pin vbcg m6 [expr {$x - 2.0}] -14.0 [expr {$x + 2.0}] -12.0

# CG and CS bottom plates down to vss
foreach x [list [expr {-2 * $pitch}] [expr {2 * $pitch}]] {
    set low [lindex $vss_low 0]
    rect m5 [expr {$x - 8.0}] [expr {$low + 1.0}] [expr {$x + 8.0}] [expr {$cap_y - $pitch - $reach + 1.0}]
    stack 5 7 [expr {$x - 7.0}] [expr {$low + 0.9}] [expr {$x + 7.0}] [expr {[lindex $vss_low 1] - 0.9}]
}

# FEEDBACK AND CS BIAS
# Rf stands beside the row from the g2 bus to fb, Cf sits on its right under CC2, and Rbg drops
# from the g2 bus to vbcs on CS's top plate.
set x [expr {$ring_x + 3.2}]
set y [expr {([lindex $g2_bus 0] + [lindex $g2_bus 1]) / 2.0 + [size XRF l] / 2.0 + 0.24}]
resistor XRF $x $y
head_via XRF $x $y -1
lassign [head_via XRF $x $y 1 5] x1 y1 x2 y2
set cf_unit [size XCF1 w]
set cf_reach [expr {$cf_unit / 2.0 + 0.6}]
set cc_y [expr {[lindex $d1_bus 1] + 2.0 + $reach}]
set cf_y [expr {$cc_y - $reach - 1.55 - $cf_reach}]
set cf_x 72.0
capacitors [unit_names XCF] 2 $cf_x $cf_y [expr {$cf_unit + 2.8}] [expr {$cf_unit + 2.8}]
rect m5 [expr {$x1 - 0.1}] [expr {$y1 - 0.2}] [expr {$cf_x - $cf_reach + 1.0}] [expr {$y2 + 0.2}]
rect m6 [expr {$cf_x - 2.0}] [expr {$cf_y + $cf_unit / 2.0 - 1.0}] [expr {$cf_x + 2.0}] [expr {$cc_y - $top_plate + 0.6}]

set x 73.0
set y [expr {([lindex $g2_bus 0] + [lindex $g2_bus 1]) / 2.0 - [size XRBG l] / 2.0 - 0.24}]
resistor XRBG $x $y
head_via XRBG $x $y 1
lassign [head_via XRBG $x $y -1 5] x1 y1 x2 y2
rect m5 [expr {$x - 0.7}] [expr {$y1 - 1.8}] [expr {$x + 0.7}] [expr {$y2 + 0.05}]
via 5 [expr {$x - 0.6}] [expr {$y1 - 1.7}] [expr {$x + 0.6}] [expr {$y1 - 0.7}]
set cs_right [expr {2 * $pitch + $top_plate}]
pin vbcs m6 [expr {$cs_right - 0.4}] [expr {$y1 - 5.0}] [expr {$x + 1.02}] [expr {$y1 - 0.28}]

# COUPLING CAPACITORS
set cc_inner [expr {$pitch / 2.0 + 2.2}]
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
set amp_x [expr {$cc_inner + $pitch}]
set amp_y [expr {$cc_y + $reach + 7.1}]
set load_y [expr {$amp_y + 9.5}]
set feed_y [expr {$amp_y + 5.5}]
proc amplifier {device load feed feed_pin out side} {
    global amp_x amp_y load_y feed_y cc_y reach vss_high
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
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [expr {$cx + ($k - $fingers / 2.0) * 0.51 - 0.1}]
        if {$k % 2} {
            column_via 2 $column [expr {$cy + 0.5}] [expr {$cy + 1.6}]
        } else {
            column_via 2 $column [expr {$cy - 1.5}] [expr {$cy - 0.5}]
        }
    }
    rect m3 [expr {$cx - $half - 2.4}] [expr {$cy - 1.6}] [expr {$cx + $half + 2.4}] [expr {$cy - 0.4}]
    pin $out m3 [expr {$cx - $half - 0.2}] [expr {$cy + 0.4}] [expr {$cx + $half + 0.2}] [expr {$cy + 1.7}]

    # ring onto the source strap, and out to the high vss strap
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

    # bias feed from its pin down onto the bottom plate
    set x [expr {$cx - $side * 10.0}]
    resistor $feed $x $feed_y
    lassign [head_via $feed $x $feed_y -1 5] x1 y1 x2 y2
    rect m5 [expr {$x - 1.0}] [expr {$plate - 1.0}] [expr {$x + 1.0}] [expr {$y2 + 0.05}]
    lassign [head_via $feed $x $feed_y 1] x1 y1 x2 y2
    pin $feed_pin m3 [expr {$x - 1.0}] [expr {$y1 - 0.05}] [expr {$x + 1.0}] [expr {$y2 + 1.5}]
}
amplifier XM3 XR3 XRB1 vba1 outn -1
amplifier XM4 XR4 XRB2 vba2 outp 1

# PATH LOADS
# R1 and R2 over the outer coupling units, from their top plates up to vdd
foreach {load side} {XR1 -1 XR2 1} {
    set x [expr {$side * ($cc_inner + 2 * $pitch)}]
    resistor $load $x $load_y
    lassign [head_via $load $x $load_y -1] x1 y1 x2 y2
    set plate [expr {$cc_y + $reach}]
    rect m3 [expr {$x - 1.5}] [expr {$plate + 0.6}] [expr {$x + 1.5}] $y2
    stack 3 6 [expr {$x - 1.2}] [expr {$plate + 1.1}] [expr {$x + 1.2}] [expr {$plate + 2.4}]
    rect m6 [expr {$x - 1.8}] [expr {$plate - 1.4}] [expr {$x + 1.8}] [expr {$plate + 2.82}]
    lassign [head_via $load $x $load_y 1] x1 y1 x2 y2
    to_vdd $x $y1
}

# OUTPUT
save lna_core
gds write lna_core.gds
quit -noprompt
