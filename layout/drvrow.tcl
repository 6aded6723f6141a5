# row assembly: cells west to east as in swrow, each slice a selector under a driver. Band M
# holds every cell's slices, band L below it the LO and sign lines and the second slices of
# bi1 and bq1, stacked under their own cell.
source [file join [file dirname [info script]] floorplan.tcl]
snap internal
units microns

# selector slice, south part of every slice

set psel_mos_l 0.13
# every device has two fingers, so each finger is half the schematic's w
set psel_finger_w {p300 {pmos 0.3} p750 {pmos 0.75} p1500 {pmos 1.5} n150 {nmos 0.15} n400 {nmos 0.4} n500 {nmos 0.5}}

proc psel_makecell {type w up} {
    global psel_mos_l
    set sides [expr {$up ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $psel_mos_l nf 2 \
        conn_gates 1 {*}$sides viasrc 0 viadrn 0 viagate 0 m 1]
}

# stripe offset, contact centre and gate bar centre, in the cell's own frame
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

# devices, by finger size and gate bar side
set psel_cells {}
foreach {kind up} {p300 0 p300 1 p750 1 p1500 0 n150 0 n150 1 n400 1 n500 1} {
    lassign [dict get $psel_finger_w $kind] type w
    set cell [psel_makecell $type $w $up]
    lassign [psel_geometry $cell] stripe mid gate
    # the generator keeps 0.07 of diffusion around the contacts, and 0.3 of diffusion at least
    set contact [expr {max($w, 0.3) / 2.0 - 0.07}]
    dict set psel_cells $kind,$up [list $cell $stripe $mid $gate $contact]
}

# contact centre to gate bar centre, and contact half height
proc psel_reach {kind} {
    global psel_cells
    lassign [dict get $psel_cells [lindex [dict keys $psel_cells $kind,*] 0]] cell stripe mid gate
    return [expr {abs($mid - $gate)}]
}

proc psel_contact {kind} {
    global psel_cells
    return [lindex [dict get $psel_cells [lindex [dict keys $psel_cells $kind,*] 0]] 4]
}

# slots and lines
# every device in a slot takes its gate from the line 0.5 to its left or right, so each line
# carries one gate net through all rows; the channels between the slots carry the rest
set psel_width 7.54
array set psel_slot {A 0.975 B 2.83 C 4.71 D 6.565}
array set psel_channel {1 1.9 2 3.77 3 5.64}
set psel_gate_line {A,L lo_p A,R en B,L lo_n B,R enb C,L sb C,R mb D,L sl D,R sgn}

# row stack
set psel_rail 0.6
set psel_m1_gap 0.18
set psel_bar 0.21
set psel_strap 0.28
# a gate bar reaches 0.13 from its centre with its via pad, its poly 0.15
set psel_gate_reach 0.13
set psel_poly_reach 0.15
# the drain via pad runs 0.21 from the contact centre towards the far side
set psel_pad_reach 0.21

set psel_y(gate,7) [expr {0.9 + 0.25 + [psel_reach n500]}]
set psel_y(jog,67) [expr {$psel_y(gate,7) + $psel_gate_reach + $psel_m1_gap}]
set psel_y(gate,6) [expr {$psel_y(jog,67) + $psel_bar + $psel_m1_gap + $psel_gate_reach}]
set psel_y(vss_strap) [expr {$psel_y(gate,6) + [psel_reach n150] + $psel_pad_reach + $psel_m1_gap}]
set psel_y(hoop,5) [expr {$psel_y(vss_strap) + $psel_strap + $psel_m1_gap}]
set psel_y(gate,5) [expr {$psel_y(hoop,5) + $psel_bar + $psel_m1_gap + $psel_pad_reach + [psel_reach n400]}]
# across the well edge the poly of the two gate bars sets the gap
set psel_y(gate,4) [expr {$psel_y(gate,5) + 2 * $psel_poly_reach + 0.18}]
set psel_y(hoop,4) [expr {$psel_y(gate,4) + [psel_reach p300] + $psel_pad_reach + $psel_m1_gap}]
set psel_y(vdd_strap) [expr {$psel_y(hoop,4) + $psel_bar + $psel_m1_gap}]
set psel_y(hoop,3) [expr {$psel_y(vdd_strap) + $psel_strap + $psel_m1_gap}]
set psel_y(gate,3) [expr {$psel_y(hoop,3) + $psel_bar + $psel_m1_gap + $psel_pad_reach + [psel_reach p300]}]
set psel_y(mb_strap) [expr {$psel_y(gate,3) + $psel_gate_reach + $psel_m1_gap}]
set psel_y(hoop,2) [expr {$psel_y(mb_strap) + $psel_bar + $psel_m1_gap}]
# po2's drain stripe is taller than its via pad
set psel_y(gate,2) [expr {$psel_y(hoop,2) + $psel_bar + $psel_m1_gap + [psel_contact p750] + [psel_reach p750]}]
set psel_y(jog,12) [expr {$psel_y(gate,2) + $psel_gate_reach + $psel_m1_gap}]
# 0.02 more here keeps the jogs' vias 0.21 from the gate vias on the same lines
set psel_y(gate,1) [expr {$psel_y(jog,12) + $psel_bar + $psel_m1_gap + 0.02 + $psel_gate_reach}]
# the rail is wide, so it keeps 0.22 from po1's drain stripe
set psel_y(vdd_rail) [expr {$psel_y(gate,1) + [psel_reach p1500] + [psel_contact p1500] + 0.22}]
set psel_height [expr {$psel_y(vdd_rail) + $psel_rail}]
set psel_y(well) [expr {($psel_y(gate,5) + $psel_y(gate,4)) / 2.0}]

# gate bar centre and side of each row
foreach {row up} {1 0 2 1 3 1 4 0 5 1 6 0 7 1} {
    set psel_row($row) [list $psel_y(gate,$row) $up]
}

# name, kind, slot, row, gate line
set psel_devices {
    pe p300 A 1 R   po1 p1500 B 1 R   ps2 p300 C 1 L   ps1 p300 D 1 R
    po2 p750 C 2 R
    pa1 p300 A 3 L  pa3 p300 B 3 L    pa2 p300 C 3 L   pa4 p300 D 3 L
    pb3 p300 A 4 L  pb1 p300 B 4 L    pb4 p300 C 4 L   pb2 p300 D 4 L
    na1 n400 A 5 L  nb1 n400 B 5 L    na2 n400 C 5 L   nb2 n400 D 5 L
    ns2 n150 C 6 L
    ne n150 A 7 R   no2 n150 B 7 R    no1 n500 C 7 R   ns1 n150 D 7 R
}

# metal3 tracks
proc psel_level {y} { return [list [format %.3f [expr {$y - 0.1}]] [format %.3f [expr {$y + 0.1}]]] }
set psel_tracks [dict create \
    sel {0.100 0.300} enb {0.510 0.710} sb {0.920 1.120} \
    nb [psel_level [expr {$psel_y(vss_strap) + $psel_strap / 2.0}]] \
    na [psel_level [expr {$psel_y(hoop,5) + $psel_bar / 2.0}]] \
    mb [psel_level $psel_y(well)] \
    lo_p [psel_level [expr {$psel_y(gate,4) + [psel_reach p300]}]] \
    pb [psel_level [expr {$psel_y(hoop,4) + $psel_bar / 2.0}]] \
    pa [psel_level [expr {$psel_y(hoop,3) + $psel_bar / 2.0}]] \
    lo_n [psel_level [expr {$psel_y(gate,3) - [psel_reach p300]}]] \
    en [psel_level [expr {$psel_y(mb_strap) + $psel_bar / 2.0}]] \
    sgn [psel_level [expr {$psel_y(gate,2) - [psel_reach p750]}]] \
    po [psel_level [expr {$psel_y(jog,12) + $psel_bar / 2.0}]] \
    sl [psel_level [expr {$psel_y(gate,1) + [psel_reach p300]}]]]

# for the row: slice height, tracks, and the x range of the sel stub that ends on the top edge
set psel_frame [dict create height [format %.3f $psel_height] tracks $psel_tracks \
    sel_stub [list [format %.3f [expr {$psel_channel(3) - 0.1}]] [format %.3f [expr {$psel_channel(3) + 0.1}]]]]

proc psel_rect {layer x1 y1 x2 y2} {
    global psel_at
    lassign $psel_at x0 y0
    rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

# drain risers are as wide as their via landings, gate lines and channels 0.2
proc psel_m2 {x y1 y2 {half 0.145}} {
    psel_rect metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# on a gate line or channel the line itself is the via's Metal2
proc psel_via1 {x y1 {wide 1}} {
    set y2 [expr {$y1 + 0.2}]
    psel_rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.005}] [expr {$x + 0.145}] [expr {$y2 + 0.005}]
    if {$wide} { psel_rect metal2 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2 }
    psel_rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc psel_via2 {x track {wide 1}} {
    global psel_tracks
    lassign [dict get $psel_tracks $track] y1 y2
    set half [expr {$wide ? 0.145 : 0.1}]
    psel_rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    psel_rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc psel_track_bottom {net} { return [lindex [dict get $::psel_tracks $net] 0] }
proc psel_track_top {net} { return [lindex [dict get $::psel_tracks $net] 1] }

# a device, with its gate via on its gate line and a via on its middle stripe. The gate via pad
# grows away from the stripes, and the middle pad runs to the far side for Metal1 area.
# returns x, contact centre, stripe offset and contact half height
proc psel_fet {name} {
    global psel_devices psel_cells psel_slot psel_row psel_at psel_pad_reach
    set i [lsearch -exact $psel_devices $name]
    lassign [lrange $psel_devices $i [expr {$i + 4}]] name kind slot row side
    lassign $psel_row($row) gy up
    lassign [dict get $psel_cells $kind,$up] cell stripe mid gate contact
    lassign $psel_at x0 y0
    set x $psel_slot($slot)
    set origin [expr {$gy - $gate}]
    place $cell [expr {$x0 + $x}] [expr {$y0 + $origin}]
    set cy [expr {$origin + $mid}]

    set gx [expr {$x + ($side eq "L" ? -0.5 : 0.5)}]
    if {$up} {
        psel_rect metal1 [expr {$gx - 0.145}] [expr {$gy - 0.08}] [expr {$gx + 0.145}] [expr {$gy + 0.13}]
        psel_rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.075}] [expr {$gx + 0.1}] [expr {$gy + 0.125}]
        set y1 [expr {$cy - $psel_pad_reach}]
    } else {
        psel_rect metal1 [expr {$gx - 0.145}] [expr {$gy - 0.13}] [expr {$gx + 0.145}] [expr {$gy + 0.08}]
        psel_rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.125}] [expr {$gx + 0.1}] [expr {$gy + 0.075}]
        set y1 [expr {$cy - 0.11}]
    }

    psel_rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] [expr {$y1 + 0.11 + $psel_pad_reach}]
    psel_rect metal2 [expr {$x - 0.145}] [expr {$cy - 0.1}] [expr {$x + 0.145}] [expr {$cy + 0.1}]
    psel_rect via1 [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] [expr {$cy + 0.1}]
    return [list $x $cy $stripe $contact]
}

