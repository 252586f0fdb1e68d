drc off
snap internal
cellname rename (UNNAMED) rx_slicer
load rx_slicer

# HELPERS
# Coordinates in um, rounded to the 5 nm grid; A is the left half, B its mirror image.

proc g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [g $xa]um [g $ya]um [g $xb]um [g $yb]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc cbox {x y size} {
    set h [expr {$size / 2.0}]
    set x [g $x]
    set y [g $y]
    box [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
}

proc v1 {x y} {cbox $x $y 0.26; sky130::via1_draw}
proc v2 {x y} {cbox $x $y 0.28; sky130::via2_draw}
proc v3 {x y} {cbox $x $y 0.32; sky130::via3_draw; cbox $x $y 0.5; paint m3}

# On a contact column the metal1 of via1 grows along the column, clear of its neighbour.
proc v1c {x y} {
    cbox $x $y 0.26
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}
proc v12 {x y} {v1c $x $y; v2 $x $y}
proc v123 {x y} {v1 $x $y; v2 $x $y; v3 $x $y}
proc v23 {x y} {v2 $x $y; v3 $x $y}

proc place {name type params x y} {
    set p [dict merge [sky130::${type}_defaults] $params]
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}]
    set dx [g [expr {$x - $cx}]]
    set dy [g [expr {$y - $cy}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [g [expr {-$dx}]]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [g [expr {-$dy}]]um}
    select clear
}

