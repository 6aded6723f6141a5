# unit slice, as in the crsw schematic
set pmos_w 37.08
set pmos_ng 12
set nmos_w 18.54
set nmos_ng 6
set mos_l 0.13
# the rsil is kept narrow because its body capacitance, which swings with the plate, goes with area
set rsil_w 1.0
set rsilp_l 16.94
set rsiln_l 20.86

# wiring
# gate bus width by cell size, which keeps the bus's share of R*S under 2 ohm in every cell
array set gate_bus_w {8 3.0 4 1.0 2 0.6 1 0.6}
set gate_bus_h 3.0
set out_bus_h 3.0
set dn_bar_h 0.7
set dp_bar_h 0.6
set tap_h 1.2
set riser_w 0.8
set foot_w 1.2
set link_w 1.0
set feed_w 0.6
# each slice's output stack up to the output bus
set out_stack_w 3.0
set source_via_h 0.85

source [file join [file dirname [info script]] floorplan.tcl]
snap internal
units microns
set cells $row_cells

# label positions of a generated cell: bbox, first stripe, stripe pitch, gate strip, resistor heads
proc geometry {cell} {
    load $cell
    select top cell
    set g(bbox) [box values]
    if {![string match rsil* $cell]} {
        findlabel S1
        lassign [box values] x1 y1
        findlabel S3
        set g(pitch) [expr {([lindex [box values] 0] - $x1) / 2.0}]
        set g(d0) [list [expr {$x1 - $g(pitch)}] $y1]
        findlabel G
        set g(gate) [lindex [box values] 1]
    } else {
        findlabel R1
        set g(top) [lindex [box values] 1]
        findlabel R2
        set g(bottom) [lindex [box values] 1]
    }
    return [array get g]
}

# devices
# even stripes (outer ones included) are sources, odd ones drains, so the drain is the ng/2
# inner stripes that the model assumes for even ng. The generator's own Metal2 over the
# source stripes is left out: along the whole finger it couples every source to both drain
# neighbours, so the sources take Metal2 only over the top of the finger.
set pwf [expr {$pmos_w / $pmos_ng}]
set nwf [expr {$nmos_w / $nmos_ng}]
set fet_options {conn_gates 1 botc 1 topc 0 viasrc 0 viadrn 0 viagate 0 m 1}
set pcell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pwf l $mos_l nf $pmos_ng {*}$fet_options]
set ncell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $nwf l $mos_l nf $nmos_ng {*}$fet_options]
# no guard ring on the resistors: their body is the substrate, tied to VSS in every slice
set rpcell [magic::gencell_makecell sg13g2::rsil w $rsil_w l $rsilp_l bar 0 guard 0 m 1]
set rncell [magic::gencell_makecell sg13g2::rsil w $rsil_w l $rsiln_l bar 0 guard 0 m 1]
array set pg [geometry $pcell]
array set ng [geometry $ncell]
array set rpg [geometry $rpcell]
array set rng [geometry $rncell]

cellname create swrow_drawn
load swrow_drawn

# slice floor plan, x from the slice's west edge and y from the row's south edge
lassign $pg(bbox) pbx1 pby1 pbx2 pby2
lassign $ng(bbox) nbx1 nby1 nbx2 nby2
set pbw [expr {$pbx2 - $pbx1}]
set nbw [expr {$nbx2 - $nbx1}]
set half [expr {$riser_w / 2.0}]

# the pitch fits the pmos, the nmos with the pmos gate feed and the nmos drain riser beside it,
# and the two resistors
set pitch [expr {max($pbw + 0.5, 4.0 * ($nbw - $pbw / 2.0 + 0.65 + $feed_w + $half), 2.0 * $rsil_w + 2.0)}]
if {$pitch > $slice_pitch + 1e-6} { error [format "the slice needs %.3f um, the floor plan gives %.2f" $pitch $slice_pitch] }
set pitch $slice_pitch
set xp [expr {$pitch / 2.0}]
set xn [expr {$xp + $pbx1 - $nbx1}]
set xrp [expr {$pitch / 4.0}]
set xrn [expr {3.0 * $pitch / 4.0}]