# outer stripes to y
proc psel_legs {fet y} {
    lassign $fet x cy stripe contact
    foreach sx [list -$stripe $stripe] {
        set xs [expr {$x + $sx}]
        psel_rect metal1 [expr {$xs - 0.13}] [expr {min($y, $cy)}] [expr {$xs + 0.13}] [expr {max($y, $cy)}]
    }
}

# outer stripes joined on the far side by a bar from y1 up, which may run on east to x2
proc psel_hoop {fet y1 {x2 {}}} {
    global psel_bar
    lassign $fet x cy stripe contact
    psel_legs $fet $y1
    set right [expr {$x + $stripe + 0.13}]
    if {$x2 ne ""} { set right [expr {max($right, $x2)}] }
    psel_rect metal1 [expr {$x - $stripe - 0.13}] $y1 $right [expr {$y1 + $psel_bar}]
}

proc psel_slice {x0 y0} {
    global psel_at psel_width psel_slot psel_channel psel_tracks psel_gate_line psel_row
    global psel_devices psel_rail psel_height psel_strap psel_bar psel_y
    set psel_at [list $x0 $y0]
    set w $psel_width

    # rails, straps, taps, well, tracks
    psel_rect metal1 0 0 $w $psel_rail
    psel_rect metal1 0 $psel_y(vdd_rail) $w $psel_height
    psel_rect metal1 0 $psel_y(vss_strap) $w [expr {$psel_y(vss_strap) + $psel_strap}]
    psel_rect metal1 0 $psel_y(vdd_strap) $w [expr {$psel_y(vdd_strap) + $psel_strap}]
    psel_rect nwell 0 $psel_y(well) $w $psel_height
    # magic's ptap and ntap are the kit's ptap1 and ntap1 devices and write SubCut and nBuLay
    # into the GDS, so the ties are drawn as plain psd and nsd
    psel_rect psd 0.4 0.15 7.1 0.45
    psel_rect psc 0.47 0.22 7.03 0.38
    # the n-well tie stays clear of po1, whose drain comes within 0.3 of the rail
    set ntap_top [expr {$psel_height - 0.24}]
    psel_rect nsd 3.95 [expr {$ntap_top - 0.3}] 7.1 $ntap_top
    psel_rect nsc 4.02 [expr {$ntap_top - 0.23}] 7.03 [expr {$ntap_top - 0.07}]
    dict for {net span} $psel_tracks {
        lassign $span y1 y2
        psel_rect metal3 0 $y1 $w $y2
    }

    foreach {name kind slot row side} $psel_devices {
        set fet($name) [psel_fet $name]
    }
    foreach slot {A B C D} { set x($slot) $psel_slot($slot) }

    # supplies, the straps joined to their rails through channel 1
    set vss_top [expr {$psel_y(vss_strap) + $psel_strap}]
    set vdd_top [expr {$psel_y(vdd_strap) + $psel_strap}]
    foreach name {pe po1 ps2 ps1} { psel_legs $fet($name) $psel_y(vdd_rail) }
    foreach name {pa1 pa2} { psel_legs $fet($name) $vdd_top }
    foreach name {pb1 pb2} { psel_legs $fet($name) $psel_y(vdd_strap) }
    foreach name {na2 nb2} { psel_legs $fet($name) $vss_top }
    psel_legs $fet(ns2) $psel_y(vss_strap)
    foreach name {ne no2 no1 ns1} { psel_legs $fet($name) $psel_rail }
    set b1 $psel_channel(1)
    psel_via1 $b1 0.2 0
    psel_via1 $b1 [expr {$psel_y(vss_strap) + 0.04}] 0
    psel_m2 $b1 0.15 [expr {$vss_top + 0.01}] 0.1
    psel_via1 $b1 [expr {$psel_y(vdd_strap) + 0.04}] 0
    psel_via1 $b1 [expr {$psel_y(vdd_rail) + 0.2}] 0
    psel_m2 $b1 [expr {$psel_y(vdd_strap) - 0.01}] [expr {$psel_y(vdd_rail) + 0.45}] 0.1

    # row 1: pe and ps1 drains jog across to their gate lines, po1 drain down to po
    set jog $psel_y(jog,12)
    set cy1 [lindex $fet(pe) 1]
    psel_m2 $x(A) $cy1 [expr {$jog + 0.005}]
    psel_via1 $x(A) [expr {$jog + 0.005}]
    psel_rect metal1 [expr {$x(A) - 0.145}] $jog [expr {$x(B) + 0.645}] [expr {$jog + $psel_bar}]
    psel_via1 [expr {$x(B) + 0.5}] [expr {$jog + 0.005}] 0
    psel_m2 $x(D) $cy1 [expr {$jog + 0.005}]
    psel_via1 $x(D) [expr {$jog + 0.005}]
    psel_rect metal1 [expr {$x(C) - 0.645}] $jog [expr {$x(D) + 0.145}] [expr {$jog + $psel_bar}]
    psel_via1 [expr {$x(C) - 0.5}] [expr {$jog + 0.005}] 0
    psel_m2 $x(B) [lindex $fet(po1) 1] [psel_track_bottom po]
    psel_via2 $x(B) po
    # ps2's drain via sits under the sl track; its Metal2 runs up for area
    psel_via2 $x(C) sl
    psel_m2 $x(C) $cy1 [expr {$cy1 + 0.45}]

    # row 2: po2's source up to po, its drain hoop carried to channel 3 for sel
    set b3 $psel_channel(3)
    set hoop $psel_y(hoop,2)
    psel_m2 $x(C) [lindex $fet(po2) 1] [psel_track_top po]
    psel_via2 $x(C) po
    psel_hoop $fet(po2) $hoop [expr {$b3 + 0.145}]
    psel_rect via1 [expr {$b3 - 0.1}] [expr {$hoop + 0.005}] [expr {$b3 + 0.1}] [expr {$hoop + 0.205}]

    # row 3: pa down to its track, pa3 and pa4 drains up to the mb strap
    set hoop $psel_y(hoop,3)
    set strap $psel_y(mb_strap)
    set cy3 [lindex $fet(pa1) 1]
    foreach slot {A C} {
        psel_m2 $x($slot) $cy3 [psel_track_bottom pa]
        psel_via2 $x($slot) pa
    }
    foreach {name slot} {pa3 B pa4 D} {
        psel_hoop $fet($name) $hoop
        psel_via1 $x($slot) [expr {$hoop + 0.005}]
        psel_via2 $x($slot) pa
        psel_m2 $x($slot) [expr {$hoop + 0.005}] [expr {$hoop - 0.33}]
        psel_m2 $x($slot) $cy3 [expr {$strap + 0.005}]
        psel_via1 $x($slot) [expr {$strap + 0.005}]
    }
    psel_rect metal1 [expr {$x(B) - 0.145}] $strap [expr {$x(D) + 0.145}] [expr {$strap + $psel_bar}]
    psel_via1 [expr {$x(C) + 0.5}] [expr {$strap + 0.005}] 0

    # row 4: pb up to its track, pb3 and pb4 drains down to mb
    set hoop $psel_y(hoop,4)
    set cy4 [lindex $fet(pb1) 1]
    foreach slot {B D} {
        psel_m2 $x($slot) $cy4 [psel_track_top pb]
        psel_via2 $x($slot) pb
    }
    foreach {name slot} {pb3 A pb4 C} {
        psel_hoop $fet($name) $hoop
        psel_via1 $x($slot) [expr {$hoop + 0.005}]
        psel_via2 $x($slot) pb
        psel_m2 $x($slot) [expr {$hoop + 0.005}] [expr {$hoop + 0.54}]
        psel_m2 $x($slot) $cy4 [psel_track_bottom mb]
        psel_via2 $x($slot) mb
    }

    # row 5: mb up to its track, na and nb down to theirs
    set hoop $psel_y(hoop,5)
    set cy5 [lindex $fet(na1) 1]
    foreach slot {A B} {
        psel_m2 $x($slot) $cy5 [psel_track_top mb]
        psel_via2 $x($slot) mb
    }
    psel_hoop $fet(na1) $hoop
    psel_via1 $x(A) [expr {$hoop + 0.005}]
    psel_via2 $x(A) na
    psel_m2 $x(A) [expr {$hoop + 0.005}] [expr {$hoop - 0.37}]
    psel_hoop $fet(nb1) $hoop
    psel_via1 $x(B) [expr {$hoop + 0.005}]
    psel_m2 $x(B) [expr {$hoop + 0.005}] [psel_track_bottom nb]
    psel_via2 $x(B) nb
    foreach {slot net} {C na D nb} {
        psel_m2 $x($slot) $cy5 [psel_track_bottom $net]
        psel_via2 $x($slot) $net
    }

    # row 6: ns2 drain jogs across to the sl gate line
    set jog $psel_y(jog,67)
    psel_m2 $x(C) [lindex $fet(ns2) 1] [expr {$jog + 0.005}]
    psel_via1 $x(C) [expr {$jog + 0.005}]
    psel_rect metal1 [expr {$x(C) - 0.145}] $jog [expr {$x(D) - 0.355}] [expr {$jog + $psel_bar}]
    psel_via1 [expr {$x(D) - 0.5}] [expr {$jog + 0.005}] 0

    # row 7: drains down to the tracks under the row; ns1's riser to sb is short, so it runs on
    # past the track for Metal2 area
    foreach {name slot net} {ne A enb no2 B sel no1 C sel ns1 D sb} {
        set cy [lindex $fet($name) 1]
        psel_m2 $x($slot) $cy [expr {min([psel_track_bottom $net], $cy - 0.5)}]
        psel_via2 $x($slot) $net
    }

    # sel leaves on channel 3 at the top edge
    psel_m2 $b3 [expr {[psel_track_bottom sel] - 0.05}] $psel_height 0.1
    psel_via2 $b3 sel 0

    # gate lines, each spanning its gate vias, the jogs that land on it and its track
    set reach {}
    foreach {name kind slot row side} $psel_devices {
        set gy [lindex $psel_row($row) 0]
        dict lappend reach $slot,$side [expr {$gy - 0.125}] [expr {$gy + 0.125}]
    }
    dict lappend reach B,R $psel_y(jog,12) [expr {$psel_y(jog,12) + $psel_bar}]
    dict lappend reach C,L $psel_y(jog,12) [expr {$psel_y(jog,12) + $psel_bar}]
    dict lappend reach C,R $psel_y(mb_strap) [expr {$psel_y(mb_strap) + $psel_bar}]
    dict lappend reach D,L $psel_y(jog,67) [expr {$psel_y(jog,67) + $psel_bar}]
    dict for {line net} $psel_gate_line {
        lassign [split $line ,] slot side
        set gx [expr {$psel_slot($slot) + ($side eq "L" ? -0.5 : 0.5)}]
        set ys [concat [dict get $reach $line] [dict get $psel_tracks $net]]
        psel_m2 $gx [expr {[tcl::mathfunc::min {*}$ys] - 0.05}] [expr {[tcl::mathfunc::max {*}$ys] + 0.05}] 0.1
        psel_via2 $gx $net 0
    }
}
set psel_sel_stub [dict get $psel_frame sel_stub]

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

