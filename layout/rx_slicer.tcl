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

# FULL-CUSTOM DRAWING
# Devices drawn in shared diffusion. A side at x < 0, B side its mirror; every shape below is
# given by its distance u from the axis and drawn on the side S.

set S -1

proc urect {layer u1 y1 u2 y2} {
    global S
    rect $layer [expr {$S * $u1}] $y1 [expr {$S * $u2}] $y2
}

proc ucbox {u y size} {
    global S
    cbox [expr {$S * $u}] $y $size
}

# Poly contact with its poly and li pads; vertical pads suit a contact on a vertical poly line.
proc upc {u y {vertical 0}} {
    if {$vertical} {
        urect poly [expr {$u - 0.135}] [expr {$y - 0.165}] [expr {$u + 0.135}] [expr {$y + 0.165}]
        urect li [expr {$u - 0.085}] [expr {$y - 0.165}] [expr {$u + 0.085}] [expr {$y + 0.165}]
    } else {
        urect poly [expr {$u - 0.165}] [expr {$y - 0.135}] [expr {$u + 0.165}] [expr {$y + 0.135}]
        urect li [expr {$u - 0.165}] [expr {$y - 0.085}] [expr {$u + 0.165}] [expr {$y + 0.085}]
    }
    ucbox $u $y 0.17
    paint pc
}

# li to metal1, and up to metal2
proc umcon {u y} {
    ucbox $u $y 0.17
    paint mcon
    ucbox $u $y 0.29
    paint m1
}
proc umv1 {u y} {
    umcon $u $y
    ucbox $u $y 0.26
    sky130::via1_draw
}
proc uv1 {u y} {
    ucbox $u $y 0.26
    sky130::via1_draw
}
proc uv2 {u y} {
    ucbox $u $y 0.28
    sky130::via2_draw
}

proc uh {layer y u1 u2 {w 0.17}} {
    urect $layer $u1 [expr {$y - $w / 2}] $u2 [expr {$y + $w / 2}]
}
proc uv {layer u y1 y2 {w 0.17}} {
    urect $layer [expr {$u - $w / 2}] $y1 [expr {$u + $w / 2}] $y2
}

# A column of devices in one diffusion, drawn from the top down. Elements:
#   {r NAME LENGTH ?CONTACT? ?NARROW? ?far?}  source or drain; CONTACT is {u1 u2}, "-" for none,
#       default the overlap of both neighbours less 0.06; far puts a last row's contact at its
#       far end
#   {g NAME U1 U2 L TYPE PCSIDE}  gate across u1..u2; PCSIDE in, out or none
# A region between gates of unequal width keeps each gate's width for NARROW (0.1 um unless
# given) beside it, so the narrower gate's poly end stays clear of the wider diffusion; a gate
# contact that faces the wider diffusion needs more.
# Records Y(col,NAME) (contact centre), Y(col,NAME,top), Y(col,NAME,bot) and the gate centres.
proc vcol {col kind ytop elems} {
    global Y
    set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$kind eq "p" ? "pdc" : "ndc"}]
    set n [llength $elems]
    set y $ytop
    for {set i 0} {$i < $n} {incr i} {
        set e [lindex $elems $i]
        set len [expr {[lindex $e 0] eq "r" ? [lindex $e 2] : [lindex $e 4]}]
        set top($i) $y
        set y [expr {$y - $len}]
        set bot($i) $y
    }
    for {set i 0} {$i < $n} {incr i} {
        set e [lindex $elems $i]
        set name [lindex $e 1]
        set Y($col,$name,top) $top($i)
        set Y($col,$name,bot) $bot($i)
        if {[lindex $e 0] eq "g"} {
            lassign $e t name u1 u2 l type side
            set yc [expr {($top($i) + $bot($i)) / 2.0}]
            set Y($col,$name) $yc
            set p1 [expr {$u1 - 0.13}]
            set p2 [expr {$u2 + 0.13}]
            if {$side eq "in"} {set p1 [expr {$u1 - 0.35}]}
            if {$side eq "out"} {set p2 [expr {$u2 + 0.35}]}
            urect poly $p1 $bot($i) $p2 $top($i)
            urect $type $u1 $bot($i) $u2 $top($i)
            if {$side eq "in"} {upc [expr {$u1 - 0.35}] $yc}
            if {$side eq "out"} {upc [expr {$u2 + 0.35}] $yc}
            continue
        }
        set above [expr {$i > 0 ? [lindex $elems [expr {$i - 1}]] : {}}]
        set below [expr {$i < $n - 1 ? [lindex $elems [expr {$i + 1}]] : {}}]
        set nl [expr {[llength $e] > 4 ? [lindex $e 4] : 0.1}]
        set ranges {}
        if {$above ne {}} {
            lassign $above t g a1 a2
            urect $diff $a1 [expr {$bot($i) + ($below ne {} ? $nl : 0)}] $a2 $top($i)
            lappend ranges [list $a1 $a2]
        }
        if {$below ne {}} {
            lassign $below t g b1 b2
            urect $diff $b1 $bot($i) $b2 [expr {$top($i) - ($above ne {} ? $nl : 0)}]
            lappend ranges [list $b1 $b2]
        }
        set c1 -1e9
        set c2 1e9
        foreach r $ranges {
            set c1 [expr {max($c1, [lindex $r 0])}]
            set c2 [expr {min($c2, [lindex $r 1])}]
        }
        if {$above ne {} && $below ne {}} {urect $diff $c1 $bot($i) $c2 $top($i)}
        set c [lindex $e 3]
        if {$c eq "-"} continue
        if {$c eq ""} {
            set c [list [expr {$c1 + 0.06}] [expr {$c2 - 0.06}]]
        }
        if {$above eq {} || ([lindex $e 5] eq "far" && $below eq {})} {
            set yc [expr {$bot($i) + 0.165}]
        } elseif {$below eq {}} {
            set yc [expr {$top($i) - 0.165}]
        } else {
            set yc [expr {($top($i) + $bot($i)) / 2.0}]
        }
        set Y($col,$name) $yc
        urect $cont [lindex $c 0] [expr {$yc - 0.085}] [lindex $c 1] [expr {$yc + 0.085}]
        urect li [expr {[lindex $c 0] - 0.08}] [expr {$yc - 0.085}] [expr {[lindex $c 1] + 0.08}] [expr {$yc + 0.085}]
    }
}

