# lna_buffer layout

gds readonly true
gds read lna_buffer_devices.gds

# Remove the previous drawing first, because load would open it and the
# script would paint over the old wires.
file delete -force lna_buffer.mag
load lna_buffer

# The n half is drawn at x > 0 and the p half is its mirror image about
# x = 0, so every x below is given for the n half and negated for the p half.

set cuts {}

# Cuts are kept for the end, so that no metal painted later can cover them.
proc rect {side layer x1 y1 x2 y2} {
    global cuts
    if {$side < 0} {
        set left [expr {-$x2}]
        set right [expr {-$x1}]
    } else {
        set left $x1
        set right $x2
    }
    set area [list [format %.3f $left] [format %.3f $y1] [format %.3f $right] [format %.3f $y2]]
    if {[string match via* $layer]} {
        lappend cuts [list $layer {*}$area]
        return
    }
    box {*}$area
    paint $layer
}

# Place a device with its origin at (x, y), upside down when flip is set
proc place {side name x y flip} {
    set orientation [expr {$flip ? "v" : ""}]
    if {$side < 0} {
        set orientation [expr {$flip ? "180" : "h"}]
    }
    set parent_x [format %.3f [expr {$side * $x}]]
    if {$orientation eq ""} {
        getcell lna_buffer_$name child 0 0 parent $parent_x $y
    } else {
        getcell lna_buffer_$name $orientation child 0 0 parent $parent_x $y
    }
}

# Paint in the frame of a device placed at (x, y), upside down when flip is set
proc local {side x y flip layer x1 y1 x2 y2} {
    if {$flip} {
        set low [expr {$y - $y2}]
        set high [expr {$y - $y1}]
    } else {
        set low [expr {$y + $y1}]
        set high [expr {$y + $y2}]
    }
    rect $side $layer [expr {$x + $x1}] $low [expr {$x + $x2}] $high
}

# Strap a collector onto a Metal2 bar through Via1 along its whole length
# The strap's Metal1 is widened away from the emitters and the bar starts
# 0.83 um from the emitter strap's Metal2, because at the least space the
# side wall alone added 2.5 fF to each output. No cut lies over an emitter.
proc collector {side x y flip nx bar} {
    set end [expr {1.85 * ($nx - 1)}]
    set far [expr {1.6 + $bar}]
    local $side $x $y $flip metal1 -0.925 1.02 [expr {$end + 0.925}] $far
    local $side $x $y $flip metal2 -0.925 1.6 [expr {$end + 0.925}] $far
    local $side $x $y $flip via1 -0.80 1.66 [expr {$end + 0.80}] [expr {$far - 0.06}]
}

