# Run from build/layout/lna: magic -dnull -noconsole -rcfile <kit magicrc> lna.tcl
# The macro places the three drawn blocks as make layout saved them, in build/layout/<block>, and
# wires the nets between them. The core keeps its own coordinates. The bias block sits to the
# core's left with the DAC above it, both across a channel from the core's left edge, where every
# bias and control pin of the core lies.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
foreach block {lna_core lna_bias lna_dac} {
    addpath [file normalize [file join [pwd] .. $block]]
}

# BLOCK OUTLINES AND PINS
proc outline {cell} {
    load $cell
    select top cell
    return [box values]
}

proc pin_box {cell net} {
    load $cell
    select top cell
    if {[catch {findlabel $net}]} {error "$cell has no pin $net"}
    return [box values]
}

set blocks {lna_core lna_bias lna_dac}
foreach block $blocks {
    set box($block) [outline $block]
}
foreach {block nets} {
    lna_core {vbcg vbcs vba1 vba2 lg_n lg bp rfin outp outn vss vdd}
    lna_bias {ibias en vbcg vbcs vba1 vbdac vss vdd}
    lna_dac {code0 code1 code2 code3 en vbdac vba2 vss vdd}
} {
    foreach net $nets {set local($block,$net) [pin_box $block $net]}
}

# The outputs reach the core's top edge as the only TopMetal2 there
load lna_core
select top cell
lassign $box(lna_core) x1 y1 x2 y2
box [format %.3fum $x1] [format %.3fum [expr {$y2 - 0.5}]] [format %.3fum $x2] [format %.3fum $y2]
select area m7
set outputs [select bbox]
select clear

# FLOORPLAN
# The channel holds, from the blocks outwards to the core: the vdd and vss columns on TopMetal1,
# then one Metal4 track a net. The DAC's bottom clears the bias block's top by the gap.
set channel 26.0
set gap 6.0
lassign $box(lna_core) core_x1 core_y1 core_x2 core_y2
set block_x2 [expr {$core_x1 - $channel}]
set offset(lna_core) {0 0}
# The bias block's vbcs pin faces the core's, the lowest of the bias pins
lassign $box(lna_bias) x1 y1 x2 y2
set dy [expr {([lindex $local(lna_core,vbcs) 1] + [lindex $local(lna_core,vbcs) 3]
    - [lindex $local(lna_bias,vbcs) 1] - [lindex $local(lna_bias,vbcs) 3]) / 2.0}]
set offset(lna_bias) [list [expr {$block_x2 - $x2}] $dy]
set bias_top [expr {$y2 + $dy}]
if {$y1 + $dy < $core_y1} {error "the bias block reaches below the core"}
lassign $box(lna_dac) x1 y1 x2 y2
set offset(lna_dac) [list [expr {$block_x2 - $x2}] [expr {$bias_top + $gap - $y1}]]

