# carray: 62 cap_cmim units in common centroid inside a dummy ring, bottom-plate routes down to swrow's pins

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

source [file join [file dirname [info script]] floorplan.tcl]

# geometry in um
set pitch 12.0          ;# 11.0 Metal5 plate and a 1.0 gap, wide Metal5 needs 0.6
set plate 5.5           ;# half the Metal5 plate
set top_half 4.7        ;# half the TopMetal1 over the MIM contact
set strap 4.0           ;# plate-to-plate straps on TopMetal1, and on Metal5 between dummies
set join 9.0            ;# Metal5 between the plates of one cell
set top_width 8.0       ;# TopMetal2 over the middle column, 16 mA/um
# buses north to south: the binary ones first, to keep their lines short, then the unary ones
# from the ends of the row inwards, so that no unary drop crosses another bus
set bus_order {bq2 bi2 bq4 bi4 u0 u1 u2 u3 u4 u5}
set bus_space {u 3.5 binary 2.5}   ;# the unary buses are long and their side coupling falls off slowly
set binary_bus 2.0
set unary_line 4.0      ;# Metal3 from a unary column down to its bus
set unary_drop 8.0      ;# TopMetal1 from a unary bus down to the edge
set binary_drop {bi4 3.0 bq4 3.0 bi2 2.0 bq2 2.0}    ;# TopMetal2 across the unary buses
set junction {bi4 10.0 bq4 10.0 bi2 6.0 bq2 6.0}     ;# TopVia2 from each drop onto its bus
set edge_pad {bi4 10.0 bq4 10.0 bi2 6.0 bq2 6.0 bi1 3.1 bq1 3.1}
set edge_height 4.0     ;# TopMetal1 at the edge, under the TopVia2 of the binary drops
set edge_gap 6.5
set pin_stack 2.6       ;# Via3 to TopVia1 under each pin, as in swrow
# load a unit from the weights testbench at tt. A route's share of its cell's delay, load times
# 220 ohm plus R*S times 160 fF (R_u and C_u at ss_hot), is set equal in every cell, at the mean
# of the typical and high-resistance interconnect corners.
set load_ff {u0 9.9 u1 9.9 u2 8.9 u3 8.7 u4 7.7 u5 7.7 bi4 10.9 bi2 16.0 bi1 13.0 bq4 10.4 bq2 15.3 bq1 13.0}
set ohm_per_ff [expr {220.0 / 160.0}]
# knob range for each cell: the TopMetal1 bus height of a unary cell, the line width otherwise.
# Below TopMetal1's least width the unary knob narrows the line instead.
set knob_range {u {0.6 6.0} 4 {0.6 3.0} 2 {0.4 1.2} 1 {0.4 1.2}}

set last_row [expr {[llength $placement] - 1}]
set last_col [expr {[llength [lindex $placement 0]] - 1}]

# the core is centred over the row; y is drawn from the south row's centres and moved north at
# the end so that the pins lie on y = 0
set spans [row_cell_spans]
set row_width [lindex [dict get $spans [lindex $row_cells end-2]] 1]
set x0 [expr {$row_width / 2.0 - $last_col * $pitch / 2.0}]
set y_shift 0.0

proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::y_shift}]; set y2 [expr {$y2 + $::y_shift}]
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

proc pin_x {name} { return [lindex [dict get $::spans $name] 2] }

# lines: one on Metal3 for each cell of a column, from a pad under its southmost plate, the
# plates above it being joined on Metal5. Metal3 rather than Metal4 because a line that passes
# under another cell's plate couples to its Metal5 about a third as much. The one-unit lines
# run straight down to their pins.
set slots {{0.0} {-3.0 3.0} {-4.0 0.0 4.0}}
set pin_lines [list 7 [list bi2 -4.5 bq2 -0.5 bi1 [expr {[pin_x bi1] - $x0 - 7 * $pitch}]] \
    8 [list bq2 4.5 bi2 0.5 bq1 [expr {[pin_x bq1] - $x0 - 8 * $pitch}]]]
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
        lappend columns $name [expr {$x0 + $col * $pitch + [dict get $offsets $name]}] $rows
    }
}