foreach {name type w l nf} $drv_devices {
    set top [expr {[string match *pmos $type] ? 1 : 0}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf conn_gates 1 \
        botc [expr {1 - $top}] topc $top viasrc 0 viadrn 0 viagate 0 m 1]
    set drv_cell($name) $cell
    set drv_geom($name) [device_geometry $cell]
    set drv_size($name) [list $w $nf]
}

proc drv_slice {x0 y0 {stub 1}} {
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
            array set g $drv_geom($side$stage)
            lassign $drv_size($side$stage) w nf
            if {$side eq "p"} {
                set ya [expr {$y0 + $drv_p_bottom + ($w < 0.4 ? 0.2 : 0.0)}]
            } else {
                set ya [expr {$y0 + $drv_n_bottom}]
            }
            # activ is centred on the stripe labels' y
            set yc [expr {$ya + $w / 2.0 - $g(mid)}]
            place $drv_cell($side$stage) $xc $yc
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
set band_m $slice_h
set row_h [expr {2 * $slice_h}]
set units_all 0
foreach {name units k} $row_cells { incr units_all $units }
set row_w [expr {$units_all * $slice_pitch}]

# band L lines: LO on TopMetal2, signs on TopMetal1, with 2 um of TopMetal2 to the VSS rail above
# lo0 and lo180 never switch together, nor lo90 and lo270, so each pair shares a gap and the
# pairs, whose edges meet, lie 6 um apart with the sign lines on Metal5 midway. Every LO line
# then has one quiet neighbour and the same load.
set line_w 2.0
set line_y {}
foreach {line y} {lo0 1.0 lo180 5.0 i_sgn 8.75 q_sgn 10.25 lo90 13.0 lo270 17.0} {
    set width [expr {[string match lo* $line] ? $line_w : 1.0}]
    dict set line_y $line [list $y [expr {$y + $width}]]
}
set lines_top [lindex [dict get $line_y lo270] 1]
set lo_floor [expr {([lindex [dict get $line_y lo0] 0] + [lindex [dict get $line_y lo0] 1]) / 2.0}]
if {$lines_top > $band_m - 1.0} { error [format "band L needs %.2f um, the slice gives %.2f" [expr {$lines_top + 1.0}] $band_m] }

# Metal4 columns of a slice: the taps and en, then the joins of a stacked slice to its cell
set column_x {lo_p 0.3 lo_n 0.8 sgn 1.3 en 1.8 a 2.3 sel 2.8}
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
        drv_slice $x0 [expr {$band_m + $psel_height}]
        if {$is_stacked} {
            psel_slice $x0 0.0
            drv_slice $x0 $psel_height 0
        }

        # taps from the lines up to the selector's tracks
        foreach net {lo_p lo_n sgn} {
            lassign [dict get $line_y [dict get $phase $ax $net]] l1 l2
            set cx [expr {$x0 + [dict get $column_x $net]}]
            set top [track_y $net $band_m]
            set bottom [expr {($l1 + $l2) / 2.0}]
            if {$is_stacked} {
                set low [track_y $net 0.0]
                via3_at $cx $low
                set bottom [expr {min($bottom, $low)}]
            }
            # every LO tap reaches down to the lowest line, so that each line's taps are alike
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

        # a stacked slice joins its cell at the selector's output and the first stage's
        if {$is_stacked} {
            foreach net {a sel} {
                set cx [expr {$x0 + [dict get $column_x $net]}]
                set low [track_y $net 0.0]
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
        if {!$is_stacked} { vss_column $x0 [expr {$band_m - 0.9}] }
        rail_stack [expr {$x0 + 0.6}] [expr {$x0 + $gate_stub_x - 0.8}] [expr {$vss_t - 0.3}] [expr {$vss_t + 0.3}] $tm1_vss_t
    }

    # en from the edge that faces the logic, on the middle slice
    set cx [expr {$x_cell + int($units / 2) * $slice_pitch + [dict get $column_x en]}]
    set top [track_y en $band_m]
    column $cx 0.0 $top
    rect metal4 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] 0.5
    via3_at $cx $top
    if {$is_stacked} { via3_at $cx [track_y en 0.0] }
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
rect metal1 $ext1 0 $ext2 0.6
rect metal1 $ext1 [expr {$psel_height - 0.6}] $ext2 [expr {$psel_height + $drv_vdd_top}]
foreach x0 [list $ext1 $island2] {
    lassign [lindex $vdd_stacks 0] v1
    set sx1 [expr {$x0 + $v1}]
    set sx2 [expr {$sx1 + 1.0}]
    foreach layer {via1 via2 via3} { rect $layer $sx1 [expr {$psel_height - 0.5}] $sx2 [expr {$psel_height + 0.6}] }
    rect metal4 $sx1 [expr {$psel_height - 0.5}] $sx2 [expr {$vdd_m + 0.25}]
    vss_column $x0 0.1
}

# lines of band L across the row, LO pins in the middle, sign pins south
foreach line $lines {
    lassign [dict get $line_y $line] l1 l2
    rect metal7 0 $l1 $row_w $l2
    pin $line metal7 [expr {$row_w / 2 - 1.0}] $l1 [expr {$row_w / 2 + 1.0}] $l2
}
foreach line {i_sgn q_sgn} where [list [expr {$ext1 - $slice_pitch + 3.0}] [expr {$ext2 + 3.0}]] {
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
set lo_top [tcl::mathfunc::max {*}[lmap line $lines { lindex [dict get $line_y $line] 1 }]]
set tm2_vdd [list [expr {$lo_top + 5.0}] [expr {$tm1_vss_t - 1.05 - 5.0}]]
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