proc shifted {block rect} {
    global offset
    lassign $offset($block) dx dy
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

foreach block $blocks {
    foreach key [array names local $block,*] {
        set at([lindex [split $key ,] 1],$block) [shifted $block $local($key)]
    }
    set placed($block) [shifted $block $box($block)]
}

load lna -silent
snap internal
foreach block $blocks {
    lassign $offset($block) dx dy
    box 0 0 0 0
    getcell $block child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    identify [string map {lna_ x} $block]
    select clear
}

set left [expr {min([lindex $placed(lna_bias) 0], [lindex $placed(lna_dac) 0]) - 8.0}]
set bottom $core_y1
set top [expr {max($core_y2, [lindex $placed(lna_dac) 3])}]

# CHANNEL
# Tracks from the core outwards, columns next to the blocks
set track_nets {vbcs vbcg bp vba1 vba2 lg_n lg}
set k 0
foreach net $track_nets {
    set track($net) [expr {$core_x1 - 2.0 - 2.0 * $k}]
    incr k
}
set vss_column [list [expr {$block_x2 + 2.0}] [expr {$block_x2 + 5.0}]]
set vdd_column [list [expr {$block_x2 + 7.0}] [expr {$block_x2 + 10.0}]]
if {[lindex $vdd_column 1] > $track(lg) - 1.5} {error "channel too narrow for its tracks"}

proc centre_y {rect} {
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
}

# A Metal4 track at x from y1 to y2
proc track_line {x y1 y2} {
    rect m4 [expr {$x - 0.5}] [expr {min($y1, $y2) - 0.5}] [expr {$x + 0.5}] [expr {max($y1, $y2) + 0.5}]
}

# Block side: from the block's Metal3 pin up to Metal5, and on Metal5 to the track
proc block_stub {rect x} {
    set y [centre_y $rect]
    set edge [lindex $rect 2]
    stack 3 5 [expr {$edge - 0.6}] [expr {$y - 0.2}] [expr {$edge - 0.2}] [expr {$y + 0.2}]
    rect m5 [expr {$edge - 0.65}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    via 4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 0.3 0.1
}

# Core side: from the track on the core pin's own layer to the core's edge
proc core_stub {rect x layer} {
    global core_x1
    set y1 [lindex $rect 1]
    set y2 [lindex $rect 3]
    set y [centre_y $rect]
    switch $layer {
        m2 {
            rect m2 [expr {$x - 0.3}] $y1 [expr {$core_x1 + 0.5}] $y2
            via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.15 0.1
            via 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.15 0.1
        }
        m3 {
            rect m3 [expr {$x - 0.3}] $y1 [expr {$core_x1 + 0.5}] $y2
            via 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.15 0.1
        }
        m6 {
            rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$core_x1 + 0.5}] [expr {$y + 1.0}]
            via 4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] 0.1 0.1
            via 5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
}

# BIAS NETS
foreach {net block layer} {vbcg lna_bias m3 vbcs lna_bias m6 vba1 lna_bias m3 vba2 lna_dac m3} {
    set x $track($net)
    block_stub $at($net,$block) $x
    core_stub $at($net,lna_core) $x $layer
    track_line $x [centre_y $at($net,$block)] [centre_y $at($net,lna_core)]
}

# vbdac: from the bias block's top edge across the gap to the DAC's bottom edge
lassign $at(vbdac,lna_bias) x1 y1 x2 y2
lassign $at(vbdac,lna_dac) u1 v1 u2 v2
set x [expr {($x1 + $x2) / 2.0}]
set u [expr {($u1 + $u2) / 2.0}]
set y [expr {$bias_top + $gap / 2.0}]
via 3 [expr {$x - 0.2}] [expr {$y2 - 0.5}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
via 3 [expr {$u - 0.2}] [expr {$v1 + 0.1}] [expr {$u + 0.2}] [expr {$v1 + 0.5}]
rect m4 [expr {$x - 0.5}] [expr {$y2 - 0.6}] [expr {$x + 0.5}] [expr {$y + 0.5}]
rect m4 [expr {min($x, $u) - 0.5}] [expr {$y - 0.5}] [expr {max($x, $u) + 0.5}] [expr {$y + 0.5}]
rect m4 [expr {$u - 0.5}] [expr {$y - 0.5}] [expr {$u + 0.5}] [expr {$v1 + 0.6}]

# CONTROL LINES
# lg_n and lg leave by the top edge, bp by the bottom edge, each on its own track
foreach {net layer end} {lg_n m3 top lg m3 top bp m2 bottom} {
    set x $track($net)
    core_stub $at($net,lna_core) $x $layer
    set y [expr {$end eq "top" ? $top - 0.5 : $bottom + 0.5}]
    track_line $x [centre_y $at($net,lna_core)] $y
    if {$end eq "top"} {
        pin $net m4 [expr {$x - 0.5}] [expr {$top - 1.0}] [expr {$x + 0.5}] $top
    } else {
        pin $net m4 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$bottom + 1.0}]
    }
}

