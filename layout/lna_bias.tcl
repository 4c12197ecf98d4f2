# lna_bias layout

gds readonly true
gds read lna_bias_devices.gds

# Remove the previous drawing first, because load would open it and the
# script would paint over the old wires.
file delete -force lna_bias.mag
load lna_bias

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Place a device with its origin at (x, y)
proc place {name x y {orientation ""}} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    if {$orientation eq ""} {
        getcell lna_bias_$name child 0 0 parent $x $y
    } else {
        getcell lna_bias_$name $orientation child 0 0 parent $x $y
    }
}

# Join Metal1 and Metal2 over a strip, with the cuts inset from both
proc via1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Drop a via tower centred at (x, y) from one metal to a lower one
# Metal6 is TopMetal1 and via5 is TopVia1 in the kit's Magic names. The
# TopVia1 level always keeps 1 um pads, because its cut is 0.42 um.
proc tower {x y top bottom {half 1.0}} {
    for {set level $top} {$level > $bottom} {incr level -1} {
        set below [expr {$level - 1}]
        if {$level == 6} {
            set pad 1.0
            set cut 0.5
        } else {
            set pad $half
            set cut [expr {$half - 0.2}]
        }
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect metal$below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect via[expr {$level == 6 ? 5 : $below}] [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Tie the substrate with a ptap1 whose origin is at (x, y)
proc tap {x y} {
    place tap $x $y
}

# Mirror array
# Rows from the bottom: Nx, units, emitter net, collector net. Every base is
# on iref. The trim legs and the fixed leg share one centroid with Qref and
# Qsink on the array's middle row.
# The fixed leg's 31 units split unevenly over six rows, and a single row of
# six would pull its centroid off the middle. Its rows hold 5 units at 6, 5
# and 1 rows below the middle and 6, 6 and 4 units at 1, 5 and 6 rows above.
set pitch 7.11
set rows {
    {5 4 vss sink_ref}
    {5 5 vss iref}
    {5 5 vss iref}
    {4 5 vss trim_sum}
    {4 5 vss trim_sum}
    {1 12 emitter2 trim_sum}
    {1 12 emitter1 trim_sum}
    {1 12 emitter2 trim_sum}
    {4 5 vss trim_sum}
    {1 12 emitter0 trim_sum}
    {4 6 vss trim_sum}
    {1 12 emitter2 trim_sum}
    {1 12 emitter1 trim_sum}
    {1 12 emitter2 trim_sum}
    {4 6 vss trim_sum}
    {4 4 vss trim_sum}
    {5 5 vss iref}
    {5 5 vss iref}
    {5 4 vss sink_ref}
}

# Row origins, with a tie strip in the gap above each row in tie_rows
# The unit rings keep no room for a tie where rows abut, and the npn13G2
# ring has no contact, so the array is opened at these rows for contacted
# ptap1 strips. The gaps lie mirrored about row 9 and never between rows 8
# and 10 or beside rows 3 and 15, so every leg keeps its centroid there.
set tie_rows {2 6 11 15}
set ring_top 3.58
set tie_space 0.6
set tie_height 0.78
set tie_gap [expr {$tie_height + 2 * $tie_space - 0.4}]
set row_y {}
set y 0.0
for {set index 0} {$index < [llength $rows]} {incr index} {
    lappend row_y $y
    set y [expr {$y + $pitch + ($index in $tie_rows ? $tie_gap : 0)}]
}
set top_row [expr {[llength $rows] - 1}]
set array_top [lindex $row_y end]

# Emitter trunks on Metal1 left of the array, collector and base trunks on
# Metal2 right of it
array set trunk {
    vss {-41.4 -38.6}
    emitter2 {-42.8 -42.0}
    emitter1 {-44.2 -43.4}
    emitter0 {-45.6 -44.8}
    iref {38.6 39.4}
    trim_sum {40.0 40.8}
    sink_ref {41.4 42.2}
}

# Draw one row of unit npn13G2 with its three buses
# The units abut, so the base and collector pads join on Metal1 and the
# emitter straps on Metal2 across the rings between them.
proc unit_row {y nx count emitter collector} {
    global trunk
    set width [expr {6.7 + 1.85 * ($nx - 1)}]
    set first [expr {-$count * $width / 2.0 + 3.35}]
    set last [expr {$first + ($count - 1) * $width}]
    for {set unit 0} {$unit < $count} {incr unit} {
        place unit$nx [expr {$first + $unit * $width}] $y
    }
    set strap_right [expr {$last + 0.925 + 1.85 * ($nx - 1)}]

    # carry the emitters out to their Metal1 trunk on the left
    lassign $trunk($emitter) left right
    rect metal2 $left [expr {$y - 0.785}] $strap_right [expr {$y + 0.77}]
    via1 $left [expr {$y - 0.7}] $right [expr {$y + 0.7}]

    # carry base and collector out to their Metal2 trunks on the right
    if {$nx == 1} {
        set low 1.01
        set high 1.25
    } else {
        set low 1.02
        set high 1.46
    }
    lassign $trunk($collector) left right
    rect metal1 [expr {$first - 0.925}] [expr {$y + $low}] $right [expr {$y + $high}]
    rect metal2 $left [expr {$y + $low}] $right [expr {$y + $high}]
    set middle [expr {$y + ($low + $high) / 2.0}]
    rect via1 [expr {$left + 0.1}] [expr {$middle - 0.1}] [expr {$right - 0.1}] [expr {$middle + 0.1}]
    lassign $trunk(iref) left right
    rect metal1 [expr {$first - 0.975}] [expr {$y - 1.26}] $right [expr {$y - 1.02}]
    rect via1 [expr {$left + 0.1}] [expr {$y - 1.24}] [expr {$right - 0.1}] [expr {$y - 1.04}]
}

puts "lna_bias: drawing the mirror array"
set index 0
foreach row $rows {
    lassign $row nx count emitter collector
    set y [lindex $row_y $index]
    unit_row $y $nx $count $emitter $collector
    set highest($emitter) $y
    incr index
}

# Substrate tie strips over the array's width, their Metal1 on the vss trunk
puts "lna_bias: drawing the substrate tie strips"
set tie_left -39.4
foreach index [concat $tie_rows $top_row] {
    set tie_y [expr {[lindex $row_y $index] + $ring_top + $tie_space}]
    place strip $tie_left $tie_y
}

# Trunk spans, from the lowest to the highest row or jumper that they serve
set bottom_bus_low -6.6
set bottom_bus_high -4.6
lassign $trunk(vss) left right
rect metal1 $left $bottom_bus_low $right [expr {$tie_y + $tie_height}]

# Switches: name, fingers, origin, emitter net, gate pin
# Each switch sits just below an even row, so that its two Metal2 bars run
# between rows.
set switches {}
foreach {name ng x row net pin} {
    bit2 8 -52.38 2 emitter2 bc2
    bit1 4 -50.34 4 emitter1 bc1
    bit0 2 -49.32 6 emitter0 bc0
} {
    lappend switches [list $name $ng $x [expr {[lindex $row_y $row] - 0.035}] $net $pin]
}
foreach item $switches {
    lassign $item name ng x y net
    lassign $trunk($net) left right
    rect metal1 $left [expr {$y + 10.4}] $right [expr {$highest($net) + 0.7}]
}
lassign $trunk(iref) left right
rect metal2 $left -1.26 $right [expr {$array_top + 1.46}]
lassign $trunk(sink_ref) left right
rect metal2 $left 1.02 $right [expr {$array_top + 1.46}]
set mirror_y 118.0
set sink_mirror_y 100.0
lassign $trunk(trim_sum) left right
rect metal2 $left [expr {[lindex $row_y 3] + 1.02}] $right [expr {$mirror_y - 0.9}]

# Trim switches
# Each switch hangs on the left of the emitter trunks. Its drain bar and its
# vss bar leave on Metal2 in the gaps between array rows.
proc trim_switch {name ng x y emitter} {
    global trunk
    puts "lna_bias: drawing switch $name"
    place $name $x $y
    set bar_right -47.0

    # join the gates on a poly bar with a contact at its left end
    set gate_right [expr {$x + 0.34 + 0.51 * ($ng - 1) + 0.13}]
    rect poly [expr {$x - 1.2}] [expr {$y - 0.8}] $gate_right [expr {$y - 0.5}]
    for {set finger 0} {$finger < $ng} {incr finger} {
        set gate [expr {$x + 0.34 + 0.51 * $finger}]
        rect poly $gate [expr {$y - 0.55}] [expr {$gate + 0.13}] [expr {$y - 0.1}]
    }
    rect poly [expr {$x - 1.2}] [expr {$y - 0.9}] [expr {$x - 0.7}] [expr {$y - 0.4}]
    rect metal1 [expr {$x - 3.0}] [expr {$y - 0.8}] [expr {$x - 0.7}] [expr {$y - 0.5}]
    rect pc [expr {$x - 1.03}] [expr {$y - 0.73}] [expr {$x - 0.87}] [expr {$y - 0.57}]

    # sources down to the vss bar, drains up to the drain bar
    for {set strap 0} {$strap <= $ng} {incr strap} {
        set left [expr {$x + 0.07 + 0.51 * $strap}]
        if {$strap % 2 == 0} {
            rect metal1 $left [expr {$y - 1.2}] [expr {$left + 0.16}] $y
        } else {
            rect metal1 $left [expr {$y + 10.0}] [expr {$left + 0.16}] [expr {$y + 10.4}]
        }
    }
    rect metal1 [expr {$x - 1.5}] [expr {$y - 2.6}] $bar_right [expr {$y - 1.2}]
    rect metal1 $x [expr {$y + 10.4}] $bar_right [expr {$y + 11.0}]
    tap [expr {$x - 1.4}] [expr {$y - 2.6}]
    tap -48.6 [expr {$y - 2.6}]

    # run both bars across to their trunks on Metal2
    lassign $trunk($emitter) left right
    via1 -47.8 [expr {$y + 10.4}] $bar_right [expr {$y + 11.0}]
    rect metal2 -47.8 [expr {$y + 10.4}] $right [expr {$y + 11.0}]
    via1 $left [expr {$y + 10.4}] $right [expr {$y + 11.0}]
    lassign $trunk(vss) left right
    via1 -47.8 [expr {$y - 2.2}] $bar_right [expr {$y - 1.6}]
    rect metal2 -47.8 [expr {$y - 2.2}] $right [expr {$y - 1.6}]
    via1 $left [expr {$y - 2.2}] $right [expr {$y - 1.6}]
}

foreach item $switches {
    trim_switch {*}[lrange $item 0 4]
}

# PMOS mirrors
# Both devices of a pair sit in one row at the same finger pitch, the diode
# on the left. Their gates share one poly bar below the fingers, the drains
# leave downwards across it and the sources rise to the vcc bar, which
# covers a row of ntap1 in the extended n-well.
proc mirror_row {diode diode_ng output output_ng x y} {
    # The gap keeps the two pSD regions 0.36 um apart (pSD.b).
    set gap 0.14
    puts "lna_bias: drawing the $diode and $output mirror"
    set output_x [expr {$x + 0.88 * ($diode_ng + 1) + $gap}]
    place $diode $x $y
    place $output $output_x $y
    set straps [expr {$diode_ng + $output_ng + 2}]
    set right [expr {$x + 0.88 * ($straps - 1) + $gap + 0.3}]

    # gates
    set gate_right [expr {$right - 0.34}]
    rect poly [expr {$x - 1.2}] [expr {$y - 0.55}] $gate_right [expr {$y - 0.25}]
    for {set strap 0} {$strap < $straps - 1} {incr strap} {
        if {$strap == $diode_ng} {
            continue
        }
        set gate [expr {$x + 0.34 + 0.88 * $strap + ($strap > $diode_ng ? $gap : 0)}]
        rect poly $gate [expr {$y - 0.3}] [expr {$gate + 0.5}] [expr {$y - 0.1}]
    }
    rect poly [expr {$x - 1.2}] [expr {$y - 0.6}] [expr {$x - 0.6}] [expr {$y - 0.2}]
    rect metal1 [expr {$x - 1.2}] [expr {$y - 1.5}] [expr {$x - 0.6}] [expr {$y - 0.2}]
    rect pc [expr {$x - 0.98}] [expr {$y - 0.48}] [expr {$x - 0.82}] [expr {$y - 0.32}]

    # sources up, drains down
    set diode_end 0
    set output_start 0
    set output_end 0
    for {set strap 0} {$strap < $straps} {incr strap} {
        set left [expr {$x + 0.07 + 0.88 * $strap + ($strap > $diode_ng ? $gap : 0)}]
        if {$strap <= $diode_ng} {
            set drain [expr {$strap % 2}]
        } else {
            set drain [expr {($strap - $diode_ng - 1) % 2}]
        }
        if {$drain} {
            rect metal1 $left [expr {$y - 0.9}] [expr {$left + 0.16}] $y
            if {$strap <= $diode_ng} {
                set diode_end [expr {$left + 0.16}]
            } else {
                if {$output_start == 0} {
                    set output_start $left
                }
                set output_end [expr {$left + 0.16}]
            }
        } else {
            rect metal1 $left [expr {$y + 10.0}] [expr {$left + 0.16}] [expr {$y + 10.4}]
        }
    }
    rect metal1 [expr {$x - 1.2}] [expr {$y - 1.5}] $diode_end [expr {$y - 0.9}]
    rect metal1 $output_start [expr {$y - 1.5}] $output_end [expr {$y - 0.9}]

    # vcc bar over the n-well ties
    set well_right [expr {$right + 0.32}]
    rect nwell [expr {$x - 0.62}] [expr {$y + 10.0}] $well_right [expr {$y + 13.3}]
    rect metal1 [expr {$x - 0.5}] [expr {$y + 10.4}] $well_right [expr {$y + 13.0}]
    for {set tie [expr {$x + 0.5}]} {$tie < $right - 1.0} {set tie [expr {$tie + 8.0}]} {
        place ntap $tie [expr {$y + 11.7}]
    }
    return [list $output_start $output_end $well_right]
}

set mirror_x 45.4
lassign [mirror_row trim 24 bias 33 $mirror_x $mirror_y] bias_left bias_right
lassign [mirror_row sink 6 vsink 30 $mirror_x $sink_mirror_y] vsink_left vsink_right vsink_well

# tie each diode to its trunk on Metal1, under the outer trunks
lassign $trunk(trim_sum) left right
via1 $left [expr {$mirror_y - 1.5}] $right [expr {$mirror_y - 0.9}]
rect metal1 $right [expr {$mirror_y - 1.5}] [expr {$mirror_x - 1.2}] [expr {$mirror_y - 0.9}]
lassign $trunk(sink_ref) left right
via1 $left [expr {$sink_mirror_y - 1.5}] $right [expr {$sink_mirror_y - 0.9}]
rect metal1 $right [expr {$sink_mirror_y - 1.5}] [expr {$mirror_x - 1.2}] [expr {$sink_mirror_y - 0.9}]

# Vertical lines of the right column on Metal2
set vss_line {42.8 44.8}
set vsink_line {73.0 73.8}
set vcc_line {80.4 81.9}
set vbias_line {86.9 87.7}

# vcc line from both vcc bars down to Rtop
lassign $vcc_line left right
rect metal2 $left 45.0 $right [expr {$mirror_y + 12.8}]
via1 $left [expr {$mirror_y + 10.6}] $right [expr {$mirror_y + 12.8}]
rect metal1 $vsink_well [expr {$sink_mirror_y + 10.4}] $right [expr {$sink_mirror_y + 13.0}]
via1 $left [expr {$sink_mirror_y + 10.6}] $right [expr {$sink_mirror_y + 12.8}]

# vbias line from the Mbias drains down to Qb and Rb
lassign $vbias_line left right
rect metal2 $left 89.0 $right [expr {$mirror_y - 0.9}]
rect metal1 $bias_right [expr {$mirror_y - 1.5}] $right [expr {$mirror_y - 0.9}]
via1 $left [expr {$mirror_y - 1.5}] $right [expr {$mirror_y - 0.9}]

# vsink line from the Mvsink drains down to Qv and Rv, and up to the
# Metal3 route from Csink
lassign $vsink_line left right
rect metal2 $left 65.0 $right 110.5
via1 $left [expr {$sink_mirror_y - 1.5}] $right [expr {$sink_mirror_y - 0.9}]

# Bias diode and sink diode
# A short row of units each, emitters on the vss line, bases to their
# compensation resistors.
proc diode_row {y count} {
    global vss_line
    set first 48.75
    set last [expr {$first + 6.7 * ($count - 1)}]
    for {set unit 0} {$unit < $count} {incr unit} {
        place unit1 [expr {$first + 6.7 * $unit}] $y
    }
    rect metal2 [lindex $vss_line 0] [expr {$y - 0.785}] [expr {$last + 0.925}] [expr {$y + 0.77}]
    return [list [expr {$first - 0.975}] [expr {$first - 0.925}]]
}

puts "lna_bias: drawing the bias and sink diodes"
set qb_y 91.0
lassign [diode_row $qb_y 4] base_left collector_left
lassign $vbias_line left right
# The collector line carries all of Qb's current, so it is drawn 0.46 um wide.
rect metal1 $collector_left [expr {$qb_y + 1.01}] $right [expr {$qb_y + 1.47}]
rect via1 [expr {$left + 0.1}] [expr {$qb_y + 1.03}] [expr {$right - 0.1}] [expr {$qb_y + 1.23}]
# Rb is turned over so that both of its contacts face the diode row.
place rb 83.4 89.0 180
rect metal1 $base_left [expr {$qb_y - 1.26}] 77.26 [expr {$qb_y - 1.02}]
rect metal1 76.8 89.18 77.26 [expr {$qb_y - 1.02}]
rect metal1 82.92 89.13 $right 89.43
rect via1 [expr {$left + 0.1}] 89.18 [expr {$right - 0.1}] 89.38

set qv_y 78.0
lassign [diode_row $qv_y 2] base_left collector_left

# Tie the substrate between the two diode rows, from the vss line
set tie_y 84.34
place diode_strip 45.4 $tie_y
lassign $vss_line left right
via1 [expr {$left + 0.1}] [expr {$tie_y + 0.09}] [expr {$right - 0.1}] [expr {$tie_y + 0.69}]
rect metal1 [expr {$right - 0.1}] [expr {$tie_y + 0.09}] 46.0 [expr {$tie_y + 0.69}]
lassign $vsink_line left right
rect metal1 $collector_left [expr {$qv_y + 1.01}] $right [expr {$qv_y + 1.47}]
rect via1 [expr {$left + 0.1}] [expr {$qv_y + 1.03}] [expr {$right - 0.1}] [expr {$qv_y + 1.23}]
place rv 60.9 65.6
rect metal1 $base_left [expr {$qv_y - 1.26}] 61.38 [expr {$qv_y - 1.02}]
rect metal1 60.92 65.17 $right 65.47
rect via1 [expr {$left + 0.1}] 65.22 [expr {$right - 0.1}] 65.42

# Cascode divider
puts "lna_bias: drawing the cascode divider"
place rbottom 75.9 -4.0
place rtop 84.26 42.0
rect metal1 84.28 39.74 88.24 41.87
rect metal1 80.4 45.13 84.28 45.43
lassign $vcc_line left right
rect via1 [expr {$left + 0.1}] 45.18 [expr {$right - 0.1}] 45.38

# vss bus under the array, with the right vss line and the Rbottom end
lassign $trunk(vss) left right
rect metal1 $left $bottom_bus_low 79.88 $bottom_bus_high
rect metal1 75.92 $bottom_bus_low 79.88 -4.13
lassign $vss_line left right
rect metal2 $left $bottom_bus_low $right 95.0
via1 $left $bottom_bus_low $right $bottom_bus_high
foreach x {-30.0 -15.0 0.0 15.0 30.0 52.4 67.4} {
    tap $x -5.49
}

# Decoupling capacitors over the circuit
# Their Metal5 bottom plates join on Metal5 and drop to vss at two points.
# Each top plate leaves on TopMetal1 across its own MIM edge to a via tower.
puts "lna_bias: placing the decoupling capacitors"
place cap58 -47.0 24.0
place cap58 14.0 24.0
place cap40 -12.0 88.0
place cap40 32.0 88.0
rect metal5 11.6 26.0 13.4 30.0
rect metal5 28.6 90.0 31.4 94.0
rect metal5 20.0 82.6 24.0 87.4
rect metal5 -41.9 20.5 -39.9 23.4
tower -40.9 21.7 5 1 0.5
rect metal5 42.2 20.5 44.2 23.4
tower 43.2 21.7 5 2 0.4

# Ccasc1 and Ccasc2 to vcasc
rect metal6 10.0 50.0 15.0 54.0
rect metal6 71.0 41.0 79.9 45.0
tower 78.4 43.0 6 1
rect metal1 77.4 41.0 84.28 42.0

# Cbias to vbias
rect metal6 71.0 108.0 91.4 112.0
tower 89.9 110.0 6 2
lassign $vbias_line left right
rect metal2 $right 109.5 88.9 110.5

# Csink to vsink, with a Metal3 route across the array
rect metal6 -22.0 108.0 -11.0 112.0
tower -20.5 110.0 6 3
rect metal3 -20.5 109.5 [lindex $vsink_line 1] 110.5
lassign $vsink_line left right
rect metal2 $left 109.5 $right 110.5
rect via2 [expr {$left + 0.1}] 109.6 [expr {$right - 0.1}] 110.4

# Ports in the schematic's order
puts "lna_bias: labelling the ports"
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name center $layer
    port make
}
lassign $trunk(iref) left right
port_label iref metal2 $left 60.0 $right 61.0
foreach item $switches {
    lassign $item name ng x y net pin
    port_label $pin metal1 [expr {$x - 3.0}] [expr {$y - 0.8}] [expr {$x - 2.5}] [expr {$y - 0.5}]
}
lassign $vbias_line left right
port_label vbias metal2 $left 100.0 $right 101.0
port_label vcasc metal1 84.9 40.0 87.4 41.0
lassign $vsink_line left right
port_label vsink metal2 $left 85.0 $right 86.0
port_label vcc metal1 62.4 [expr {$mirror_y + 11.0}] 64.4 [expr {$mirror_y + 12.5}]
lassign $vss_line left right
port_label vss metal2 $left 84.0 $right 85.0

save lna_bias
writeall force
quit -noprompt