# nmos row
set yn [expr {$gate_bus_h + 0.4 - $nby1}]
set n_first [expr {$xn + [lindex $ng(d0) 0]}]
set n_last [expr {$xn - [lindex $ng(d0) 0]}]
set n_mid [expr {$yn + [lindex $ng(d0) 1]}]
set n_top [expr {$n_mid + $nwf / 2.0}]
set dn_bar [expr {$n_top + 0.25}]
set dn_top [expr {$dn_bar + $dn_bar_h}]
set ptap_top [expr {$dn_top + $tap_h}]
set ptap_y [expr {$ptap_top - 0.6}]

# pmos row, in its own n-well above the substrate tie
set yp [expr {$ptap_top + 1.2 - $pby1}]
set p_first [expr {$xp + [lindex $pg(d0) 0]}]
set p_last [expr {$xp - [lindex $pg(d0) 0]}]
set p_mid [expr {$yp + [lindex $pg(d0) 1]}]
set p_top [expr {$p_mid + $pwf / 2.0}]
set p_gate [expr {$yp + $pg(gate)}]
set dp_bar [expr {$p_top + 0.25}]
set dp_top [expr {$dp_bar + $dp_bar_h}]
set ntap_top [expr {$dp_top + $tap_h}]
set ntap_y [expr {$ntap_top - 0.6}]
set well_top [expr {$ntap_top + 0.4}]

# the pmos gate feed climbs between the nmos and the nmos drain riser
set feed_x1 [expr {$xn + $nbx2 + 0.45}]
set feed_x2 [expr {$feed_x1 + $feed_w}]

# the nmos drain riser climbs over the pmos drain stripe next to the last source stripe,
# clear of the Metal2 source stripes on either side
set riser_x [expr {$p_last - $pg(pitch)}]
set riser_x1 [expr {$riser_x - $half}]
set riser_x2 [expr {$riser_x + $half}]
set stack_x2 [expr {$riser_x1 - 0.4}]
set link [expr {$link_w / 2.0}]
set head [expr {$rsil_w / 2.0 - 0.07}]

# resistors, tops level so that both meet the output strap
set r_top [expr {$well_top + 2.0 + max([lindex $rpg(bbox) 3] - [lindex $rpg(bbox) 1], [lindex $rng(bbox) 3] - [lindex $rng(bbox) 1])}]
set yrn [expr {$r_top - [lindex $rng(bbox) 3]}]
set yrp [expr {$r_top - [lindex $rpg(bbox) 3]}]
set out_y [expr {$yrn + $rng(top)}]
set rp_contact [expr {$yrp + $rpg(bottom)}]
set rn_contact [expr {$yrn + $rng(bottom)}]
set out_bus [expr {$out_y - 0.1}]
set out_x [expr {($xrp + $xrn) / 2.0}]
set row_top [expr {$out_bus + $out_bus_h}]

# supply split: VSS on TopMetal1 below it, VDD on TopMetal1 above it, VSS on TopMetal2 over both
set split [expr {($ptap_top + $dp_bar) / 2.0}]
set rail_top [expr {$r_top - 4.0}]

set units_all 0
foreach {name units k} $cells { incr units_all $units }
set row_w [expr {$units_all * $pitch}]
set n_gate [expr {$yn + $ng(gate)}]

# rails, painted before the vias that land on them
# strips no wider than 30 um need no slits (Slt.c), and TopMetal2 strips that wide keep 5 um apart
# a transistor's stripes: odd ones are drains, run down to the drain bar on Metal1; even ones are
# sources, taken to the tap bar on Metal2 from the top of the finger only
proc combs {first ng pitch mid top drain_top tap_top} {
    upvar #0 source_via_h source_via_h
    for {set j 0} {$j <= $ng} {incr j} {
        set x [expr {$first + $j * $pitch}]
        if {$j % 2} {
            rect metal1 [expr {$x - 0.13}] $mid [expr {$x + 0.13}] $drain_top
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$top - $source_via_h}] [expr {$x + 0.1}] $tap_top
            rect via1 [expr {$x - 0.11}] [expr {$top - $source_via_h}] [expr {$x + 0.11}] [expr {$top - 0.07}]
        }
    }
}

