# HELPERS
# The kit's generators need a loaded cell and a box even with no display.
cellname create rx_preamp
load rx_preamp
box values 0 0 0 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A square of half size s around (x, y).
proc spot {layer x y s} {
    rect $layer [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
}

proc mcon {x y} {
    spot li $x $y 0.085
    spot m1 $x $y 0.145
    spot mcon $x $y 0.085
}

proc via1 {x y} {
    spot m1 $x $y 0.16
    spot m2 $x $y 0.16
    spot via1 $x $y 0.13
}

proc via2 {x y} {
    spot m2 $x $y 0.19
    spot m3 $x $y 0.17
    spot via2 $x $y 0.14
}

# Horizontal and vertical wires of width w centred on their line.
proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc place {type name params x y {turn 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] $params]
    select cell $name
    if {$turn} {
        rotate 90
        select cell $name
    }
    move to [um $x] [um $y]
    select clear
}

# Tap ring of width 0.17 on the centre line x1 y1 x2 y2, contacts short of the corners.
proc ring {diff contact x1 y1 x2 y2} {
    foreach {a b c d horizontal} [list $x1 $y1 $x2 $y1 1 $x1 $y2 $x2 $y2 1 $x1 $y1 $x1 $y2 0 $x2 $y1 $x2 $y2 0] {
        rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        if {$horizontal} {
            rect $contact [expr {$a + 0.215}] [expr {$b - 0.085}] [expr {$c - 0.215}] [expr {$d + 0.085}]
        } else {
            rect $contact [expr {$a - 0.085}] [expr {$b + 0.215}] [expr {$c + 0.085}] [expr {$d - 0.215}]
        }
    }
}

proc tag {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
}

# RAIL HEIGHTS
set inn_y 0.5
set inp_y 1.3
set outp_y 12.95
set outn_y 14.9
set tail_y 15.9
set drain_top [expr {$outn_y + 0.16}]

# INPUT PAIR
# 18 fingers of 7 um in one diffusion, drains shared by finger pairs in the
# order A B B A A B B A (A = XM1, B = XM2), a dummy at each end. The well
# and its ring are the tail node.
# Drain strips carry metal 1 only over their top micron: the full strip
# beside the tail strips added several fF to each output.
set px 1.1
set py 3.05
place sky130_fd_pr__pfet_01v8_lvt XP {w 7 l 0.5 nf 18 guard 1 topc 0 botc 1 viadrn -15} $px $py
proc pstrip {j} {
    global px
    return [expr {$px + 0.835 + 0.79 * $j}]
}
proc pgate {i} {
    global px
    return [expr {$px + 1.23 + 0.79 * $i}]
}
set strip_top [expr {$py + 7.9}]
set gate_low [expr {$py + 0.665}]
set gate_high [expr {$py + 0.895}]
set pair_ring_top [expr {$py + 8.575}]

# gates joined in groups, one stub each to the input rails below
foreach {first last net} {1 2 inp 3 6 inn 7 10 inp 11 14 inn 15 16 inp} {
    set x1 [expr {[pgate $first] - 0.23}]
    set x2 [expr {[pgate $last] + 0.23}]
    rect m1 $x1 $gate_low $x2 $gate_high
    set xc [expr {([pgate $first] + [pgate $last]) / 2.0}]
    set yr [set ${net}_y]
    vwire m1 $xc [expr {$yr - 0.16}] $gate_high 0.3
    via1 $xc $yr
}
hwire m2 0 [expr {[pgate 16] + 0.3}] $inp_y 0.3
hwire m2 0 [expr {[pgate 16] + 0.3}] $inn_y 0.3

# dummy gates to the tail strips beside them
rect m1 [expr {$px + 0.72}] $gate_low [expr {$px + 1.2}] [expr {$py + 1.4}]
rect m1 [expr {$px + 14.66}] $gate_low [expr {$px + 15.17}] [expr {$py + 1.4}]
mcon [pstrip 0] [expr {$py + 1.3}]
mcon [pstrip 18] [expr {$py + 1.3}]

