# carray: 62 cap_cmim units in common centroid inside a dummy ring, bottom-plate routes to the south edge

# placement, north row first: every unit and its mirror through the centre belong to one cell
# (bi1 and bq1 excepted), X is a dummy. Each unary cell fills a column and its mirror, so that
# its plates join on Metal5 and no route of it passes under another cell's plate. bi1 and bq1
# sit in the south row right above their pins.
set placement {
    {u0 u1 u2 u3 u4 u5 bi4 X   X   bq4 u5 u4 u3 u2 u1 u0}
    {u0 u1 u2 u3 u4 u5 bi4 bi2 bq2 bq4 u5 u4 u3 u2 u1 u0}
    {u0 u1 u2 u3 u4 u5 bq4 bq2 bi2 bi4 u5 u4 u3 u2 u1 u0}
    {u0 u1 u2 u3 u4 u5 bq4 bi1 bq1 bi4 u5 u4 u3 u2 u1 u0}
}
set cells {u0 u1 u2 u3 u4 u5 bi4 bi2 bi1 bq4 bq2 bq1}
set size {u0 8 u1 8 u2 8 u3 8 u4 8 u5 8 bi4 4 bi2 2 bi1 1 bq4 4 bq2 2 bq1 1}

# geometry in um
set pitch 12.0          ;# 11.0 Metal5 plate and a 1.0 gap, wide Metal5 needs 0.6
set plate 5.5           ;# half the Metal5 plate
set top_half 4.7        ;# half the TopMetal1 over the MIM contact
set strap 4.0           ;# plate-to-plate straps on TopMetal1, and on Metal5 between dummies
set join 9.0            ;# Metal5 between the plates of one cell
set stub_width 1.2      ;# pin width for each unit
set stub_space 1.0
set top_width 8.0       ;# TopMetal2 over the middle column, 16 mA/um
set bus_order {bq2 bi2 bq4 bi4 u0 u1 u2 u3 u4 u5}
set bus_height {u0 2.0 u1 2.0 u2 2.0 u3 2.0 u4 2.0 u5 2.0 bi4 2.0 bi2 2.0 bq4 2.0 bq2 2.0}
set bus_space {u 3.5 binary 2.5}   ;# the unary buses are long and their side coupling falls off slowly
set pin_stack 6.0       ;# Via2 to TopVia2 above each pin
# binary pin stacks, x from and to: Via2 to Via4, TopVia1, TopVia2 and the TopMetal2 stub.
# TopMetal1 needs 1.64 and TopMetal2 2.0 between neighbours. The stubs are narrow, and bq2's
# moves east over the line of bq1 to keep 4 um from bq4's.
set pin_binary {
    bi4 {79.4 83.6 80.0 82.9 79.4 81.4}
    bi2 {85.2 87.0 85.6 86.6 85.45 87.45}
    bq4 {90.8 95.0 91.3 94.3 91.5 93.5}
    bq2 {96.6 98.4 97.1 98.1 97.5 99.5}
}
# TopVia2 from each binary stub onto its bus, x from and to, 2.0 from the stubs that pass
set junction {bq2 {96.0 101.0} bi2 {83.4 89.5} bq4 {90.3 95.5} bi4 {74.0 83.4}}
# R*S of each route, typical, follows its load a unit (weights testbench at tt), so that the
# route's share of the cell's delay, load times 220 ohm plus R*S times 160 fF with R_u and C_u
# at ss_hot, is the same in every cell. The binary cells' loads cannot be brought down to the
# unary cells'. bi2 and bq2 stay above their share: wider lines add more load than they save.
set load_ff {u0 8.9 u1 8.9 u2 8.6 u3 8.4 u4 8.2 u5 7.7 bi4 11.6 bi2 17.1 bi1 14.0 bq4 11.1 bq2 16.2 bq1 13.1}
set delay_ohm 26.5      ;# R*S of a route with no load
set widest {u0 8.0 u1 8.0 u2 8.0 u3 8.0 u4 8.0 u5 8.0 bi4 3.0 bi2 1.2 bi1 1.2 bq4 3.0 bq2 1.2 bq1 1.2}   ;# the lines of a column stay apart