# A MOS device with its own guard ring, placed by the centre line of its ring's bottom side
# (rb) so that every device of a row has its ring and its lower gate contact at one height.
# Records the contact columns, fingers, gate contacts and ring of the device.
proc mos {name model w l nf x rb {extra {}}} {
    global D
    set pmos [string match *pfet* $model]
    set ry [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
    set yc [expr {$rb + $ry}]
    if {$l < 0.2 && $nf > 1} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    for {set i 0} {$i <= $nf} {incr i} {
        set D($name,c$i) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set D($name,f$j) [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
    }
    set gap [expr {$pmos ? 0.32 : 0.275}]
    set D($name,x) $x
    set D($name,yc) $yc
    set D($name,gt) [expr {$yc + $w / 2.0 + $gap}]
    set D($name,gb) [expr {$yc - $w / 2.0 - $gap}]
    set D($name,rb) $rb
    set D($name,rt) [expr {$yc + $ry}]
    set D($name,rx) [expr {$nf / 2.0 * $pitch + 0.57}]
    place $name sky130_fd_pr__$model [dict merge [list w $w l $l nf $nf viagb 100] $extra] $x $yc
    # widen the gate contacts' metal1 to the minimum area, used or not
    for {set j 0} {$j < $nf} {incr j} {
        set sides {gt gb}
        if {$l < 0.2 && $nf > 1} {set sides [expr {$j % 2 ? "gt" : "gb"}]}
        foreach side $sides {
            hwire m1 $D($name,$side) [expr {$D($name,f$j) - 0.2}] [expr {$D($name,f$j) + 0.2}] 0.23
        }
    }
}

# Source or drain column to the ring's bottom side, through a via on the column at y.
proc toring {name col y} {
    global D
    set x $D($name,$col)
    v1c $x $y
    vwire m2 $x $D($name,rb) $y 0.26
    v1c $x $D($name,rb)
}

# Gate contact (gt or gb) carried sideways on metal1 to x, with a via up to metal2.
proc gatevia {name side x} {
    global D
    set y $D($name,$side)
    hwire m1 $y $D($name,x) $x 0.23
    v1 $x $y
    return $y
}

# Well tap on a row rail; each drawn well carries its own so it is tapped as drawn.
proc ntap {x y} {
    cbox $x $y 0.41
    paint nsubdiff
    cbox $x $y 0.17
    paint nsubdiffcont
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    cbox $x $y 0.17
    sky130::mcon_draw
}

# Row rail joining the bottom sides of guard rings.
proc rail {y x1 x2 {w 0.23}} {
    hwire m1 $y $x1 $x2 $w
}

# MIRRORED PAIRS
# Each call draws the A device at -x and its B twin at +x.

proc pair {na nb model w l nf x rb {extra {}}} {
    mos $na $model $w $l $nf [expr {-$x}] $rb $extra
    mos $nb $model $w $l $nf $x $rb $extra
}

# Inner and outer columns of a one-finger device (inner faces the axis).
proc inner {name} {
    global D
    if {$D($name,x) < 0} {return c1} else {return c0}
}
proc outer {name} {
    global D
    if {$D($name,x) < 0} {return c0} else {return c1}
}
proc side {name} {
    global D
    if {$D($name,x) < 0} {return -1} else {return 1}
}
proc cx {name col} {
    global D
    return $D($name,$col)
}

# ROW HEIGHTS
set rbN1 0.0
set rbP2 5.3
set rbP1 10.33
set rbP3 -5.2
set rbN2 -9.6

# STRONGARM: INPUT ROW P1
# Tail on the axis; input pair, neutralisers, trim pair and trim gate caps mirrored outwards.
mos M1 pfet_01v8 3 0.15 4 0 $rbP1 {viagt 100}
pair M2 M3 pfet_01v8_lvt 2 0.35 2 3.41 $rbP1
pair M57 M56 pfet_01v8_lvt 2 0.35 1 6.18 $rbP1
pair M28 M29 pfet_01v8_lvt 1.8 0.35 1 8.63 $rbP1
pair M30 M31 pfet_01v8 2 2 1 11.905 $rbP1
rail $rbP1 -13.7 13.7
rect nwell -15.0 [expr {$rbP2 - 0.3}] 15.0 [expr {$D(M1,rt) + 0.3}]
foreach s {-1 1} {ntap [expr {$s * 14.5}] $rbP1}

# tail strap and pa/pb straps
set ytail 11.6
set yp 12.7
hwire m2 $ytail -8.95 8.95 0.26
foreach x [list $D(M1,c1) $D(M1,c3) $D(M2,c0) $D(M2,c2) $D(M3,c0) $D(M3,c2) $D(M28,c0) $D(M29,c1)] {
    v1c $x $ytail
}
foreach s {-1 1} a {M2 M3} n {M57 M56} t {M28 M29} {
    set xt [cx $t [expr {$s < 0 ? "c1" : "c0"}]]
    hwire m2 $yp $xt $D($a,c1) 0.26
    foreach x [list $D($a,c1) $D($n,c0) $D($n,c1) $xt] {v1c $x $yp}
}

# tail switch sources to vdd: up to the top side of its ring, which joins the rail above the row
set yvdd1 13.7
hwire m2 $yvdd1 $D(M1,c0) $D(M1,c4) 0.26
foreach c {c0 c2 c4} {v1c $D(M1,$c) $yvdd1}
foreach c {c0 c4} {
    vwire m2 $D(M1,$c) $yvdd1 $D(M1,rt) 0.26
    v1 $D(M1,$c) $D(M1,rt)
}
set yrailp1 $D(M1,rt)
rail $yrailp1 -13.7 13.7 0.4

# trim gate caps: source and drain to vdd, gate tied to the trim pair's gate
foreach c {M30 M31} t {M28 M29} {
    foreach col {c0 c1} {toring $c $col $yp}
    hwire m1 $D($c,gt) $D($c,x) $D($t,x) 0.23
    vwire m1 $D($t,x) $D($t,gt) $D($c,gt) 0.29
}

# clock to the tail: alternate fingers have their contact at the top or the bottom
hwire m1 $D(M1,gb) [expr {$D(M1,f0) - 0.15}] [expr {$D(M1,f2) + 0.15}] 0.23
hwire m1 $D(M1,gt) [expr {$D(M1,f1) - 0.15}] [expr {$D(M1,f3) + 0.15}] 0.23
# The clock climbs on metal4 only to the lower strap and reaches the upper one on metal3,
# so the input tracks above the tail see the same clock metal on both sides.
v123 0 $D(M1,gb)
v1 0 $D(M1,gt)
v2 0 $D(M1,gt)
vwire m3 0 $D(M1,gb) $D(M1,gt) 0.3

# vdd shield on metal3 between the clock riser's top and the input tracks: the nearer
# track would otherwise take more clock charge than the other at the decision instant
hwire m3 [expr {$yrailp1 + 0.11}] -2.2 2.2 0.3
foreach x {-2.0 2.0} {v12 $x $yrailp1}

# input gates: both fingers of each input device strapped at the top
set yinp 15.8
set yinn 16.5
foreach d {M2 M3} {
    hwire m1 $D($d,gt) [expr {$D($d,f0) - 0.15}] [expr {$D($d,f1) + 0.15}] 0.23
}
foreach d {M2 M56} {
    v1 $D($d,x) $D($d,gt)
    vwire m2 $D($d,x) $D($d,gt) $yinp 0.26
    v2 $D($d,x) $yinp
}
foreach d {M3 M57} {
    v1 $D($d,x) $D($d,gt)
    vwire m2 $D($d,x) $D($d,gt) $yinn 0.26
    v2 $D($d,x) $yinn
}

# STRONGARM: LATCH ROWS
# Each side stacks its latch pmos over its cross-coupled nmos with the isolating inverter
# beside them, so oa and ob stay short; the two cross-over tracks are 1 um apart.
pair M4 M5 pfet_01v8 2 0.15 1 1.1 $rbP2
pair M12 M14 pfet_01v8 0.84 0.15 1 3.35 $rbP2
pair M6 M7 nfet_01v8_lvt 1.5 0.15 1 1.1 $rbN1
pair M13 M15 nfet_01v8 0.42 0.15 1 3.35 $rbN1
pair M10 M11 nfet_01v8 0.6 0.15 1 5.6 $rbN1
pair M8 M9 nfet_01v8 0.6 0.15 1 7.85 $rbN1
rail $rbP2 -19.0 19.0
rail $rbN1 -17.8 17.8
set yoa 3.55
set yob 4.55
set xp 6.725
set ysa -1.3
foreach s {-1 1} {
    if {$s < 0} {
        lassign {M4 M12 M6 M13 M10 M8} p4 p12 n6 n13 n10 n8
    } else {
        lassign {M5 M14 M7 M15 M11 M9} p4 p12 n6 n13 n10 n8
    }
    set own [expr {$s < 0 ? $yoa : $yob}]
    set other [expr {$s < 0 ? $yob : $yoa}]
    # supply sides
    foreach d [list $n6 $n13 $n10 $n8 $p12] {toring $d [outer $d] $D($d,yc)}
    # pa or pb from the input row to the latch pmos source and the reset switch
    set x [expr {$s * $xp}]
    v2 $x $yp
    vwire m3 $x $yp $D($n8,yc) 0.3
    v1c [cx $p4 [outer $p4]] $D($p4,yc)
    hwire m2 $D($p4,yc) [cx $p4 [outer $p4]] $x 0.26
    v2 $x $D($p4,yc)
    v1c [cx $n8 [inner $n8]] $D($n8,yc)
    hwire m2 $D($n8,yc) [cx $n8 [inner $n8]] $x 0.26
    v2 $x $D($n8,yc)
    # output node: latch pmos and nmos drains on one line, reset drain on the own track
    set xo [cx $p4 [inner $p4]]
    v12 $xo $D($n6,yc)
    v12 $xo $D($p4,yc)
    vwire m3 $xo $D($n6,yc) $D($p4,yc) 0.3
    v2 $xo $own
    set xr [cx $n10 [inner $n10]]
    v12 $xr $D($n10,yc)
    vwire m3 $xr $D($n10,yc) $own 0.3
    v2 $xr $own
    # isolating inverter: gate link crosses the own track, output runs down to the SR latch
    set xg [expr {$D($n13,x) - $s * 0.7}]
    gatevia $n13 gt $xg
    gatevia $p12 gb $xg
    vwire m2 $xg $D($n13,gt) $D($p12,gb) 0.26
    set xi [cx $p12 [inner $p12]]
    v12 $xi $D($p12,yc)
    v12 $xi $D($n13,yc)
    vwire m3 $xi $ysa $D($p12,yc) 0.3
    v2 $xi $ysa
    # cross-coupled gates of both latch devices on one line, fed from the far side's track
    set xc [expr {$s * 1.8}]
    gatevia $n6 gt $xc
    gatevia $p4 gb $xc
    v2 $xc $D($n6,gt)
    v2 $xc $D($p4,gb)
    vwire m3 $xc $D($n6,gt) $D($p4,gb) 0.3
    v2 $xc $other
}
hwire m2 $yoa [cx M10 [inner M10]] 1.8 0.26
hwire m2 $yob -1.8 [cx M11 [inner M11]] 0.26

# reset switches: clock from the axis below the row
set yck -0.7
foreach s {-1 1} a {M10 M11} b {M8 M9} {
    hwire m1 $D($a,gb) $D($b,x) $D($a,x) 0.23
    set x [expr {$s * $xp}]
    v1 $x $D($a,gb)
    vwire m2 $x $yck $D($a,gb) 0.26
}
hwire m2 $yck [expr {-$xp}] $xp 0.26
v23 0 $yck

# SR LATCH
# Columns from the axis: NAND input from the far side, NAND input from this side, output driver.
pair M21 M17 pfet_01v8 1 0.15 1 1.1 $rbP3
pair M20 M16 pfet_01v8 1 0.15 1 3.35 $rbP3
pair M24 M26 pfet_01v8 2.4 0.15 1 5.6 $rbP3
pair M23 M19 nfet_01v8 1 0.15 1 1.1 $rbN2
pair M22 M18 nfet_01v8 1 0.15 1 3.35 $rbN2
pair M25 M27 nfet_01v8 1.2 0.15 1 5.6 $rbN2
rail $rbP3 -19.0 19.0
rail $rbN2 -17.8 17.8
rect nwell -7.7 [expr {$rbP3 - 0.4}] 7.7 [expr {$D(M24,rt) + 0.3}]
foreach s {-1 1} {ntap [expr {$s * 7.2}] $rbP3}

set yt1 -5.75
set yt2 -6.3
set ybot [expr {$rbN2 - 1.0}]
foreach s {-1 1} {
    if {$s < 0} {
        lassign {M21 M20 M24 M23 M22 M25 M12} p1 p2 p4 n1 n2 n4 inv
    } else {
        lassign {M17 M16 M26 M19 M18 M27 M14} p1 p2 p4 n1 n2 n4 inv
    }
    # supply sides
    foreach d [list $p1 $p2] {toring $d [outer $d] [expr {$D($d,yc) - 0.3}]}
    foreach d [list $p4 $n4] {toring $d [outer $d] $D($d,yc)}
    toring $n1 [inner $n1] $D($n1,yc)
    # gate links, pmos lower contact to nmos upper contact
    foreach p [list $p1 $p2 $p4] n [list $n1 $n2 $n4] {
        set xg [expr {$D($p,x) + $s * 0.7}]
        gatevia $p gb $xg
        gatevia $n gt $xg
        vwire m2 $xg $D($n,gt) $D($p,gb) 0.26
    }
    # NAND output: both pmos drains and the upper nmos drain
    set xo [cx $p2 [inner $p2]]
    set yo [expr {$D($p2,yc) + 0.3}]
    v1c [cx $p1 [inner $p1]] $yo
    hwire m2 $yo $xo [cx $p1 [inner $p1]] 0.26
    v12 $xo $yo
    set yn [expr {$D($n2,yc) + 0.25}]
    v12 $xo $yn
    vwire m3 $xo $yn $yo 0.3
    # series node between the NAND nmos
    set yx [expr {$D($n2,yc) - 0.25}]
    v1c [cx $n2 [outer $n2]] $yx
    v1c [cx $n1 [outer $n1]] $yx
    hwire m2 $yx [cx $n2 [outer $n2]] [cx $n1 [outer $n1]] 0.26
    # output driver, down to the port at the lower edge
    set xq [cx $p4 [inner $p4]]
    v12 $xq $D($p4,yc)
    v12 $xq $D($n4,yc)
    vwire m3 $xq $ybot $D($p4,yc) 0.3
    # isolating inverter output onto the NAND's upper gate contact
    set xi [cx $inv [inner $inv]]
    set xs [expr {$D($p2,x) + $s * 0.7}]
    gatevia $p2 gt $xs
    v2 $xs $D($p2,gt)
    hwire m2 $ysa $xi $xs 0.26
    v2 $xs $ysa
    vwire m3 $xs $D($p2,gt) $ysa 0.3
    # channel tracks: own NAND output and the other NAND's output
    set xg1 [expr {$D($p1,x) + $s * 0.7}]
    set xg4 [expr {$D($p4,x) + $s * 0.7}]
    set yown [expr {$s < 0 ? $yt1 : $yt2}]
    set yfar [expr {$s < 0 ? $yt2 : $yt1}]
    v12 $xo $yown
    v1 $xg4 $yown
    v1 $xg1 $yfar
}
hwire m1 $yt1 [expr {$D(M24,x) - 0.7}] [expr {$D(M17,x) + 0.7}] 0.23
hwire m1 $yt2 [expr {$D(M21,x) - 0.7}] [expr {$D(M26,x) + 0.7}] 0.23

# clock on the axis from the lower edge to the tail
vwire m4 0 $ybot $D(M1,gb) 0.4

# TRIM LADDERS
# One array of 40 equal strips: A ladder on the left, B its mirror on the right, a dummy at
# each end. A 2R leg is two strips joined at one end; the attenuators are pairs below it.
set pitch 0.83
set unit 27.14
proc strip {i} {
    global pitch
    return [expr {($i - 19.5) * $pitch}]
}
proc padoff {l} {
    return [expr {($l - 0.16) / 2.0 + 1.0775}]
}
proc ringoff {l} {
    return [expr {($l - 0.16) / 2.0 + 2.725}]
}

set rb13 18.0
set rb14 31.1
set rbarr 61.6
set y13 [expr {$rb13 + [ringoff 7.1]}]
set y14 [expr {$rb14 + [ringoff 23.27]}]
set yarr [expr {$rbarr + [ringoff $unit]}]
set resring {viagl 100 viagr 100}
place ATT13 sky130_fd_pr__res_xhigh_po_0p35 [dict merge {l 7.1 nx 4} $resring] 0 $y13
place ATT14 sky130_fd_pr__res_xhigh_po_0p35 [dict merge {l 23.27 nx 4} $resring] 0 $y14
place LADDER sky130_fd_pr__res_xhigh_po_0p35 [dict merge [list l $unit nx 40] $resring] 0 $yarr
set ytop [expr {$yarr + [padoff $unit]}]
set ybotpad [expr {$yarr - [padoff $unit]}]
set xring [expr {19.5 * $pitch + 0.74}]

proc bridge {i j y} {
    hwire m1 $y [strip $i] [strip $j] 0.5
}
proc stub {i y1 y2} {
    vwire m1 [strip $i] $y1 $y2 0.25
    v1 [strip $i] $y2
}

# dummies tied to the ring
foreach i {0 39} {
    foreach y [list $ytop $ybotpad] {
        hwire m1 $y [strip $i] [expr {[strip $i] < 0 ? -$xring : $xring}] 0.5
    }
}

# Strips of the A side from the end inwards: R11 (1, 2), R10 (3), R9 (4, 5), R8 (6), R7 (7, 8),
# R6 (9), R5 (10, 11), R4 (12), R3 (13, 14), R2 (15), R1 (16, 17), R12 (18, 19). Legs 0 to 5
# land on strips 16, 13, 10, 7, 4 and 1, straight below the inverters that drive them.
proc mirror {s i} {
    return [expr {$s < 0 ? $i : 39 - $i}]
}

# ends joined or bridged on the same net
set yskipt [expr {$yarr + [ringoff $unit] + 0.7}]
set ysupt [expr {$yskipt + 0.6}]
set yskipb [expr {$yarr - [ringoff $unit] - 0.7}]
set yvddatt [expr {$yskipb - 0.6}]
foreach s {-1 1} {
    foreach {i j} {1 2 5 6 7 8 11 12 13 14 17 18} {bridge [mirror $s $i] [mirror $s $j] $ytop}
    foreach {i j} {2 3 4 5 8 9 10 11 14 15 16 17 18 19} {bridge [mirror $s $i] [mirror $s $j] $ybotpad}
    foreach {i j} {3 5 9 11 15 17} {
        stub [mirror $s $i] $ytop $yskipt
        stub [mirror $s $j] $ytop $yskipt
        hwire m2 $yskipt [strip [mirror $s $i]] [strip [mirror $s $j]] 0.26
    }
    foreach {i j} {6 8 12 14} {
        stub [mirror $s $i] $ybotpad $yskipb
        stub [mirror $s $j] $ybotpad $yskipb
        hwire m2 $yskipb [strip [mirror $s $i]] [strip [mirror $s $j]] 0.26
    }
    # termination leg: vss on the A side, vdd on the B side
    stub [mirror $s 19] $ytop $ysupt
    hwire m2 $ysupt [strip [mirror $s 19]] [expr {$s < 0 ? -17.8 : 19.0}] 0.26
}

# attenuators: strip A at -0.415, B at +0.415, dummies outside
set p13 [padoff 7.1]
set p14 [padoff 23.27]
set x13ring [expr {1.5 * $pitch + 0.74}]
foreach s {-1 1} {
    set xa [expr {$s * 0.5 * $pitch}]
    set xd [expr {$s * 1.5 * $pitch}]
    foreach y [list [expr {$y13 - $p13}] [expr {$y13 + $p13}]] {
        hwire m1 $y $xd [expr {$s * $x13ring}] 0.5
    }
    foreach y [list [expr {$y14 - $p14}] [expr {$y14 + $p14}]] {
        hwire m1 $y $xd [expr {$s * $x13ring}] 0.5
    }
    # lower end of the 0.26R strip to vss through the dummy
    hwire m1 [expr {$y13 - $p13}] $xa $xd 0.5
    # upper end of the 0.86R strip to vdd
    vwire m1 $xa [expr {$y14 + $p14}] $yvddatt 0.25
    v1 $xa $yvddatt
    # junction: vtrim
    vwire m1 $xa [expr {$y13 + $p13}] [expr {$y14 - $p14}] 0.25
}
hwire m2 $yvddatt -19.0 19.0 0.26

# vtrim from the ladder's output strips down to the junction and the trim gates
set yj [expr {($rb13 + [ringoff 7.1] * 2 + $rb14) / 2.0}]
set yvt 17.2
set xvt 10.2
foreach s {-1 1} {
    set xl [strip [expr {$s < 0 ? 2 : 37}]]
    set xa [expr {$s * 0.5 * $pitch}]
    v12 $xl $ybotpad
    vwire m3 $xl $yvt $ybotpad 0.3
    v2 $xl $yj
    v1 $xa $yj
    hwire m2 $yj $xa $xl 0.26
    v2 $xl $yvt
    hwire m2 $yvt $xl [expr {$s * $xvt}] 0.26
    vwire m2 [expr {$s * $xvt}] $D(M30,gt) $yvt 0.26
    v1 [expr {$s * $xvt}] $D(M30,gt)
}

# TRIM INVERTERS
# Bit k of the A side drives leg k, bit k of the B side drives the B ladder and the A inverter.
# Each inverter's output column sits straight above the ladder strip it drives.
set rbN3 [expr {$yarr + [ringoff $unit] + 5.8}]
set rbP4 [expr {$rbN3 + 3.2}]
set ytrimb0 [expr {$ysupt + 0.6}]
for {set k 0} {$k < 6} {incr k} {
    set i [expr {16 - 3 * $k}]
    set xs [strip $i]
    set c [expr {$xs - 0.22}]
    mos XP$k pfet_01v8 0.42 0.15 1 $c $rbP4
    mos XN$k nfet_01v8 0.42 0.15 1 $c $rbN3
    mos YP$k pfet_01v8 0.42 0.15 1 [expr {-$c}] $rbP4
    mos YN$k nfet_01v8 0.42 0.15 1 [expr {-$c}] $rbN3
    set yk [expr {$ytrimb0 + 0.6 * $k}]
    set ypad [expr {$k % 2 == 0 ? $ytop : $ybotpad}]
    foreach p [list XP$k YP$k] n [list XN$k YN$k] {
        set s [side $p]
        toring $p [outer $p] $D($p,yc)
        toring $n [outer $n] $D($n,yc)
        set xg [expr {$D($p,x) + $s * 0.7}]
        gatevia $p gb $xg
        gatevia $n gt $xg
        vwire m2 $xg $D($n,gt) $D($p,gb) 0.26
        set xd [cx $p [inner $p]]
        v12 $xd $D($p,yc)
        v12 $xd $D($n,yc)
        v12 $xd $ypad
        vwire m3 $xd $ypad $D($p,yc) 0.3
    }
    # trimb k across to the A inverter's input
    set xg [expr {$D(XN$k,x) - 0.7}]
    gatevia XN$k gb $xg
    v2 $xg $D(XN$k,gb)
    vwire m3 $xg $yk $D(XN$k,gb) 0.3
    v2 $xg $yk
    set xb [cx YP$k [inner YP$k]]
    v2 $xb $yk
    hwire m2 $yk $xg $xb 0.26
    # trim k input from the upper edge
    set xi [expr {$D(YP$k,x) + 0.7}]
    gatevia YP$k gt $xi
    v2 $xi $D(YP$k,gt)
    vwire m3 $xi $D(YP$k,gt) [expr {$D(YP$k,rt) + 1.0}] 0.3
}
rail $rbN3 -17.8 17.8
rail $rbP4 -19.0 19.0
rect nwell -17.5 [expr {$rbP4 - 0.4}] 17.5 [expr {$D(XP0,rt) + 0.3}]
foreach s {-1 1} {ntap [expr {$s * 17.1}] $rbP4}

# INPUTS
# Short tracks from the side edges; each input also reaches its neutraliser across the axis.
set xedge 19.6
hwire m3 $yinp [expr {-$xedge}] $D(M56,x) 0.3
hwire m3 $yinn $D(M57,x) $xedge 0.3

# SUPPLIES
# vss and vdd straps on metal4 down both sides; every row rail and ring ends on them.
set xvss 17.8
set xvdd 19.0
set ylow $ybot
set yhigh [expr {$D(XP0,rt) + 1.0}]
foreach s {-1 1} {
    vwire m4 [expr {$s * $xvss}] $ylow $yhigh 0.8
    vwire m4 [expr {$s * $xvdd}] $ylow $yhigh 0.8
    foreach y [list $rbN1 $rbN2 $rbN3] {v123 [expr {$s * $xvss}] $y}
    rail $rbP1 [expr {$s * 13.7}] [expr {$s * $xvdd}]
    rail $yrailp1 [expr {$s * 13.7}] [expr {$s * $xvdd}] 0.4
    foreach y [list $rbP1 $yrailp1 $rbP2 $rbP3 $rbP4] {v123 [expr {$s * $xvdd}] $y}
    v23 [expr {$s * $xvdd}] $yvddatt
    foreach {x y} [list $xring $yarr $x13ring $y13 $x13ring $y14] {
        v1 [expr {$s * $x}] $y
        hwire m2 $y [expr {$s * $x}] [expr {$s * $xvss}] 0.26
        v23 [expr {$s * $xvss}] $y
    }
}
v23 [expr {-$xvss}] $ysupt
v23 $xvdd $ysupt

# PORTS
proc port_label {name layer x y} {
    cbox $x $y 0.2
    label $name c $layer
}
port_label inp metal3 [expr {-$xedge + 0.2}] $yinp
port_label inn metal3 [expr {$xedge - 0.2}] $yinn
port_label ck metal4 0 [expr {$ybot + 0.2}]
port_label q metal3 [cx M24 [inner M24]] [expr {$ybot + 0.2}]
port_label qb metal3 [cx M26 [inner M26]] [expr {$ybot + 0.2}]
for {set k 0} {$k < 6} {incr k} {
    port_label trim\[$k\] metal3 [expr {$D(YP$k,x) + 0.7}] [expr {$D(YP$k,rt) + 0.8}]
}
port_label vdd metal4 [expr {-$xvdd}] [expr {$yhigh - 0.5}]
port_label vss metal4 [expr {-$xvss}] [expr {$yhigh - 0.5}]

# OUTPUT
select top cell
save rx_slicer
gds write rx_slicer.gds
quit -noprompt
