# Drawing procedures shared by the block scripts (lna_core, lna_bias, lna_dac, lna): sizes read
# from a block's netlist, rectangles, vias and the kit's generator cells placed on their centres.
# Coordinates are in um. A script sets 'sizes' with read_sizes before it calls size.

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

# Sizes are read as text, and "80/20" in expr divides integers: return them as reals.
proc size {name key} {
    global sizes
    return [expr {double([dict get $sizes $name $key])}]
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
# 0.2 um column takes a 0.2 um via with no growth across and 0.05 along it. Magic cuts a TopVia1
# only in a box of 0.62 um and a TopVia2 in one of 1.9 um, and leaves a smaller box empty without
# a warning, so a smaller box is refused here.
proc via {level x1 y1 x2 y2 {gx -1} {gy -1}} {
    set grow [lindex {0 0.05 0.05 0.05 0.05 0.42 0.5} $level]
    set least [lindex {0 0.2 0.2 0.2 0.2 0.62 1.9} $level]
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error "via$level box [list $x1 $y1 $x2 $y2] holds no cut"
    }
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

# Via columns of a multi-finger device centred on (cx, cy): drains (odd columns) up to the upper
# bar, sources (even columns, the outer ones) down to the lower bar
proc columns {cx cy fingers} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [expr {$cx + ($k - $fingers / 2.0) * 0.51 - 0.1}]
        if {$k % 2} {
            column_via 2 $column [expr {$cy + 0.5}] [expr {$cy + 1.6}]
        } else {
            column_via 2 $column [expr {$cy - 1.5}] [expr {$cy - 0.5}]
        }
    }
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

proc pmos {name cx cy fingers finger_width} {
    place $name sg13_lv_pmos $cx $cy w $finger_width l 0.13 nf $fingers guard 0 \
        botc 0 topc 1 conn_gates 1
}

proc resistor {instance cx cy} {
    place [string tolower $instance] rppd $cx $cy w [size $instance w] l [size $instance l] bar 0 guard 0
}

# The generator clips a cap_cmim side over 30 um without failing, so such a unit is refused.
proc capacitor {instance cx cy} {
    if {[size $instance w] > 30.0 || [size $instance l] > 30.0} {error "$instance: cap_cmim sides stop at 30 um"}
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

proc tap {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect psc $x1 $y1 $x2 $y2
}

proc well_tap {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect nsc $x1 $y1 $x2 $y2
}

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