set last_row [expr {[llength $placement] - 1}]
set last_col [expr {[llength [lindex $placement 0]] - 1}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc unit_at {row col} {
    global placement last_row last_col
    if {$row < 0 || $row > $last_row || $col < 0 || $col > $last_col} { return dummy }
    set name [lindex $placement $row $col]
    if {$name eq "X"} { return dummy }
    return $name
}

load carray

# units, the ring one pitch outside the core
for {set row -1} {$row <= $last_row + 1} {incr row} {
    for {set col -1} {$col <= $last_col + 1} {incr col} {
        set x [expr {$col * $pitch - $plate}]
        set y [expr {($last_row - $row) * $pitch - $plate}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim c_[expr {$row + 1}]_[expr {$col + 1}] w 9.8 l 9.8
    }
}

# top plates joined on TopMetal1; dummies joined on TopMetal1 and Metal5 and tied through
# TopVia1; the bottom plates of one cell's neighbouring units joined on Metal5
for {set row -1} {$row <= $last_row + 1} {incr row} {
    for {set col -1} {$col <= $last_col + 1} {incr col} {
        set x [expr {$col * $pitch}]
        set y [expr {($last_row - $row) * $pitch}]
        set here [unit_at $row $col]
        foreach {east north} {1 0 0 1} {
            set other_row [expr {$row - $north}]
            set other_col [expr {$col + $east}]
            if {$other_row < -1 || $other_col > $last_col + 1} { continue }
            set other [unit_at $other_row $other_col]
            if {$here ne "dummy" && $other eq $here} {
                if {$east} {
                    rect m5 [expr {$x + $plate}] [expr {$y - $join / 2}] [expr {$x + $pitch - $plate}] [expr {$y + $join / 2}]
                } else {
                    rect m5 [expr {$x - $join / 2}] [expr {$y + $plate}] [expr {$x + $join / 2}] [expr {$y + $pitch - $plate}]
                }
            }
            if {($here eq "dummy") != ($other eq "dummy")} { continue }
            if {$east} {
                set x1 [expr {$x + $top_half}]; set x2 [expr {$x + $pitch - $top_half}]
                set y1 [expr {$y - $strap / 2}]; set y2 [expr {$y + $strap / 2}]
            } else {
                set x1 [expr {$x - $strap / 2}]; set x2 [expr {$x + $strap / 2}]
                set y1 [expr {$y + $top_half}]; set y2 [expr {$y + $pitch - $top_half}]
            }
            rect m6 $x1 $y1 $x2 $y2
            if {$here ne "dummy"} { continue }
            if {$east} {
                rect m5 [expr {$x + $plate}] $y1 [expr {$x + $pitch - $plate}] $y2
                set xm [expr {$x + $pitch / 2}]
                rect via5 [expr {$xm - 0.31}] [expr {$y - 1.5}] [expr {$xm + 0.31}] [expr {$y + 1.5}]
            } else {
                rect m5 $x1 [expr {$y + $plate}] $x2 [expr {$y + $pitch - $plate}]
                set ym [expr {$y + $pitch / 2}]
                rect via5 [expr {$x - 1.5}] [expr {$ym - 0.31}] [expr {$x + 1.5}] [expr {$ym + 0.31}]
            }
        }
    }
}

# lines: one on Metal3 for each cell of a column, from a pad under its southmost plate, the
# plates above it being joined on Metal5. Metal3 rather than Metal4 because a line that passes
# under another cell's plate couples to its Metal5 about a third as much.
set slots {{0.0} {-3.0 3.0} {-4.0 0.0 4.0}}
set pin_lines {7 {bi2 -4.5 bq2 0.5 bi1 4.9} 8 {bq2 -4.5 bi2 0.0 bq1 4.3}}   ;# one-unit lines over their pins
set columns {}
for {set col 0} {$col <= $last_col} {incr col} {
    set here {}
    for {set row 0} {$row <= $last_row} {incr row} {
        set name [lindex $placement $row $col]
        if {$name eq "X"} { continue }
        dict lappend here $name $row
    }
    if {[dict exists $pin_lines $col]} {
        set offsets [dict get $pin_lines $col]
    } else {
        set offsets {}
        foreach name [dict keys $here] offset [lindex $slots [expr {[dict size $here] - 1}]] {
            lappend offsets $name $offset
        }
    }
    dict for {name rows} $here {
        lappend columns $name [expr {$col * $pitch + [dict get $offsets $name]}] $rows
    }
}

# pins west to east in index order, the binary cells' pins centred under the middle
set x 0.0
foreach name $cells {
    set width [expr {[dict get $size $name] * $stub_width}]
    set stub($name) [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + $stub_space}]
}
set middle [expr {$last_col * $pitch / 2}]
set shift [expr {$middle - ([lindex $stub(bi4) 0] + [lindex $stub(bq1) 1]) / 2}]
foreach name $cells {
    lassign $stub($name) x1 x2
    set stub($name) [list [expr {$x1 + $shift}] [expr {$x2 + $shift}]]
}

# TopMetal1 buses under the ring, binary cells north, each from its westmost line to its
# eastmost line and over its pin. TopMetal1 has a fifth of Metal3's sheet resistance and half
# its area capacitance to the substrate.
set ring_bottom [expr {-$pitch - $plate}]
set y [expr {$ring_bottom - 2.0}]
foreach name $bus_order {
    lassign $stub($name) west east
    foreach {line xl rows} $columns {
        if {$line ne $name} { continue }
        set west [expr {min($west, $xl - 1.5)}]
        set east [expr {max($east, $xl + 1.5)}]
    }
    set bus_top($name) $y
    set y [expr {$y - [dict get $bus_height $name]}]
    set bus_bottom($name) $y
    rect m6 $west $y $east $bus_top($name)
    set space [dict get $bus_space [expr {[dict get $size $name] == 8 ? "u" : "binary"}]]
    set y [expr {$y - $space}]
}
set south [expr {$y + $space - 3.0 - $pin_stack}]
foreach name {bi1 bq1} {
    set bus_bottom($name) [expr {$south + 0.5}]
    set bus_top($name) [expr {$south + 0.5 + $pin_stack}]
}

# route resistance from this geometry: R*S is the mean over a cell's units of the Elmore path
# resistance, each segment weighted by the units beyond it. Sheet and via resistance: typical
# from the kit's interconnect technology file (ITF), high and low from the high- and
# low-resistance corners of the kit's Magic extraction rules.
set corners {
    typical {m 0.088 tm1 0.018 tm2 0.011 via 9.0 tv1 2.2 tv2 1.1}
    high    {m 0.103 tm1 0.021 tm2 0.015 via 20.0 tv1 4.0 tv2 2.2}
    low     {m 0.073 tm1 0.015 tm2 0.0075 via 5.0 tv1 1.0 tv2 0.5}
}
proc cuts {w h} {
    set space [expr {$w >= 1.42 && $h >= 1.42 ? 0.29 : 0.22}]
    return [expr {max(1, int(($w - 0.01 + $space) / (0.19 + $space))) * max(1, int(($h - 0.01 + $space) / (0.19 + $space)))}]
}
proc cuts_tv1 {w h} { return [expr {max(1, int(($w - 0.2 + 0.42) / 0.84)) * max(1, int(($h - 0.2 + 0.42) / 0.84))}] }
proc cuts_tv2 {w h} { return [expr {max(1, int(($w - 1.0 + 1.06) / 1.96)) * max(1, int(($h - 1.0 + 1.06) / 1.96))}] }

proc stack_width {w} { return [expr {max($w, 3.0)}] }

proc route_sum {name w corner} {
    global corners size stub columns bus_top bus_bottom south last_row pitch plate join pin_binary pin_stack junction
    dict with corners $corner {}
    set s [dict get $size $name]
    set h [expr {$bus_top($name) - $bus_bottom($name)}]
    set centre [expr {$bus_top($name) - $h / 2}]
    lassign $stub($name) x1 x2
    set pin [expr {($x1 + $x2) / 2}]
    if {$s == 1} {
        set r [expr {$via / [cuts [expr {$x2 - $x1}] $pin_stack]}]
        set bus_sheet $m
    } elseif {$s == 8} {
        set r [expr {3 * $via / [cuts [expr {$x2 - $x1 - 0.6}] $pin_stack] + $tv1 / [cuts_tv1 [expr {$x2 - $x1 - 1.4}] $pin_stack]}]
        set r [expr {$r + $tv2 / [cuts_tv2 [expr {$x2 - $x1 - 1.4}] $pin_stack]}]
        set r [expr {$r + $tm2 * ($centre - $south - $pin_stack / 2) / ($x2 - $x1 - 4.1)}]
        set r [expr {$r + $tv2 / [cuts_tv2 [expr {$x2 - $x1 - 1.6}] $h]}]
        set bus_sheet $tm1
    } else {
        lassign [dict get $pin_binary $name] a1 a2 b1 b2 c1 c2
        set r [expr {3 * $via / [cuts [expr {$a2 - $a1}] $pin_stack] + $tv1 / [cuts_tv1 [expr {$b2 - $b1}] $pin_stack]}]
        set r [expr {$r + $tv2 / [cuts_tv2 [expr {$c2 - $c1}] $pin_stack]}]
        set r [expr {$r + $tm2 * ($centre - $south - $pin_stack / 2) / ($c2 - $c1)}]
        lassign [dict get $junction $name] j1 j2
        set r [expr {$r + $tv2 / [cuts_tv2 [expr {$j2 - $j1}] $h]}]
        set bus_sheet $tm1
    }
    set sum [expr {$r * $s * $s}]
    set taps {}
    foreach {line xl rows} $columns {
        if {$line ne $name} { continue }
        set n [llength $rows]
        if {$s > 1} {
            set sw [stack_width $w]
            set sum [expr {$sum + (2 * $via / [cuts $sw $h] + $tv1 / [cuts_tv1 $sw $h]) * $n * $n}]
        }
        set yc [expr {($last_row - [lindex $rows end]) * $pitch}]
        set sum [expr {$sum + ($m * ($yc - $centre) / $w + 2 * $via / [cuts $w 9.0]) * $n * $n}]
        for {incr n -1} {$n > 0} {incr n -1} {
            set sum [expr {$sum + $m * (2 * $plate / 11.0 + 1.0 / $join) * $n * $n}]
        }
        lappend taps $xl [llength $rows]
    }
    set points [lsort -real -unique [concat [dict keys $taps] $pin]]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set n 0
        dict for {t units} $taps { if {($b <= $pin && $t <= $a) || ($a >= $pin && $t >= $b)} { incr n $units } }
        set sum [expr {$sum + $bus_sheet * ($b - $a) / $h * $n * $n}]
    }
    return $sum
}