# The same along u for the latch rows: a strip at y1..y2 holds devices whose gates are vertical
# poly lines; elements {r NAME LENGTH ?CONTACT? ?UC?} (CONTACT a y range, UC the contact's u)
# and {g NAME Y1 Y2 L TYPE}.
# Records U(row,NAME) for contact and gate centres.
proc hrow {row kind ustart elems} {
    global U
    set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$kind eq "p" ? "pdc" : "ndc"}]
    set n [llength $elems]
    set u $ustart
    for {set i 0} {$i < $n} {incr i} {
        set e [lindex $elems $i]
        set len [expr {[lindex $e 0] eq "r" ? [lindex $e 2] : [lindex $e 4]}]
        set lo($i) $u
        set u [expr {$u + $len}]
        set hi($i) $u
    }
    for {set i 0} {$i < $n} {incr i} {
        set e [lindex $elems $i]
        set name [lindex $e 1]
        if {[lindex $e 0] eq "g"} {
            lassign $e t name y1 y2 l type
            set U($row,$name) [expr {($lo($i) + $hi($i)) / 2.0}]
            urect $type $lo($i) $y1 $hi($i) $y2
            continue
        }
        set left [expr {$i > 0 ? [lindex $elems [expr {$i - 1}]] : {}}]
        set right [expr {$i < $n - 1 ? [lindex $elems [expr {$i + 1}]] : {}}]
        set c1 -1e9
        set c2 1e9
        if {$left ne {}} {
            lassign $left t g a1 a2
            urect $diff $lo($i) $a1 [expr {$hi($i) - ($right ne {} ? 0.1 : 0)}] $a2
            set c1 [expr {max($c1, $a1)}]
            set c2 [expr {min($c2, $a2)}]
        }
        if {$right ne {}} {
            lassign $right t g b1 b2
            urect $diff [expr {$lo($i) + ($left ne {} ? 0.1 : 0)}] $b1 $hi($i) $b2
            set c1 [expr {max($c1, $b1)}]
            set c2 [expr {min($c2, $b2)}]
        }
        if {$left ne {} && $right ne {}} {urect $diff $lo($i) $c1 $hi($i) $c2}
        set c [lindex $e 3]
        if {$c eq "-"} continue
        if {$c eq ""} {set c [list [expr {$c1 + 0.06}] [expr {$c2 - 0.06}]]}
        if {[llength $e] > 4} {
            set uc [lindex $e 4]
        } elseif {$left eq {}} {
            set uc [expr {$hi($i) - 0.165}]
        } elseif {$right eq {}} {
            set uc [expr {$lo($i) + 0.165}]
        } else {
            set uc [expr {($lo($i) + $hi($i)) / 2.0}]
        }
        set U($row,$name) $uc
        urect $cont [expr {$uc - 0.085}] [lindex $c 0] [expr {$uc + 0.085}] [lindex $c 1]
        urect li [expr {$uc - 0.085}] [expr {[lindex $c 0] - 0.08}] [expr {$uc + 0.085}] [expr {[lindex $c 1] + 0.08}]
    }
}

