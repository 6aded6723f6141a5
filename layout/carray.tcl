# carray: 62 cap_cmim units in common centroid inside a dummy ring, bottom-plate routes to the south edge

# placement, north row first: every unit and its mirror through the centre belong to one cell
# (bi1 and bq1 excepted), X is a dummy, and the two cells of a column alternate by row so that
# no line runs beside a line of its own cell
set placement {
    {u4 u2 u0 u0 u3 u5 bi4 bq4 X   bq2 u4 u2 u1 u1 u3 u5}
    {u5 u3 u1 u1 u2 u4 bi2 bi1 bq4 bi4 u5 u3 u0 u0 u2 u4}
    {u4 u2 u0 u0 u3 u5 bi4 bq4 bq1 bi2 u4 u2 u1 u1 u3 u5}
    {u5 u3 u1 u1 u2 u4 bq2 X   bq4 bi4 u5 u3 u0 u0 u2 u4}
}
set cells {u0 u1 u2 u3 u4 u5 bi4 bi2 bi1 bq4 bq2 bq1}
set size {u0 8 u1 8 u2 8 u3 8 u4 8 u5 8 bi4 4 bi2 2 bi1 1 bq4 4 bq2 2 bq1 1}

# geometry in um
set pitch 12.0          ;# 11.0 Metal5 plate and a 1.0 gap, wide Metal5 needs 0.6
set plate 5.5           ;# half the Metal5 plate
set top_half 4.7        ;# half the TopMetal1 over the MIM contact
set strap 4.0           ;# plate-to-plate straps on TopMetal1 and Metal5
set span 10.0           ;# the lines of a column stay under its plates
set unit_width 1.0      ;# line and tap width, on a 3.0 pitch across the whole core
set stub_width 1.2      ;# stub width for each unit
set bus_width 0.7       ;# Metal3 bus height for each unit
set bus_space 0.6
set stub_space 1.0
set top_width 8.0       ;# TopMetal2 over the middle column, 16 mA/um
set reach {u0 95 u1 95 u2 95 u3 95 u4 95 u5 95 bi4 60 bi2 27 bi1 12 bq4 76 bq2 28 bq1 21}   ;# bus trims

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

# top plates joined on TopMetal1; dummies joined on TopMetal1 and Metal5 and tied through TopVia1
for {set row -1} {$row <= $last_row + 1} {incr row} {
    for {set col -1} {$col <= $last_col + 1} {incr col} {
        set x [expr {$col * $pitch}]
        set y [expr {($last_row - $row) * $pitch}]
        set here [unit_at $row $col]
        foreach {east north} {1 0 0 1} {
            set other_row [expr {$row - $north}]
            set other_col [expr {$col + $east}]
            if {$other_row < -1 || $other_col > $last_col + 1} { continue }
            if {($here eq "dummy") != ([unit_at $other_row $other_col] eq "dummy")} { continue }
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

# lines: one a unit on Metal4, from under its plate to the ring, in the slot of its row
set ring_bottom [expr {-$pitch - $plate}]
set slot [expr {($span - $unit_width) / $last_row}]
set lines {}
for {set col 0} {$col <= $last_col} {incr col} {
    for {set row 0} {$row <= $last_row} {incr row} {
        set name [lindex $placement $row $col]
        set x1 [expr {$col * $pitch - $span / 2 + $row * $slot}]
        set x2 [expr {$x1 + $unit_width}]
        set yc [expr {($last_row - $row) * $pitch}]
        rect m4 $x1 $ring_bottom $x2 [expr {$yc + 5.0}]
        rect via4 $x1 [expr {$yc - 5.0}] $x2 [expr {$yc + 5.0}]
        if {$name ne "X"} { lappend lines $name $x1 $x2 $yc }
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

# Metal3 buses under the ring, north to south in pin order, each from its taps to its stub and
# at least its reach either side of the middle. The unary buses all span the core. The others
# are drawn past their taps to trim each cell's load, because their shorter routes have less
# resistance: a unit's load times 220 ohm plus R*S times 160 fF then agrees within 0.3 ps.
set y [expr {$ring_bottom - 1.0}]
foreach name $cells {
    lassign $stub($name) west east
    if {[dict exists $reach $name]} {
        set west [expr {min($west, $middle - [dict get $reach $name])}]
        set east [expr {max($east, $middle + [dict get $reach $name])}]
    }
    foreach {line x1 x2 yc} $lines {
        if {$line ne $name} { continue }
        set west [expr {min($west, $x1)}]
        set east [expr {max($east, $x2)}]
    }
    set bus_top($name) $y
    set y [expr {$y - [dict get $size $name] * $bus_width}]
    rect m3 $west $y $east $bus_top($name)
    set y [expr {$y - $bus_space}]
}
set south [expr {$y + $bus_space - 1.5}]

# taps: each line goes on down to its own bus, with the same vias for every unit
foreach {name x1 x2 yc} $lines {
    set tap [expr {$bus_top($name) - $bus_width}]
    rect m4 $x1 $tap $x2 $ring_bottom
    rect via3 $x1 $tap $x2 $bus_top($name)
}

# Metal2 stubs from each bus down to its pin
set index 0
foreach name $cells {
    lassign $stub($name) x1 x2
    rect m2 $x1 $south $x2 $bus_top($name)
    rect via2 $x1 [expr {$bus_top($name) - $bus_width}] $x2 $bus_top($name)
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

# route resistance from this geometry: R*S is the mean over a cell's units of the Elmore path
# resistance, each segment weighted by the units beyond it. Sheet and via resistance of Metal2
# to Metal4 and Via2 to Via4: typical from the kit's interconnect technology file (ITF), high
# from the high-resistance corner of the kit's Magic extraction rules.
proc cuts {w h} {
    set space [expr {$w >= 1.42 && $h >= 1.42 ? 0.29 : 0.22}]
    return [expr {int(($w - 0.01 + $space) / (0.19 + $space)) * int(($h - 0.01 + $space) / (0.19 + $space))}]
}
foreach {corner sheet via} {typical 0.088 9.0 high 0.103 20.0} {
    foreach name $cells {
        set s [dict get $size $name]
        set height [expr {$s * $bus_width}]
        lassign $stub($name) x1 x2
        set pin [expr {($x1 + $x2) / 2}]
        set centre [expr {$bus_top($name) - $bus_width / 2}]
        set r [expr {$sheet * ($centre - $south) / ($x2 - $x1) + $via / [cuts [expr {$x2 - $x1}] $bus_width]}]
        set sum [expr {$r * $s * $s}]
        set taps {}
        foreach {line x1 x2 yc} $lines {
            if {$line ne $name} { continue }
            set w [expr {$x2 - $x1}]
            set sum [expr {$sum + $via / [cuts $w 10.0] + $sheet * ($yc - $centre) / $w + $via / [cuts $w $bus_width]}]
            lappend taps [expr {($x1 + $x2) / 2}]
        }
        set points [lsort -real -unique [concat $taps $pin]]
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            set n 0
            foreach t $taps { if {($b <= $pin && $t <= $a) || ($a >= $pin && $t >= $b)} { incr n } }
            set sum [expr {$sum + $sheet * ($b - $a) / $height * $n * $n}]
        }
        puts [format "route %-7s %-3s R %6.3f ohm  R*S %5.2f ohm" $corner $name [expr {$sum / $s / $s}] [expr {$sum / $s}]]
    }
}
quit -noprompt