# line width for each cell, so that every cell has its R*S
foreach name $cells {
    set s [dict get $size $name]
    set target [expr {$delay_ohm - 220.0 / 160.0 * [dict get $load_ff $name]}]
    set low 0.4; set high [dict get $widest $name]
    for {set i 0} {$i < 30} {incr i} {
        set w [expr {($low + $high) / 2}]
        if {[route_sum $name $w typical] / $s > $target} { set low $w } else { set high $w }
    }
    dict set line_width $name [expr {ceil($high * 100) / 100.0}]
}

# lines, their pads under the plates, and the stack up to the bus
proc rect_stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
    if {"via5" in $layers} { rect m6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}] }
}
foreach {name xl rows} $columns {
    set w [dict get $line_width $name]
    set x1 [expr {$xl - $w / 2}]; set x2 [expr {$xl + $w / 2}]
    set yc [expr {($last_row - [lindex $rows end]) * $pitch}]
    rect m3 $x1 $bus_bottom($name) $x2 [expr {$yc + 4.5}]
    rect_stack {via3 via4} $x1 [expr {$yc - 4.5}] $x2 [expr {$yc + 4.5}]
    if {[dict get $size $name] == 1} { continue }
    set half [expr {[stack_width $w] / 2}]
    rect_stack {via3 via4 via5} [expr {$xl - $half}] $bus_bottom($name) [expr {$xl + $half}] $bus_top($name)
}

