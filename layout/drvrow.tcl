# row assembly: cells west to east as in swrow, each slice a selector under a driver. Band M
# holds every cell's slices, band L below it the LO and sign lines and the second slices of
# bi1 and bq1, stacked under their own cell.
source [file join [file dirname [info script]] floorplan.tcl]
snap internal
units microns

# selector slice, south part of every slice

set psel_mos_l 0.13
set psel_width 7.54
set psel_height 13.06
set psel_rail 0.6

# every device has two fingers, so each finger is half the schematic's w
set psel_finger_w {p300 {pmos 0.3} p750 {pmos 0.75} p1500 {pmos 1.5} n150 {nmos 0.15} n400 {nmos 0.4} n500 {nmos 0.5}}

proc psel_makecell {type w up} {
    global psel_mos_l
    set sides [expr {$up ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $psel_mos_l nf 2 \
        conn_gates 1 {*}$sides viasrc 0 viadrn 0 viagate 0 m 1]
}

# outer stripe offset, diffusion centre and gate bar centre, in the cell's own frame
proc psel_geometry {cell} {
    load $cell
    select top cell
    findlabel S1
    set mid [lindex [box values] 1]
    findlabel D0
    set stripe [expr {-[lindex [box values] 0]}]
    findlabel G
    set gate [lindex [box values] 1]
    return [list $stripe $mid $gate]
}

set psel_cells {}
foreach {kind up} {p300 0 p300 1 p750 0 p1500 0 n150 1 n400 1 n500 1} {
    lassign [dict get $psel_finger_w $kind] type w
    set cell [psel_makecell $type $w $up]
    dict set psel_cells $kind,$up [list $cell {*}[psel_geometry $cell] [expr {max($w, 0.3) / 2.0}]]
}

# slots, and the lanes that carry the gate nets of the pull-up and pull-down columns
set psel_x {A 0.85 B 2.70 C 4.55 D 6.40}
set psel_column {A 0.28 B 2.05 C 3.625 D 5.475}

# name, kind, slot, gate side (1 north), diffusion edge on the gate side
# rows from the north: output pmos, output nmos, pull-up a, pull-up b, pull-down, and the
# sb to sl inverter in the south-east corner
set psel_devices {
    po2 p750 A 0 10.8   po1 p1500 B 0 10.8   pe p300 C 0 10.8   ps1 p300 D 0 10.8
    no1 n500 A 1 10.02  no2 n150 B 1 10.02   ne n150 C 1 10.02  ns1 n150 D 1 10.02
    pa3 p300 A 1 8.74   pa4 p300 B 1 8.74    pa1 p300 C 1 8.74  pa2 p300 D 1 8.74
    pb1 p300 A 0 6.24   pb2 p300 B 0 6.24    pb3 p300 C 0 6.24  pb4 p300 D 0 6.24
    nb1 n400 A 1 5.32   nb2 n400 B 1 5.32    na1 n400 C 1 5.32  na2 n400 D 1 5.32
    ps2 p300 D 0 1.84   ns2 n150 D 1 1.06
}

# metal3 tracks by centre: static nets packed at the north edge and sb on the vss rail, switching
# nets on the contact lines of their rows or halfway between, at least 0.9 apart. po stays 0.24
# below the metal3 of the driver's rail stack, which is wide enough to need that spacing.
set psel_track_y {
    po 12.165 en 11.755 enb 11.345 sgn 10.935 sel 9.74
    pa 8.59 mb 7.49 pb 6.39 nb 5.12 na 4.12 lo_p 3.19 lo_n 2.24 sl 1.29 sb 0.34
}
set psel_tracks {}
dict for {net y} $psel_track_y {
    dict set psel_tracks $net [list [format %.3f [expr {$y - 0.1}]] [format %.3f [expr {$y + 0.1}]]]
}

set psel_sel_stub {0.650 0.850}
set psel_frame [dict create height [format %.3f $psel_height] tracks $psel_tracks sel_stub $psel_sel_stub]

proc psel_rect {layer x1 y1 x2 y2} {
    global psel_at
    lassign $psel_at x0 y0
    rect $layer [expr {$x0 + min($x1, $x2)}] [expr {$y0 + min($y1, $y2)}] [expr {$x0 + max($x1, $x2)}] [expr {$y0 + max($y1, $y2)}]
}

proc psel_m1 {x y1 y2 {half 0.13}} { psel_rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc psel_m2 {x y1 y2} { psel_rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
proc psel_track {net} { return [dict get $::psel_track_y $net] }

# via1 with its endcaps across (h) or along (v) the slice height
proc psel_via1 {x y {m1 h} {m2 v}} {
    set a [expr {$m1 eq "h" ? 0.145 : 0.105}]
    set b [expr {$m1 eq "h" ? 0.105 : 0.145}]
    psel_rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    set a [expr {$m2 eq "h" ? 0.145 : 0.1}]
    set b [expr {$m2 eq "h" ? 0.1 : 0.145}]
    psel_rect metal2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    psel_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 on a middle stripe, its metal1 0.4 wide and stretched to y1 y2 for area
proc psel_drain {x y y1 y2} {
    psel_rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    psel_via1 $x $y h v
}

proc psel_via2 {x net} {
    set y [psel_track $net]
    psel_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    psel_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a lone via2 landing keeps 0.144 um2 of metal2 by running 0.72 from its track towards y
proc psel_landing {x net y} {
    set t [psel_track $net]
    set far [expr {$y > $t ? $t - 0.145 + 0.72 : $t + 0.145 - 0.72}]
    psel_m2 $x $far [expr {$y > $t ? $t - 0.145 : $t + 0.145}]
    psel_via2 $x $net
}

# a placed device: x, outer stripe offset, diffusion y1 y2, contact y1 y2, gate bar centre
proc psel_fet {name} {
    global psel_devices psel_cells psel_x psel_at
    set i [lsearch -exact $psel_devices $name]
    lassign [lrange $psel_devices $i [expr {$i + 4}]] name kind slot up edge
    lassign [dict get $psel_cells $kind,$up] cell stripe mid gate half
    set x [dict get $psel_x $slot]
    if {$up} {
        set y2 $edge
        set y1 [expr {$edge - 2 * $half}]
    } else {
        set y1 $edge
        set y2 [expr {$edge + 2 * $half}]
    }
    set origin [expr {($y1 + $y2) / 2.0 - $mid}]
    lassign $psel_at x0 y0
    place $cell [expr {$x0 + $x}] [expr {$y0 + $origin}]
    return [list $x $stripe $y1 $y2 [expr {$y1 + 0.07}] [expr {$y2 - 0.07}] [expr {$origin + $gate}]]
}

# outer stripes carried to y
proc psel_legs {fet y} {
    lassign $fet x stripe y1 y2 c1 c2
    foreach sx [list -$stripe $stripe] {
        psel_m1 [expr {$x + $sx}] [expr {min($y, $c1)}] [expr {max($y, $c2)}]
    }
}

# outer stripes joined by a bar centred on y
proc psel_hoop {fet y} {
    lassign $fet x stripe
    psel_legs $fet $y
    psel_rect metal1 [expr {$x - $stripe - 0.13}] [expr {$y - 0.1}] [expr {$x + $stripe + 0.13}] [expr {$y + 0.1}]
}

# gate bar carried sideways to x, with a via1 there
proc psel_gate {fet x} {
    lassign $fet xc stripe y1 y2 c1 c2 gate
    psel_rect metal1 [expr {min($x - 0.145, $xc)}] [expr {$gate - 0.08}] [expr {max($x + 0.145, $xc)}] [expr {$gate + 0.08}]
    psel_via1 $x $gate
}

proc psel_slice {x0 y0} {
    global psel_at psel_width psel_height psel_rail psel_devices psel_tracks psel_x psel_column
    global psel_sel_stub
    set psel_at [list $x0 $y0]
    set w $psel_width
    set h $psel_height
    foreach {name kind slot up edge} $psel_devices { set f($name) [psel_fet $name] }
    dict for {slot x} $psel_x { set x$slot $x }

    # rails and tracks
    psel_rect metal1 0 0 $w $psel_rail
    psel_rect metal1 0 [expr {$h - $psel_rail}] $w $h
    dict for {net span} $psel_tracks {
        lassign $span y1 y2
        psel_rect metal3 0 $y1 $w $y2
    }

    # wells and ties
    # magic's ptap and ntap are the kit's ptap1 and ntap1 devices and write SubCut and nBuLay
    # into the GDS, so the ties are drawn as plain psd and nsd
    psel_rect nwell 0 10.49 $w $h
    psel_rect nwell 0 5.93 $w 9.05
    psel_rect nwell 5.43 1.53 7.37 3.1
    psel_rect psd 0.4 0.15 7.1 0.45
    psel_rect psc 0.47 0.22 7.03 0.38
    psel_rect nsd 3.9 12.52 7.2 12.82
    psel_rect nsc 3.97 12.59 7.13 12.75
    psel_rect nsd 3.9 7.69 6.9 7.99
    psel_rect nsc 3.97 7.76 6.83 7.92
    psel_rect nsd 5.74 2.55 7.04 2.85
    psel_rect nsc 5.81 2.62 6.97 2.78

    # vss: a strap under the output nmos and down the east edge to the rail
    psel_rect metal1 0.1 9.25 7.45 9.41
    psel_rect metal1 7.25 0.3 7.45 9.41

    # vdd: a metal2 spine from the rail down the east edge, clear of the driver's rail stack
    psel_via1 5.6 12.6 h v
    psel_m2 5.6 11.95 12.745
    psel_rect metal2 5.5 11.95 7.425 12.15
    psel_m2 7.325 2.275 12.15
    foreach y {8.17 2.42} {
        psel_rect metal2 6.85 [expr {$y - 0.145}] 7.425 [expr {$y + 0.145}]
        psel_via1 6.95 $y v v
    }

    # output stage, each column's gates joined between the rows
    # the gate contacts of the two rows keep 0.18 apart, so the poly between them is filled in,
    # as wide as the narrower of the two gate pads
    dict for {slot x} $psel_x {
        psel_rect metal1 [expr {$x - 0.57}] 10.16 [expr {$x + 0.57}] 10.66
        set inner [expr {$slot eq "A" ? 0.105 : 0.135}]
        foreach side {-1 1} {
            psel_rect poly [expr {$x + $side * $inner}] 10.38 [expr {$x + $side * 0.405}] 10.44
        }
    }
    foreach name {po1 pe ps1} { psel_legs $f($name) [expr {$h - $psel_rail}] }
    foreach name {no1 no2 ne ns1} { psel_legs $f($name) 9.33 }

    # sel: no1 and no2 on the track, po2 on the stub that leaves the north edge
    psel_drain $xA 9.74 9.63 9.9
    psel_via2 $xA sel
    psel_drain $xB 9.74 9.63 9.9
    psel_landing $xB sel 9.0
    psel_rect metal2 {*}[lindex $psel_sel_stub 0] 9.64 {*}[lindex $psel_sel_stub 1] $h
    psel_via1 $xA 11.2 h v

    # po: po1's drain straight up, po2's sources over a hoop
    psel_hoop $f(po2) 11.76
    psel_via1 1.35 11.76 h v
    psel_m2 1.35 11.76 12.335
    psel_via2 1.35 po
    psel_m1 $xB 12.0 12.24
    psel_via1 $xB [psel_track po]
    psel_landing $xB po 11.0

    # enb from pe and ne, and up from the po1 and no2 gates
    psel_m1 $xC 10.87 11.3
    psel_via1 $xC 11.1
    psel_drain $xC 9.74 9.63 9.9
    psel_m2 $xC 9.74 [psel_track enb]
    psel_via2 $xC enb
    psel_rect metal1 [expr {$xB + 0.3}] 10.305 [expr {$xB + 0.645}] 10.515
    psel_via1 [expr {$xB + 0.5}] 10.41
    psel_m2 [expr {$xB + 0.5}] 10.41 [psel_track enb]
    psel_via2 [expr {$xB + 0.5}] enb

    # en and sgn to the inverter gates
    psel_rect metal1 [expr {$xC + 0.3}] 10.305 [expr {$xC + 0.645}] 10.515
    psel_via1 [expr {$xC + 0.5}] 10.41
    psel_m2 [expr {$xC + 0.5}] 10.41 [psel_track en]
    psel_via2 [expr {$xC + 0.5}] en
    psel_via1 [expr {$xD - 0.45}] 10.41 v v
    psel_m2 [expr {$xD - 0.45}] 10.41 [psel_track sgn]
    psel_via2 [expr {$xD - 0.45}] sgn

    # sb from ps1 and ns1 over to the sb column
    psel_m1 $xD 10.87 11.5
    psel_via1 $xD 11.39
    psel_drain $xD 9.74 9.63 9.9
    psel_m2 $xD 9.74 11.39
    psel_rect metal2 [expr {[dict get $psel_column D] - 0.1}] 11.29 [expr {$xD + 0.1}] 11.49

    # mb from the output gates, under the sel stack and down to pa3
    psel_rect metal1 [expr {$xA + 0.3}] 10.305 [expr {$xA + 0.645}] 10.515
    psel_via1 [expr {$xA + 0.5}] 10.41
    psel_m2 [expr {$xA + 0.5}] 9.185 10.41
    psel_rect metal2 [expr {$xA - 0.1}] 9.185 [expr {$xA + 0.6}] 9.385

    # pull-up a: pa1 and pa2 drains on the pa track, the pa3 and pa4 sources on it with a hoop
    set ya [psel_track pa]
    foreach name {pa1 pa2} slot {C D} {
        set x [set x$slot]
        psel_drain $x $ya 8.45 8.70
        psel_landing $x pa 9.5
        psel_hoop $f($name) 8.17
    }
    foreach name {pa3 pa4} slot {A B} toward {7.0 10.0} {
        set x [set x$slot]
        psel_hoop $f($name) 8.17
        set xo [expr {$x + [lindex $f($name) 1]}]
        psel_via1 $xo [expr {$ya - 0.04}] v v
        psel_landing $xo pa $toward
        psel_drain $x $ya 8.45 8.70
        psel_m2 $x [psel_track mb] $ya
        psel_via2 $x mb
    }
    psel_m2 $xA $ya 9.385

    # pull-up b: pb1 and pb2 drains on the pb track, the pb3 and pb4 sources on it with a hoop
    set yb [psel_track pb]
    foreach name {pb1 pb2} slot {A B} {
        set x [set x$slot]
        psel_drain $x $yb 6.28 6.53
        psel_landing $x pb 7.5
        psel_hoop $f($name) 6.81
    }
    foreach name {pb3 pb4} slot {C D} {
        set x [set x$slot]
        psel_hoop $f($name) 6.81
        set xo [expr {$x + [lindex $f($name) 1]}]
        psel_via1 $xo [expr {$yb + 0.04}] v v
        psel_landing $xo pb 5.0
        psel_drain $x $yb 6.28 6.53
        psel_m2 $x $yb [psel_track mb]
        psel_via2 $x mb
    }

    # vdd bars of the pull-up, joined west of slot C, with the well tie under the upper one
    psel_rect metal1 3.53 8.07 7.07 8.27
    psel_rect metal1 0.21 6.71 3.72 6.91
    psel_rect metal1 3.53 6.71 3.72 8.27
    psel_rect metal1 3.9 7.69 6.9 8.07

    # pull-down: nb on the track through the row, na under it
    set yn [psel_track nb]
    psel_hoop $f(nb1) 4.69
    set xo [expr {$xA + [lindex $f(nb1) 1]}]
    psel_via1 $xo $yn v v
    psel_landing $xo nb 4.0
    psel_drain $xA $yn 4.97 5.23
    psel_m2 $xA $yn 5.68
    psel_rect metal2 [expr {$xA - 0.1}] 5.48 [expr {$xA + 0.6}] 5.68
    psel_m2 [expr {$xA + 0.5}] 5.48 [psel_track mb]
    psel_rect metal2 [expr {$xA - 0.1}] 7.39 [expr {$xA + 0.6}] 7.59
    psel_drain $xB $yn 4.97 5.23
    psel_landing $xB nb 4.0
    psel_hoop $f(nb2) 4.69
    psel_via1 [expr {$xB + 0.5}] 4.69
    psel_m2 [expr {$xB + 0.5}] 0.3 4.69
    psel_via1 [expr {$xB + 0.5}] 0.3
    psel_drain $xC $yn 4.97 5.23
    psel_m2 $xC $yn $yb
    psel_hoop $f(na1) 4.69
    psel_via1 [expr {$xC + 0.5}] 4.69
    psel_m2 [expr {$xC + 0.5}] [psel_track na] 4.69
    psel_via2 [expr {$xC + 0.5}] na
    psel_drain $xD $yn 4.97 5.23
    psel_m2 $xD [psel_track na] $yn
    psel_via2 $xD na
    psel_hoop $f(na2) 4.69
    psel_rect metal1 [expr {$xD + 0.5}] 4.59 7.45 4.79

    # sb to sl inverter
    psel_rect metal1 [expr {$xD - 0.57}] 1.2 [expr {$xD + 0.57}] 1.7
    foreach side {-1 1} {
        psel_rect poly [expr {$xD + $side * 0.135}] 1.42 [expr {$xD + $side * 0.405}] 1.48
    }
    psel_legs $f(ns2) $psel_rail
    psel_rect metal1 7.0 0.3 7.25 0.99
    psel_drain $xD 0.91 0.79 1.02
    psel_drain $xD 1.99 1.88 2.14
    psel_m2 $xD 0.91 1.99
    psel_via2 $xD sl
    psel_hoop $f(ps2) 2.42
    psel_rect metal1 5.76 2.42 7.04 2.9

    # gate columns: lo_n, sl, lo_p and sb from row to row and on to their tracks
    foreach {slot net rows} {A lo_n {pa3 pb1 nb1} B sl {pa4 pb2 nb2} C lo_p {pa1 pb3 na1} D sb {pa2 pb4 na2 ps2}} {
        set cx [dict get $psel_column $slot]
        set ys [list [psel_track $net]]
        foreach name $rows {
            psel_gate $f($name) $cx
            lappend ys [lindex $f($name) 6]
        }
        if {$net eq "sb"} { lappend ys 11.39 }
        psel_m2 $cx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        psel_via2 $cx $net
    }
}

# driver unit slice: one column a stage, PMOS in the well along the south edge with its gate
# contact on top, NMOS above with its gate contact below, the two gates joined between them
set drv_devices {
    p1 sg13_lv_pmos 0.25 0.33 2
    n1 sg13_lv_nmos 0.5 0.13 2
    p2 sg13_lv_pmos 1.35 0.13 2
    n2 sg13_lv_nmos 0.7 0.13 2
    p3 sg13_lv_pmos 2.72 0.13 4
    n3 sg13_lv_nmos 3.4 0.13 2
}
set drv_stage1_wide {0.29 0.6}
set drv_column [list 1 1.25 2 3.25 3 $gate_stub_x]
set drv_p_bottom 1.1
set drv_n_bottom 4.85
set drv_well_top 4.5
set drv_vdd_top 0.8
set drv_vss {8.6 9.3}
set drv_height 9.65
# straps, far apart because a, b and out swing against each other
set drv_track {a 1.6 b 4.6 out 7.45}
set drv_track_w 0.2
set drv_in_offset 0.55

proc device_geometry {cell} {
    load $cell
    select top cell
    set g(bbox) [box values]
    findlabel D0
    lassign [box values] x1 y1
    findlabel S1
    set g(pitch) [expr {[lindex [box values] 0] - $x1}]
    set g(first) $x1
    set g(mid) $y1
    findlabel G
    set g(gate) [lindex [box values] 1]
    return [array get g]
}

proc drv_device {name type w l nf} {
    global drv_cell drv_geom drv_size
    set top [expr {[string match *pmos $type] ? 1 : 0}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf conn_gates 1 \
        botc [expr {1 - $top}] topc $top viasrc 0 viadrn 0 viagate 0 m 1]
    set drv_cell($name) $cell
    set drv_geom($name) [device_geometry $cell]
    set drv_size($name) [list $w $nf]
}
foreach {name type w l nf} $drv_devices { drv_device $name $type $w $l $nf }
# bi1's and bq1's first stages drive the column that joins their two slices as well, so they
# are wider by as much (WP1 and WN1 of their drv instances)
drv_device p1wide sg13_lv_pmos [lindex $drv_stage1_wide 0] 0.33 2
drv_device n1wide sg13_lv_nmos [lindex $drv_stage1_wide 1] 0.13 2

proc drv_slice {x0 y0 {stub 1} {wide 0}} {
    global drv_cell drv_geom drv_size drv_column drv_p_bottom drv_n_bottom drv_well_top
    global drv_vdd_top drv_vss drv_height drv_track drv_track_w drv_in_offset slice_pitch
    set pitch $slice_pitch
    rect nwell $x0 [expr {$y0 - 0.01}] [expr {$x0 + $pitch}] [expr {$y0 + $drv_well_top}]
    rect metal1 $x0 $y0 [expr {$x0 + $pitch}] [expr {$y0 + $drv_vdd_top}]
    # well and substrate ties as plain implants: Magic's ntap and ptap would write nBuLay over
    # the whole well, which then wants 1 um to every NMOS
    rect nsd [expr {$x0 + 0.3}] [expr {$y0 + 0.26}] [expr {$x0 + $pitch - 0.3}] [expr {$y0 + $drv_vdd_top - 0.1}]
    rect nsc [expr {$x0 + 0.37}] [expr {$y0 + 0.33}] [expr {$x0 + $pitch - 0.37}] [expr {$y0 + $drv_vdd_top - 0.17}]
    lassign $drv_vss vss1 vss2
    rect metal1 $x0 [expr {$y0 + $vss1}] [expr {$x0 + $pitch}] [expr {$y0 + $vss2}]
    rect psd [expr {$x0 + 0.3}] [expr {$y0 + $vss1 + 0.12}] [expr {$x0 + $pitch - 0.3}] [expr {$y0 + $vss2 - 0.12}]
    rect psc [expr {$x0 + 0.37}] [expr {$y0 + $vss1 + 0.19}] [expr {$x0 + $pitch - 0.37}] [expr {$y0 + $vss2 - 0.19}]
    foreach {name track} $drv_track {
        rect metal3 $x0 [expr {$y0 + $track - $drv_track_w / 2}] [expr {$x0 + $pitch}] [expr {$y0 + $track + $drv_track_w / 2}]
    }
    set prev_drain {}
    foreach {stage xc} $drv_column {
        set xc [expr {$x0 + $xc}]
        foreach side {p n} {
            set device $side$stage
            if {$stage == 1 && $wide} { set device ${side}1wide }
            array set g $drv_geom($device)
            lassign $drv_size($device) w nf
            if {$side eq "p"} {
                set ya [expr {$y0 + $drv_p_bottom + ($w < 0.4 ? 0.2 : 0.0)}]
            } else {
                set ya [expr {$y0 + $drv_n_bottom}]
            }
            # activ is centred on the stripe labels' y
            set yc [expr {$ya + $w / 2.0 - $g(mid)}]
            place $drv_cell($device) $xc $yc
            set first [expr {$xc + $g(first)}]
            set gate($side) [expr {$yc + $g(gate)}]
            set bottom($side) $ya
            set top($side) [expr {$ya + $w}]
            # outer and even stripes are sources, the inner odd ones drains
            set drains {}
            for {set j 0} {$j <= $nf} {incr j} {
                set x [expr {$first + $j * $g(pitch)}]
                if {$j % 2 == 0} {
                    if {$side eq "p"} {
                        rect metal1 [expr {$x - 0.13}] [expr {$y0 + $drv_vdd_top - 0.1}] [expr {$x + 0.13}] [expr {$ya + 0.1}]
                    } else {
                        rect metal1 [expr {$x - 0.13}] [expr {$ya + $w - 0.1}] [expr {$x + 0.13}] [expr {$y0 + $vss1 + 0.1}]
                    }
                } else {
                    lappend drains $x
                    # a finger too narrow for a via takes it on a pad below the diffusion
                    if {$w < 0.4} {
                        rect metal1 [expr {$x - 0.15}] [expr {$ya - 0.3}] [expr {$x + 0.15}] [expr {$ya + $w - 0.07}]
                        rect via1 [expr {$x - 0.13}] [expr {$ya - 0.28}] [expr {$x + 0.13}] [expr {$ya - 0.02}]
                        rect metal2 [expr {$x - 0.15}] [expr {$ya - 0.3}] [expr {$x + 0.15}] [expr {$ya + $w}]
                    } else {
                        rect via1 [expr {$x - 0.12}] [expr {$ya + 0.05}] [expr {$x + 0.12}] [expr {$ya + $w - 0.05}]
                        rect metal2 [expr {$x - 0.15}] [expr {$ya}] [expr {$x + 0.15}] [expr {$ya + $w}]
                    }
                }
            }
            set drain($side) $drains
        }
        # gates joined between the rows
        set jx1 [expr {$xc - $drv_in_offset - 0.2}]
        set jx2 [expr {$xc - $drv_in_offset + 0.2}]
        rect metal1 $jx1 [expr {$gate(p) - 0.08}] $jx2 [expr {$gate(n) + 0.08}]
        # drains joined on Metal2, the inner stripes of the last stage through a bar
        set pd $drain(p)
        if {[llength $pd] > 1} {
            rect metal2 [expr {[lindex $pd 0] - 0.15}] [expr {$top(p) - 0.3}] [expr {[lindex $pd end] + 0.15}] $top(p)
        }
        rect metal2 [expr {$xc - 0.15}] [expr {$top(p) - 0.3}] [expr {$xc + 0.15}] $top(n)
        # the last stage's output widens above the input jog and, in a slice that drives a
        # switch, runs on to the gate bus
        if {$stage == 3 && $stub} {
            rect metal2 [expr {$xc - 0.3}] $top(n) [expr {$xc + 0.3}] [expr {$y0 + $drv_height}]
        }
        # input from the stage before on Metal2, landing on the gate join
        set yin [expr {($gate(p) + $gate(n)) / 2.0}]
        if {$prev_drain ne ""} {
            rect metal2 [expr {$prev_drain - 0.15}] [expr {$yin - 0.15}] [expr {$xc - $drv_in_offset + 0.15}] [expr {$yin + 0.15}]
        } else {
            # from the selector's sel stub, across the VDD rail
            global psel_sel_stub
            lassign $psel_sel_stub s1 s2
            set xin [expr {$xc - $drv_in_offset}]
            rect metal2 [expr {$x0 + $s1}] $y0 [expr {$x0 + $s2}] [expr {$y0 + 0.5}]
            rect metal2 [expr {min($x0 + $s1, $xin - 0.15)}] [expr {$y0 + 0.2}] [expr {max($x0 + $s2, $xin + 0.15)}] [expr {$y0 + 0.5}]
            rect metal2 [expr {$xin - 0.15}] [expr {$y0 + 0.2}] [expr {$xin + 0.15}] [expr {$yin + 0.15}]
        }
        rect via1 [expr {$xc - $drv_in_offset - 0.13}] [expr {$yin - 0.13}] [expr {$xc - $drv_in_offset + 0.13}] [expr {$yin + 0.13}]
        # strap
        set track [dict get $drv_track [lindex {- a b out} $stage]]
        rect via2 [expr {$xc - 0.145}] [expr {$y0 + $track - 0.1}] [expr {$xc + 0.145}] [expr {$y0 + $track + 0.1}]
        set prev_drain $xc
    }
}

cellname create drvrow_drawn
load drvrow_drawn

set axis {0 I 1 I 2 I 6 I 7 I 8 I 3 Q 4 Q 5 Q 9 Q 10 Q 11 Q}
set stacked {bi1 bq1}
set lines {lo0 lo180 lo90 lo270}
set phase {I {lo_p lo0 lo_n lo180 sgn i_sgn} Q {lo_p lo270 lo_n lo90 sgn q_sgn}}

set slice_h [expr {$psel_height + $drv_height}]
set units_all 0
foreach {name units k} $row_cells { incr units_all $units }
set row_w [expr {$units_all * $slice_pitch}]

# band L lines, south to north. lo0 and lo180 never switch together, nor lo90 and lo270, so each
# pair shares a 2 um gap with its sign line on Metal5 below the middle of the gap, and a VSS line
# lies 2 um outside each pair: every LO line has the same neighbours and so the same load.
set line_w 2.0
set line_y {}
foreach {line y} {vss_a 0.5 lo0 4.5 i_sgn 7.25 lo180 8.5 vss_b 12.5 lo90 16.5 q_sgn 19.25 lo270 20.5 vss_c 24.5} {
    set width [expr {[string match *sgn $line] ? 0.5 : $line_w}]
    dict set line_y $line [list $y [expr {$y + $width}]]
}
set shields {vss_a vss_b vss_c}
set lines_top [lindex [dict get $line_y vss_c] 1]
set lo_floor [expr {([lindex [dict get $line_y lo0] 0] + [lindex [dict get $line_y lo0] 1]) / 2.0}]

# band L holds the lines and, at its north edge, the stacked slices; band M the row of slices
set band_m [expr {max($slice_h, $lines_top + 1.0)}]
set stack_y [expr {$band_m - $slice_h}]
set row_h [expr {$band_m + $slice_h}]

# Metal4 columns of a slice: the LO taps side by side and clear of every other column, so that
# lo_p and lo_n load their lines alike, en and sign beyond the VSS column, and a stacked slice's
# join to its cell between the VDD stacks
set column_x {lo_p 0.3 lo_n 0.8 en 3.45 sgn 3.95 a 5.65}
set column_w 0.24

proc track_y {net base} {
    global psel_tracks drv_track psel_height
    if {[dict exists $psel_tracks $net]} {
        lassign [dict get $psel_tracks $net] t1 t2
        return [expr {$base + ($t1 + $t2) / 2.0}]
    }
    return [expr {$base + $psel_height + [dict get $drv_track $net]}]
}

# Via3 onto a 0.2 um track: the cut's endcaps lie along the track
proc via3_at {x y} { rect via3 [expr {$x - 0.12}] [expr {$y - 0.1}] [expr {$x + 0.12}] [expr {$y + 0.1}] }
proc column {x y1 y2} {
    global column_w
    rect metal4 [expr {$x - $column_w / 2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $column_w / 2}] [expr {max($y1, $y2) + 0.2}]
}

# supply stacks from a Metal1 rail to TopMetal1
# TopVia1 takes 0.42 um of TopMetal1 around it, and Magic paints only 0.1, so its area sits
# 0.45 um inside the 2.1 um TopMetal1 rail centred on tm1
proc rail_stack {x1 x2 y1 y2 {tm1 {}}} {
    foreach layer {via1 via2 via3 via4} { rect $layer $x1 $y1 $x2 $y2 }
    if {$tm1 ne ""} {
        rect metal5 $x1 [expr {min($y1, $tm1 - 0.7)}] $x2 [expr {max($y2, $tm1 + 0.7)}]
        rect via5 $x1 [expr {$tm1 - 0.6}] $x2 [expr {$tm1 + 0.6}]
        rect via6 [expr {$x1 - 0.2}] [expr {$tm1 - 0.95}] [expr {$x2 + 0.2}] [expr {$tm1 + 0.95}]
    }
}

# supply stacks of a slice in band M. VDD lands on the selector's top rail beside the sel stub.
# The selector's tracks cover its bottom rail on Metal3, so that rail reaches down into band L
# for its stack and climbs on a Metal4 column to the driver's VSS stack.
set vdd_stacks {{3.25 5.2} {6.1 7.19}}
set vss_column {2.35 2.85}
set vdd_m [expr {$band_m + $psel_height - 0.3}]
lassign $drv_vss dv1 dv2
set vss_t [expr {$band_m + $psel_height + ($dv1 + $dv2) / 2.0}]
# TopMetal1 rails: the top one stops at the edge that swrow abuts
set tm1_vdd $vdd_m
set tm1_vss_t [expr {$row_h - 1.05}]

# the VSS column reaches down to every VSS line of band L
proc shield_taps {x0} {
    global vss_column line_y shields band_m
    lassign $vss_column c1 c2
    set low [lindex [dict get $line_y [lindex $shields 0]] 0]
    rect metal4 [expr {$x0 + $c1}] [expr {$low + 0.5}] [expr {$x0 + $c2}] $band_m
    foreach line $shields {
        lassign [dict get $line_y $line] l1 l2
        set yc [expr {($l1 + $l2) / 2.0}]
        rect via4 [expr {$x0 + $c1}] [expr {$yc - 0.25}] [expr {$x0 + $c2}] [expr {$yc + 0.25}]
        rect metal5 [expr {$x0 + $c1 - 0.15}] [expr {$yc - 0.62}] [expr {$x0 + $c1 + 1.75}] [expr {$yc + 0.62}]
        rect via5 [expr {$x0 + $c1 + 0.18}] [expr {$yc - 0.62}] [expr {$x0 + $c1 + 1.42}] [expr {$yc + 0.62}]
        rect metal6 [expr {$x0 + $c1 - 0.15}] [expr {$yc - 0.95}] [expr {$x0 + $c1 + 1.75}] [expr {$yc + 0.95}]
        rect via6 [expr {$x0 + $c1 - 0.15}] [expr {$yc - 0.95}] [expr {$x0 + $c1 + 1.75}] [expr {$yc + 0.95}]
    }
}

proc vss_column {x0 y_low} {
    global vss_column vss_t
    lassign $vss_column c1 c2
    rect metal1 [expr {$x0 + $c1 - 0.15}] [expr {$y_low - 0.1}] [expr {$x0 + $c2 + 0.15}] [expr {$y_low + 1.0}]
    foreach layer {via1 via2 via3} { rect $layer [expr {$x0 + $c1 - 0.1}] $y_low [expr {$x0 + $c2 + 0.1}] [expr {$y_low + 0.5}] }
    rect metal4 [expr {$x0 + $c1}] [expr {$y_low - 0.05}] [expr {$x0 + $c2}] [expr {$vss_t + 0.3}]
}

set x_cell 0.0
set spans {}
foreach {name units k} $row_cells {
    set ax [dict get $axis $k]
    set x_end [expr {$x_cell + $units * $slice_pitch}]
    dict set spans $name [list $x_cell $x_end $k]
    set is_stacked [expr {$name in $stacked}]
    for {set s 0} {$s < $units} {incr s} {
        set x0 [expr {$x_cell + $s * $slice_pitch}]
        set x1 [expr {$x0 + $slice_pitch}]
        psel_slice $x0 $band_m
        drv_slice $x0 [expr {$band_m + $psel_height}] 1 $is_stacked
        if {$is_stacked} {
            psel_slice $x0 $stack_y
            drv_slice $x0 [expr {$stack_y + $psel_height}] 0 1
        }

        # taps from the lines up to the selector's tracks
        foreach net {lo_p lo_n sgn} {
            lassign [dict get $line_y [dict get $phase $ax $net]] l1 l2
            set cx [expr {$x0 + [dict get $column_x $net]}]
            set top [track_y $net $band_m]
            set bottom [expr {($l1 + $l2) / 2.0}]
            if {$is_stacked} {
                set low [track_y $net $stack_y]
                via3_at $cx $low
                set bottom [expr {min($bottom, $low)}]
            }
            # every LO tap reaches down to the lowest LO line, so that each line's taps are alike
            if {$net ne "sgn"} { set bottom [expr {min($bottom, $lo_floor)}] }
            column $cx $bottom $top
            via3_at $cx $top
            rect via4 [expr {$cx - 0.12}] [expr {($l1 + $l2) / 2.0 - 0.145}] [expr {$cx + 0.12}] [expr {($l1 + $l2) / 2.0 + 0.145}]
            set yc [expr {($l1 + $l2) / 2.0}]
            if {$net ne "sgn"} {
                set px1 [expr {$cx - 0.14}]
                set px2 [expr {$cx + 1.76}]
                rect metal6 $px1 [expr {$yc - 0.95}] $px2 [expr {$yc + 0.95}]
                rect via6 $px1 [expr {$yc - 0.95}] $px2 [expr {$yc + 0.95}]
                rect metal5 $px1 [expr {$yc - 0.62}] [expr {$px2 - 0.33}] [expr {$yc + 0.62}]
                rect via5 [expr {$px1 + 0.33}] [expr {$yc - 0.62}] [expr {$px2 - 0.33}] [expr {$yc + 0.62}]
            }
        }

        # a stacked slice joins its cell at the first stage's output
        if {$is_stacked} {
            foreach net {a} {
                set cx [expr {$x0 + [dict get $column_x $net]}]
                set low [track_y $net $stack_y]
                set top [track_y $net $band_m]
                column $cx $low $top
                via3_at $cx $low
                via3_at $cx $top
            }
        }

        # supply stacks; in a stacked cell the join columns take the VSS column's place, and the
        # selector's bottom rail meets the stacked driver's VSS rail instead
        foreach span $vdd_stacks {
            lassign $span v1 v2
            rail_stack [expr {$x0 + $v1}] [expr {$x0 + $v2}] [expr {$vdd_m - 0.25}] [expr {$vdd_m + 0.25}] $tm1_vdd
        }
        if {!$is_stacked} {
            vss_column $x0 [expr {$band_m - 0.9}]
            shield_taps $x0
        }
        rail_stack [expr {$x0 + 0.6}] [expr {$x0 + $gate_stub_x - 0.8}] [expr {$vss_t - 0.3}] [expr {$vss_t + 0.3}] $tm1_vss_t
    }

    # en from the edge that faces the logic, on the middle slice
    set cx [expr {$x_cell + int($units / 2) * $slice_pitch + [dict get $column_x en]}]
    set top [track_y en $band_m]
    column $cx 0.2 $top
    rect metal4 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] 0.5
    via3_at $cx $top
    if {$is_stacked} { via3_at $cx [track_y en $stack_y] }
    pin en_$k metal4 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] 0.5
    set ox [expr {$x_cell + int($units / 2) * $slice_pitch + $gate_stub_x}]
    pin out_$k metal2 [expr {$ox - 0.1}] [expr {$row_h - 0.3}] [expr {$ox + 0.1}] $row_h
    set x_cell $x_end
}

# the straps stop at every cell's edge
set edges {}
foreach {name units k} $row_cells { lappend edges [lindex [dict get $spans $name] 0] }
lappend edges $row_w
foreach xb $edges {
    box values [grid [expr {$xb - 0.11}]]um [grid $band_m]um [grid [expr {$xb + 0.11}]]um [grid $row_h]um
    erase metal3
}
lassign [dict get $spans [lindex $stacked 0]] island1
lassign [dict get $spans [lindex $stacked end]] - island2
foreach xb [list $island1 [lindex [dict get $spans [lindex $stacked end]] 0] $island2] {
    box values [grid [expr {$xb - 0.11}]]um 0um [grid [expr {$xb + 0.11}]]um [grid $band_m]um
    erase metal3
}

# the stacked slices' rails: VSS joined to the selector rail above, VDD and the lower VSS carried
# sideways into the empty band under the neighbours, and up to band M on Metal5
rect metal1 $island1 [expr {$band_m - $drv_height + $dv2 - 0.05}] $island2 [expr {$band_m + 0.1}]
set ext1 [expr {$island1 - $slice_pitch}]
set ext2 [expr {$island2 + $slice_pitch}]
rect metal1 $ext1 $stack_y $ext2 [expr {$stack_y + 0.6}]
rect metal1 $ext1 [expr {$stack_y + $psel_height - 0.6}] $ext2 [expr {$stack_y + $psel_height + $drv_vdd_top}]
foreach x0 [list $ext1 $island2] {
    lassign [lindex $vdd_stacks 0] v1 v2
    set sx1 [expr {$x0 + $v2 - 0.75}]
    set sx2 [expr {$x0 + $v2}]
    set vdd_l [expr {$stack_y + $psel_height}]
    foreach layer {via1 via2 via3} { rect $layer $sx1 [expr {$vdd_l - 0.5}] $sx2 [expr {$vdd_l + 0.6}] }
    rect metal4 $sx1 [expr {$vdd_l - 0.5}] $sx2 [expr {$vdd_m + 0.25}]
    vss_column $x0 [expr {$stack_y + 0.1}]
}

# lines of band L across the row, LO pins in the middle, sign pins south
foreach line $lines {
    lassign [dict get $line_y $line] l1 l2
    rect metal7 0 $l1 $row_w $l2
    pin $line metal7 [expr {$row_w / 2 - 1.0}] $l1 [expr {$row_w / 2 + 1.0}] $l2
}
foreach line $shields {
    lassign [dict get $line_y $line] l1 l2
    rect metal7 0 $l1 $row_w $l2
}
foreach line {i_sgn q_sgn} where [list [expr {$ext1 - $slice_pitch + 4.6}] [expr {$ext2 + 4.6}]] {
    lassign [dict get $line_y $line] l1 l2
    rect metal5 0 $l1 $row_w $l2
    rect via4 $where $l1 [expr {$where + 1.0}] $l2
    rect metal4 $where 0 [expr {$where + 1.0}] $l2
    pin $line metal4 $where 0 [expr {$where + 1.0}] 0.5
}

# supply rails of band M: TopMetal1 under TopMetal2, pins at both ends
foreach yc [list $tm1_vdd $tm1_vss_t] {
    rect metal6 0 [expr {$yc - 1.05}] $row_w [expr {$yc + 1.05}]
}
# TopMetal2 strips this long keep 5 um apart (TM2.bR), from the LO lines too
set tm2_vdd [list [expr {$lines_top + 5.0}] [expr {$tm1_vss_t - 1.05 - 5.0}]]
set tm2_vss_t [list [expr {$tm1_vss_t - 1.05}] $row_h]
foreach {net band} [list VDD $tm2_vdd VSS $tm2_vss_t] {
    lassign $band b1 b2
    rect metal7 0 $b1 $row_w $b2
    foreach x {0.0 1.0} {
        set px [expr {$x * ($row_w - 1.0)}]
        pin $net metal7 $px [expr {$b1 + 0.5}] [expr {$px + 1.0}] [expr {$b1 + 1.5}]
    }
}
puts [format "row: %.2f x %.2f um, slice %.2f x %.2f um" $row_w $row_h $slice_pitch $slice_h]

# LO lines at each interconnect corner: the line from its pin to the far end, a tap (TopVia2,
# TopVia1, Via4, the Metal4 column and Via3) and the lumped resistance that puts the mean tap's
# Elmore delay on one node, half the line's share plus a tap over the taps in parallel. The
# spread between the nearest and the farthest tap is printed per fF of each tap's load, fed at
# the middle and at one end.
set taps_a_line [expr {$units_all / 2 + [llength $stacked]}]
# Elmore delay to the farthest tap less that to the nearest, in ohm times taps
proc far_delay {taps pin ohm_um} {
    set far 0.0
    set near 1e9
    foreach side {-1 1} {
        set points [lsort -real [lmap t [dict keys $taps] { expr {$side * ($t - $pin) > 0 ? abs($t - $pin) : [continue]} }]]
        set sum 0.0
        set last 0.0
        set beyond [llength $points]
        foreach d $points {
            set sum [expr {$sum + $ohm_um * ($d - $last) * $beyond}]
            if {$d == [lindex $points 0]} { set near [expr {min($near, $sum)}] }
            set last $d
            incr beyond -1
        }
        set far [expr {max($far, $sum)}]
    }
    return [expr {$far - $near}]
}
foreach corner [dict keys $corners] {
    dict with corners $corner {}
    set ohm_um [expr {$tm2 / $line_w}]
    set half [expr {$ohm_um * $row_w / 2}]
    set column [expr {$m * ([track_y lo_p $band_m] - $lo_floor) / $column_w}]
    set tap [expr {$tv2 + $tv1 + 2 * $via + $column}]
    set lumped [expr {$half / 2 + $tap / $taps_a_line}]
    set taps {}
    for {set i 0} {$i < $taps_a_line} {incr i} { dict set taps [expr {($i + 0.5) * $row_w / $taps_a_line}] 1 }
    set middle [far_delay $taps [expr {$row_w / 2}] $ohm_um]
    set end [far_delay $taps 0.0 $ohm_um]
    puts [format "lo %-7s line %.2f ohm pin to end, tap %.1f ohm, lumped %.2f ohm; spread %.4f ps a fF of tap load fed in the middle, %.4f at one end" \
        $corner $half $tap $lumped [expr {$middle / 1000.0}] [expr {$end / 1000.0}]]
}

# supply rails: TopMetal2 over TopMetal1, fed at both ends, lumped as a twelfth of end to end
set vdd2_w [expr {[lindex $tm2_vdd 1] - [lindex $tm2_vdd 0]}]
set vss2_w [expr {[lindex $tm2_vss_t 1] - [lindex $tm2_vss_t 0]}]
foreach corner [dict keys $corners] {
    dict with corners $corner {}
    set vdd_r [expr {$row_w / (2.1 / $tm1 + $vdd2_w / $tm2)}]
    set vss_r [expr {$row_w / (2.1 / $tm1 + $vss2_w / $tm2)}]
    puts [format "rail %-7s VDD %.3f ohm end to end, %.4f ohm lumped; VSS %.3f and %.4f ohm" \
        $corner $vdd_r [expr {$vdd_r / 12.0}] $vss_r [expr {$vss_r / 12.0}]]
}

# current density where each end feeds half the row at ff_cold, against the limits for 105 C
# halved for 125 C: the rails, and one slice's stack (Via1 to Via4 cuts of its VDD stack). The full-code
# supply current of the selectors and drivers at ff_cold averages 13.3 mA and peaks at 65.4 mA.
dict with corners typical {}
set tm1_share [expr {2.1 / $tm1 / (2.1 / $tm1 + $vdd2_w / $tm2)}]
set stack_cuts 0
foreach span $vdd_stacks { incr stack_cuts [cuts [expr {[lindex $span 1] - [lindex $span 0]}] 0.5] }
foreach {what total} {average 13.3 peak 65.4} {
    set end [expr {$total / 2.0}]
    puts [format "rail VDD %s %.1f mA: TopMetal1 %.2f of 7.5 mA/um, TopMetal2 %.2f of 8.0 mA/um, a slice's vias %.3f of 0.2 mA a cut" \
        $what $total [expr {$end * $tm1_share / 2.1}] [expr {$end * (1.0 - $tm1_share) / $vdd2_w}] \
        [expr {$total / $units_all / $stack_cuts}]]
}

# a slice's output route from the last stage's drains to swrow's edge: the pull-up through the
# PMOS bar and the column, the pull-down from the NMOS drain's middle
array set g3 $drv_geom(n3)
foreach corner [dict keys $corners] {
    dict with corners $corner {}
    set n3_mid [expr {$drv_n_bottom + [lindex $drv_size(n3) 0] / 2.0}]
    set up [expr {$m * ($drv_n_bottom - ($drv_p_bottom + [lindex $drv_size(p3) 0])) / 0.3 + $m * ($drv_height - $drv_n_bottom) / 0.6}]
    set down [expr {$m * ($drv_height - $n3_mid) / 0.6}]
    puts [format "out %-7s a slice's route %.2f ohm up, %.2f down, mean %.2f" $corner $up $down [expr {($up + $down) / 2}]]
}

flatten -nolabels drvrow
load drvrow
foreach p $pins {
    lassign $p name layer x1 y1 x2 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}
gds write drvrow.gds
quit -noprompt
