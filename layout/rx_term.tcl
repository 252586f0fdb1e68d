# DEVICE CELLS AND DRAWING HELPERS
# The kit's generators need a loaded cell and a box even with no display.
cellname create rx_term
load rx_term
box values 0 0 0 0

proc device {type params} {
    set merged [dict merge [sky130::${type}_defaults] $params]
    return [magic::gencell_makecell sky130::$type {*}$merged]
}

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

# Every shape of the padp half is drawn with its mirror image about x = 0.
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc tag {text layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $text c $layer
}

# Ring metal on the top and bottom sides only. With all four sides the
# generator's corner contacts break mcon.2.
set ring_vias {viagb 100 viagt 100}

# 34 units of 5.73 x 10.9 um and a dummy strip at each end, one row
set resistors [device sky130_fd_pr__res_high_po_5p73 [concat {l 10.9 nx 36} $ring_vias]]

# switches of 1, 2 and 4 units of W 15 um in 4 fingers, one diffusion each
foreach bit {0 1 2} fingers {4 8 16} {
    set switch($bit) [device sky130_fd_pr__nfet_01v8 [concat [list w 3.75 nf $fingers] $ring_vias]]
}

set bypass [device sky130_fd_pr__cap_mim_m3_1 {w 30 l 25}]

load rx_term
select top cell
edit
units microns

# RESISTOR ARRAY
# Strip k sits at x = (k - 17.5) * 6.21 um. Strips 1 to 17 form the padp leg
# and strips 18 to 34 its mirror image, with the trim units next to the centre
# line so that both switch banks and the centre tap meet there.
place $resistors xres 0 0

proc strip {k} { return [expr {($k - 17.5) * 6.21}] }

set half_pad 2.845

# dummy strips tied to the guard ring at both ends
pair metal1 -112.0 5.425 [expr {[strip 0] + $half_pad}] 8.0
pair metal1 -112.0 -8.0 [expr {[strip 0] + $half_pad}] -5.425

# top ends: fixed units to cm, trim units to their switch drains
set groups {cm {1 10} bit2 {11 14} bit1 {15 16} bit0 {17 17}}
foreach {group range} $groups {
    lassign $range first last
    set left($group) [expr {[strip $first] - $half_pad + 0.1}]
    set right($group) [expr {[strip $last] + $half_pad - 0.1}]
    pair metal2 $left($group) 5.5 $right($group) 7.4
    for {set k $first} {$k <= $last} {incr k} {
        pair via1 [expr {[strip $k] - 2.6}] 5.6 [expr {[strip $k] + 2.6}] 6.2
    }
}

# bottom ends to the pad straps
set pad_left [expr {[strip 1] - $half_pad + 0.1}]
set pad_right [expr {[strip 17] + $half_pad - 0.1}]
pair metal2 $pad_left -10.6 $pad_right -5.5
for {set k 1} {$k <= 17} {incr k} {
    pair via1 [expr {[strip $k] - 2.6}] -7.3 [expr {[strip $k] + 2.6}] -5.6
}
pair via2 [expr {$pad_left + 0.15}] -10.4 [expr {$pad_right - 0.15}] -8.0

# PAD STRAPS
# The line current enters from the bottom edge on a met3 plate across each leg.
pair metal3 $pad_left -12.0 $pad_right -7.9
tag padp metal3 -60.0 -12.0 -45.0 -11.0
tag padn metal3 45.0 -12.0 60.0 -11.0

# CENTRE TAP
# One met4 plate carries cm over the whole cell, so both legs see the same
# wiring: a band over the fixed units, the switch sources, the two MIM top
# plates and a spine to the top edge on the centre line.
for {set k 1} {$k <= 10} {incr k} {
    pair via2 [expr {[strip $k] - 2.6}] 6.5 [expr {[strip $k] - 0.2}] 7.3
    pair via3 [expr {[strip $k] + 0.2}] 6.5 [expr {[strip $k] + 2.6}] 7.3
}
pair metal3 $left(cm) 6.4 $right(cm) 7.4
rect metal4 -106.0 5.0 106.0 8.0
rect metal4 -37.5 5.0 37.5 17.0
rect metal4 -1.0 5.0 1.0 34.9
tag cm metal4 -1.0 33.9 1.0 34.9

# TRIM SWITCHES
# Each switch sits right above its trim units in its own ptap ring. Outer
# diffusion stripes are sources (cm), inner ones drains, as the schematic's
# areas assume. Drains drop on met3 to the trim units, sources rise to the
# cm plate, and the gates, contacted at alternate finger ends, are joined by
# a met2 rail at each end and a riser on the outer side to the trim bus.
set switch_y 13.0
set bus_y {0 30.0 1 31.4 2 32.8}
set drop_half {0 0.9 1 2.0 2 3.5}

