# cs_array, drawn: 255 unit sources and 19 cascodes in a common-centroid grid (make layout)

set outdir [expr {[info exists env(CSA_OUT)] ? $env(CSA_OUT) : "build/layout"}]
file mkdir $outdir
cd $outdir

# ---------------------------------------------------------------- the map
# Rows from the bottom (row 0) to the top (row 15); columns from the left (0) to the right (15).
# Unary cells C0..C14 are written 0..e (hex digit of the index), binary cells CB3, CB2, CB1, CB0 as
# H, Q, T, O (8, 4, 2, 1 units), the dummy site as D; '-' marks a central site set below.
# Lower left quadrant: column c < 6 alternates C(2c) and C(2c+1) by row; the lower right quadrant holds the
# same pair in column 15 - c with the other parity, so every column holds two unary cells (four next to
# the centre, plus the binary cells there). Each unary cell has four units in each quadrant,
# point-symmetric about the centre; the binary cells and the dummy take the central 4 x 4 sites.
set map {
    13579b----a86420
    02468a----b97531
    13579bdddda86420
    02468addddb97531
    13579bceeca86420
    02468aceecb97531
    13579bceeca86420
    02468aceecb97531
}
# The lower half only (rows 7 down to 0 as written above, top line = row 7); the upper half is its image
# by the point symmetry (r, c) -> (15 - r, 15 - c), and the central sites are overwritten below.
# (kept as an explicit table: the full 16 x 16 map is assembled and checked next)
set lower [lreverse $map]
set grid [dict create]
for {set r 0} {$r < 8} {incr r} {
    set line [lindex $lower $r]
    for {set c 0} {$c < 16} {incr c} {
        dict set grid $r,$c [string index $line $c]
        dict set grid [expr {15 - $r}],[expr {15 - $c}] [string index $line $c]
    }
}
# central 4 x 4: binary cells and the dummy site (rows 6..9, columns 6..9)
foreach {r c v} {
    6 6 H   6 7 H   6 8 H   6 9 H
    7 6 Q   7 7 T   7 8 O   7 9 Q
    8 6 Q   8 7 D   8 8 T   8 9 Q
    9 6 H   9 7 H   9 8 H   9 9 H
} { dict set grid $r,$c $v }

# cell names, weights and port order (the schematic's: C14..C0 then CB3..CB0)
set cells {}
for {set k 14} {$k >= 0} {incr k -1} { lappend cells C$k }
lappend cells CB3 CB2 CB1 CB0
proc code2cell {ch} {
    switch -- $ch {
        H { return CB3 } Q { return CB2 } T { return CB1 } O { return CB0 } D { return DUMMY }
        default { return C[scan $ch %x] }
    }
}
proc weight {cell} {
    switch -- $cell { CB3 { return 8 } CB2 { return 4 } CB1 { return 2 } CB0 { return 1 } DUMMY { return 0 } default { return 16 } }
}