# a stack shorter than 2 um breaks the Metal4 and Metal5 endcap rules (M4.c1, M5.c1)
proc stack_width {w} { return [expr {max($w, 3.0)}] }
proc stack_height {h} { return [expr {max($h, 2.0)}] }
proc kind {name} { return [expr {[dict get $::size $name] == 8 ? "u" : [dict get $::size $name]}] }
proc line_width {name knob} {
    if {[kind $name] ne "u"} { return $knob }
    return [expr {min($::unary_line, $::unary_line * $knob / 1.64)}]
}
proc bus_height {name knob} { return [expr {[kind $name] eq "u" ? max(1.64, $knob) : $::binary_bus}] }

# buses under the ring, from the knobs: top and bottom of each, and the edge below the last
proc stack_buses {} {
    global bus_order bus_space knob pitch plate bus_top bus_bottom edge edge_gap
    set y [expr {-$pitch - $plate - 2.0}]
    foreach name $bus_order {
        set bus_top($name) $y
        set y [expr {$y - [bus_height $name [dict get $knob $name]]}]
        set bus_bottom($name) $y
        set space [dict get $bus_space [expr {[kind $name] eq "u" ? "u" : "binary"}]]
        set y [expr {$y - $space}]
    }
    set edge [expr {$y + $space - $edge_gap}]
}

# R*S of a route: the mean over the cell's units of the Elmore path resistance, each segment
# weighted by the units beyond it
proc route_sum {name k corner} {
    global corners size columns bus_top bus_bottom edge last_row pitch plate join
    global unary_drop binary_drop junction edge_pad edge_height pin_stack
    dict with corners $corner {}
    set s [dict get $size $name]
    set w [line_width $name $k]
    set pin [pin_x $name]
    set sum 0.0
    if {$s > 1} {
        set h [bus_height $name $k]
        set centre [expr {$bus_top($name) - $h / 2}]
    } else {
        set centre [expr {$edge + $pin_stack / 2}]
        set sw 2.4
        set sum [expr {2 * $via / [cuts $sw $pin_stack] + $tv1 / [cuts_tv1 $sw $pin_stack]}]
    }
    if {$s == 8} {
        set sum [expr {$tm1 * ($centre - $edge) / $unary_drop * $s * $s}]
    } elseif {$s > 1} {
        set r [expr {$tv2 / [cuts_tv2 [dict get $junction $name] $h]}]
        set r [expr {$r + $tm2 * ($centre - $edge - $edge_height / 2) / [dict get $binary_drop $name]}]
        set r [expr {$r + $tv2 / [cuts_tv2 [dict get $edge_pad $name] $edge_height]}]
        set sum [expr {$r * $s * $s}]
    }
    set taps {}
    foreach {line xl rows} $columns {
        if {$line ne $name} { continue }
        set n [llength $rows]
        if {$s > 1} {
            set sw [stack_width $w]
            set sh [stack_height $h]
            set sum [expr {$sum + (2 * $via / [cuts $sw $sh] + $tv1 / [cuts_tv1 $sw $sh]) * $n * $n}]
        }
        set yc [expr {($last_row - [lindex $rows end]) * $pitch}]
        set sum [expr {$sum + ($m * ($yc - $centre) / $w + 2 * $via / [cuts $w 9.0]) * $n * $n}]
        for {incr n -1} {$n > 0} {incr n -1} {
            set sum [expr {$sum + $m * (2 * $plate / 11.0 + 1.0 / $join) * $n * $n}]
        }
        lappend taps $xl [llength $rows]
    }
    if {$s == 1} { return $sum }
    return [expr {$sum + [elmore $taps $pin [expr {$tm1 / $h}]]}]
}

proc balanced {name k} {
    set s [dict get $::size $name]
    return [expr {([route_sum $name $k typical] + [route_sum $name $k high]) / 2 / $s}]
}

