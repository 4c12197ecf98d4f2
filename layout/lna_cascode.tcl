# lna_cascode layout

gds readonly true
gds read lna_cascode_devices.gds

# start from an empty cell, or load would add to the last run's drawing
file delete -force lna_cascode.mag
load lna_cascode

# Driver rows in the p half, with the differential axis at y = 0. Rows 0 and 1
# are drawn upside down so that the block is symmetric about its centre line.
set rows {7.5 15.5 25.5 33.5}
set flipped {1 1 0 0}
set driver_a 47.0
set driver_b 87.6
set cascode 94.9
set bus_west 65.0
set bus_east 69.6
set vcasc_west 113.2
set vcasc_east 114.2
set east_edge 116.5

# Clamp above the far rail, its first emitter over the gap between the
# driver columns, where the base bus ends.
# Its emitter count must match the clamp line of lna_cascode.devices.
set clamp_nx 4
set clamp_x 66.375
set clamp_y 42.9

set cuts {}

# paint a rectangle of the current half, mirrored about the axis for the n half
# Cuts are kept for the end, so that no metal painted later can cover them.
proc area {layer x1 y1 x2 y2} {
    global side cuts
    if {$side < 0} {
        set low [expr {-$y2}]
        set y2 [expr {-$y1}]
        set y1 $low
    }
    if {[string match via* $layer]} {
        lappend cuts [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box $x1 $y1 $x2 $y2
    paint $layer
}

# compose a device orientation with the mirror of the current half
proc orientation {name} {
    global side
    if {$side > 0} {
        return $name
    }
    return [dict get {0 v v 0 h 180 180 h 90 90v} $name]
}

# place a device cell by its origin, mirrored for the n half
proc place {cell name x y} {
    global side
    select clear
    box 0 0 0 0
    set orient [orientation $name]
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x [expr {$side * $y}]
    } else {
        getcell $cell $orient child 0 0 parent $x [expr {$side * $y}]
    }
    select clear
}

# paint in the frame of a device cell placed at x, y with mirror signs sx, sy
proc local {device layer x1 y1 x2 y2} {
    lassign $device x y sx sy
    set u1 [expr {$x + $sx * $x1}]
    set u2 [expr {$x + $sx * $x2}]
    set v1 [expr {$y + $sy * $y1}]
    set v2 [expr {$y + $sy * $y2}]
    area $layer [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
        [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
}

# x of the last emitter of an npn13G2, whose emitters lie 1.85 um apart
proc last {nx} {
    return [expr {1.85 * ($nx - 1)}]
}

# strap the collector of an npn13G2 up to Metal3
proc collector {device top {nx 10}} {
    set end [last $nx]
    local $device metal1 -0.925 1.02 [expr {$end + 0.925}] 2.2
    local $device metal2 -0.925 1.10 [expr {$end + 0.925}] 2.2
    local $device metal3 -0.925 1.10 [expr {$end + 0.925}] $top
    local $device via1 -0.80 1.16 [expr {$end + 0.80}] 2.14
    local $device via2 -0.80 1.16 [expr {$end + 0.80}] 2.14
}

# bring the emitter strap up to Metal3; the cell has its own Via1 cuts
proc emitter {device bottom} {
    local $device metal3 -0.925 $bottom 17.575 0.77
    local $device via2 -0.80 -0.70 17.45 0.70
}

# widen the base strap on Metal1 and run it into the bus
# The base stays on Metal1 alone, because a Metal2 double beside the emitter
# strap added 12 fF from base to emitter for 0.04 ohm less per side.
proc base {device reach} {
    local $device metal1 -0.975 -2.2 $reach -1.02
}

# place a driver and strap its terminals
proc driver {x y flip mirror} {
    set sy [expr {$flip ? -1 : 1}]
    set sx [expr {$mirror ? -1 : 1}]
    set name [dict get {00 0 01 h 10 v 11 180} "$flip$mirror"]
    place lna_cascode_npn $name $x $y
    set device [list $x $y $sx $sy]
    collector $device 3.1
    emitter $device -0.785
    local $device via3 -0.80 -0.70 17.45 0.70
    base $device 18.3
}

# the cascode sits the other way up from its drivers, so the mid node comes in
# on its base side and the tank leaves on its collector side
proc cascode {x y flip} {
    global vcasc_west vcasc_east
    set sy [expr {$flip ? -1 : 1}]
    place lna_cascode_npn [expr {$flip ? "v" : "0"}] $x $y
    set device [list $x $y 1 $sy]
    collector $device 3.1
    local $device via3 -0.80 2.35 17.45 3.0
    emitter $device -3.1
    local $device metal1 -0.975 -2.2 [expr {$vcasc_east - $x}] -1.02
    local $device via1 [expr {$vcasc_west - $x + 0.1}] -2.10 [expr {$vcasc_east - $x - 0.1}] -1.12
}

# place the base-emitter clamp and join its base to its collector on Metal1
# The emitter strap stays on the cell's own Metal2 and meets the base bus
# there, and the collector comes up to an emitter plane strip on Metal4.
proc clamp {x y nx} {
    place lna_cascode_clamp 0 $x $y
    set device [list $x $y 1 1]
    set end [last $nx]
    collector $device 3.1 $nx
    base $device [expr {$end + 1.6}]
    local $device metal1 [expr {$end + 0.925}] -2.2 [expr {$end + 1.6}] 2.2
    local $device metal4 -0.925 2.25 [expr {$end + 0.925}] 3.1
    local $device via3 -0.80 2.35 [expr {$end + 0.8}] 3.0
}

proc half {} {
    global rows flipped driver_a driver_b cascode bus_west bus_east
    global vcasc_west vcasc_east east_edge clamp_nx clamp_x clamp_y

    # place the DC block and the bias feed
    place lna_cascode_block 0 3.0 2.5
    place lna_cascode_feed 90 44.0 2.65

    # place the drivers and cascodes, row by row
    foreach y $rows flip $flipped {
        driver $driver_a $y $flip 0
        driver $driver_b $y $flip 1
        cascode $cascode $y [expr {!$flip}]
        set mid [expr {$flip ? $y - 3.1 : $y + 1.10}]
        area metal3 [expr {$driver_a - 0.925}] $mid [expr {$cascode + 17.575}] [expr {$mid + 2.0}]
    }

    # join the mid node of every row in the gap before the cascodes
    area metal3 89.3 4.4 93.2 36.6

    # join the DC block's bottom plate down to Metal2 beside the drivers
    # Via3 and Via4 stack in one set of stripes and Via2 fills the other, so
    # that no three cuts stack and Metal3 carries the current only 1.24 um.
    area metal5 39.0 4.5 43.3 36.5
    area metal4 39.2 4.5 43.3 36.5
    area metal3 39.2 4.5 43.3 36.5
    area metal2 39.2 4.5 43.3 36.5
    for {set y 4.6} {$y < 36.0} {set y [expr {$y + 1.24}]} {
        area via4 39.35 $y 43.15 [expr {$y + 0.62}]
        area via3 39.35 $y 43.15 [expr {$y + 0.62}]
        area via2 39.35 [expr {$y + 0.62}] 43.15 [expr {min($y + 1.24, 36.4)}]
    }

    # run the base trunk to the centre of the bus between the driver columns
    # The trunk runs under a gap in the emitter plane and the bus stays below
    # Metal3, which keeps their capacitance to the emitter low.
    area metal1 43.3 18.1 $bus_west 22.9
    area metal2 43.3 18.1 $bus_west 22.9
    area metal3 43.3 17.0 $bus_west 24.0
    area via1 43.4 18.2 $bus_west 22.8
    area via2 43.4 18.2 [expr {$bus_west - 0.1}] 22.8
    area metal2 $bus_west 8.8 $bus_east 32.2
    area metal1 $bus_west 8.8 $bus_east 32.2
    area via1 [expr {$bus_west + 0.1}] 8.9 [expr {$bus_east - 0.1}] 32.1

    # tie the feed resistor to the base and to the shared vbias line
    area metal1 43.45 2.05 43.95 2.75
    area via1 43.55 2.2 43.9 2.6
    area metal2 43.0 2.05 44.0 4.6
    area metal1 53.6 2.05 54.15 2.75
    area via1 53.7 2.2 54.05 2.6
    area metal2 53.6 0 54.15 2.75

    # make the emitter plane on Metal4 and Metal5, over the rows of each
    # column, joined by a neck at the centre where the port sits
    foreach {low high} {6.63 16.4 24.6 34.37} {
        area metal4 45.975 $low 88.625 $high
        area metal5 45.975 $low 88.625 $high
    }
    area metal4 64.9 16.4 69.7 24.6
    area metal5 64.9 16.4 69.7 24.6
    foreach {low high} {8.5 14.5 26.5 32.5} {
        area via4 46.1 $low 88.5 $high
    }
    area via4 65.0 16.5 69.6 24.5

    # make the tank comb, a finger over each cascode's collector strip and a
    # spine at the east edge where the port sits
    # A full plane over the cascodes doubled the tank's capacitance to the mid
    # node, which adds to the tank's own and pulls its frequency down.
    set spine [expr {$cascode + 17.7}]
    foreach y $rows flip $flipped {
        set low [expr {$flip ? $y + 1.0 : $y - 3.2}]
        set high [expr {$low + 2.2}]
        area metal4 [expr {$cascode - 1.025}] $low $spine $high
        area metal5 [expr {$cascode - 1.025}] $low $spine $high
        set band [expr {$flip ? $y + 1.15 : $y - 2.05}]
        area via4 [expr {$cascode - 0.9}] $band $spine [expr {$band + 0.9}]
    }
    area metal4 $spine 8.5 $east_edge 32.5
    area metal5 $spine 8.5 $east_edge 32.5
    area via4 [expr {$spine + 0.1}] 8.6 [expr {$east_edge - 0.1}] 32.4

    # run the cascode bases to the axis
    area metal2 $vcasc_west 0 $vcasc_east 35.7

    # tie the top substrate rail to the axis rail
    place lna_cascode_rail 0 43.0 38.0
    area metal1 114.9 0 115.7 38.6

    # place the clamp beyond the rail, with its emitter on a Metal2 leg of the
    # base bus and its collector on a Metal4 strip from the emitter plane
    # The clamp carries about 35 mA at the edge of a negative zap, and no
    # wire resistance is extracted, so both legs are kept wide and short.
    clamp $clamp_x $clamp_y $clamp_nx
    area metal2 [expr {$clamp_x - 0.925}] 32.0 [expr {$bus_east - 1.6}] [expr {$clamp_y - 0.5}]
    set end [expr {$clamp_x + [last $clamp_nx]}]
    area metal4 [expr {$end - 2.0}] 34.0 [expr {$end + 0.925}] [expr {$clamp_y + 3.1}]
}

# draw the p half, then its mirror image
foreach side {1 -1} {
    puts "lna_cascode: drawing the half of side $side"
    half
}
set side 1

# paint the cuts, lowest first, so that a stacked pair becomes one stacked contact
puts "lna_cascode: painting [llength $cuts] via areas"
foreach layer {via1 via2 via3 via4} {
    foreach cut $cuts {
        lassign $cut name x1 y1 x2 y2
        if {$name eq $layer} {
            box $x1 $y1 $x2 $y2
            paint $layer
        }
    }
}

# place the substrate rail on the axis, shared by both halves
place lna_cascode_rail 0 43.0 -0.5

# label the ports in the order of the schematic
proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name center $layer
    port make
}

puts "lna_cascode: labelling the ports"
pin bin_p metal6 3.5 19.5 6.5 21.5
pin bin_n metal6 3.5 -21.5 6.5 -19.5
pin e_p metal5 66.3 19.5 68.3 21.5
pin e_n metal5 66.3 -21.5 68.3 -19.5
pin tank_p metal5 114.5 19.5 116.5 21.5
pin tank_n metal5 114.5 -21.5 116.5 -19.5
pin vbias metal2 53.6 -0.3 54.15 0.3
pin vcasc metal2 $vcasc_west -0.5 $vcasc_east 0.5
pin vss metal1 60.0 -0.3 62.0 0.3

select clear
puts "lna_cascode: saving"
save lna_cascode
writeall force
quit -noprompt