# only the strips that the taps reach are painted: a strip over the resistors would float and
# couple to every plate and drain below it
proc strips {layer y1 y2 gap {used 0}} {
    upvar #0 row_w row_w
    set count [expr {int(ceil(($y2 - $y1 + $gap) / (30.0 + $gap)))}]
    set width [expr {($y2 - $y1 - ($count - 1) * $gap) / $count}]
    if {$used > 0} { set count [expr {min($count, $used)}] }
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y1 + $i * ($width + $gap)}]
        rect $layer 0 $y $row_w [expr {$y + $width}]
    }
    return [expr {$y1 + $count * $width + ($count - 1) * $gap}]
}
# the VSS band stays 2.5 um clear of the gate bus: its edge field would load every in_k
set vss_top [strips metal6 [expr {$gate_bus_h + 2.5}] [expr {$split - 0.82}] 1.64]
set vdd_bottom [expr {$split + 0.82}]
set vdd_top [strips metal6 $vdd_bottom $rail_top 1.64 1]
# TopMetal2: VSS over the NMOS, VDD over the PMOS, 5 um apart (TM2.bR)
rect metal7 0 0 $row_w $vss_top
set vdd2_bottom [expr {$vss_top + 5.0}]
rect metal7 0 $vdd2_bottom $row_w $vdd_top
rect nwell 0 [expr {$yp + $pby1 + 0.06}] $row_w $well_top