# Tap strip with its contact, li and metal1 (ptap or ntap)
proc utap {kind u1 y1 u2 y2} {
    set sd [expr {$kind eq "n" ? "nsd" : "psd"}]
    set sc [expr {$kind eq "n" ? "nsc" : "psc"}]
    urect $sd $u1 $y1 $u2 $y2
    if {$u2 - $u1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        urect $sc [expr {$u1 + 0.13}] [expr {$yc - 0.085}] [expr {$u2 - 0.13}] [expr {$yc + 0.085}]
        urect li [expr {$u1 + 0.05}] [expr {$yc - 0.085}] [expr {$u2 - 0.05}] [expr {$yc + 0.085}]
        urect mcon [expr {$u1 + 0.15}] [expr {$yc - 0.085}] [expr {$u2 - 0.15}] [expr {$yc + 0.085}]
        urect m1 [expr {$u1 + 0.025}] [expr {$yc - 0.145}] [expr {$u2 - 0.025}] [expr {$yc + 0.145}]
    } else {
        set uc [expr {($u1 + $u2) / 2.0}]
        urect $sc [expr {$uc - 0.085}] [expr {$y1 + 0.13}] [expr {$uc + 0.085}] [expr {$y2 - 0.13}]
        urect li [expr {$uc - 0.085}] [expr {$y1 + 0.05}] [expr {$uc + 0.085}] [expr {$y2 - 0.05}]
        urect mcon [expr {$uc - 0.085}] [expr {$y1 + 0.15}] [expr {$uc + 0.085}] [expr {$y2 - 0.15}]
        urect m1 [expr {$uc - 0.145}] [expr {$y1 + 0.05}] [expr {$uc + 0.145}] [expr {$y2 - 0.05}]
    }
}

# STRONGARM CORE
# Each side is one pmos column, tail' | M1 | vdd | M1 | tail | M2 | pa | M57 | pa' | M4 | oa, over
# one nmos column, pa | M8 | vss | M10 | oa | M6 | vss; M28 and the gate caps M30 sit beside.
# oa and ob face each other across the axis; the clock reaches the tail at the top and the
# resets from below, at equal distance from both crossing wires.
set ytopP 10.46
set ytap [expr {$ytopP + 0.77}]
set ytopN 5.91
set uLink 6.0
set uOa 2.1
set uCross 1.2
foreach S {-1 1} {
    vcol P$S p $ytopP [list \
        {r tail1 0.36} \
        {g m1a 1.2 5.7 0.15 pfet in} \
        {r vdd 0.6} \
        {g m1b 1.2 5.7 0.15 pfet in} \
        {r tail 0.43 {} 0.16} \
        {g m2 1.45 5.45 0.35 pfetlvt in} \
        {r pa 0.43 {} 0.16} \
        {g m57 2.45 4.45 0.35 pfetlvt in} \
        {r pa1 0.53 {} 0.16} \
        {g m4 1.95 4.95 0.15 pfet none} \
        {r oa 0.45 {} 0.1 far} ]
    vcol N$S n $ytopN [list \
        {r pa 0.36} \
        {g m8 3.0 3.6 0.15 nfet in} \
        {r vsst 0.33} \
        {g m10 3.0 3.6 0.15 nfet in} \
        {r oa 0.55 {} 0.22} \
        {g m6 2.35 4.6 0.15 nfetlvt none} \
        {r vssb 0.36 {2.88 4.54}} ]
    vcol T$S p $Y(P$S,tail,top) [list \
        {r tail 0.43 {} 0.16} \
        {g m28 6.5 8.3 0.35 pfetlvt none} \
        {r pa 0.43} ]
    # trim gate cap, two fingers of 3 x 2 um
    vcol C$S p $ytopP [list \
        {r vdd0 0.36} \
        {g c1 9.6 12.6 2.0 pfet none} \
        {r vdd1 0.33} \
        {g c2 9.6 12.6 2.0 pfet none} \
        {r vdd2 0.36} ]
}