# Every drain strip runs up to the outn rail so that outp and outn see the
# same metal and the same crossings.
foreach k {1 2 3 4 5 6 7 8} side {A B B A A B B A} {
    set x [pstrip [expr {2 * $k}]]
    vwire m1 $x $strip_top $drain_top 0.23
    if {$side eq "A"} {
        via1 $x $outn_y
    } else {
        via1 $x $outp_y
    }
}

# Tail strips end on the well ring, under a metal 2 bar that the drains
# cross, and the bar climbs to the tail rail at both ends of the pair.
foreach j {0 1 3 5 7 9 11 13 15 17 18} {
    set x [pstrip $j]
    vwire m1 $x $strip_top [expr {$pair_ring_top + 0.16}] 0.23
    mcon $x $pair_ring_top
    via1 $x $pair_ring_top
}
hwire m2 [pstrip 0] [pstrip 18] $pair_ring_top 0.4
vwire m2 [pstrip 0] $pair_ring_top $tail_y 0.3
via2 [pstrip 18] $pair_ring_top
vwire m3 [pstrip 18] $pair_ring_top $tail_y 0.3
via2 [pstrip 18] $tail_y

# substrate ring of the pair
set pair_left [expr {$px - 0.5}]
set pair_right [expr {$px + 15.89 + 0.5}]
ring psubdiff psubdiffcont $pair_left [expr {$py - 0.5}] $pair_right [expr {$py + 8.84 + 0.5}]

# LOAD AND REPLICA RESISTORS
# Twelve equal 1p41 units in one row: dummy, R3 to R6, R1, R2, R7 to R10, dummy.
set ax 17.935
set ay 0.035
set unit_l 4.4
place sky130_fd_pr__res_high_po_1p41 XR [list l $unit_l guard 1 nx 12] $ax $ay
proc head {k} {
    global ax
    return [expr {$ax + 1.535 + 1.89 * $k}]
}
set low_head_y [expr {$ay + 1.9}]
set high_head_y [expr {$ay + $unit_l + 3.9}]

# series chain of the replica, joined head to head
foreach {k y} [list 1 $high_head_y 3 $high_head_y 7 $high_head_y 9 $high_head_y 2 $low_head_y 8 $low_head_y] {
    hwire m1 [head $k] [head [expr {$k + 1}]] $y 1.0
}
via1 [head 4] $low_head_y
via1 [head 7] $low_head_y
hwire m2 [head 4] [head 7] $low_head_y 0.3

# vss heads straight onto the ring
foreach k {0 5 6 10 11} {
    rect li [expr {[head $k] - 0.705}] [expr {$ay + 0.3}] [expr {[head $k] + 0.705}] [expr {$ay + 0.9}]
}
foreach k {0 11} {
    rect li [expr {[head $k] - 0.705}] [expr {$ay + $unit_l + 4.9}] [expr {[head $k] + 0.705}] [expr {$ay + $unit_l + 5.5}]
}

# loads up to the output rails, both to the same height
foreach k {5 6} rail [list $outp_y $outn_y] {
    vwire m1 [head $k] [expr {$ay + $unit_l + 4.7}] $drain_top 0.23
    via1 [head $k] $rail
}

# OUTPUT AND TAIL RAILS
set right_edge 41.95
# Narrow output rails far apart: most of their load is their own fringe.
hwire m2 [expr {[pstrip 4] - 0.16}] $right_edge $outp_y 0.2
hwire m2 [expr {[pstrip 2] - 0.16}] $right_edge $outn_y 0.2
hwire m2 [expr {[pstrip 0] - 0.15}] 16.8 $tail_y 0.4

# TAIL SOURCE
# 16 tail units and the replica unit XM4 in one row, XM4 in the middle and a
# dummy at each end; the well and its ring are vdd.
set ty 16.5
set tx1 1.2
set tx4 9.1
set tx2 10.68
set tail_params {w 10 l 0.5 nf 9 guard 0 topc 1 botc 0}
place sky130_fd_pr__pfet_01v8 XT1 $tail_params $tx1 $ty
place sky130_fd_pr__pfet_01v8 XT4 {w 10 l 0.5 nf 1 guard 0 topc 1 botc 0} $tx4 $ty
place sky130_fd_pr__pfet_01v8 XT2 $tail_params $tx2 $ty
rect nwell 0.3 16.0 19.35 28.1
ring nsubdiff nsubdiffcont 0.6 16.3 19.04 27.8
set vdd_y 21.8
set tail_strip_bottom [expr {$ty + 0.31}]
set bar_low [expr {$ty + 10.515}]
set bar_high [expr {$ty + 10.745}]

