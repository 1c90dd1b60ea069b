# Column amplifier layout

set width 60.0
set straps {}
set trunk_x [dict create]
set trunk_points [dict create]
set cells [dict create]

# Snap to the 10 nm grid
# Magic puts via cuts on a grid of its own, and a minimum via whose edge lies
# on an odd 5 nm step gets no cut. Every edge drawn here is kept on 10 nm.
proc snap {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Draw vias centred on a point
proc via1 {x y {padw 0.2} {padh 0.29} {shift 0.0}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set ypad [expr {$y + $shift}]
    rect m2 [expr {$x - $padw / 2}] [expr {$ypad - $padh / 2}] [expr {$x + $padw / 2}] [expr {$ypad + $padh / 2}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc topvia {x y} {
    rect via5 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Record a metal3 strap for joining to its trunk later
proc strap {net y x0 x1 {height 0.3}} {
    global straps
    lappend straps [list $net $y $x0 $x1 $height]
}

# Make one generator cell for each device geometry
proc unit_cell {type w l nf topc botc} {
    global cells
    set key "$type $w $l $nf $topc $botc"
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sg13g2::sg13_hv_${type}mos \
            w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 \
            topc $topc botc $botc doports 0 full_metal 1]
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

# Place a row of units and wire it to metal3 straps
# Each unit is a list of strip nets, left to right, and a gate net. A unit
# whose first strip is on the net of the last strip before it shares that
# diffusion, otherwise it starts a new diffusion after a gap.
proc row {type w l yc x0 units topnet botnet strapy {gap 0.8}} {
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    set strips [dict create]
    set gates {top {} bottom {}}
    set last_net ""
    set last_x ""
    foreach unit $units {
        lassign $unit nets gate
        set nf [expr {[llength $nets] - 1}]
        if {$last_x eq ""} {
            set first [expr {$x0 + 0.15}]
        } elseif {[lindex $nets 0] eq $last_net} {
            set first $last_x
        } else {
            set first [expr {$last_x + 0.3 + $gap}]
        }
        set xc [expr {$first + $nf * $pitch / 2.0}]
        set topc [expr {$gate eq $topnet}]
        set botc [expr {$gate eq $botnet}]
        set cell [unit_cell $type $w $l $nf $topc $botc]

        # The generator centres its bounding box, so a gate contact on one
        # side only moves the diffusion off the cell origin.
        set top_ext [expr {$topc ? 0.37 : 0.18}]
        set bottom_ext [expr {$botc ? 0.37 : 0.18}]
        set yorigin [expr {$yc + ($top_ext - $bottom_ext) / 2.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap $xc] [snap $yorigin]

        for {set i 0} {$i <= $nf} {incr i} {
            dict lappend strips [lindex $nets $i] [expr {$first + $i * $pitch}]
        }
        for {set i 0} {$i < $nf} {incr i} {
            set xgate [expr {$first + ($i + 0.5) * $pitch}]
            if {$topc} {dict lappend gates top $xgate}
            if {$botc} {dict lappend gates bottom $xgate}
        }
        set last_net [lindex $nets end]
        set last_x [expr {$first + $nf * $pitch}]
    }
    set xmax [expr {$last_x + 0.15}]

    # Strap sources and drains
    foreach {net yrel} $strapy {
        if {![dict exists $strips $net]} continue
        set y [expr {$yc + $yrel}]
        set xs [lsort -real -unique [dict get $strips $net]]
        foreach x $xs {
            if {abs($yrel) > $half - 0.25} {
                if {$yrel > 0} {
                    rect m2 [expr {$x - 0.1}] [expr {$yc + $half - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                } else {
                    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yc - $half + 0.1}]
                }
            }
            via2 $x $y
        }
        strap $net $y [lindex $xs 0] [lindex $xs end]
    }

    # Join the gates on metal1 bars and lift them to metal3
    foreach side {top bottom} net [list $topnet $botnet] sign {1 -1} {
        set xs [dict get $gates $side]
        if {$net eq "" || [llength $xs] == 0} continue
        set xs [lsort -real -unique $xs]
        set ybar [expr {$yc + $sign * ($half + 0.29)}]
        set bar0 [expr {[lindex $xs 0] - 0.3}]
        set bar1 [expr {[lindex $xs end] + 0.3}]
        if {$pitch < 0.98} {
            # Short gates leave no room for a via pad between the strips.
            # The bar runs past the row end and the stack sits there.
            set bar1 [expr {$xmax + 0.9}]
            set stack [list [expr {$xmax + 0.55}]]
            set padw 0.5
        } else {
            set stack $xs
            set padw [expr {min($pitch - 0.52, 1.0)}]
        }
        rect m1 $bar0 [expr {$ybar - 0.15}] $bar1 [expr {$ybar + 0.15}]
        foreach x $stack {
            via1 $x $ybar $padw 0.4 [expr {$sign * 0.05}]
            via2 $x $ybar
        }
        strap $net $ybar [lindex $stack 0] [lindex $stack end]
    }
}

# Draw a substrate or well tie with a metal3 strap over it
proc tap {kind net y x0 x1} {
    if {$kind eq "p"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    rect $diff $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    rect $cont [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y - 0.15}] [expr {$x1 - 0.02}] [expr {$y + 0.15}]
    for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.5} {set x [expr {$x + 2.0}]} {
        via1 $x $y 0.6 0.3
        via2 $x $y
    }
    strap $net $y [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] 0.4
}

# Assign metal4 trunk positions
foreach {net x} {
    VSS 0.7 IBCOL 2.0 ref 3.0 ref1 4.0 bcn 5.0 cn 6.0 bcp 7.0 bp 8.0 cp 9.0
    mir 12.0 pa 14.0 pb 16.0 fold_out 24.0 fold_ref 26.0 COL 30.0 FB 32.0
    tail 34.0 VCON 36.0 RST 50.0 RSTB 52.0 VDD 59.3
} {
    dict set trunk_x $net $x
}

load colamp
units microns
box values 0 0 0 0

puts "colamp: placing the NMOS rows"

# Place the cascoded reference
set y 1.0
tap p VSS $y 0.3 59.7
set units {}
for {set i 0} {$i < 8} {incr i} {lappend units {{ref IBCOL ref} bcn}}
set yc [expr {$y + 1.24 + 5.0}]
row n 10 2 $yc 11.0 $units bcn "" {ref -3.0 IBCOL 0.0}
set y [expr {$yc + 5.0 + 1.24}]
tap p VSS $y 0.3 59.7

# Place the reference and the half-microamp sinks
set units {}
for {set i 0} {$i < 4} {incr i} {lappend units {{VSS ref VSS} IBCOL}}
lappend units {{VSS ref1 VSS} IBCOL} {{VSS bcp VSS} IBCOL}
set yc [expr {$y + 1.24 + 4.0}]
row n 8 3 $yc 11.0 $units IBCOL "" {VSS -2.4 ref -1.2 ref1 0.0 bcp 1.2}
set y [expr {$yc + 4.0 + 1.24}]
tap p VSS $y 0.3 59.7

# Place XMN3 and XMN4 in common centroid over four rows
foreach pattern {ABBAABBA BAABBAAB ABBAABBA BAABBAAB} {
    set units {}
    foreach c [split $pattern ""] {
        if {$c eq "A"} {
            lappend units {{VSS fold_ref VSS} IBCOL}
        } else {
            lappend units {{VSS fold_out VSS} IBCOL}
        }
    }
    set yc [expr {$y + 1.24 + 4.0}]
    row n 8 3 $yc 2.8 $units IBCOL "" {VSS -2.4 fold_out -0.8 fold_ref 0.8}
    set y [expr {$yc + 4.0 + 1.24}]
    tap p VSS $y 0.3 59.7
}

# Place XMN5 and XMN6 crossed over two rows, with XMCN1 and XMBC1
foreach {first second extra} {
    {fold_out OUT fold_out} {fold_ref mir fold_ref} {cn bcn cn}
    {fold_ref mir fold_ref} {fold_out OUT fold_out} {ref1 bp ref1}
} {
    set units {}
    for {set i 0} {$i < 4} {incr i} {lappend units [list $first bcn]}
    for {set i 0} {$i < 4} {incr i} {lappend units [list $second bcn]}
    for {set i 0} {$i < 2} {incr i} {lappend units [list $extra bcn]}
    set yc [expr {$y + 1.24 + 5.0}]
    row n 10 2 $yc 2.0 $units bcn "" [list \
        [lindex $first 0] -3.0 [lindex $first 1] -1.8 \
        [lindex $second 0] -0.6 [lindex $second 1] 0.6 \
        [lindex $extra 0] 1.8 [lindex $extra 1] 3.0]
    set y [expr {$yc + 5.0 + 1.24}]
    tap p VSS $y 0.3 59.7
}

# Place XMCN2 and the NMOS reset switch
set yc [expr {$y + 1.24 + 1.25}]
row n 2.5 4 $yc 10.0 {{{cn VSS} bcn}} bcn "" {cn -0.5 VSS 0.5}
row n 1 0.45 $yc 44.0 {{{COL OUT} RST}} RST "" {OUT -0.2 COL -0.8}
set y [expr {$yc + 1.25 + 1.24}]
tap p VSS $y 0.3 59.7
set nmos_top [expr {$y + 0.17}]

puts "colamp: placing the PMOS rows"

# Place the input pair in its own well on tail
set y [expr {$nmos_top + 3.0}]
set well_bottom [expr {$y - 1.0}]
tap n tail $y 16.0 44.0
set units {}
foreach c [split ABBAABBAABBA ""] {
    if {$c eq "A"} {
        lappend units {{tail fold_out tail} FB}
    } else {
        lappend units {{tail fold_ref tail} VCON}
    }
}
set yc [expr {$y + 1.24 + 6.0}]
row p 12 0.6 $yc 18.0 $units FB VCON {tail -4.0 fold_out -2.0 fold_ref 2.0}
set y [expr {$yc + 6.0 + 1.24}]
tap n tail $y 16.0 44.0
rect nwell 15.0 $well_bottom 45.0 [expr {$y + 1.0}]

# Place the tail source and XMB2
set y [expr {$y + 1.0 + 3.0}]
set vdd_bottom [expr {$y - 1.0}]
tap n VDD $y 0.8 59.2
foreach count {6 6} diode {1 0} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {lappend units {{VDD tail VDD} bp}}
    if {$diode} {lappend units {{VDD bp} bp}}
    set yc [expr {$y + 1.24 + 1.0}]
    row p 2 2 $yc 15.0 $units bp "" {VDD -0.6 tail 0.0 bp 0.6}
    set y [expr {$yc + 1.0 + 1.24}]
    tap n VDD $y 0.8 59.2
}

# Place XMP9 and XMP10 in common centroid, with XMCP1
set units {}
foreach {nets count} {
    {pa mir pa} 4 {pb OUT pb} 4 {pb OUT pb} 4 {pa mir pa} 4 {cp bcp cp} 2
} {
    for {set i 0} {$i < $count} {incr i} {lappend units [list $nets bcp]}
}
set yc [expr {$y + 1.24 + 4.0}]
row p 8 1 $yc 2.0 $units bcp "" {pa -2.4 mir -1.2 pb 0.0 OUT 1.2 cp 2.4 bcp 3.4}
set y [expr {$yc + 4.0 + 1.24}]
tap n VDD $y 0.8 59.2

# Place XMP7 and XMP8 in common centroid, and the PMOS reset switch
set yc [expr {$y + 1.24 + 2.5}]
row p 5 1 $yc 3.0 {{{VDD pa VDD} mir} {{VDD pb VDD} mir} {{VDD pb VDD} mir} {{VDD pa VDD} mir}} \
    mir "" {VDD -1.5 pa -0.5 pb 0.5}
row p 2 0.4 $yc 40.0 {{{COL OUT} RSTB}} RSTB "" {OUT -0.6 COL 0.0}
set y [expr {$yc + 2.5 + 1.24}]
tap n VDD $y 0.8 59.2

# Place XMB4 and XMCP2 on a shared source
set yc [expr {$y + 1.24 + 3.0}]
row p 6 4 $yc 5.0 {{{bcn VDD cp} bcp}} bcp "" {bcn -1.5 VDD 0.0 cp 1.5}
set y [expr {$yc + 3.0 + 1.24}]
tap n VDD $y 0.8 59.2
rect nwell 0.0 $vdd_bottom $width [expr {$y + 1.0}]
set pmos_top [expr {$y + 1.0}]

puts "colamp: placing Ca and its dummy ring"

# Place Ca inside a ring of dummies, in the pixel's unit and orientation
set platex 9.6
set platey 10.84
set gap 3.3
set pitchx [expr {$platex + $gap}]
set pitchy [expr {$platey + $gap}]
set cap_x0 [expr {($width - 4 * $platex - 3 * $gap) / 2.0}]
set cap_y0 [expr {$pmos_top + 2.0}]
set capcell [magic::gencell_makecell sg13g2::cap_cmim w 8.4 l 9.64 ccov 70 doports 0]
for {set i 0} {$i < 4} {incr i} {
    set cx($i) [snap [expr {$cap_x0 + $platex / 2.0 + $i * $pitchx}]]
    set cy($i) [snap [expr {$cap_y0 + $platey / 2.0 + $i * $pitchy}]]
}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        box values 0 0 0 0
        getcell $capcell child 0 0 parent $cx($i) $cy($j)
    }
}
set halfx [expr {$platex / 2.0}]
set halfy [expr {$platey / 2.0}]
set tophalfx 2.8
set tophalfy 4.62

# Join the dummy plates in a ring on both metals
foreach {i0 j0 i1 j1} {
    0 0 1 0  1 0 2 0  2 0 3 0  0 3 1 3  1 3 2 3  2 3 3 3
    0 0 0 1  0 1 0 2  0 2 0 3  3 0 3 1  3 1 3 2  3 2 3 3
} {
    if {$j0 == $j1} {
        rect m5 [expr {$cx($i0) + $halfx - 0.1}] [expr {$cy($j0) - 0.5}] [expr {$cx($i1) - $halfx + 0.1}] [expr {$cy($j0) + 0.5}]
        rect m6 [expr {$cx($i0) + $tophalfx - 0.1}] [expr {$cy($j0) - 1.0}] [expr {$cx($i1) - $tophalfx + 0.1}] [expr {$cy($j0) + 1.0}]
    } else {
        rect m5 [expr {$cx($i0) - 0.5}] [expr {$cy($j0) + $halfy - 0.1}] [expr {$cx($i0) + 0.5}] [expr {$cy($j1) - $halfy + 0.1}]
        rect m6 [expr {$cx($i0) - 1.0}] [expr {$cy($j0) + $tophalfy - 0.1}] [expr {$cx($i0) + 1.0}] [expr {$cy($j1) - $tophalfy + 0.1}]
    }
}

# Tie the dummy ring to VSS on its left side
set ydummy $cy(1)
rect m5 0.3 [expr {$ydummy - 0.5}] [expr {$cx(0) - $halfx + 0.1}] [expr {$ydummy + 0.5}]
rect m6 1.3 [expr {$ydummy - 1.0}] [expr {$cx(0) - $tophalfx + 0.1}] [expr {$ydummy + 1.0}]
topvia 2.2 $ydummy
via4 [dict get $trunk_x VSS] $ydummy
dict lappend trunk_points VSS $ydummy

# Join the bottom plates of Ca on OUT
set ymid [snap [expr {($cy(1) + $cy(2)) / 2.0}]]
rect m5 [expr {$cx(1) + $halfx - 0.1}] [expr {$cy(2) + 2.0}] [expr {$cx(2) - $halfx + 0.1}] [expr {$cy(2) + 3.0}]
rect m5 [expr {$cx(1) + $halfx - 0.1}] [expr {$cy(1) - 3.0}] [expr {$cx(2) - $halfx + 0.1}] [expr {$cy(1) - 2.0}]
rect m5 [expr {$cx(1) - 3.5}] [expr {$cy(1) + $halfy - 0.1}] [expr {$cx(1) - 2.5}] [expr {$cy(2) - $halfy + 0.1}]
rect m5 [expr {$cx(2) + 2.5}] [expr {$cy(1) + $halfy - 0.1}] [expr {$cx(2) + 3.5}] [expr {$cy(2) - $halfy + 0.1}]
set xout [snap [expr {$cx(1) - 3.0}]]
dict set trunk_x OUT $xout
via4 $xout $ymid
dict lappend trunk_points OUT $ymid

# Join the top plates of Ca on COL and take them down at the centre
set xcol [expr {$width / 2.0}]
rect m6 $cx(1) [expr {$cy(1) - 1.0}] $cx(2) [expr {$cy(1) + 1.0}]
rect m6 $cx(1) [expr {$cy(2) - 1.0}] $cx(2) [expr {$cy(2) + 1.0}]
rect m6 [expr {$cx(1) + $tophalfx - 0.1}] [expr {$cy(1) - 1.0}] [expr {$cx(2) - $tophalfx + 0.1}] [expr {$cy(2) + 1.0}]
topvia $xcol $ymid
rect m5 [expr {$xcol - 0.6}] [expr {$ymid - 0.6}] [expr {$xcol + 0.6}] [expr {$ymid + 0.6}]
via4 $xcol $ymid
dict lappend trunk_points COL $ymid

puts "colamp: joining [llength $straps] straps to their trunks"

# Join every strap to its trunk
# Stop on two nets' straps that would touch, because no check below would catch it.
set drawn {}
foreach s $straps {
    lassign $s net y x0 x1 height
    set xt [dict get $trunk_x $net]
    set x0 [expr {min($x0, $xt) - 0.2}]
    set x1 [expr {max($x1, $xt) + 0.2}]
    foreach other $drawn {
        lassign $other onet oy ox0 ox1 oheight
        if {$onet ne $net && abs($oy - $y) < ($oheight + $height) / 2.0 + 0.21
                && $ox0 < $x1 + 0.21 && $x0 < $ox1 + 0.21} {
            error "metal3 strap of $net at $y meets $onet at $oy"
        }
    }
    lappend drawn [list $net $y $x0 $x1 $height]
    rect m3 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
    via3 $xt $y
    dict lappend trunk_points $net $y
}

# Draw the trunks
dict for {net ys} $trunk_points {
    set xt [dict get $trunk_x $net]
    set ys [lsort -real $ys]
    rect m4 [expr {$xt - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xt + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Label the ports on their trunks
set index 1
foreach net {COL FB OUT VCON RST RSTB IBCOL VDD VSS} {
    set xt [dict get $trunk_x $net]
    set ylabel [lindex [lsort -real [dict get $trunk_points $net]] 0]
    box values [snap [expr {$xt - 0.15}]]um [snap [expr {$ylabel - 0.15}]]um \
        [snap [expr {$xt + 0.15}]]um [snap [expr {$ylabel + 0.15}]]um
    label $net c m4
    port make $index
    incr index
}

select top cell
puts "colamp: cell spans [box values] um"
gds write colamp.gds
quit -noprompt