set x_cell 0.0
foreach {name units k} $cells {
    set x_end [expr {$x_cell + $units * $pitch}]
    set x_mid [expr {($x_cell + $x_end) / 2.0}]
    set bus_w $gate_bus_w($units)
    set bus_y [expr {$gate_bus_h - $bus_w}]
    for {set s 0} {$s < $units} {incr s} {
        set x0 [expr {$x_cell + $s * $pitch}]
        place $pcell [expr {$x0 + $xp}] $yp
        place $ncell [expr {$x0 + $xn}] $yn
        place $rpcell [expr {$x0 + $xrp}] $yrp
        place $rncell [expr {$x0 + $xrn}] $yrn

        # the driver slice below abuts here: its output lands on the gate bus through a stub of its own
        rect metal2 [expr {$x0 + $gate_stub_x - 0.3}] 0 [expr {$x0 + $gate_stub_x + 0.3}] $gate_bus_h

        # nmos gate onto the gate bus
        rect metal1 [expr {$x0 + $n_first}] [expr {$gate_bus_h - 0.6}] [expr {$x0 + $n_last}] $n_gate
        rect via1 [expr {$x0 + $n_first}] [expr {$gate_bus_h - 0.6}] [expr {$x0 + $n_last}] $gate_bus_h

        # nmos combs
        combs [expr {$x0 + $n_first}] $nmos_ng $ng(pitch) $n_mid $n_top $dn_top $ptap_top
        rect metal2 [expr {$x0 + $n_first - 0.1}] $dn_top [expr {$x0 + $n_last + 0.1}] $ptap_top

        # substrate tie and VSS tap
        rect ptap [expr {$x0 + $n_first - 0.15}] $ptap_y [expr {$x0 + $n_last + 0.15}] $ptap_top
        foreach layer {ptapc via1} {
            rect $layer [expr {$x0 + $n_first - 0.08}] [expr {$ptap_y + 0.07}] [expr {$x0 + $n_last + 0.08}] [expr {$ptap_top - 0.07}]
        }
        foreach layer {via2 via3 via4 via5} {
            rect $layer [expr {$x0 + $n_first - 0.1}] $dn_top [expr {$x0 + $n_last + 0.1}] $ptap_top
        }
        rect via6 [expr {$x0 + 0.5}] [expr {$gate_bus_h + 3.0}] [expr {$x0 + $pitch - 0.5}] [expr {$split - 1.32}]
        rect via6 [expr {$x0 + 0.5}] [expr {$vdd2_bottom + 0.5}] [expr {$x0 + $pitch - 0.5}] [expr {$vdd_top - 0.5}]

        # nmos drain up to its resistor on Metal3, with vias kept clear of the resistor head's own
        # foot and pad wider than the riser, for more vias
        foreach layer {metal1 via1 via2} {
            rect $layer [expr {$x0 + $riser_x2 - $foot_w}] $dn_bar [expr {$x0 + $riser_x2}] $ptap_top
        }
        rect metal3 [expr {$x0 + $riser_x1}] $dn_bar [expr {$x0 + $riser_x2}] [expr {$rn_contact - 0.45}]
        set pad_y [expr {$ntap_top + 0.6}]
        foreach layer {metal1 metal2} {
            rect $layer [expr {$x0 + $riser_x2 - $foot_w}] $pad_y [expr {$x0 + $riser_x2}] [expr {$rn_contact + 0.1}]
        }
        foreach layer {via1 via2} {
            rect $layer [expr {$x0 + $riser_x2 - $foot_w}] $pad_y [expr {$x0 + $riser_x2}] [expr {$rn_contact - 0.45}]
        }

        # pmos gate strap, fed from the gate bus past the nmos
        rect metal1 [expr {$x0 + $p_first}] [expr {$p_gate - 0.2}] [expr {$x0 + $p_last}] [expr {$p_gate + 0.08}]
        rect via1 [expr {$x0 + $feed_x1 - 1.0}] [expr {$p_gate - 0.6}] [expr {$x0 + $feed_x2 + 1.0}] [expr {$p_gate - 0.04}]
        rect metal2 [expr {$x0 + $feed_x1}] $bus_y [expr {$x0 + $feed_x2}] [expr {$p_gate - 0.04}]

        # pmos combs
        combs [expr {$x0 + $p_first}] $pmos_ng $pg(pitch) $p_mid $p_top $dp_top $ntap_top
        rect metal2 [expr {$x0 + $p_first - 0.1}] $dp_top [expr {$x0 + $p_last + 0.1}] $ntap_top

        # n-well tie and VDD tap
        rect ntap [expr {$x0 + $xrp + $link + 0.4}] $ntap_y [expr {$x0 + $p_last + 0.15}] $ntap_top
        foreach layer {ntapc via1} {
            rect $layer [expr {$x0 + $xrp + $link + 0.47}] [expr {$ntap_y + 0.07}] [expr {$x0 + $p_last + 0.08}] [expr {$ntap_top - 0.07}]
        }
        foreach layer {via2 via3 via4 via5} {
            rect $layer [expr {$x0 + $p_first - 0.1}] $dp_top [expr {$x0 + $stack_x2}] $ntap_top
        }

        # pmos drain to its resistor
        rect metal1 [expr {$x0 + $xrp - $link}] $dp_bar [expr {$x0 + $xrp + $link}] [expr {$rp_contact + 0.1}]

        # output strap across both resistor heads, with a stack up to the output bus
        rect metal1 [expr {$x0 + $xrp - $head}] [expr {$out_y - 0.1}] [expr {$x0 + $xrn + $head}] [expr {$out_y + 0.4}]
        foreach layer {via1 via2 via3 via4 via5} {
            rect $layer [expr {$x0 + $out_x - $out_stack_w / 2.0}] [expr {$out_y + 0.4}] [expr {$x0 + $out_x + $out_stack_w / 2.0}] [expr {$out_y + 2.0}]
        }
    }

    # drain bars, gate bus and output bus of the cell
    # the drain bars join the slices as the schematic's m = S does
    set x_last [expr {$x_end - $pitch}]
    rect metal1 [expr {$x_cell + $n_first - 0.13}] $dn_bar [expr {$x_last + $riser_x2}] $dn_top
    rect metal1 [expr {$x_cell + $p_first - 0.13}] $dp_bar [expr {$x_last + $p_last + 0.13}] $dp_top
    rect via2 [expr {$x_cell + 0.15}] $bus_y [expr {$x_end - 0.15}] $gate_bus_h
    rect metal2 [expr {$x_mid - 0.5}] 0 [expr {$x_mid + 0.5}] $gate_bus_h
    rect metal6 [expr {$x_cell + 0.85}] $out_bus [expr {$x_end - 0.85}] $row_top
    # the pin's stack down to Metal3 grows with the cell, so its resistance scales as 1/S;
    # TopVia1 wants 0.42 um of TopMetal1 around it, so that layer stops short of the edge
    set pin_half [expr {1.2 * $units}]
    # both it and each slice's output stack are wide lines on Metal3 to Metal5, so where it does
    # not join a slice's stack it stops 0.25 um short of it (Mn.e: 0.24 um beside a line wider
    # than 0.39 um over a run of more than 1 um); in an 8-slice cell this takes 0.04 um off each
    # end and leaves the number of cuts as it was. The cell is symmetric about its pin, so the
    # west end's gap stands for both ends.
    for {set s 0} {$s < $units} {incr s} {
        set gap [expr {$x_mid - $pin_half - ($x_cell + $s * $pitch + $out_x + $out_stack_w / 2.0)}]
        if {$gap > 0 && $gap < 0.25} { set pin_half [expr {$pin_half - (0.25 - $gap)}] }
    }
    foreach layer {via3 via4} {
        rect $layer [expr {$x_mid - $pin_half}] [expr {$row_top - 2.6}] [expr {$x_mid + $pin_half}] $row_top
    }
    rect via5 [expr {$x_mid - $pin_half}] [expr {$row_top - 2.6}] [expr {$x_mid + $pin_half}] [expr {$row_top - 0.6}]
    pin in_$k metal2 [expr {$x_mid - 0.5}] 0 [expr {$x_mid + 0.5}] 0.5
    pin bp_$k metal3 [expr {$x_mid - 0.5}] [expr {$row_top - 0.5}] [expr {$x_mid + 0.5}] $row_top
    puts [format "cell %s: x %.2f to %.2f, in_%d and bp_%d at x %.2f" $name $x_cell $x_end $k $k $x_mid]
    set x_cell $x_end
}
# supply pins at both ends of the row
foreach x {0.0 1.0} {
    set x1 [expr {$x * ($row_w - 1.0)}]
    pin VDD metal7 $x1 [expr {$vdd2_bottom + 1.0}] [expr {$x1 + 1.0}] [expr {$vdd2_bottom + 2.0}]
    pin VSS metal7 $x1 0.5 [expr {$x1 + 1.0}] 1.5
}
if {abs($row_top - $row_height) > 0.003} { error [format "row height %.3f um, the floor plan gives %.2f" $row_top $row_height] }