# strip nets from left to right
set strips {}
foreach j {0 1 2 3 4 5 6 7 8 9} net {vdd vdd tail vdd tail vdd tail vdd tail vdd} {
    lappend strips [expr {$tx1 + 0.325 + 0.79 * $j}] $net
}
lappend strips [expr {$tx4 + 0.325}] vdd [expr {$tx4 + 1.115}] reptail
foreach j {0 1 2 3 4 5 6 7 8 9} net {vdd tail vdd tail vdd tail vdd tail vdd vdd} {
    lappend strips [expr {$tx2 + 0.325 + 0.79 * $j}] $net
}
foreach {x net} $strips {
    switch $net {
        vdd {
            via1 $x $vdd_y
        }
        tail {
            vwire m1 $x [expr {$tail_y - 0.16}] $tail_strip_bottom 0.23
            via1 $x $tail_y
        }
        reptail {
            via1 $x 17.3
        }
    }
}
hwire m2 0.3 18.9 $vdd_y 0.3
foreach x {0.6 19.04} {
    mcon $x $vdd_y
    via1 $x $vdd_y
}

# pbias bar over the gate contacts, dummies to the vdd strips beside them
rect m1 [expr {$tx1 + 1.28}] $bar_low [expr {$tx2 + 6.48}] $bar_high
rect m1 [expr {$tx1 + 0.21}] [expr {$ty + 10.2}] [expr {$tx1 + 0.6}] $bar_high
rect m1 [expr {$tx2 + 7.16}] [expr {$ty + 10.2}] [expr {$tx2 + 7.55}] $bar_high
set pbias_y [expr {$ty + 10.63}]
via1 17.0 $pbias_y
hwire m2 17.0 30.1 $pbias_y 0.3

# reptail to XM14
hwire m2 [expr {$tx4 + 1.115}] 22.4 17.3 0.3

# ERROR AMPLIFIER AND BIAS
set m14x 20.7
set m56x 24.5
set m78x 31.2
set m1011x 37.7
set rowy 16.3
place sky130_fd_pr__pfet_01v8_lvt XM14 {w 7 l 0.5 nf 1 guard 1 topc 1 botc 0} $m14x $rowy
place sky130_fd_pr__pfet_01v8_lvt XM56 {w 4 l 2 nf 2 guard 1 topc 1 botc 0} $m56x $rowy
place sky130_fd_pr__nfet_01v8 XM78 {w 4 l 2 nf 2 guard 1 topc 1 botc 0} $m78x $rowy
place sky130_fd_pr__nfet_01v8 XM1011 {w 2 l 1 nf 2 guard 1 topc 1 botc 0} $m1011x $rowy
set ring_low [expr {$rowy + 0.265}]
set strip_low [expr {$rowy + 0.74}]

# XM14: diode of the replica, source and well on reptail
rect m1 [expr {$m14x + 0.72}] [expr {$rowy + 7.6}] [expr {$m14x + 1.1}] [expr {$rowy + 8.175}]
vwire m1 [expr {$m14x + 1.625}] [expr {$ring_low - 0.145}] $strip_low 0.23
mcon [expr {$m14x + 1.625}] $ring_low
via1 [expr {$m14x + 1.625}] 17.3

# sources of the error amplifier and the mirror onto their rings
foreach x [list [expr {$m56x + 3.125}] [expr {$m78x + 3.125}] [expr {$m1011x + 2.125}]] {
    vwire m1 $x [expr {$ring_low - 0.145}] $strip_low 0.23
    mcon $x $ring_low
}