# knobs: the delay that every cell meets is the slowest cell's at its widest, and each cell is
# then narrowed to it. The bus heights move the buses, so this is repeated until it settles.
set knob {}
foreach name $cells { dict set knob $name [lindex [dict get $knob_range [kind $name]] 1] }
for {set pass 0} {$pass < 4} {incr pass} {
    stack_buses
    set delay_ohm 0.0
    foreach name $cells {
        set widest [lindex [dict get $knob_range [kind $name]] 1]
        set d [expr {[balanced $name $widest] + $ohm_per_ff * [dict get $load_ff $name]}]
        if {$d > $delay_ohm} { set delay_ohm $d; set slowest_cell $name }
    }
    foreach name $cells {
        lassign [dict get $knob_range [kind $name]] low high
        set target [expr {$delay_ohm - $ohm_per_ff * [dict get $load_ff $name]}]
        for {set i 0} {$i < 30} {incr i} {
            set k [expr {($low + $high) / 2}]
            if {[balanced $name $k] > $target} { set low $k } else { set high $k }
        }
        dict set knob $name [expr {ceil($high * 100) / 100.0}]
    }
}
stack_buses
set y_shift [expr {-$edge}]
puts [format "route delay set by %s: %.2f ohm" $slowest_cell $delay_ohm]

load carray

# units, the ring one pitch outside the core
for {set row -1} {$row <= $last_row + 1} {incr row} {
    for {set col -1} {$col <= $last_col + 1} {incr col} {
        set x [expr {$x0 + $col * $pitch - $plate}]
        set y [expr {($last_row - $row) * $pitch - $plate + $y_shift}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim c_[expr {$row + 1}]_[expr {$col + 1}] w 9.8 l 9.8
    }
}

# top plates joined on TopMetal1; dummies joined on TopMetal1 and Metal5 and tied through
# TopVia1; the bottom plates of one cell's neighbouring units joined on Metal5
for {set row -1} {$row <= $last_row + 1} {incr row} {
    for {set col -1} {$col <= $last_col + 1} {incr col} {
        set x [expr {$x0 + $col * $pitch}]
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

proc rect_stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
    if {"via5" in $layers} { rect m6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}] }
}

# TopMetal1 buses, each from its westmost to its eastmost line and over its drop. TopMetal1
# has a fifth of Metal3's sheet resistance and half its area capacitance to the substrate.
foreach name $bus_order {
    set pin [pin_x $name]
    if {[kind $name] eq "u"} {
        set half [expr {$unary_drop / 2}]
    } else {
        set half [expr {[dict get $junction $name] / 2}]
    }
    set west [expr {$pin - $half}]; set east [expr {$pin + $half}]
    foreach {line xl rows} $columns {
        if {$line ne $name} { continue }
        set west [expr {min($west, $xl - 1.5)}]
        set east [expr {max($east, $xl + 1.5)}]
    }
    rect m6 $west $bus_bottom($name) $east $bus_top($name)
}

# lines, their pads under the plates, and the stack up to the bus
foreach {name xl rows} $columns {
    set w [line_width $name [dict get $knob $name]]
    set x1 [expr {$xl - $w / 2}]; set x2 [expr {$xl + $w / 2}]
    set yc [expr {($last_row - [lindex $rows end]) * $pitch}]
    set foot [expr {[dict get $size $name] == 1 ? $edge : $bus_bottom($name)}]
    rect m3 $x1 $foot $x2 [expr {$yc + 4.5}]
    rect_stack {via3 via4} $x1 [expr {$yc - 4.5}] $x2 [expr {$yc + 4.5}]
    if {[dict get $size $name] == 1} { continue }
    set half [expr {[stack_width $w] / 2}]
    set top [expr {$bus_bottom($name) + [stack_height [expr {$bus_top($name) - $bus_bottom($name)}]]}]
    rect_stack {via3 via4 via5} [expr {$xl - $half}] $bus_bottom($name) [expr {$xl + $half}] $top
}