puts [format "row: %.2f x %.2f um, slice pitch %.2f um" $row_w $row_top $pitch]

# supply rails at each interconnect corner: end to end, and the lumped resistance of a row fed at
# both ends with its current spread evenly, a twelfth of end to end
set vdd1_w [expr {$vdd_top - $vdd_bottom}]
set vdd2_w [expr {$vdd_top - $vdd2_bottom}]
set vss1_w [expr {$vss_top - $gate_bus_h - 2.5}]
foreach corner [dict keys $corners] {
    dict with corners $corner {}
    set vdd_r [expr {$row_w / ($vdd1_w / $tm1 + $vdd2_w / $tm2)}]
    set vss_r [expr {$row_w / ($vss1_w / $tm1 + $vss_top / $tm2)}]
    puts [format "rail %-7s VDD %.3f ohm end to end, %.4f ohm lumped; VSS %.3f and %.4f ohm" \
        $corner $vdd_r [expr {$vdd_r / 12.0}] $vss_r [expr {$vss_r / 12.0}]]
}

# current density where each end feeds half the row, at the ff_cold full-code current,
# against the limits for 105 C halved for 125 C
dict with corners typical {}
set tm1_share [expr {$vdd1_w / $tm1 / ($vdd1_w / $tm1 + $vdd2_w / $tm2)}]
set tv2_cuts [cuts_tv2 [expr {$pitch - 1.0}] [expr {$vdd2_w - 1.0}]]
foreach {what total} {average 19.7 peak 150.0} {
    set end [expr {$total / 2.0}]
    puts [format "rail VDD %s %.1f mA: TopMetal1 %.2f of 7.5 mA/um, TopMetal2 %.2f of 8.0 mA/um, TopVia2 %.2f of 5.0 mA a cut" \
        $what $total [expr {$end * $tm1_share / $vdd1_w}] [expr {$end * (1.0 - $tm1_share) / $vdd2_w}] \
        [expr {$total / $units_all / $tv2_cuts}]]
}