# Inputs of the bias block and the DAC, out to the left edge on Metal3. en joins both blocks on a
# Metal4 line beside them and leaves below the lowest input.
proc to_left {rect net} {
    global left
    lassign $rect x1 y1 x2 y2
    rect m3 $left $y1 [expr {$x1 + 0.5}] $y2
    pin $net m3 $left $y1 [expr {$left + 1.0}] $y2
}
to_left $at(ibias,lna_bias) ibias
foreach net {code0 code1 code2 code3} {to_left $at($net,lna_dac) $net}

set x [expr {$left + 4.0}]
set ends {}
foreach block {lna_bias lna_dac} {
    lassign $at(en,$block) x1 y1 x2 y2
    set y [centre_y $at(en,$block)]
    rect m3 [expr {$x - 0.5}] $y1 [expr {$x1 + 0.5}] $y2
    via 3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 0.3 0.1
    lappend ends $y
}
track_line $x [lindex $ends 0] [lindex $ends 1]
set y [expr {[lindex $placed(lna_bias) 1] + 6.0}]
if {abs([centre_y $at(ibias,lna_bias)] - $y) < 2.0} {error "en's pin row meets ibias"}
rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [lindex $ends 0]
via 3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 0.3 0.1
rect m3 $left [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
pin en m3 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]

# SUPPLIES
# TopMetal1 columns in the channel, each block's Metal5 straps out to them, and the core's
# TopMetal2 straps across to them
foreach net {vss vdd} {
    set column [set ${net}_column]
    rect m6 [lindex $column 0] $bottom [lindex $column 1] $top
}

foreach block {lna_bias lna_dac} {
    foreach net {vss vdd} {
        lassign $at($net,$block) x1 y1 x2 y2
        set column [set ${net}_column]
        rect m5 [expr {$x2 - 1.0}] $y1 [lindex $column 1] $y2
        via 5 [expr {[lindex $column 0] + 0.5}] [expr {$y1 + 0.3}] [expr {[lindex $column 1] - 0.5}] [expr {$y2 - 0.3}]
    }
}

# The core's vss and vdd pins are its low vss strap and the left piece of its vdd strap, both at
# its left edge on TopMetal2
foreach net {vss vdd} {
    lassign $at($net,lna_core) x1 y1 x2 y2
    set column [set ${net}_column]
    rect m7 [lindex $column 0] $y1 [expr {$core_x1 + 0.5}] $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via 6 [lindex $column 0] [expr {$y - 0.95}] [lindex $column 1] [expr {$y + 0.95}] 0 0
}

# MACRO PINS
# The core's own pins, labelled again in the top cell on the same metal, outn on the left and outp
# on the right
foreach {net layer} {rfin m6 vss m7 vdd m7} {
    pin $net $layer {*}$at($net,lna_core)
}
lassign $outputs x1 y1 x2 y2
if {$x2 - $x1 < 6.0} {error "the core's outputs are not where the macro looks for them"}
pin outn m7 $x1 [expr {$core_y2 - 2.0}] [expr {$x1 + 2.0}] $core_y2
pin outp m7 [expr {$x2 - 2.0}] [expr {$core_y2 - 2.0}] $x2 $core_y2

save lna
gds write lna.gds

# LEF ABSTRACT
# lna.lef beside the GDS: class BLOCK, each pin on the metal under its label with its direction,
# and all else under one obstruction a layer (-hide). rfin's pin, inside the core, lies within
# that obstruction, so its line from the pad is drawn, not routed.
property LEFclass BLOCK
foreach {net class use} {
    rfin input signal outp output signal outn output signal ibias input signal en input signal
    code0 input signal code1 input signal code2 input signal code3 input signal
    lg_n input signal lg input signal bp input signal vdd inout power vss inout ground
} {
    findlabel $net
    port class $class
    port use $use
}
lef write lna -hide
quit -noprompt