# ---------------------------------------------------------------- the map's check
proc map_check {grid cells} {
    set count [dict create]
    set sx [dict create]; set sy [dict create]
    foreach key [dict keys $grid] {
        lassign [split $key ,] r c
        set cell [code2cell [dict get $grid $key]]
        dict incr count $cell
        if {![dict exists $sx $cell]} { dict set sx $cell 0.0; dict set sy $cell 0.0 }
        dict set sx $cell [expr {[dict get $sx $cell] + $c}]
        dict set sy $cell [expr {[dict get $sy $cell] + $r}]
    }
    if {[dict size $grid] != 256} { error "map: [dict size $grid] sites, not 256" }
    foreach cell $cells {
        set n [expr {[dict exists $count $cell] ? [dict get $count $cell] : 0}]
        if {$n != [weight $cell]} { error "map: cell $cell has $n units, not [weight $cell]" }
        if {[weight $cell] == 16} {
            set cx [expr {[dict get $sx $cell] / $n}]; set cy [expr {[dict get $sy $cell] / $n}]
            if {abs($cx - 7.5) > 0.5 || abs($cy - 7.5) > 0.5} {
                error "map: unary cell $cell has its centroid at ($cx, $cy), not within half a site of (7.5, 7.5)"
            }
            # four units in each quadrant
            foreach {r0 c0} {0 0 0 8 8 0 8 8} {
                set q 0
                for {set r $r0} {$r < $r0 + 8} {incr r} { for {set c $c0} {$c < $c0 + 8} {incr c} {
                    if {[code2cell [dict get $grid $r,$c]] eq $cell} { incr q } } }
                if {$q != 4} { error "map: unary cell $cell has $q units in the quadrant at row $r0, column $c0" }
            }
        }
    }
    if {[dict get $count DUMMY] != 1} { error "map: [dict get $count DUMMY] dummy sites, not 1" }
    # at most five cells a column, and columns c and 15 - c hold the same unary cells
    for {set c 0} {$c < 16} {incr c} {
        set here {}; set ua {}; set ub {}
        for {set r 0} {$r < 16} {incr r} {
            set a [code2cell [dict get $grid $r,$c]]
            set b [code2cell [dict get $grid $r,[expr {15 - $c}]]]
            lappend here $a
            if {[weight $a] == 16} { lappend ua $a }
            if {[weight $b] == 16} { lappend ub $b }
        }
        set here [lsort -unique $here]
        if {[llength $here] > 5} { error "map: column $c holds [llength $here] cells: $here" }
        if {[lsort -unique $ua] ne [lsort -unique $ub]} { error "map: columns $c and [expr {15 - $c}] hold different unary cells" }
    }
    puts "map: checked, 19 cells, 255 units and one dummy site; unary centroids on the centre"
}
map_check $grid $cells

# ---------------------------------------------------------------- geometry (um)
set P 8.0 ;# site pitch, x
set Q 7.0 ;# site pitch, y
set NS 18 ;# sites a side, ring included
set slotx {-1.6 -0.8 0.0 0.8 1.6} ;# drain track positions in a column
set xl [expr {-$P / 2}]
set xr [expr {($NS - 1) * $P + $P / 2}]
set yb [expr {-$Q / 2}]
set yt [expr {($NS - 1) * $Q + $Q / 2}]
set bus0 [expr {$yt + 1.1}] ;# lowest bus; bus n at bus0 + 0.8 n, 0.4 wide
set T [expr {$bus0 + 0.8 * 18 + 18.0}] ;# top of the cascodes' fingers

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc via {layers x1 y1 x2 y2} { foreach l $layers { rect $l $x1 $y1 $x2 $y2 } }