set y1 6.6
set y2 5.8
set yRst $Y(N-1,m10)
foreach S {-1 1} {
    set P P$S
    set N N$S
    set T T$S
    set C C$S

    # tail: both contact rows and M28's source on one li line beside the column
    uv li $uLink [expr {$Y($T,tail) - 0.085}] [expr {$Y($P,tail1) + 0.085}] 0.17
    uh li $Y($P,tail1) 5.5 [expr {$uLink + 0.085}]
    uh li $Y($P,tail) 5.3 [expr {$uLink + 0.085}]
    uh li $Y($T,tail) [expr {$uLink - 0.085}] 6.6
    # pa: both rows, M28's drain and the reset drain on the same line below
    uv li $uLink [expr {$Y($N,pa) - 0.085}] [expr {$Y($T,pa) + 0.085}] 0.17
    foreach row {pa pa1} {uh li $Y($P,$row) 4.3 [expr {$uLink + 0.085}]}
    uh li $Y($T,pa) [expr {$uLink - 0.085}] 6.6
    uh li $Y($N,pa) 3.5 [expr {$uLink + 0.085}]

    # vdd row on metal1, up to the ntap rail on metal2; a wider source region keeps the vdd
    # row further from both tail rows
    urect mcon 1.35 [expr {$Y($P,vdd) - 0.085}] 5.55 [expr {$Y($P,vdd) + 0.085}]
    uh m1 $Y($P,vdd) 1.2 5.7 0.23
    umv1 3.5 $Y($P,vdd)
    uv m2 3.5 $Y($P,vdd) $ytap 0.2
    uv1 3.5 $ytap
    foreach row {vdd0 vdd1 vdd2} {
        urect mcon 9.75 [expr {$Y($C,$row) - 0.085}] 12.45 [expr {$Y($C,$row) + 0.085}]
        uh m1 $Y($C,$row) 9.66 13.1 0.29
    }

    # tail rows of both sides joined over the axis
    urect mcon 1.35 [expr {$Y($P,tail1) - 0.085}] 1.9 [expr {$Y($P,tail1) + 0.085}]

    # clock: tail gates joined on li, carried to the axis on metal1
    uv li 0.85 [expr {$Y($P,m1b) - 0.085}] [expr {$Y($P,m1a) + 0.085}]
    umcon 0.85 $Y($P,vdd)
    uh m1 $Y($P,vdd) 0 0.85 0.29
    # reset gates joined on li, reached by metal3 from the axis
    uv li 2.65 [expr {$Y($N,m10) - 0.085}] [expr {$Y($N,m8) + 0.085}]
    umv1 2.65 $yRst
    uv2 2.65 $yRst
    uv m3 2.65 4.0 $yRst 0.3
    uh m3 4.0 0 2.8 0.3

    # cross-coupled gates: M4 and M6 joined on one li line near the axis
    urect poly $uCross [expr {$Y($P,m4,bot)}] 1.95 [expr {$Y($P,m4,top)}]
    urect poly $uCross [expr {$Y($N,m6,bot)}] 2.35 [expr {$Y($N,m6,top)}]
    upc $uCross $Y($P,m4)
    upc $uCross $Y($N,m6)
    uv li $uCross $Y($N,m6) $Y($P,m4) 0.17
    # oa or ob: drain line from the pmos row through the nmos row to the latch input
    uv li $uOa 3.665 $Y($P,oa) 0.17
    uh li $Y($N,oa) $uOa 3.3
    # The two crossing wires run on metal2 at two heights, each of the same length with the
    # same vias and one crossing of the other side's gate line.
    set yown [expr {$S < 0 ? $y1 : $y2}]
    set yother [expr {$S < 0 ? $y2 : $y1}]
    umv1 $uOa $yown
    umv1 $uCross $yother

    # nmos sources to the ptap strip
    uh li $Y($N,vsst) 3.3 6.6
    uh li $Y($N,vssb) 4.3 6.6
    urect mcon 2.9 [expr {$Y($N,vssb) - 0.085}] 4.45 [expr {$Y($N,vssb) + 0.085}]
    uh m1 $Y($N,vssb) 2.855 4.54 0.29
    utap p 6.4 2.2 6.74 5.9

    # trim pair gate and gate cap on one poly, contacted between them
    set yt $Y($T,m28)
    urect poly 8.3 [expr {$yt - 0.175}] 9.6 [expr {$yt + 0.175}]
    uv poly 9.3 $Y($C,c2,bot) $Y($C,c1,top) 0.2
    foreach g {c1 c2} {urect poly 9.2 $Y($C,$g,bot) 9.6 $Y($C,$g,top)}
    upc 8.95 $yt
    umv1 8.95 $yt

    # landing pads for the inputs on the pair gate and the neutraliser gate
    umv1 1.1 $Y($P,m2)
    umv1 2.1 $Y($P,m57)

    # outer ntap
    utap n 12.9 4.9 13.24 [expr {$ytap - 0.17}]
    urect m1 12.925 [expr {$ytap - 0.27}] 13.215 [expr {$ytap - 0.07}]
    urect li 12.985 [expr {$ytap - 0.27}] 13.155 [expr {$ytap - 0.02}]
}
set S 1
utap n -13.24 [expr {$ytap - 0.17}] 13.24 [expr {$ytap + 0.17}]
uh m1 $Y(P-1,tail1) -2.0 2.0 0.29
rect nwell -13.42 6.33 13.42 [expr {$ytap + 0.35}]
foreach S {-1 1} {urect nwell 9.2 4.7 13.42 [expr {$ytap + 0.35}]}
hwire m2 $y1 [expr {-$uOa}] $uCross 0.2
hwire m2 $y2 [expr {-$uCross}] $uOa 0.2