# Tie the substrate with a ptap1 centred at (x, y) and lift it to Metal2
proc tap {side x y} {
    place $side tap [expr {$x - 0.39}] [expr {$y - 0.39}] 0
    rect $side metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $side metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $side via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Device origins: sinks share x, the follower sits two emitter pitches in
set sink_x 5.85
set follower_x 9.55
set sink_low_y 8.8
set sink_high_y 16.46
set follower_y 25.02

# Strap spans about each origin, as drawn by the npn13G2 PCell
set sink_left [expr {$sink_x - 0.925}]
set sink_right [expr {$sink_x + 17.575}]
set base_right [expr {$sink_x + 17.625}]
set follower_left [expr {$follower_x - 0.925}]
set follower_right [expr {$follower_x + 10.175}]
set centre [expr {$sink_x + 8.325}]

# Collector bar widths on Metal2
set sink_bar 0.8
set follower_bar 1.5

# Emitter drop beyond the outer end of the follower
set drop_left 20.2
set drop_right 21.8

# Output trunk, the two vss spines and the vcc bus
set trunk_left 26.85
set trunk_right 27.45
set trunk_wide 27.65
set spine_left 28.25
set spine_right 30.25
set rail_low 1.0
set rail_high 4.0
set top 29.6
set vcc_reach 13.0

proc half {side} {
    global sink_x follower_x sink_low_y sink_high_y follower_y
    global sink_left sink_right base_right follower_left follower_right centre
    global sink_bar follower_bar drop_left drop_right vcc_reach
    global trunk_left trunk_right trunk_wide spine_left spine_right rail_low rail_high top
    puts "lna_buffer: drawing the [expr {$side > 0 ? "n" : "p"}] half"

    # place the follower upside down above its sinks, the lower sink upside down
    place $side sink $sink_x $sink_low_y 1
    place $side sink $sink_x $sink_high_y 0
    place $side follower $follower_x $follower_y 1

    # strap every collector onto its Metal2 bar
    collector $side $sink_x $sink_low_y 1 10 $sink_bar
    collector $side $sink_x $sink_high_y 0 10 $sink_bar
    collector $side $follower_x $follower_y 1 6 $follower_bar

    # run both sink bars out to the output trunk on Metal2
    # The trunk carries the lower sink's current up to the upper bar, where
    # the follower's emitter lands. Below the lower bar it carries no DC, so
    # it continues to the port on 0.6 um of Metal1 across the vss rail.
    set low_bar [expr {$sink_low_y - 1.6 - $sink_bar}]
    set high_bar [expr {$sink_high_y + 1.6 + $sink_bar}]
    rect $side metal2 $sink_right $low_bar $trunk_wide [expr {$sink_low_y - 1.6}]
    rect $side metal2 $sink_right [expr {$sink_high_y + 1.6}] $trunk_wide $high_bar
    rect $side metal2 $trunk_left $low_bar $trunk_wide $high_bar
    rect $side metal1 $trunk_left $low_bar $trunk_wide [expr {$sink_low_y - 1.6}]
    rect $side via1 [expr {$trunk_left + 0.05}] [expr {$low_bar + 0.05}] \
        [expr {$trunk_wide - 0.05}] [expr {$sink_low_y - 1.65}]
    rect $side metal1 $trunk_left 0 $trunk_right $low_bar

    # take the follower emitter off its outer end and drop it onto the upper bar
    set emitter_low [expr {$follower_y - 0.77}]
    set emitter_high [expr {$follower_y + 0.785}]
    rect $side metal2 $follower_right $emitter_low $drop_right $emitter_high
    rect $side metal2 $drop_left [expr {$sink_high_y + 1.6}] $drop_right $emitter_high

    # carry the sink emitters to the axis spine on Metal2
    foreach y [list $sink_low_y $sink_high_y] {
        set low [expr {$y - 0.77}]
        set high [expr {$y + 0.77}]
        rect $side metal2 1.5 $low [expr {$sink_left + 0.5}] $high
    }

    # double each emitter strap on Metal3 out to both spines
    # The PCell already has its own Via1 over every emitter, and a second cut
    # there would fail V1.b, so Via2 lies only between the fingers. The outer
    # side stays on Metal3 alone, which lets the Metal2 trunk pass under it.
    foreach y [list $sink_low_y $sink_high_y] {
        rect $side metal3 1.0 [expr {$y - 0.7}] $spine_left [expr {$y + 0.7}]
        rect $side via2 2.2 [expr {$y - 0.55}] [expr {$sink_left - 0.2}] [expr {$y + 0.55}]
        for {set finger 0} {$finger < 9} {incr finger} {
            set gap [expr {$sink_x + 1.85 * $finger}]
            rect $side via2 [expr {$gap + 0.625}] [expr {$y - 0.55}] [expr {$gap + 1.225}] [expr {$y + 0.55}]
        }
        rect $side via2 [expr {$sink_right - 0.5}] [expr {$y - 0.55}] [expr {$sink_right - 0.1}] [expr {$y + 0.55}]
    }

    # feed the follower bar from the vcc bus on Metal3 over its inner end
    set bar_low [expr {$follower_y - 1.6 - $follower_bar}]
    set bar_high [expr {$follower_y - 1.6}]
    rect $side metal3 0 $bar_low $vcc_reach $bar_high
    rect $side via2 [expr {$follower_left + 0.125}] [expr {$bar_low + 0.06}] \
        [expr {$vcc_reach - 0.125}] [expr {$bar_high - 0.06}]

    # take the follower base straight up to the input edge
    rect $side metal1 [expr {$centre - 0.3}] [expr {$follower_y + 1.02}] [expr {$centre + 0.3}] $top

    # join both sink bases on the shared vsink bus
    rect $side metal1 0 [expr {$sink_low_y + 1.02}] $base_right [expr {$sink_high_y - 1.02}]

    # draw the vss rail and spines on Metal2 and Metal3
    # The axis spine carries no current above the upper sinks, so its Metal3
    # stops there and the vcc bus crosses the axis on Metal3.
    set spine_top [expr {$follower_y + 0.6}]
    set axis_top [expr {$bar_low - 0.5}]
    foreach layer {metal2 metal3} {
        rect $side $layer 0 $rail_low $spine_right $rail_high
        rect $side $layer $spine_left $rail_low $spine_right $spine_top
    }
    rect $side metal2 0 $rail_low 2.0 $spine_top
    rect $side metal3 0 $rail_low 2.0 $axis_top
    rect $side via2 0.2 1.2 [expr {$spine_right - 0.2}] 1.8
    rect $side via2 0.2 3.2 [expr {$spine_right - 0.2}] 3.8
    rect $side via2 1.35 [expr {$rail_high + 0.2}] 1.8 [expr {$axis_top - 0.2}]
    rect $side via2 [expr {$spine_left + 0.2}] [expr {$rail_high + 0.2}] \
        [expr {$spine_left + 0.65}] [expr {$spine_top - 0.2}]
    rect $side via2 [expr {$spine_right - 0.65}] [expr {$rail_high + 0.2}] \
        [expr {$spine_right - 0.2}] [expr {$spine_top - 0.2}]

    # tie the substrate along the rail and both spines
    foreach x {0.9 4.5 8.5 12.5 16.5 20.5 24.5} {
        tap $side $x 2.5
    }
    foreach y [list $sink_low_y $sink_high_y 19.4 $follower_y] {
        tap $side 0.9 $y
    }
    set tap_x [expr {($spine_left + $spine_right) / 2.0}]
    foreach y [list 2.5 $sink_low_y 12.63 $sink_high_y 20.7 $follower_y] {
        tap $side $tap_x $y
    }
}

half 1
half -1

# paint the cuts, lowest first, so that a stacked pair becomes one contact
puts "lna_buffer: painting [llength $cuts] via areas"
foreach layer {via1 via2} {
    foreach cut $cuts {
        lassign $cut name x1 y1 x2 y2
        if {$name eq $layer} {
            box $x1 $y1 $x2 $y2
            paint $layer
        }
    }
}

# label the ports in the schematic's order
puts "lna_buffer: labelling the ports"
proc port_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}
set in_left [format %.3f [expr {$centre - 0.3}]]
set in_right [format %.3f [expr {$centre + 0.3}]]
port_label in_p metal1 -$in_right [expr {$top - 0.8}] -$in_left $top
port_label in_n metal1 $in_left [expr {$top - 0.8}] $in_right $top
port_label out_p metal1 -$trunk_right 0 -$trunk_left 0.8
port_label out_n metal1 $trunk_left 0 $trunk_right 0.8
port_label vsink metal1 -0.5 12.13 0.5 13.13
port_label vcc metal3 -0.5 22.17 0.5 23.17
port_label vss metal2 -0.5 2.0 0.5 3.0

save lna_buffer
writeall force
quit -noprompt