proc draw_pmos {w l nf extra} {
    box 0 0 0 0
    set p [sg13g2::sg13_lv_pmos_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf; dict set p guard 0
    foreach {k v} $extra { dict set p $k $v }
    sg13g2::sg13_lv_pmos_draw $p
}

# ---------------------------------------------------------------- the unit site and the dummy site
# Device: 2 fingers of w 4, l 2, gate contacts at the bottom. The generator's outer diffusion stripes
# (with its Via1 and Metal2) are the drain, the middle stripe the source. Site-local um, centre (0, 0).
proc site {name dummy} {
    global P Q outdir
    load $name -silent
    draw_pmos 4 2 2 {topc 0 botc 1 viasrc 0 viadrn 100 viagate 0}
    set hx [expr {$P / 2}]; set hy [expr {$Q / 2}]
    rect nwell -$hx -$hy $hx $hy
    # n-well tie left of the device (LU.a: one in every site, the same for every unit)
    rect nsd -3.55 -1.65 -3.05 1.85
    rect nsc -3.45 -1.55 -3.15 1.75
    rect metal1 -3.45 -1.55 -3.15 2.8
    # VDDA rail (Metal1) above the device; the source stripe joins it
    rect metal1 -3.45 2.4 3.7 2.8
    rect metal1 -0.13 1.9 0.13 2.8
    # VDDA via stack (6 cuts a level) to the column's Metal3 strap, which the Metal4 plate meets at the
    # top level: 3 x 9 ohm / 6 = 4.5 ohm, 18 uV at I_u (scripts/array_drop.py)
    via {via1 via2 via3} 2.9 1.4 3.7 2.8
    rect metal3 2.9 -$hy 3.7 $hy
    # VBP row line (Metal2) through every site
    rect metal2 -$hx -2.95 $hx -2.55
    # the two gate contacts bridged (Metal1)
    rect metal1 -0.21 -2.205 0.21 -2.045
    if {$dummy} {
        # dummy: gate, drain and source on VDDA
        rect metal1 -3.45 -2.205 -2.17 -2.045
        rect metal1 -3.45 -2.205 -3.15 -1.5
        rect metal1 -2.53 1.9 -2.23 2.8
        rect metal1 2.23 1.9 2.53 2.8
    } else {
        # gate down to the VBP line
        rect metal1 -0.2 -2.95 0.2 -2.045
        via via1 -0.2 -2.95 0.2 -2.55
        # drain stripes up to the drain bar (Metal2) that crosses the five track positions
        rect metal2 -2.48 1.9 -2.28 3.3
        rect metal2 2.28 1.9 2.48 3.3
        rect metal2 -2.48 2.9 2.48 3.3
    }
    save $name
}

# ---------------------------------------------------------------- the cascodes
# One subcell per size: w per finger, nf fingers (even), l 0.3, gate contacts at the top. Even
# diffusion stripes (the generator's Via1 and Metal2) are the drain, odd ones the source (node Y).
# Local origin: the generator's; the fingers' top is at y = w/2.
proc cascode {name w nf} {
    global outdir
    load $name -silent
    draw_pmos $w 0.3 $nf {topc 1 botc 0 viasrc 0 viadrn 100 viagate 0}
    set h [expr {$w / 2.0}]
    set ybm [expr {-$h - 0.025}]
    set xo [expr {$nf * 0.34 + 0.15}]
    set smin 1e9; set smax -1e9
    for {set s 0} {$s <= $nf} {incr s} {
        set x [expr {($s - $nf / 2.0) * 0.68}]
        if {$s % 2} {
            # source stripe down to the source bar
            rect metal1 [expr {$x - 0.13}] [expr {$ybm - 0.75}] [expr {$x + 0.13}] $ybm
            set smin [expr {min($smin, $x)}]; set smax [expr {max($smax, $x)}]
        } else {
            # drain stripe (Metal2) up to the drain bar
            rect metal2 [expr {$x - 0.1}] [expr {$h - 0.2}] [expr {$x + 0.1}] [expr {$h + 1.5}]
        }
    }
    rect metal1 [expr {min($smin - 0.13, -0.2)}] [expr {$ybm - 0.75}] [expr {max($smax + 0.13, 0.2)}] [expr {$ybm - 0.35}]
    via {via1 via2} -0.2 [expr {$ybm - 0.75}] 0.2 [expr {$ybm - 0.35}]
    rect metal2 [expr {-$nf * 0.34 - 0.1}] [expr {$h + 1.1}] [expr {$nf * 0.34 + 0.1}] [expr {$h + 1.5}]
    # gate contacts bridged (Metal1) and taken left to the VBC via stack
    set gx [expr {($nf / 2.0 - 0.5) * 0.68 + 0.13}]
    rect metal1 [expr {-$xo - 1.1}] [expr {$h + 0.045}] $gx [expr {$h + 0.205}]
    rect metal1 [expr {-$xo - 1.1}] [expr {$h - 0.1}] [expr {-$xo - 0.7}] [expr {$h + 0.3}]
    via {via1 via2} [expr {-$xo - 1.1}] [expr {$h - 0.1}] [expr {-$xo - 0.7}] [expr {$h + 0.3}]
    save $name
}

# ---------------------------------------------------------------- draw
site csa_unit 0
site csa_dummy 1
# cascode sizes: w = 4u per unit as w per finger x fingers
set csize [dict create CB3 {16 2} CB2 {8 2} CB1 {4 2} CB0 {2 2}]
foreach cell $cells { if {[weight $cell] == 16} { dict set csize $cell {16 4} } }
foreach sz [lsort -unique [dict values $csize]] { cascode csa_casc_[join $sz x] {*}$sz }

load cs_array -silent
proc place {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}
# sites: grid (i, j) = (column, row), ring at i or j = 0 or NS - 1
for {set j 0} {$j < $NS} {incr j} {
    for {set i 0} {$i < $NS} {incr i} {
        set name csa_dummy
        if {$i > 0 && $i < $NS - 1 && $j > 0 && $j < $NS - 1} {
            if {[code2cell [dict get $grid [expr {$j - 1}],[expr {$i - 1}]]] ne "DUMMY"} { set name csa_unit }
        }
        place $name [expr {$i * $P}] [expr {$j * $Q}]
    }
}
# buses: cell n (port order) at bus0 + 0.8 n
set busy [dict create]
set n 0
foreach cell $cells {
    set y [expr {$bus0 + 0.8 * $n}]
    dict set busy $cell $y
    rect metal2 [expr {$xl - 0.5}] $y [expr {$xr + 0.5}] [expr {$y + 0.4}]
    incr n
}
# drain tracks: in each column, one Metal3 track per cell from its lowest unit up to its bus
for {set c 0} {$c < 16} {incr c} {
    set i [expr {$c + 1}]
    set incol {}
    for {set r 0} {$r < 16} {incr r} {
        set cell [code2cell [dict get $grid $r,$c]]
        if {$cell ne "DUMMY"} { dict lappend incol $cell $r }
    }
    set s 0
    foreach cell $cells {
        if {![dict exists $incol $cell]} continue
        set x [expr {$i * $P + [lindex $slotx $s]}]
        set rows [dict get $incol $cell]
        set y0 [expr {([tcl::mathfunc::min {*}$rows] + 1) * $Q + 2.95}]
        set yb1 [dict get $busy $cell]
        rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$yb1 + 0.4}]
        foreach r $rows {
            set y [expr {($r + 1) * $Q + 2.95}]
            via via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.3}]
        }
        via via2 [expr {$x - 0.15}] [expr {$yb1 + 0.05}] [expr {$x + 0.15}] [expr {$yb1 + 0.35}]
        incr s
    }
}
# cascodes: cell n on column boundary n, fingers' top at T; source dropped to the bus, drain bar = port
set n 0
foreach cell $cells {
    lassign [dict get $csize $cell] w nf
    set x [expr {$xl + $n * $P}]
    set yc [expr {$T - $w / 2.0}]
    place csa_casc_${w}x$nf $x $yc
    set ybar [expr {$yc - $w / 2.0 - 0.025 - 0.75}]
    set yb1 [dict get $busy $cell]
    rect metal3 [expr {$x - 0.15}] [expr {$yb1 + 0.05}] [expr {$x + 0.15}] [expr {$ybar + 0.4}]
    via via2 [expr {$x - 0.15}] [expr {$yb1 + 0.05}] [expr {$x + 0.15}] [expr {$yb1 + 0.35}]
    set lab($cell) [list [expr {$x - 0.2}] [expr {$T + 1.1}] [expr {$x + 0.2}] [expr {$T + 1.5}]]
    incr n
}
# VBC line (Metal3) over the cascodes' gate via stacks
rect metal3 [expr {$xl - 3.0}] [expr {$T - 0.1}] [expr {$xr + 0.5}] [expr {$T + 0.3}]
# n-well tie row above the cascodes, and its VDDA via stacks between the cascodes
rect nsd [expr {$xl - 0.5}] [expr {$T + 2.0}] [expr {$xr + 0.5}] [expr {$T + 2.6}]
rect nsc [expr {$xl - 0.4}] [expr {$T + 2.1}] [expr {$xr + 0.4}] [expr {$T + 2.5}]
rect metal1 [expr {$xl - 0.4}] [expr {$T + 2.1}] [expr {$xr + 0.4}] [expr {$T + 3.1}]
for {set n 0} {$n < 18} {incr n} {
    set x [expr {$xl + ($n + 0.5) * $P}]
    via {via1 via2 via3} [expr {$x - 0.2}] [expr {$T + 2.7}] [expr {$x + 0.2}] [expr {$T + 3.1}]
}
# VDDA: a plate of Metal4 and Metal5, slit as the kit's Slt.c wants (no metal wider than 30 um without
# a slit): Metal4 as 6 um columns on 8 um (one over each column of sites, on its VDDA strap and the tie
# row's stacks), Metal5 as 6 um rows on 7 um across the whole width, a 2 x 2 um Via4 at every crossing.
set ypl0 $yb
set ypl1 [expr {$T + 3.2}]
for {set i 0} {$i < $NS} {incr i} {
    rect metal4 [expr {$i * $P - 0.5}] $ypl0 [expr {$i * $P + 5.5}] $ypl1
}
set m5rows {}
for {set y $ypl0} {$y + 6.0 <= $ypl1 + 0.01} {set y [expr {$y + 7.0}]} { lappend m5rows $y }
foreach y $m5rows {
    rect metal5 [expr {$xl - 0.5}] $y [expr {$xr + 1.5}] [expr {$y + 6.0}]
    for {set i 0} {$i < $NS} {incr i} {
        via via4 [expr {$i * $P + 1.5}] [expr {$y + 2.0}] [expr {$i * $P + 3.5}] [expr {$y + 4.0}]
    }
}
# TopMetal1 rows (5 um on 7 um, 18 mohm/sq) on the Metal5 rows, a TopVia1 at every column: they carry the
# supply across the width, so that a feed at one point of an edge still moves the units' V_SG apart
# by little (scripts/array_drop.py)
foreach y $m5rows {
    rect metal6 [expr {$xl - 0.5}] [expr {$y + 0.5}] [expr {$xr + 1.5}] [expr {$y + 5.5}]
    for {set i 0} {$i < $NS} {incr i} {
        via via5 [expr {$i * $P - 1.5}] [expr {$y + 1.4}] [expr {$i * $P + 0.5}] [expr {$y + 4.6}]
    }
}
# VBP: the row lines continued to a Metal3 spine at each end, the spines joined below the array
set ys [expr {$yb - 2.9}]
for {set j 0} {$j < $NS} {incr j} {
    set y [expr {$j * $Q - 2.95}]
    rect metal2 [expr {$xl - 1.6}] $y $xl [expr {$y + 0.4}]
    rect metal2 $xr $y [expr {$xr + 1.6}] [expr {$y + 0.4}]
    via via2 [expr {$xl - 1.55}] [expr {$y + 0.05}] [expr {$xl - 1.15}] [expr {$y + 0.35}]
    via via2 [expr {$xr + 1.15}] [expr {$y + 0.05}] [expr {$xr + 1.55}] [expr {$y + 0.35}]
}
set ytop [expr {($NS - 1) * $Q - 2.55}]
rect metal3 [expr {$xl - 1.6}] $ys [expr {$xl - 1.1}] $ytop
rect metal3 [expr {$xr + 1.1}] $ys [expr {$xr + 1.6}] $ytop
rect metal2 [expr {$xl - 1.6}] $ys [expr {$xr + 1.6}] [expr {$ys + 0.4}]
via via2 [expr {$xl - 1.55}] [expr {$ys + 0.05}] [expr {$xl - 1.15}] [expr {$ys + 0.35}]
via via2 [expr {$xr + 1.15}] [expr {$ys + 0.05}] [expr {$xr + 1.55}] [expr {$ys + 0.35}]
# one n-well over the array, the buses and the cascodes
rect nwell [expr {$xl - 2.0}] [expr {$ys - 0.6}] [expr {$xr + 2.0}] [expr {$T + 3.2}]