# stubs down to the pins, TopMetal2 over the buses with TopVia2 onto their own bus and a
# stack down to Metal2 above the pin. The unary cells' stubs keep 5.1 um apart, so that they
# can exceed 5 um in width. The one-unit cells' lines end on their pins.
set index 0
foreach name $cells {
    lassign $stub($name) x1 x2
    set y1 [expr {$south + 0.5}]; set y2 [expr {$y1 + $pin_stack}]
    rect m2 $x1 $south $x2 [expr {$y2 + 0.5}]
    if {[dict get $size $name] == 1} {
        rect via2 $x1 $y1 $x2 $y2
    } elseif {[dict get $size $name] == 8} {
        rect m7 [expr {$x1 + 2.05}] $y1 [expr {$x2 - 2.05}] $bus_top($name)
        rect via6 [expr {$x1 + 0.8}] $bus_bottom($name) [expr {$x2 - 0.8}] $bus_top($name)
        rect_stack {via2 via3 via4} [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y2
        rect_stack {via5 via6} [expr {$x1 + 0.7}] $y1 [expr {$x2 - 0.7}] $y2
    } else {
        lassign [dict get $pin_binary $name] a1 a2 b1 b2 c1 c2
        lassign [dict get $junction $name] j1 j2
        rect m7 $c1 $y1 $c2 $bus_top($name)
        rect via6 $j1 $bus_bottom($name) $j2 $bus_top($name)
        rect_stack {via2 via3 via4} $a1 $y1 $a2 $y2
        rect_stack via5 $b1 $y1 $b2 $y2
        rect via6 $c1 $y1 $c2 $y2
    }
    box values ${x1}um ${south}um ${x2}um [expr {$south + 1.0}]um
    label bp_$index s m2
    port make
    puts [format "pin bp_%d (%s) x %.2f to %.2f um" $index $name $x1 $x2]
    incr index
}

# VSS down the west side on Metal5
set xv [expr {-$pitch}]
rect m5 [expr {$xv - $strap / 2}] $south [expr {$xv + $strap / 2}] [expr {$ring_bottom + 1.0}]
box values [expr {$xv - $strap / 2}]um ${south}um [expr {$xv + $strap / 2}]um [expr {$south + 1.0}]um
label VSS s m5
port make

# top on TopMetal2 over the middle column, with TopVia2 onto its active top plates
set col [expr {$last_col / 2}]
set xt [expr {$col * $pitch}]
set north [expr {($last_row + 1) * $pitch + $plate}]
set south_row $last_row
while {[unit_at $south_row $col] eq "dummy"} { incr south_row -1 }
rect m7 [expr {$xt - $top_width / 2}] [expr {($last_row - $south_row) * $pitch - 3.5}] \
    [expr {$xt + $top_width / 2}] $north
for {set row 0} {$row <= $last_row} {incr row} {
    if {[unit_at $row $col] eq "dummy"} { continue }
    set yc [expr {($last_row - $row) * $pitch}]
    rect via6 [expr {$xt - 3.5}] [expr {$yc - 3.5}] [expr {$xt + 3.5}] [expr {$yc + 3.5}]
}
box values [expr {$xt - $top_width / 2}]um [expr {$north - 1.0}]um [expr {$xt + $top_width / 2}]um ${north}um
label top n m7
port make

select top cell
puts "carray bbox [box values] um"
gds write carray.gds

foreach corner [dict keys $corners] {
    foreach name $cells {
        set s [dict get $size $name]
        set sum [route_sum $name [dict get $line_width $name] $corner]
        puts [format "route %-7s %-3s w %4.2f R %6.3f ohm  R*S %5.2f ohm" $corner $name \
            [dict get $line_width $name] [expr {$sum / $s / $s}] [expr {$sum / $s}]]
    }
}
quit -noprompt
