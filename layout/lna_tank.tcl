# lna_tank layout

gds readonly true
gds read lna_tank_devices.gds

# start from an empty cell, since load would reopen the last build's layout
file delete -force lna_tank.mag
load lna_tank

# Both halves are drawn by one proc with the side's sign s (-1 for p, +1 for n).
# u is the distance from the differential axis at x = 0, and the p side takes
# every cell flipped, so the halves are exact mirror images. The bank switches
# straddle the axis and are drawn once, each with an odd number of fingers so
# that each side's comb takes one of its two outer strips.

# paint procedures
# A via box gives its metals only 0.005 um of enclosure, so every via box below
# lies inside metal painted at least 0.05 um wider, or inside a plane.
proc rect {x1 y1 x2 y2 args} {
    box [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    foreach layer $args {
        paint $layer
    }
}

proc side_rect {s u1 y1 u2 y2 args} {
    rect [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2 {*}$args
}

proc side_place {s cell orient cx cy u y} {
    if {$s < 0} {
        set orient [expr {$orient eq "0" ? "h" : "${orient}h"}]
    }
    getcell lna_tank_$cell $orient child $cx $cy parent [format %.3f [expr {$s * $u}]] $y
}

proc side_label {s name layer u1 y1 u2 y2} {
    side_rect $s $u1 $y1 $u2 $y2
    label $name center $layer
    port make
}

# floor plan, in um
set inner 2.0
set unit_m5 10.2
set bank_pitch 11.8
set bank_rows {0 11.2}
set fixed_m5 22.33
set fixed_pitch 23.33
set fixed_rows {22.4 -23.33}
set edge 47.66
set top 44.73
set bottom -23.33

# switches on the axis: bit, fingers, finger width, bottom of the active area
set switches {{2 15 6.38 0.5} {1 7 6.81 11.0} {0 5 4.86 16.9}}

# inner edge of a switch's comb, 0.7 um beyond its fingers
proc comb_edge {bit} {
    global switches
    foreach switch $switches {
        lassign $switch number fingers finger base
        if {$number == $bit} {
            return [expr {$finger / 2 + 0.7}]
        }
    }
    error "no switch $bit"
}

# bank slots from the axis outwards: column row net
set slots {
    {0 0 sw2} {0 1 sw2} {1 0 sw1} {1 1 sw0}
    {2 0 dummy} {2 1 sw1} {3 0 sw2} {3 1 sw2}
}

# Metal4 tracks from the bank plates to the switch combs (bit 2, bit 1 in two
# pieces, bit 0): u1 y1 u2 y2
set tracks [list \
    [list [comb_edge 2] 1.0 46.8 4.0] [list [comb_edge 1] 12.5 34.8 14.5] {20.0 5.0 22.5 14.5} \
    [list [comb_edge 0] 16.5 22.5 18.5]]

# Via4 from the tracks up to the plates of their own net
set plate_vias {
    {4.8 1.2 11.4 3.8} {38.2 1.2 46.6 3.8} {27.0 12.7 34.6 14.3}
    {20.2 5.2 22.3 9.6} {15.0 16.7 22.3 18.3}
}

# stacks where each track meets its switch's comb: bit y1 y2
set comb_vias {{2 1.1 3.9} {1 12.6 14.4} {0 16.95 18.4}}

# hold resistors: bit and centre height of each body
set holds {{2 5.25} {1 13.25} {0 17.85}}

proc half {s} {
    global inner unit_m5 bank_pitch bank_rows fixed_m5 fixed_pitch fixed_rows
    global switches slots tracks plate_vias comb_vias holds

    # place the bank units, the inner dummy and the dummy strip at the outer end
    foreach slot $slots {
        lassign $slot column row net
        set u [expr {$inner + $column * $bank_pitch + $unit_m5 / 2}]
        set y [expr {[lindex $bank_rows $row] + $unit_m5 / 2}]
        side_place $s unit 0 4.5 4.5 $u $y
        set plate($column,$row) $net
    }
    side_place $s strip 0 1.5 10.1 51.3 10.7

    # place the fixed capacitors above and below the bank
    foreach row_bottom $fixed_rows {
        for {set column 0} {$column < 2} {incr column} {
            set u0 [expr {$inner + $column * $fixed_pitch}]
            side_place $s fixed 0 10.565 10.565 [expr {$u0 + $fixed_m5 / 2}] \
                [expr {$row_bottom + $fixed_m5 / 2}]
            side_rect $s [expr {$u0 + 1.6}] [expr {$row_bottom + 1.6}] \
                [expr {$u0 + 20.73}] [expr {$row_bottom + 20.73}] via4
        }
    }

    # join plates of one net across the gap between the bank rows
    foreach column {0 1 2 3} {
        if {$plate($column,0) eq $plate($column,1)} {
            set u [expr {$inner + $column * $bank_pitch}]
            side_rect $s $u 10.2 [expr {$u + $unit_m5}] 11.2 metal5
        }
    }

    # widen the dummies' bottom plates for their TopVia1 and the load's stack
    side_rect $s 25.0 0 25.6 10.2 metal5
    side_rect $s 35.8 0 36.4 10.2 metal5
    side_rect $s 48.6 0 49.2 21.4 metal5
    side_rect $s 53.4 0 54.6 21.4 metal5

    # strap every top plate of the side into one TopMetal1 sheet
    side_rect $s 2.2 -23.13 55.2 44.53 metal6

    # tie the dummies' bottom plates to the tank node
    side_rect $s 25.0 0.6 25.86 9.6 via5
    side_rect $s 35.54 0.6 36.4 9.6 via5
    side_rect $s 53.4 1.0 54.5 20.4 via5

    # join each switch's strips on this side into a comb
    # Source and drain strips alternate, so the p comb takes the even strips and
    # the n comb the odd ones, the one place where the halves differ. With an
    # odd finger count each comb holds one outer strip and as many inner ones.
    set parity [expr {$s < 0 ? 0 : 1}]
    foreach switch $switches {
        lassign $switch bit fingers finger base
        set width [expr {0.51 * $fingers + 0.3}]
        set comb [comb_edge $bit]
        for {set strip $parity} {$strip <= $fingers} {incr strip 2} {
            set y [expr {$base + 0.07 + 0.51 * $strip}]
            side_rect $s [expr {$comb - 0.8}] $y [expr {$comb + 0.05}] [expr {$y + 0.16}] metal1
        }
        side_rect $s $comb $base [expr {$comb + 1.0}] [expr {$base + $width}] metal1
    }

    # carry the switch nodes on Metal4 to the bank plates
    foreach track $tracks {
        side_rect $s {*}$track metal4
    }
    foreach via $plate_vias {
        side_rect $s {*}$via via4
    }
    foreach via $comb_vias {
        lassign $via bit y1 y2
        set comb [comb_edge $bit]
        side_rect $s $comb [expr {$y1 - 0.1}] [expr {$comb + 1.0}] [expr {$y2 + 0.1}] metal2 metal3
        side_rect $s [expr {$comb + 0.1}] $y1 [expr {$comb + 0.9}] $y2 via1 via2 via3
    }

    # hold resistors from each comb to the vss riser
    foreach hold $holds {
        lassign $hold bit y
        side_place $s hold 90 0.25 20 25.93 $y
        side_rect $s [expr {[comb_edge $bit] + 0.5}] [expr {$y - 0.25}] 5.6 [expr {$y + 0.25}] metal1
        side_rect $s 46.2 [expr {$y - 0.35}] 47.4 [expr {$y + 0.35}] metal1
        side_rect $s 46.6 [expr {$y - 0.2}] 47.3 [expr {$y + 0.2}] via1
    }

    # vss riser between the two fixed rows
    side_rect $s 46.5 -12.0 47.4 34.0 metal2
    side_rect $s 46.5 -12.0 47.4 -3.9 metal3
    side_rect $s 46.5 25.9 47.4 34.0 metal3
    side_rect $s 46.6 -11.9 47.3 -4.0 via2 via3 via4
    side_rect $s 46.6 26.0 47.3 33.9 via2 via3 via4

    # load resistor under the dummy strip
    side_place $s load 270 10 2 51.8 10.7

    # stack its inner end up to the strip's bottom plate, which is tank
    side_rect $s 48.6 0.7 49.8 20.7 metal1
    side_rect $s 48.6 0.9 49.7 20.5 metal2 metal3 metal4
    side_rect $s 48.7 1.0 49.6 20.4 via1 via2 via3 via4

    # take its outer end down to the vcc bus
    side_rect $s 53.8 0.7 55.6 20.7 metal1
    side_rect $s 54.4 0.9 55.6 20.5 metal2
    side_rect $s 54.4 -22.5 56.2 20.5 metal3
    side_rect $s 54.5 1.0 55.5 20.4 via1 via2

    # substrate ties below and above the switches
    foreach y {-1.21 23.0} {
        side_place $s tap 0 0.39 0.39 1.5 $y
        side_rect $s 1.0 [expr {$y - 0.69}] 2.0 [expr {$y + 0.59}] metal1
        side_rect $s 1.0 [expr {$y - 0.69}] 2.0 [expr {$y + 0.21}] metal2 metal3 metal4
        side_rect $s 1.1 [expr {$y - 0.59}] 1.9 [expr {$y + 0.11}] via1 via2 via3 via4
    }
}

half -1
half 1

# place the bank switches across the axis
foreach switch $switches {
    lassign $switch bit fingers finger base
    set width [expr {0.51 * $fingers + 0.3}]
    getcell lna_tank_switch$bit 270 child [format %.3f [expr {$width / 2}]] [format %.3f [expr {$finger / 2}]] \
        parent 0 [format %.3f [expr {$base + $width / 2}]]
}

# join each switch's gates at both ends and contact them on the axis
foreach switch $switches {
    lassign $switch bit fingers finger base
    set width [expr {0.51 * $fingers + 0.3}]
    set bar [expr {$base + $width + 0.16}]
    set inner [expr {$finger / 2 + 0.18}]
    set outer [expr {$finger / 2 + 0.48}]
    rect -$outer [expr {$base + 0.34}] -$inner [expr {$bar + 0.3}] poly
    rect $inner [expr {$base + 0.34}] $outer [expr {$bar + 0.3}] poly
    rect -$outer $bar $outer [expr {$bar + 0.3}] poly
    rect -0.08 [expr {$bar + 0.07}] 0.08 [expr {$bar + 0.23}] pc
    rect -0.25 [expr {$bar + 0.02}] 0.25 [expr {$bar + 0.62}] metal1
    rect -0.2 [expr {$bar + 0.17}] 0.2 [expr {$bar + 0.67}] metal2
    rect -0.15 [expr {$bar + 0.27}] 0.15 [expr {$bar + 0.57}] via1
    set gate($bit) $bar
}

# run each gate line on its own route to the cell edge
rect -0.2 $bottom 0.2 [expr {$gate(2) + 0.67}] metal2
rect -0.2 [expr {$gate(1) + 0.17}] 0.2 $top metal3
rect -0.15 [expr {$gate(1) + 0.27}] 0.15 [expr {$gate(1) + 0.57}] via2
rect -0.2 [expr {$gate(0) + 0.17}] 0.2 $top metal2

# vss planes of the fixed rows, joined across the axis
foreach {y1 y2} [list 22.4 $top $bottom -1.0] {
    rect -$edge $y1 $edge $y2 metal4 metal5
}
rect -2.3 24.0 2.3 44.3 via4
rect -2.3 -23.0 2.3 -2.5 via4

# vcc bus under the lower fixed row
rect -56.2 -22.5 56.2 -18.5 metal3

# ports, in the schematic's order
side_label -1 tank_p metal6 23.8 9.7 25.8 11.7
side_label 1 tank_n metal6 23.8 9.7 25.8 11.7
side_label 1 tc2 metal2 -0.2 $bottom 0.2 [expr {$bottom + 1.0}]
side_label 1 tc1 metal3 -0.2 [expr {$top - 1.0}] 0.2 $top
side_label 1 tc0 metal2 -0.2 [expr {$top - 1.0}] 0.2 $top
side_label 1 vcc metal3 -2.0 -22.5 2.0 -18.5
side_label 1 vss metal5 -1.5 33.0 1.5 36.0

save lna_tank
writeall force
quit -noprompt