# clock riser on the axis
set S 1
uv1 0 $Y(P-1,vdd)
uv2 0 $Y(P-1,vdd)
foreach y [list $Y(P-1,vdd) 4.0] {
    v3 0 $y
    cbox 0 $y 0.4
    paint m4
}

# LATCH ROWS
# Isolating inverter, NAND and output driver in one nmos and one pmos strip under the core;
# their poly lines run through both strips, so sa, latch and latchb stay within 3 um.
set yNt 3.4
set yPt 1.2
foreach S {-1 1} {
    # poly lines first, the strips paint their channels over them
    foreach {u y1p y2p} {0.735 0.23 3.885 1.315 0.07 3.53 1.795 0.07 3.53 2.965 -1.33 3.53} {
        uv poly $u $y1p $y2p 0.15
    }
    hrow LN$S n 0.3 [list \
        {r sa 0.36} \
        [list g oa 2.98 $yNt 0.15 nfet] \
        {r vss 0.43} \
        [list g latch 2.4 $yNt 0.15 nfet] \
        {r xl 0.33 -} \
        [list g sa_g 2.4 $yNt 0.15 nfet] \
        {r latchb 0.36} ]
    hrow LM$S n 2.53 [list \
        {r vss 0.36} \
        [list g latchb_g 2.2 $yNt 0.15 nfet] \
        {r q 0.5} ]
    hrow LP$S p 0.3 [list \
        {r sa 0.36} \
        [list g oa 0.36 $yPt 0.15 pfet] \
        {r vdd 0.43} \
        [list g latch 0.2 $yPt 0.15 pfet] \
        {r latchb 0.33} \
        [list g sa_g 0.2 $yPt 0.15 pfet] \
        {r vdd2 1.02 {} 2.6} \
        [list g latchb_g -1.2 $yPt 0.15 pfet] \
        {r q 0.5} ]

    # gate contacts
    upc 0.735 3.75
    uh li 3.75 0.735 [expr {$uOa + 0.085}] 0.17
    upc 1.315 1.55
    upc 1.795 2.05
    upc 2.965 1.85 1
    # sa: both drains and the NAND input
    urect li 0.41 0.42 0.58 3.34
    uh li 2.05 0.41 1.96 0.17
    # latchb: both drains and the driver gate on metal1
    umcon 1.555 0.5
    umcon 2.035 2.6
    umcon 2.965 1.85
    uh m1 0.5 1.555 2.035 0.23
    uv m1 2.035 0.5 2.6 0.32
    uh m1 1.85 2.035 2.965 0.23
    urect m1 1.875 1.735 2.35 2.26
    # q or qb
    urect li 3.12 -1.22 3.535 1.22
    urect li 3.12 2.18 3.535 3.42
    urect li 3.365 1.22 3.535 2.18
    # supplies
    umcon 1.025 0.7
    umcon 2.6 0.7
    uv m1 1.025 -1.68 0.7 0.29
    uv m1 2.6 -1.68 0.7 0.29
    umcon 1.025 3.2
    umcon 2.725 3.2
    uh m1 3.2 1.025 3.145 0.29
    uv m1 3.0 3.2 $Y(N$S,vssb) 0.29
    urect nwell 0 -2.03 4.1 1.6

    # latchb across to the other side's latch input; the two crossings run at 2.55 and 2.1 um
    # so that each clears the other's landing, and both land through equal metal3 risers
    set yx [expr {$S < 0 ? 2.55 : 2.1}]
    uv1 2.035 $yx
    uh m2 $yx 2.035 0 0.2
    uh m2 $yx 0 -1.315 0.2
    uv2 -1.315 $yx
    uv m3 -1.315 1.55 2.55 0.42
    set S [expr {-$S}]
    umv1 1.315 1.55
    uv2 1.315 1.55
    set S [expr {-$S}]
}
set S 1
utap n -3.9 -1.85 3.9 -1.51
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
set xvt 8.95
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
    vwire m2 [expr {$s * $xvt}] $Y(T$s,m28) $yvt 0.26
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
# Each input comes in on metal3 from its side edge and crosses to the far side's neutraliser on
# metal4 over the other input's metal3, so both inputs see the same metal.
set xedge 19.6
set yinp 12.0
set yinn 12.7
foreach s {-1 1} yown [list $yinp $yinn] yfar [list $yinn $yinp] {
    hwire m3 $yown [expr {$s * $xedge}] [expr {$s * 0.45}] 0.3
    vwire m3 [expr {$s * 0.45}] [expr {$yinp - 0.15}] [expr {$yinn + 0.25}] 0.5
    v3 [expr {$s * 0.45}] $yfar
    hwire m4 $yfar [expr {$s * 0.45}] [expr {-$s * 2.25}] 0.3
    vwire m4 [expr {-$s * 2.1}] 10.75 [expr {$yinn + 0.15}] 0.4
    # own pair gate from metal3, far neutraliser from metal4 below both metal3 lines
    v2 [expr {$s * 1.25}] $yown
    vwire m2 [expr {$s * 1.25}] $Y(P$s,m2) $yinn 0.2
    v3 [expr {-$s * 2.1}] 10.75
    v2 [expr {-$s * 2.1}] 10.75
    vwire m2 [expr {-$s * 2.1}] $Y(P[expr {-$s}],m57) 10.75 0.2
}