# gates of XM7 and XM8 on the mirror node, of XM10 and XM11 on ibias
rect m1 [expr {$m78x + 1.0}] [expr {$rowy + 4.9}] [expr {$m78x + 5.25}] [expr {$rowy + 5.13}]
rect m1 [expr {$m78x + 0.72}] [expr {$rowy + 4.6}] [expr {$m78x + 1.1}] [expr {$rowy + 5.13}]
rect m1 [expr {$m1011x + 1.0}] [expr {$rowy + 2.9}] [expr {$m1011x + 3.25}] [expr {$rowy + 3.13}]
rect m1 [expr {$m1011x + 0.72}] [expr {$rowy + 2.6}] [expr {$m1011x + 1.1}] [expr {$rowy + 3.13}]

# replica from the R3 head to XM14 and the XM5 gate
set replica_x [expr {$m14x + 0.835}]
via1 $replica_x $low_head_y
via2 $replica_x $low_head_y
vwire m3 $replica_x $low_head_y 21.36 0.3
via2 $replica_x 21.36
via1 $replica_x 21.36
hwire m2 $replica_x 26.0 21.36 0.3
via1 26.0 21.36

# mirror node
via1 [expr {$m56x + 0.835}] 18.0
via1 [expr {$m78x + 0.835}] 18.0
hwire m2 [expr {$m56x + 0.835}] [expr {$m78x + 0.835}] 18.0 0.3

# pbias: drains of XM6 and XM8, tail gates and the XM9 gate
set pbias_x [expr {$m56x + 5.415}]
via1 $pbias_x 19.0
via2 $pbias_x 19.0
via1 [expr {$m78x + 5.415}] 19.0
hwire m2 $pbias_x [expr {$m78x + 5.415}] 19.0 0.3
via2 $pbias_x $pbias_y
vwire m3 $pbias_x 19.0 32.51 0.3

# amptail to the XM13 drain
set amptail_x [expr {$m56x + 3.125}]
set m1213x 32.3
set m1213y 22.8
via1 $amptail_x 20.0
set xm13_x [expr {$m1213x + 3.415}]
hwire m2 $amptail_x $xm13_x 20.0 0.3
via2 $xm13_x 20.0
vwire m3 $xm13_x 20.0 23.9 0.3
via2 $xm13_x 23.9
via1 $xm13_x 23.9

# XM12 and XM13 (vdd), XM9 the pbias decoupling gate
set m9x 20.7
set m9y 26.45
place sky130_fd_pr__pfet_01v8 XM1213 {w 2 l 1 nf 2 guard 1 topc 1 botc 0} $m1213x $m1213y
place sky130_fd_pr__pfet_01v8 XM9 {w 5 l 4 nf 2 guard 1 topc 1 botc 0} $m9x $m9y
rect m1 [expr {$m1213x + 1.0}] [expr {$m1213y + 2.945}] [expr {$m1213x + 3.25}] [expr {$m1213y + 3.175}]
rect m1 [expr {$m1213x + 0.72}] [expr {$m1213y + 2.6}] [expr {$m1213x + 1.1}] [expr {$m1213y + 3.175}]
vwire m1 [expr {$m1213x + 2.125}] [expr {$m1213y + 0.12}] [expr {$m1213y + 0.74}] 0.23
mcon [expr {$m1213x + 2.125}] [expr {$m1213y + 0.265}]
foreach dx {0.835 5.125 9.415} {
    vwire m1 [expr {$m9x + $dx}] [expr {$m9y + 0.12}] [expr {$m9y + 0.74}] 0.23
    mcon [expr {$m9x + $dx}] [expr {$m9y + 0.265}]
}
rect m1 [expr {$m9x + 1.0}] [expr {$m9y + 5.945}] [expr {$m9x + 9.25}] [expr {$m9y + 6.175}]
via2 $pbias_x 32.51
via1 $pbias_x 32.51

# biasp from the XM11 drain to XM12
set biasp_x [expr {$m1011x + 3.415}]
via1 $biasp_x 18.3
via2 $biasp_x 18.3
vwire m3 $biasp_x 18.3 25.1 0.3
via2 $biasp_x 25.1
set xm12_x [expr {$m1213x + 0.835}]
hwire m2 $xm12_x $biasp_x 25.1 0.3
via1 $xm12_x 25.1

