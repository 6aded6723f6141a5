# switch row west to east: cell, units, enable index
# binary cells in the middle under carray's binary columns, the unary cells whose columns lie
# farthest apart at the ends of the row
set row_cells {u0 8 0 u2 8 2 u4 8 4 bi4 4 6 bi2 2 7 bi1 1 8 bq1 1 11 bq2 2 10 bq4 4 9 u5 8 5 u3 8 3 u1 8 1}
set slice_pitch 7.54
# x of each slice's driver output, where drvrow's stage 3 meets swrow's gate bus
set gate_stub_x 5.6

# carray is drawn in swrow's frame moved north by the row's height, so that carray's south edge
# lies on swrow's north edge and every bp_k pin has the same x in both blocks
set row_height 42.43
set carray_origin [list 0.0 $row_height]

# west edge, east edge and centre of each cell in the row
proc row_cell_spans {} {
    global row_cells slice_pitch
    set x 0.0
    set spans {}
    foreach {name units k} $row_cells {
        set end [expr {$x + $units * $slice_pitch}]
        dict set spans $name [list $x $end [expr {($x + $end) / 2.0}]]
        set x $end
    }
    return $spans
}

# sheet (ohm/sq) and via (ohm a cut) resistance: typical from the kit's interconnect technology
# file (ITF), high and low from the high- and low-resistance corners of the kit's Magic
# extraction rules. m is Metal2 to Metal5, via is Via1 to Via4.
set corners {
    typical {m1 0.110 m 0.088 tm1 0.018 tm2 0.011 via 9.0 tv1 2.2 tv2 1.1}
    high    {m1 0.135 m 0.103 tm1 0.021 tm2 0.015 via 20.0 tv1 4.0 tv2 2.2}
    low     {m1 0.085 m 0.073 tm1 0.015 tm2 0.007 via 5.0 tv1 1.0 tv2 0.5}
}

# cuts that fill a via rectangle
proc cuts {w h} {
    set space [expr {$w >= 1.42 && $h >= 1.42 ? 0.29 : 0.22}]
    return [expr {max(1, int(($w - 0.01 + $space) / (0.19 + $space))) * max(1, int(($h - 0.01 + $space) / (0.19 + $space)))}]
}
proc cuts_tv1 {w h} { return [expr {max(1, int(($w - 0.2 + 0.42) / 0.84)) * max(1, int(($h - 0.2 + 0.42) / 0.84))}] }
proc cuts_tv2 {w h} { return [expr {max(1, int(($w - 1.0 + 1.06) / 1.96)) * max(1, int(($h - 1.0 + 1.06) / 1.96))}] }

# Elmore sum of a line with taps: taps is a list of position and units, fed at pin; each
# segment's resistance per um is weighted by the square of the units beyond it
proc elmore {taps pin ohm_per_um} {
    set sum 0.0
    set points [lsort -real -unique [concat [dict keys $taps] $pin]]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set n 0
        dict for {t units} $taps { if {($b <= $pin && $t <= $a) || ($a >= $pin && $t >= $b)} { incr n $units } }
        set sum [expr {$sum + $ohm_per_um * ($b - $a) * $n * $n}]
    }
    return $sum
}

# drawing in um on Magic's 5 nm grid, for the row scripts, which set snap internal
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# labels wait for the flat cell, since flatten -nolabels drops the top cell's own too
set pins {}
proc pin {name layer x1 y1 x2 y2} {
    lappend ::pins [list $name $layer $x1 $y1 $x2 $y2]
}