# SUPPLIES
# vss and vdd straps on metal4 down both sides; every rail and ring ends on them.
set xvss 17.8
set xvdd 19.0
set ybot -2.6
set yhigh [expr {$D(XP0,rt) + 1.0}]
foreach s {-1 1} {
    vwire m4 [expr {$s * $xvss}] $ybot $yhigh 0.8
    vwire m4 [expr {$s * $xvdd}] $ybot $yhigh 0.8
    hwire m1 $ytap [expr {$s * 13.2}] [expr {$s * $xvdd}] 0.29
    hwire m1 -1.68 [expr {$s * 3.8}] [expr {$s * $xvdd}] 0.29
    hwire m1 3.0 [expr {$s * 6.57}] [expr {$s * $xvss}] 0.29
    foreach y [list $ytap -1.68] {v123 [expr {$s * $xvdd}] $y}
    v123 [expr {$s * $xvss}] 3.0
    v123 [expr {$s * $xvss}] $rbN3
    v123 [expr {$s * $xvdd}] $rbP4
    v23 [expr {$s * $xvdd}] $yvddatt
    foreach {x y} [list $xring $yarr $x13ring $y13 $x13ring $y14] {
        v1 [expr {$s * $x}] $y
        hwire m2 $y [expr {$s * $x}] [expr {$s * $xvss}] 0.26
        v23 [expr {$s * $xvss}] $y
    }
}
v23 [expr {-$xvss}] $ysupt
v23 $xvdd $ysupt

# clock from the lower edge to the reset row and the tail
vwire m4 0 $ybot $Y(P-1,vdd) 0.4

# outputs down to the lower edge
foreach S {-1 1} {
    umv1 3.45 -0.6
    uv m2 3.45 $ybot -0.6 0.2
}

# PORTS
proc port_label {name layer x y} {
    cbox $x $y 0.2
    label $name c $layer
}
port_label inp metal3 [expr {-$xedge + 0.2}] $yinp
port_label inn metal3 [expr {$xedge - 0.2}] $yinn
port_label ck metal4 0 [expr {$ybot + 0.2}]
port_label q metal2 -3.45 [expr {$ybot + 0.2}]
port_label qb metal2 3.45 [expr {$ybot + 0.2}]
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