# vdd wells joined in metal
hwire m1 18.9 21.1 27.8 0.29
mcon 19.04 27.8
mcon [expr {$m9x + 0.265}] 27.8
vwire m1 [expr {$m9x + 9.985}] 26.23 26.945 0.29
hwire m1 [expr {$m9x + 9.84}] [expr {$m1213x + 0.41}] 26.375 0.29
mcon [expr {$m9x + 9.985}] 26.8
mcon [expr {$m1213x + 0.265}] 26.375

# CM REFERENCE DIVIDER
set r13x 0.6
set r13y 33.7
set r14x 39.9
set r14y 20.8
place sky130_fd_pr__res_xhigh_po_0p35 XR13 {l 26 guard 1} $r13x $r13y 1
place sky130_fd_pr__res_xhigh_po_0p35 XR14 {l 8.6 guard 1} $r14x $r14y

# vdd end of R13 onto the tail well ring
vwire m1 2.0 27.655 34.8 0.29
mcon 2.0 27.8
# vss end of R14 onto its ring
rect li [expr {$r14x + 0.83}] [expr {$r14y + 0.3}] [expr {$r14x + 1.18}] [expr {$r14y + 0.9}]

# cmref to R14 and the XM6 gate
set cmref_y 34.7
via1 30.5 $cmref_y
hwire m2 28.77 [expr {$r14x + 1.005}] $cmref_y 0.3
vwire m2 [expr {$r14x + 1.005}] 34.1 $cmref_y 0.3
via1 [expr {$r14x + 1.005}] 34.1
via2 28.77 $cmref_y
vwire m3 28.77 21.36 $cmref_y 0.3
via2 28.77 21.36
via1 28.77 21.36

# SUBSTRATE RINGS JOINED
hwire m1 $pair_right [expr {$ax + 0.265}] 7.0 0.29
mcon $pair_right 7.0
mcon [expr {$ax + 0.265}] 7.0
vwire m1 40.5 [expr {$ay + $unit_l + 5.41}] 16.71 0.29
mcon 40.5 [expr {$ay + $unit_l + 5.555}]
mcon 40.5 $ring_low
vwire m1 40.6 19.68 21.21 0.29
mcon 40.6 [expr {$rowy + 3.525}]
mcon 40.6 [expr {$r14y + 0.265}]
hwire m1 [expr {$m78x + 5.985}] [expr {$m1011x + 0.265}] 17.5 0.29
mcon [expr {$m78x + 5.985}] 17.5
mcon [expr {$m1011x + 0.265}] 17.5
hwire m1 32.0 40.3 34.9 0.29
mcon 32.155 34.9
mcon [expr {$r14x + 0.265}] 34.9

# ibias from the XM10 drain to the top edge
set ibias_x [expr {$m1011x + 0.835}]
via1 $ibias_x 18.0
via2 $ibias_x 18.0
vwire m3 $ibias_x 18.0 35.75 0.3

# PORTS
tag inp m2 0 [expr {$inp_y - 0.15}] 0.5 [expr {$inp_y + 0.15}]
tag inn m2 0 [expr {$inn_y - 0.15}] 0.5 [expr {$inn_y + 0.15}]
tag outp m2 [expr {$right_edge - 0.5}] [expr {$outp_y - 0.1}] $right_edge [expr {$outp_y + 0.1}]
tag outn m2 [expr {$right_edge - 0.5}] [expr {$outn_y - 0.1}] $right_edge [expr {$outn_y + 0.1}]
tag ibias m3 [expr {$ibias_x - 0.15}] 35.25 [expr {$ibias_x + 0.15}] 35.75
tag vdd m2 0.3 [expr {$vdd_y - 0.15}] 0.8 [expr {$vdd_y + 0.15}]
tag vss m1 [expr {$pair_right - 0.1}] 6.855 [expr {$pair_right + 0.4}] 7.145

select top cell
gds write rx_preamp
quit -noprompt