foreach bit {0 1 2} fingers {4 8 16} {
    set x [expr {([strip [lindex [dict get $groups bit$bit] 0]] + \
                  [strip [lindex [dict get $groups bit$bit] 1]]) / 2.0}]
    set y $switch_y
    place $switch($bit) xsw_p$bit $x $y
    place $switch($bit) xsw_n$bit [expr {-$x}] $y h

    set span [expr {$fingers * 0.24}]
    set ring [expr {$span + 0.685}]
    set riser [expr {$x - $ring - 0.7}]

    # sources and drains
    pair metal2 [expr {$x - $span - 0.2}] [expr {$y + 0.2}] [expr {$x + $span + 0.2}] [expr {$y + 1.8}]
    pair metal2 [expr {$x - $span - 0.2}] [expr {$y - 1.8}] [expr {$x + $span + 0.2}] [expr {$y - 0.2}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set stripe [expr {$x + ($j - $fingers / 2) * 0.48}]
        set via_y [expr {$j % 2 == 0 ? $y + 0.3 : $y - 0.9}]
        pair metal1 [expr {$stripe - 0.13}] [expr {$via_y - 0.05}] [expr {$stripe + 0.13}] [expr {$via_y + 0.65}]
        pair via1 [expr {$stripe - 0.13}] $via_y [expr {$stripe + 0.13}] [expr {$via_y + 0.6}]
    }

    # source stack to the cm plate
    pair via2 [expr {$x - $span}] [expr {$y + 1.1}] [expr {$x + $span}] [expr {$y + 1.7}]
    pair metal3 [expr {$x - $span - 0.1}] [expr {$y + 1.0}] [expr {$x + $span + 0.1}] [expr {$y + 3.6}]
    pair via3 [expr {$x - $span}] [expr {$y + 2.3}] [expr {$x + $span}] [expr {$y + 3.4}]

    # drain drop to the trim units
    set half [dict get $drop_half $bit]
    pair via2 [expr {$x - $half + 0.1}] [expr {$y - 1.7}] [expr {$x + $half - 0.1}] [expr {$y - 1.1}]
    pair metal3 [expr {$x - $half}] 6.4 [expr {$x + $half}] [expr {$y - 1.0}]
    pair via2 [expr {$x - $half + 0.1}] 6.5 [expr {$x + $half - 0.1}] 7.3

    # gate rails and riser
    set first [expr {$x + (1 - ($fingers + 1) / 2.0) * 0.48}]
    set last [expr {$x + ($fingers - ($fingers + 1) / 2.0) * 0.48}]
    foreach side {1 -1} start [list [expr {$first + 0.48}] $first] end [list $last [expr {$last - 0.48}]] {
        set low [expr {$y + $side * 2.02}]
        set high [expr {$y + $side * 2.28}]
        pair metal1 [expr {$start - 0.2}] $low [expr {$end + 0.2}] $high
        for {set finger $start} {$finger <= $end + 0.01} {set finger [expr {$finger + 0.96}]} {
            pair via1 [expr {$finger - 0.13}] $low [expr {$finger + 0.13}] $high
        }
        pair metal2 [expr {$riser - 0.2}] [expr {$y + $side * 1.99}] [expr {$end + 0.2}] [expr {$y + $side * 2.31}]
    }
    set bus [dict get $bus_y $bit]
    pair metal2 [expr {$riser - 0.2}] [expr {$y - 2.31}] [expr {$riser + 0.2}] [expr {$bus + 0.6}]
    pair via2 [expr {$riser - 0.15}] [expr {$bus + 0.15}] [expr {$riser + 0.15}] [expr {$bus + 0.45}]

    # ring to the array's ring
    pair metal1 [expr {$x - 0.5}] 8.0 [expr {$x + 0.5}] [expr {$y - 2.6}]
}

# TRIM BUSES
foreach bit {0 1 2} {
    set bus [dict get $bus_y $bit]
    rect metal3 -36.6 $bus 36.6 [expr {$bus + 0.6}]
    tag trim\[$bit\] metal3 -36.6 $bus -35.6 [expr {$bus + 0.6}]
}

# CENTRE-TAP BYPASS
# One 30 x 25 um MIM over the fixed units of each leg, bottom plate strips
# on the outer sides. Each bottom plate reaches the array's guard ring
# through a via stack under its lower edge.
set cap_x 73.0
set cap_y 22.2
place $bypass xcap_p [expr {-$cap_x}] $cap_y h
place $bypass xcap_n $cap_x $cap_y
pair metal4 [expr {-$cap_x - 8.0}] 7.9 [expr {-$cap_x + 8.0}] 10.5
pair metal1 [expr {-$cap_x - 4.1}] 7.98 [expr {-$cap_x + 4.1}] 8.75
pair via1 [expr {-$cap_x - 4.0}] 8.3 [expr {-$cap_x + 4.0}] 8.65
pair metal2 [expr {-$cap_x - 4.1}] 8.2 [expr {-$cap_x + 4.1}] 9.35
pair via2 [expr {-$cap_x - 4.0}] 8.9 [expr {-$cap_x + 4.0}] 9.25
pair metal3 [expr {-$cap_x - 4.1}] 8.85 [expr {-$cap_x + 4.1}] 9.6

# SUPPLY PINS
# No device in this cell uses vdd. Its pin sits on the centre line so that
# it loads both legs alike.
tag vss metal1 -112.0 7.98 -106.0 8.21
rect metal2 -1.5 34.0 1.5 34.9
tag vdd metal2 -1.5 34.0 1.5 34.9

select top cell
gds write rx_term.gds
quit -noprompt