# wiring resistance inside a cell from the drawn geometry, times S: gate bus and feeds, and the
# plate side of each half of the switch up to the output bus (the rsil and its heads excluded)
proc stripe_taps {first count pitch} {
    set taps {}
    for {set j 1} {$j < $count} {incr j 2} { lappend taps [expr {$first + $j * $pitch}] 1 }
    return $taps
}
foreach corner [dict keys $corners] {
    dict with corners $corner {}
    set up [expr {$m1 / 0.26 * ($dp_bar + $dp_bar_h / 2 - $p_top + $pwf / 3) / ($pmos_ng / 2)}]
    set taps [stripe_taps $p_first $pmos_ng $pg(pitch)]
    set up [expr {$up + [elmore $taps $xrp [expr {$m1 / $dp_bar_h}]] / pow($pmos_ng / 2, 2)}]
    set up [expr {$up + $m1 * ($rp_contact - $dp_top) / $link_w}]
    set down [expr {$m1 / 0.26 * ($dn_bar + $dn_bar_h / 2 - $n_top + $nwf / 3) / ($nmos_ng / 2)}]
    set taps [stripe_taps $n_first $nmos_ng $ng(pitch)]
    set down [expr {$down + [elmore $taps [expr {$riser_x2 - $foot_w / 2}] [expr {$m1 / $dn_bar_h}]] / pow($nmos_ng / 2, 2)}]
    set down [expr {$down + 2 * $via / [cuts $foot_w [expr {$ptap_top - $dn_bar}]]}]
    set down [expr {$down + $m * ($rn_contact - 0.45 - $dn_bar) / $riser_w}]
    set down [expr {$down + 2 * $via / [cuts $foot_w [expr {$rn_contact - 0.45 - $ntap_top - 0.6}]]}]
    set shared [expr {$m1 * ($out_x - $xrp) / 0.5 + 4 * $via / [cuts 3.0 1.6] + $tv1 / [cuts_tv1 3.0 1.6]}]
    set pmos_feed [expr {$m * ($p_gate - $gate_bus_h) / $feed_w + $via / [cuts [expr {$feed_w + 2.0}] 0.56]}]
    set pmos_feed [expr {$pmos_feed + $m1 * ($p_last - $p_first) / 0.28 / 3}]
    set nmos_feed [expr {$via / [cuts [expr {$n_last - $n_first}] 0.6]}]
    set nmos_feed [expr {$nmos_feed + $m1 * ($n_gate - $gate_bus_h + 0.6) / ($n_last - $n_first)}]
    set gate_unit [expr {($pmos_w * $pmos_feed + $nmos_w * $nmos_feed) / ($pmos_w + $nmos_w)}]
    foreach units {8 4 2 1} {
        set mid [expr {$units * $pitch / 2}]
        set taps {}
        set outs {}
        for {set i 0} {$i < $units} {incr i} {
            lappend taps [expr {($i + 0.5) * $pitch}] 1
            lappend outs [expr {$i * $pitch + $out_x}] 1
        }
        set bus_w $gate_bus_w($units)
        set gate [expr {$m * ($gate_bus_h - $bus_w) * $units + [elmore $taps $mid [expr {$m / 2 / $bus_w}]] / $units + $gate_unit}]
        set out [expr {[elmore $outs $mid [expr {$tm1 / $out_bus_h}]] / $units + $shared}]
        # with a driver slice under every switch slice, each gate is fed from its own stub
        set stub [expr {$m * ($gate_bus_h - $bus_w) / 0.6}]
        set along [expr {($pmos_w * abs($gate_stub_x - ($feed_x1 + $feed_x2) / 2) + $nmos_w * abs($gate_stub_x - ($n_first + $n_last) / 2)) / ($pmos_w + $nmos_w)}]
        set local [expr {$stub + $m / 2 / $bus_w * $along + $gate_unit}]
        puts [format "wiring %-7s S %d: gate R*S %.2f ohm from the pin, %.2f from each slice's stub, plate R*S up %.2f, down %.2f, mean %.2f ohm" \
            $corner $units $gate $local [expr {$up + $out}] [expr {$down + $out}] [expr {($up + $down) / 2 + $out}]]
    }
}

# written flat: the generated devices' contacts and implants merge with the straps painted over
# them, which Magic's hierarchical GDS output reports as a parent-child conflict
flatten -nolabels swrow
load swrow
foreach p $pins {
    lassign $p name layer x1 y1 x2 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}
gds write swrow.gds
quit -noprompt