# drops to the edge: TopMetal1 from the unary buses, TopMetal2 over the unary buses from the
# binary ones, with TopVia2 onto a TopMetal1 pad at the edge. Every route meets the swrow
# output bus on TopMetal1 at the edge, and a stack down to Metal3 carries the pin.
set top_edge [expr {$edge + $edge_height}]
foreach name $cells {
    set pin [pin_x $name]
    set s [dict get $size $name]
    if {$s == 8} {
        rect m6 [expr {$pin - $unary_drop / 2}] $edge [expr {$pin + $unary_drop / 2}] $bus_top($name)
    } else {
        set half [expr {[dict get $edge_pad $name] / 2}]
        rect m6 [expr {$pin - $half}] $edge [expr {$pin + $half}] $top_edge
    }
    if {$s > 1 && $s < 8} {
        set half [expr {[dict get $binary_drop $name] / 2}]
        rect m7 [expr {$pin - $half}] $edge [expr {$pin + $half}] $bus_top($name)
        set half [expr {[dict get $junction $name] / 2}]
        rect m7 [expr {$pin - $half}] $bus_bottom($name) [expr {$pin + $half}] $bus_top($name)
        rect via6 [expr {$pin - $half}] $bus_bottom($name) [expr {$pin + $half}] $bus_top($name)
        set half [expr {[dict get $edge_pad $name] / 2}]
        rect m7 [expr {$pin - $half}] $edge [expr {$pin + $half}] $top_edge
        rect via6 [expr {$pin - $half + 0.5}] [expr {$edge + 0.5}] [expr {$pin + $half - 0.5}] [expr {$top_edge - 0.5}]
    }
    rect_stack {via3 via4 via5} [expr {$pin - 1.2}] [expr {$edge + 0.35}] [expr {$pin + 1.2}] [expr {$edge + $pin_stack}]
    rect m3 [expr {$pin - 1.2}] $edge [expr {$pin + 1.2}] [expr {$edge + $pin_stack}]
}
set index 0
foreach name $cells {
    set pin [pin_x $name]
    set y1 [expr {$edge + $y_shift}]
    box values [expr {$pin - 0.5}]um ${y1}um [expr {$pin + 0.5}]um [expr {$y1 + 1.0}]um
    label bp_$index s m3
    port make
    puts [format "pin bp_%d (%s) x %.2f to %.2f um" $index $name [expr {$pin - 0.5}] [expr {$pin + 0.5}]]
    incr index
}

# VSS down the west side on Metal5
set xv [expr {$x0 - $pitch}]
set ring_bottom [expr {-$pitch - $plate}]
rect m5 [expr {$xv - $strap / 2}] $edge [expr {$xv + $strap / 2}] [expr {$ring_bottom + 1.0}]
set y1 [expr {$edge + $y_shift}]
box values [expr {$xv - $strap / 2}]um ${y1}um [expr {$xv + $strap / 2}]um [expr {$y1 + 1.0}]um
label VSS s m5
port make

# top on TopMetal2 over the middle column, with TopVia2 onto its active top plates
set col [expr {$last_col / 2}]
set xt [expr {$x0 + $col * $pitch}]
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
set y1 [expr {$north + $y_shift}]
box values [expr {$xt - $top_width / 2}]um [expr {$y1 - 1.0}]um [expr {$xt + $top_width / 2}]um ${y1}um
label top n m7
port make

select top cell
puts "carray bbox [box values] um, origin at swrow's $carray_origin"
gds write carray.gds

# route figures; the delay is the route's share at the load above, in ps
foreach corner [dict keys $corners] {
    set fastest 1e9; set slowest 0.0
    foreach name $cells {
        set s [dict get $size $name]
        set sum [route_sum $name [dict get $knob $name] $corner]
        set delay [expr {(220.0 * [dict get $load_ff $name] + 160.0 * $sum / $s) / 1000.0}]
        set fastest [expr {min($fastest, $delay)}]; set slowest [expr {max($slowest, $delay)}]
        puts [format "route %-7s %-3s knob %4.2f R %6.3f ohm  R*S %5.2f ohm  delay %5.2f ps" $corner $name \
            [dict get $knob $name] [expr {$sum / $s / $s}] [expr {$sum / $s}] $delay]
    }
    puts [format "route %-7s delay spread %.2f ps" $corner [expr {$slowest - $fastest}]]
}
quit -noprompt