# ports, labelled on metal in the top cell, in the schematic's order
proc port_label {name layer x1 y1 x2 y2 idx} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    # paint under the label in the top cell too, so that a hierarchical extraction ties the port to
    # the subcell's metal it lies on
    paint $layer
    label $name c $layer
    port make $idx
}
set idx 1
# VDDA: on TopMetal1 at the middle of the left edge (the supply comes from both sides; one label)
set ym [lindex $m5rows [expr {[llength $m5rows] / 2}]]
port_label VDDA metal6 [expr {$xl - 0.5}] [expr {$ym + 1.5}] [expr {$xl + 1.5}] [expr {$ym + 3.5}] $idx; incr idx
# the right edge's feed, named alike (a label, not a second port)
box [expr {$xr - 0.5}]um [expr {$ym + 1.5}]um [expr {$xr + 1.5}]um [expr {$ym + 3.5}]um
label VDDA c metal6
port_label VBP metal3 [expr {$xl - 1.6}] [expr {$ys + 1}] [expr {$xl - 1.1}] [expr {$ys + 1.5}] $idx; incr idx
port_label VBC metal3 [expr {$xl - 3.0}] [expr {$T - 0.1}] [expr {$xl - 2.5}] [expr {$T + 0.3}] $idx; incr idx
foreach cell $cells { port_label $cell metal2 {*}$lab($cell) $idx; incr idx }

select top cell
puts "cs_array: bounding box [box values] um"
save cs_array
gds write cs_array.gds
puts "cs_array: wrote $outdir/cs_array.mag and $outdir/cs_array.gds"
quit -noprompt
