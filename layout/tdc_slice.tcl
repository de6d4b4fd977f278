# tdc_slice layout

snap internal
set out build/layout/tdc_slice.gds

set gap 0.6
set well_gap 1.4
set bridge_gap 0.45
set body_net {}
set last_body {}
set last_well_box {}
set instance_count 0
set stubs {}
set channels [dict create]
set current {}
set cursor 0.0
set base 0.0
set align bottom
set last_well 0

# Geometry helpers

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.17}] [expr {$x + 0.25}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Wiring channels

# A channel is a set of metal3 tracks below (or above) a row of devices. Its list names
# the nets of each track from the top down, and nets that never meet in x share a track.
# Each terminal drops a metal2 stub onto its net's track.
proc channel {name top tracks {pitch 0.64}} {
    global channels
    dict set channels $name [dict create top $top tracks $tracks pitch $pitch]
}

proc use {name} {
    global current
    set current $name
}

proc track_y {name net} {
    global channels
    set index 0
    set pitch [dict get $channels $name pitch]
    foreach nets [dict get $channels $name tracks] {
        if {$net in $nets} { return [expr {[dict get $channels $name top] - 0.6 - $index * $pitch}] }
        incr index
    }
    error "net $net has no track in channel $name"
}

proc channel_bottom {name} {
    global channels
    set count [llength [dict get $channels $name tracks]]
    set pitch [dict get $channels $name pitch]
    return [expr {[dict get $channels $name top] - 0.9 - ($count - 1) * $pitch}]
}

proc stub {net x y {layer m2} {name ""}} {
    global stubs current
    if {$name eq ""} { set name $current }
    track_y $name $net
    lappend stubs [list $name $net $layer $x $y]
}

# Stretch a track to x without a stub, for a port or a joint with another cell
proc reach {net x {name ""}} {
    global current
    if {$name eq ""} { set name $current }
    stub $net $x 0 none $name
}

# Join a net's tracks in two channels with a metal4 riser at x
proc riser {net x from to} {
    set y1 [track_y $from $net]
    set y2 [track_y $to $net]
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    via3 $x $y1
    via3 $x $y2
    reach $net $x $from
    reach $net $x $to
}

# Join a track at x to a point of the same net at y on metal3 and metal4
proc strap {net x y end_x {name ""}} {
    global current
    if {$name eq ""} { set name $current }
    set ty [track_y $name $net]
    rect m4 [expr {$x - 0.3}] $ty [expr {$x + 0.3}] $y
    via3 $x $ty
    via3 $x $y
    rect m3 $x [expr {$y - 0.17}] $end_x [expr {$y + 0.17}]
    reach $net $x $name
}

# Draw every stub onto its track, then the tracks, and stop on a clash
proc draw_channels {} {
    global stubs
    set extent [dict create]
    set columns {}
    foreach item $stubs {
        lassign $item name net layer x y
        set ty [track_y $name $net]
        if {$layer eq "m2"} {
            # Draw stubs at minimum width, because neighbouring stubs run side by side
            rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $ty
            via2 $x $ty
            lappend columns [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
        } elseif {$layer eq "m4"} {
            # Draw metal4 stubs at minimum width, because the ramp capacitors' stubs are long
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via3 $x $ty
        }
        set key [list $name $net]
        if {[dict exists $extent $key]} {
            lassign [dict get $extent $key] low high
            dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $key [list $x $x]
        }
    }

    # Check that stubs of different nets keep their spacing
    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $columns $i] net x low high
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $columns $j] other x2 low2 high2
            if {$net eq $other} continue
            if {abs($x - $x2) < 0.35 && $low < $high2 + 0.54 && $low2 < $high + 0.54} {
                error "stubs of $net and $other clash near x $x"
            }
        }
    }

    # Check that nets sharing a track keep apart, in this channel or another at its height
    set spans [dict create]
    dict for {key span} $extent {
        lassign $key name net
        lassign $span low high
        if {$high - $low < 0.4} { set low [expr {$high - 0.4}] }
        set ty [track_y $name $net]
        if {[dict exists $spans $ty]} {
            foreach {other other_low other_high} [dict get $spans $ty] {
                if {$other ne $net && $low < $other_high + 0.9 && $other_low < $high + 0.9} {
                    error "nets $net and $other overlap on their track at y $ty"
                }
            }
        }
        dict lappend spans $ty $net $low $high
        rect m3 [expr {$low - 0.3}] [expr {$ty - 0.17}] [expr {$high + 0.3}] [expr {$ty + 0.17}]
    }
    set stubs {}
    return $extent
}

# Device placement

# Start a row at x, its devices standing on y, or hanging from y when aligned to the top
proc row {x y {side bottom}} {
    global cursor base align last_well
    set cursor $x
    set base $y
    set align $side
    set last_well 0
}

proc skip {distance} {
    global cursor
    set cursor [expr {$cursor + $distance}]
}

proc place {cell_type params} {
    global cursor gap well_gap bridge_gap last_well base align instance_count
    global body_net last_body last_well_box
    set name d[incr instance_count]

    # Keep neighbouring n-wells apart, or close up and join those on one net
    set well [string match *pfet* $cell_type]
    set bridge [expr {$well && $last_well && $body_net eq $last_body}]
    if {$bridge} {
        set cursor [expr {$cursor + $bridge_gap - $gap}]
    } elseif {$well && $last_well} {
        set cursor [expr {$cursor + $well_gap - $gap}]
    }
    set last_well $well
    set last_body $body_net

    box 0 0 0 0
    magic::gencell sky130::$cell_type $name {*}$params
    select cell $name
    set width [magic::i2u [expr {[lindex [box values] 2] - [lindex [box values] 0]}]]
    set height [magic::i2u [expr {[lindex [box values] 3] - [lindex [box values] 1]}]]
    set y [expr {$align eq "top" ? $base - $height : $base}]
    move to [um $cursor] [um $y]
    select cell $name
    set values [box values]
    set cursor [expr {$cursor + $width + $gap}]
    select clear
    set well_box [lmap value $values {magic::i2u $value}]
    if {$bridge} {
        lassign $last_well_box left_x1 left_y1 left_x2 left_y2
        lassign $well_box right_x1 right_y1 right_x2 right_y2
        rect nwell $left_x2 [expr {min($left_y1, $right_y1)}] $right_x1 [expr {max($left_y2, $right_y2)}]
    }
    set last_well_box $well_box
    return [list [expr {[magic::i2u [expr {[lindex $values 0] + [lindex $values 2]}]] / 2.0}] \
                 [expr {[magic::i2u [expr {[lindex $values 1] + [lindex $values 3]}]] / 2.0}]]
}

# Draw one transistor and drop its gate, even strips, odd strips and guard ring onto the
# channel below. A single finger takes its gate contact at the bottom, nearest the channel.
# Several fingers take theirs on top and join their even strips below.
proc mos {type w l nf gate even odd body} {
    global body_net
    set body_net $body
    set single [expr {$nf == 1}]
    set contacts [expr {$single ? "topc 0 botc 1" : "topc 1 botc 0"}]
    lassign [place sky130_fd_pr__$type [list w $w l $l nf $nf m 1 viagl 100 {*}$contacts]] cx cy

    # Take the size from the generator's rules, because implant layers widen some bounding boxes
    set step [expr {$l + 0.29}]
    if {[string match pfet* $type]} {
        lassign {0.835 0.92 0.74 1.1 0.78 0.29 0.265} margin_x margin_y edge far_edge pad ring ring_x
    } else {
        lassign {0.78 0.84 0.685 0.995 0.72 0.235 0.21} margin_x margin_y edge far_edge pad ring ring_x
    }
    set hw [expr {$nf * $step / 2.0 + $margin_x}]
    set hh [expr {$w / 2.0 + $margin_y}]
    set bottom [expr {$cy - $hh}]
    set diff_bottom [expr {$bottom + ($single ? $far_edge : $edge)}]

    # Tap the strips at their lower ends, to keep neighbouring stubs short
    set strip_y [expr {$diff_bottom + 0.17}]
    set column [expr {$cx + $hw + 0.25}]
    set first [expr {$cx - $nf / 2.0 * $step}]

    if {$single} {
        # Take both strips straight down, the gate along the bottom
        set second [expr {$first + $step}]
        via1 $first $strip_y
        stub $even $first $strip_y
        via1 $second $strip_y
        stub $odd $second $strip_y
        set gate_y [expr {$bottom + $pad}]
        rect m1 [expr {$cx - 0.145}] [expr {$gate_y - 0.115}] [expr {$column + 0.14}] [expr {$gate_y + 0.115}]
        via1 $column $gate_y
        stub $gate $column $gate_y
    } else {
        # Join the even strips with a bar below the diffusion
        set bar [expr {$diff_bottom - 0.31}]
        for {set i 0} {$i <= $nf} {incr i 2} {
            set x [expr {$cx + ($i - $nf / 2.0) * $step}]
            rect m1 [expr {$x - 0.115}] $diff_bottom [expr {$x + 0.115}] [expr {$bar - 0.14}]
        }
        set last [expr {$cx + (2 * ($nf / 2) - $nf / 2.0) * $step}]
        rect m1 [expr {$first - 0.115}] [expr {$bar - 0.14}] [expr {$last + 0.115}] [expr {$bar + 0.14}]
        via1 $first $bar
        stub $even $first $bar

        # Join the odd strips on metal2
        set x_odd {}
        for {set i 1} {$i <= $nf} {incr i 2} {
            set x [expr {$cx + ($i - $nf / 2.0) * $step}]
            via1 $x $strip_y
            lappend x_odd $x
        }
        rect m2 [expr {[lindex $x_odd 0] - 0.14}] [expr {$strip_y - 0.16}] [expr {[lindex $x_odd end] + 0.14}] [expr {$strip_y + 0.16}]
        stub $odd [lindex $x_odd 0] $strip_y

        # Join the gate contacts and bring them down beside the device
        set gate_y [expr {$cy + $hh - $pad}]
        set gate_first [expr {$cx + (0.5 - $nf / 2.0) * $step}]
        rect m1 [expr {$gate_first - 0.145}] [expr {$gate_y - 0.115}] [expr {$column + 0.14}] [expr {$gate_y + 0.115}]
        set gate_end [expr {$bottom - 0.3}]
        rect m1 [expr {$column - 0.14}] $gate_y [expr {$column + 0.14}] [expr {$gate_end - 0.16}]
        via1 $column $gate_end
        stub $gate $column $gate_end
    }

    # Tap the guard ring on its left side
    set ring_y [expr {$bottom + $ring + 0.16}]
    via1 [expr {$cx - $hw + $ring_x}] $ring_y
    stub $body [expr {$cx - $hw + $ring_x}] $ring_y
    return [list $cx $cy]
}


# Draw one res_high_po, near terminal on the channel side, both ends onto the channel below,
# or onto the channel above for one that faces up
proc res {w l near far body {face down}} {
    global body_net
    set body_net {}
    lassign [place sky130_fd_pr__res_high_po_0p35 [list w $w l $l viagl 100]] cx cy
    set sign [expr {$face eq "up" ? -1 : 1}]
    set hw 0.95
    set hh [expr {$l / 2.0 + 2.805}]
    set bottom [expr {$cy - $sign * $hh}]
    set near_y [expr {$bottom + $sign * 1.0}]
    set far_y [expr {$cy + $sign * ($hh - 1.0)}]
    via1 $cx $near_y
    stub $near $cx $near_y

    # Bring the far terminal round the right side
    set column [expr {$cx + $hw + 0.25}]
    set far_end [expr {$bottom - $sign * 0.3}]
    rect m1 [expr {$cx - 0.125}] [expr {$far_y - 0.14}] [expr {$column + 0.14}] [expr {$far_y + 0.14}]
    rect m1 [expr {$column - 0.14}] $far_y [expr {$column + 0.14}] [expr {$far_end - $sign * 0.16}]
    via1 $column $far_end
    stub $far $column $far_end

    set ring_y [expr {$bottom + $sign * 0.395}]
    via1 [expr {$cx - $hw + 0.21}] $ring_y
    stub $body [expr {$cx - $hw + 0.21}] $ring_y
    return [list $cx $cy]
}

# Draw one MIM capacitor with its lower left corner at x y, both plates reached on metal4.
# The top plate is taken down at top_x, measured from the capacitor's left edge.
proc cap {w l x y top bottom top_x} {
    global instance_count
    set name c[incr instance_count]
    box 0 0 0 0
    if {$w > 30 || $l > 30} {
        # The generator caps a MIM at 30 um a side, so larger ones are drawn by its own draw procedure
        set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        set parent [cellname list self]
        set child sky130_fd_pr__cap_mim_m3_1_large
        load $child -quiet
        box 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
        load $parent
        box 0 0 0 0
        getcell $child
        identify $name
    } else {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    }
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set values [box values]
    select clear
    set llx [magic::i2u [lindex $values 0]]
    set lly [magic::i2u [lindex $values 1]]
    set urx [magic::i2u [lindex $values 2]]
    set plate_x [expr {$llx + $top_x}]
    rect m4 [expr {$plate_x - 0.5}] [expr {$lly + 1.0}] [expr {$plate_x + 0.5}] [expr {$lly - 1.0}]
    stub $top $plate_x [expr {$lly - 0.5}] m4
    set strip_x [expr {$urx - 0.26}]
    stub $bottom $strip_x [expr {$lly + 1.0}] m4
    return [list $llx $lly $urx]
}

proc label_at {net x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m3
}

# Place one single finger with no guard ring, its own origin at x y, contacted at the
# bottom or the top. The origin is found from the generated cell's own box, because the
# generator's well margins change with the size.
proc finger {type w l x y contact} {
    global instance_count
    set name d[incr instance_count]
    set parent [cellname list self]
    set contacts [expr {$contact eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 viagl 100 guard 0 {*}$contacts
    set def [instance list celldef $name]
    load $def
    select top cell
    set own [lmap value [box values] {magic::i2u $value}]
    load $parent
    select cell $name
    move to [um [expr {$x + [lindex $own 0]}]] [um [expr {$y + [lindex $own 1]}]]
    select clear
}

# Paint a tap strip of n or p type along y from x1 to x2, with its metal1 on top
proc tap_strip {type x1 x2 y} {
    rect ${type}subdiff [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect ${type}subdiffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# Draw a row of single PMOS fingers sharing their diffusion, centred on x with the
# diffusion's lower edge at y, in one well with a tap above. The strips take the nets in
# strips, from the left. Every strip on the body net is joined to the tap, and the tap
# goes up onto the channel above. Gates and the other strips go down onto the current
# channel, and an end strip steps outwards where a gate contact is too near.
proc finger_row {type w l x y gates strips body above} {
    global instance_count
    set step [expr {$l + 0.29}]
    set count [llength $gates]
    set gate_y [expr {$y - 0.32}]
    set top [expr {$y + $w}]
    set tap_y [expr {$top + 0.6}]

    set index 0
    foreach gate $gates {
        set name d[incr instance_count]
        set fx [expr {$x + ($index - ($count - 1) / 2.0) * $step}]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 viagl 100 topc 0 botc 1 guard 0
        select cell $name
        set values [box values]
        set width [magic::i2u [expr {[lindex $values 2] - [lindex $values 0]}]]
        move to [um [expr {$fx - $width / 2.0}]] [um [expr {$y - 0.5}]]
        select clear
        via1 $fx $gate_y
        stub $gate $fx $gate_y
        incr index
    }

    set index 0
    set strip_y [expr {$y + 0.17}]
    foreach net $strips {
        set sx [expr {$x + ($index - $count / 2.0) * $step}]
        if {$net eq $body} {
            rect m1 [expr {$sx - 0.115}] [expr {$top - 0.2}] [expr {$sx + 0.115}] $tap_y
        } else {
            set vx $sx
            if {$step < 0.72 && ($index == 0 || $index == $count)} {
                set vx [expr {$sx + ($index == 0 ? -0.3 : 0.3)}]
                rect m1 $sx [expr {$strip_y - 0.16}] $vx [expr {$strip_y + 0.16}]
            }
            via1 $vx $strip_y
            stub $net $vx $strip_y
            set drain($net) $vx
        }
        incr index
    }

    # Tap the well above the fingers, as wide as the body strips need
    set reach 0.0
    set index 0
    foreach net $strips {
        if {$net eq $body} { set reach [expr {max($reach, abs(($index - $count / 2.0) * $step))}] }
        incr index
    }
    set x1 [expr {$x - $reach - 0.3}]
    set x2 [expr {$x + $reach + 0.3}]
    rect nsubdiff [expr {$x1 - 0.2}] [expr {$tap_y - 0.2}] [expr {$x2 + 0.2}] [expr {$tap_y + 0.2}]
    rect locali [expr {$x1 - 0.08}] [expr {$tap_y - 0.085}] [expr {$x2 + 0.08}] [expr {$tap_y + 0.085}]
    rect nsubdiffcont $x1 [expr {$tap_y - 0.085}] $x2 [expr {$tap_y + 0.085}]
    rect viali $x1 [expr {$tap_y - 0.085}] $x2 [expr {$tap_y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$tap_y - 0.115}] [expr {$x2 + 0.06}] [expr {$tap_y + 0.115}]
    set half [expr {max($count * $step / 2.0 + 0.325, $reach + 0.7)}]
    rect nwell [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$tap_y + 0.4}]
    via1 $x $tap_y
    stub $body $x $tap_y m2 $above
    return [array get drain]
}

# Draw two load resistors in one ring with a grounded dummy between them, hanging from y.
# The loads' far ends go straight up onto the channel above, their near ends and the ring
# down onto the channel below. The dummy keeps the two outputs, which swing in opposite
# directions, from coupling along their length.
proc load_pair {w l left right x y above below} {
    global instance_count
    set name d[incr instance_count]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l nx 3 viagl 100
    select cell $name
    set values [box values]
    set width [magic::i2u [expr {[lindex $values 2] - [lindex $values 0]}]]
    set height [magic::i2u [expr {[lindex $values 3] - [lindex $values 1]}]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height}]]
    select clear
    set cy [expr {$y - $height / 2.0}]
    set hh [expr {$l / 2.0 + 2.805}]
    set top [expr {$cy + $hh - 1.0}]
    set bottom [expr {$cy - $hh + 1.0}]
    foreach net [list $left vss $right] side {-1 0 1} {
        set rx [expr {$x + $side * 0.83}]
        via1 $rx $top
        via1 $rx $bottom
        stub vss $rx $bottom m2 $below
        if {$net eq "vss"} {
            rect m2 [expr {$rx - 0.07}] $bottom [expr {$rx + 0.07}] $top
        } else {
            stub $net $rx $top m2 $above
        }
    }
    via1 [expr {$x - 1.57}] [expr {$cy - $hh + 0.395}]
    stub vss [expr {$x - 1.57}] [expr {$cy - $hh + 0.395}] m2 $below
}

# Comparator

# Drawn once as its own cell, input at x = 0 and the main channel's top at y = 0. The
# preamps stand in columns, pair over loads, with their tails in two rows above. The
# threshold inverter and the arming and output logic follow the fourth preamp, PMOS over
# a channel of their own and NMOS under it.
proc comparator_cell {} {
    global comparator
    set first_w 8
    set first_l 0.5
    set later_w {4 3 3}
    set later_l {0.35 0.35 0.35}
    set units {16 20 20 20}
    set load_l {14 11.2 11.2 14.9}
    set load_w 0.35
    set tail_w 4
    set tail_l 0.5
    set switch_l 0.15
    set switch_parts 2
    set inverter_p {1.5 0.15}
    set inverter_n {1.5 0.15}
    set logic_p 1
    set logic_n 0.5
    set logic_l 0.15
    set output_pull 2
    set output_p 3
    set output_n 1
    set delay_p {0.42 0.5}
    set delay_n {0.42 0.5}
    set buffer_p 1
    set buffer_n 1

    load tdc_comparator -force

    # Main channel. The p side keeps apart from the n side by an empty track, so that each
    # track runs beside nets in phase with its own.
    channel main 0 {{p1 p3} {in p2 p4} {} {ref n2 n4} {n1 n3}}
    set diff_y 0.6
    set tails_y [expr {$diff_y + [tcl::mathfunc::max [expr {$first_w / 2.0}] {*}$later_w] + 1.9}]
    channel tails $tails_y {{x1.tail x2.tail x3.tail x4.tail}}
    set load_top [expr {[channel_bottom main] - 0.3}]
    set load_bottom [expr {$load_top - 5.9 - [tcl::mathfunc::max {*}$load_l]}]
    channel bottom [expr {$load_bottom - 0.3}] {vss}
    use main

    # First pair, its two halves in a common-centroid row, loads beside it
    set pair_x [expr {1.0 + 4 * ($first_l + 0.29) / 2.0 + 0.7}]
    finger_row pfet_01v8_lvt [expr {$first_w / 2.0}] $first_l $pair_x $diff_y {in ref ref in} \
        {n1 x1.tail p1 x1.tail n1} x1.tail tails
    set centers [list $pair_x]
    load_pair $load_w [lindex $load_l 0] n1 p1 [expr {$pair_x + 2.615}] $load_top main bottom
    set x [expr {$pair_x + 5.0}]

    # Later pairs, each over its loads
    foreach stage {{p1 n1 p2 n2} {p2 n2 p3 n3} {p3 n3 p4 n4}} w $later_w l $later_l length [lrange $load_l 1 end] index {2 3 4} {
        lassign $stage inp inn outp outn
        finger_row pfet_01v8_lvt $w $l $x $diff_y [list $inp $inn] [list $outn x$index.tail $outp] x$index.tail tails
        load_pair $load_w $length $outp $outn [expr {$x + 2.015}] $load_top main bottom
        lappend centers $x
        set x [expr {$x + 4.3}]
    }
    set logic_left [expr {$x - 4.3 + 4.5}]

    # Logic channel, its n4 track level with the main channel's. Every NMOS net lies below
    # the PMOS net it faces, so that stubs from above and below never overlap.
    set logic_top [expr {[track_y main n4] + 0.6}]
    channel logic $logic_top {
        {n4 out_n set_p armed_p} {crossed gate_armed armed_q} {out crossed_late armed}
        {out_s set} crossed_n armed_n en_n
    }
    channel supply [expr {$logic_top + 6.04}] {vdd}

    # Threshold inverter, output gate and arming logic in columns, each PMOS over the NMOS
    # that shares its gate, both without guard rings. The NMOS hang just under the second
    # track, so that the crossing path's stubs stay short, and an NMOS net on a deeper track
    # runs down beside its own strip. The supplies are taken from the far ends, vdd to a
    # rail above and vss to the bottom channel. Where the input arrives from the left, the
    # gate contact is taken on the left, so that the input's track stops short of the
    # outputs. Crossing them would couple each output back onto its own input.
    set columns [list \
        [list pfet_01v8 {*}$inverter_p n4 vdd crossed nfet_01v8_lvt {*}$inverter_n vss crossed left] \
        [list pfet_01v8 {*}$delay_p crossed crossed_n vdd nfet_01v8 {*}$delay_n crossed_n vss] \
        [list pfet_01v8 $logic_p $logic_l crossed vdd out_n nfet_01v8 $output_pull $logic_l out_s out_n left] \
        [list pfet_01v8 $output_p $logic_l out_n vdd out nfet_01v8 $output_n $logic_l vss out left] \
        [list pfet_01v8 $logic_p $logic_l gate_armed out_n vdd nfet_01v8 $output_pull $logic_l out_s vss] \
        [list pfet_01v8 $buffer_p $logic_l armed_n gate_armed vdd nfet_01v8 $buffer_n $logic_l gate_armed vss] \
        [list pfet_01v8 {*}$delay_p crossed_n crossed_late vdd nfet_01v8 {*}$delay_n crossed_late vss] \
        [list pfet_01v8 $logic_p $logic_l crossed_late set_p vdd nfet_01v8 $logic_n $logic_l set vss] \
        [list pfet_01v8 $logic_p $logic_l en_n set set_p nfet_01v8 $logic_n $logic_l set vss] \
        [list pfet_01v8 $logic_p $logic_l set armed_q vdd nfet_01v8 $logic_n $logic_l armed_n vss] \
        [list pfet_01v8 $logic_p $logic_l armed armed_n armed_q nfet_01v8 $logic_n $logic_l armed_n vss] \
        [list pfet_01v8 $logic_p $logic_l armed_n armed armed_p nfet_01v8 $logic_n $logic_l armed vss] \
        [list pfet_01v8 $logic_p $logic_l en_n armed_p vdd nfet_01v8 $logic_n $logic_l armed vss]]
    use logic
    set x $logic_left
    set p_bottom [expr {$logic_top + 0.3}]
    set p_top $p_bottom
    set n_bottom 0.0
    set supply_x {}
    set ground_x {}
    foreach column $columns {
        lassign $column ptype pw pl gate peven podd ntype nw nl neven nodd side
        set half [expr {(max($pl, $nl) + 0.29) / 2.0}]
        if {$side eq "left"} {
            set gate_x [expr {$x + 0.13}]
            set cx [expr {$gate_x + 0.48 + $half}]
            set next [expr {$cx + $half + 0.565}]
        } else {
            set cx [expr {$x + $half + 0.115}]
            set gate_x [expr {$cx + $half + 0.48}]
            set next [expr {$gate_x + 0.45}]
        }
        if {$gate eq "n4"} { reach n4 $gate_x main }

        # PMOS on the row
        set step [expr {$pl + 0.29}]
        finger $ptype $pw $pl $cx [expr {$p_bottom + $pw / 2.0 - 0.18}] bottom
        set gate_y [expr {$p_bottom - 0.32}]
        rect m1 [expr {min($cx - 0.145, $gate_x - 0.13)}] [expr {$gate_y - 0.115}] [expr {max($cx + 0.145, $gate_x + 0.13)}] [expr {$gate_y + 0.115}]
        via1 $gate_x $gate_y
        stub $gate $gate_x $gate_y
        foreach net [list $peven $podd] sx [list [expr {$cx - $step / 2.0}] [expr {$cx + $step / 2.0}]] {
            if {$net eq "vdd"} {
                lappend supply_x $sx
                via1 $sx [expr {$p_bottom + $pw - 0.17}]
                stub vdd $sx [expr {$p_bottom + $pw - 0.17}] m2 supply
            } else {
                via1 $sx [expr {$p_bottom + 0.17}]
                stub $net $sx [expr {$p_bottom + 0.17}]
            }
        }
        set p_top [expr {max($p_top, $p_bottom + $pw)}]

        # NMOS under it
        set n_top [expr {$logic_top - 0.6 - 0.64 - 0.8}]
        set step [expr {$nl + 0.29}]
        finger $ntype $nw $nl $cx [expr {$n_top - $nw / 2.0 + 0.155}] top
        set gate_y [expr {$n_top + 0.275}]
        rect m1 [expr {min($cx - 0.145, $gate_x - 0.13)}] [expr {$gate_y - 0.115}] [expr {max($cx + 0.145, $gate_x + 0.13)}] [expr {$gate_y + 0.115}]
        via1 $gate_x $gate_y
        stub $gate $gate_x $gate_y
        foreach net [list $neven $nodd] sx [list [expr {$cx - $step / 2.0}] [expr {$cx + $step / 2.0}]] {
            if {$net eq "vss"} {
                lappend ground_x $sx
                via1 $sx [expr {$n_top - $nw + 0.17}]
                stub vss $sx [expr {$n_top - $nw + 0.17}] m2 bottom
            } else {
                via1 $sx [expr {$n_top - 0.17}]
                stub $net $sx [expr {$n_top - 0.17}]
            }
        }
        set n_bottom [expr {min($n_bottom, $n_top - $nw)}]
        set x $next
    }
    set logic_right $x

    # One well and tap for the PMOS, one tap for the NMOS, each joined to its supply on the
    # line of a supply strip, so that their vias coincide
    set tap_y [expr {$p_top + 0.6}]
    rect nwell [expr {$logic_left - 0.3}] [expr {$p_bottom - 0.7}] [expr {$logic_right + 0.3}] [expr {$tap_y + 0.4}]
    tap_strip n [expr {$logic_left + 0.2}] [expr {$logic_right - 0.2}] $tap_y
    via1 [lindex $supply_x 0] $tap_y
    stub vdd [lindex $supply_x 0] $tap_y m2 supply
    set tap_y [expr {$n_bottom - 0.6}]
    tap_strip p [expr {$logic_left + 0.2}] [expr {$logic_right - 0.2}] $tap_y
    via1 [lindex $ground_x 0] $tap_y
    stub vss [lindex $ground_x 0] $tap_y m2 bottom

    # Tail rows, two preamps a row, each tail beside its power-down switch. A tail is drawn
    # as one finger a unit, as wide as a unit of the bias diode that it mirrors. Eight wide
    # fingers carried 10 to 14% less current, because the kit's models change with width,
    # and pulled every preamp's common mode down by as much. The switch is drawn as single
    # fingers, because the generator staggers the gate contacts of several short fingers.
    set top [expr {$tails_y - 0.3}]
    set rows {}
    foreach name {upper_a upper_b} stages {{1 2} {3 4}} {
        set channel_top [expr {$top + 0.3 + 0.6 + 5 * 0.64 + 0.6}]
        lassign $stages a b
        channel $name $channel_top [list vdd vbc en_n [list x$a.tsw x$b.tsw] x$a.tail x$b.tail]
        use $name
        row 1.0 $channel_top
        set height 5.84
        foreach index $stages {
            set count [lindex $units [expr {$index - 1}]]
            set switch_w [expr {$count / double($switch_parts)}]
            mos pfet_01v8 $tail_w $tail_l $count vbc vdd x$index.tsw vdd
            for {set part 0} {$part < $switch_parts} {incr part} {
                mos pfet_01v8 $switch_w $switch_l 1 en_n x$index.tsw x$index.tail vdd
            }
            set height [expr {max($height, $switch_w + 1.84, $tail_w + 1.84)}]
        }
        set top [expr {$channel_top + $height}]
        lappend rows $name
    }

    # Risers from the tail rows to the pairs' taps
    foreach index {1 2 3 4} center $centers {
        set name [lindex $rows [expr {($index - 1) / 2}]]
        riser x$index.tail [expr {$center + 0.6}] $name tails
    }

    # Join the supplies and the power-down line between rows
    riser vdd 0.4 upper_b upper_a
    riser vbc 1.3 upper_b upper_a
    riser en_n 2.2 upper_b upper_a
    riser en_n [expr {$logic_right + 0.5}] upper_a logic
    riser vdd [expr {$logic_right + 1.4}] upper_a supply

    # Ports at the input edge
    foreach {net name} {in main ref main vdd upper_a vbc upper_a en_n upper_a vss bottom} {
        reach $net 0 $name
    }
    set extent [draw_channels]

    select top cell
    set values [box values]
    dict set comparator bbox [lmap value $values {magic::i2u $value}]
    dict set comparator out_x [lindex [dict get $extent {logic out}] 0]
    foreach {net name} {in main ref main vdd upper_a vbc upper_a en_n upper_a vss bottom out logic} {
        dict set comparator $net [track_y $name $net]
    }
    load tdc_slice
}

# Place a comparator with its input edge at x, mirrored for one that faces left
proc comparator {name x face} {
    global comparator
    lassign [dict get $comparator bbox] cell_llx cell_lly cell_urx
    box 0 0 0 0
    getcell tdc_comparator
    identify $name
    select cell $name
    if {$face eq "left"} {
        sideways
        move to [um [expr {$x - $cell_urx}]] [um $cell_lly]
    } else {
        move to [um [expr {$x + $cell_llx}]] [um $cell_lly]
    }
    select clear
}

# Charge source and cascode, source fingers between dummies
proc charge_path {x y} {
    set source_w 10
    set source_l 2
    set source_units 16
    set cascode_w 10
    set cascode_l 0.5
    set cascode_units 4

    use charge
    row $x $y
    mos pfet_01v8 $source_w $source_l 1 vdd vdd vdd vdd
    mos pfet_01v8 $source_w $source_l $source_units vbp vdd src vdd
    mos pfet_01v8 $source_w $source_l 1 vdd vdd vdd vdd
    mos pfet_01v8 $cascode_w $cascode_l $cascode_units vbpc src steer vdd
}

# Steering, hold selection and reset switches centred on x, the dump follower's PMOS to
# their left and its NMOS to their right, so that both ramp tracks run the same length
proc switches {x y} {
    global cursor
    set steer_w 4
    set dump_w 4
    set reset_w 2
    set hold_w 0.42
    set switch_l 0.15
    set follower_tail {4 0.5 2}
    set follower_pair {2 0.5}
    set follower_mirror {4 2}
    set follower_sink {16 0.15 4}
    set nulling_res {0.35 2}
    set half_span 9.6

    use core
    row [expr {$x - $half_span}] $y
    mos nfet_01v8 $reset_w $switch_l 1 reset_a capa vss vss
    mos nfet_01v8 $steer_w $switch_l 1 steer_a capa steer vss
    mos nfet_01v8 $hold_w $switch_l 1 last_a capa held vss
    mos nfet_01v8 $dump_w $switch_l 1 dump_gate dump steer vss
    mos nfet_01v8 $hold_w $switch_l 1 last_b capb held vss
    mos nfet_01v8 $steer_w $switch_l 1 steer_b capb steer vss
    mos nfet_01v8 $reset_w $switch_l 1 reset_b capb vss vss
    if {$cursor > $x + $half_span + 0.6} { error "switches overrun their span" }

    # Follower PMOS, drawn leftwards from the switches
    lassign $follower_tail w l units
    row [expr {$x - $half_span - 14.0}] $y
    mos pfet_01v8 $w $l $units vbc vdd ftail vdd
    mos pfet_01v8 $w $l $units vbc vdd dump vdd
    mos pfet_01v8_lvt {*}$follower_pair 1 held ftail fout vdd
    mos pfet_01v8_lvt {*}$follower_pair 1 dump ftail fmir vdd
    if {$cursor > $x - $half_span} { error "follower overruns the switches" }

    # Follower NMOS, the sink split into single fingers for the generator's short-finger contacts
    row [expr {$x + $half_span + 0.6}] $y
    mos nfet_01v8_lvt {*}$follower_mirror 1 fmir vss fmir vss
    mos nfet_01v8_lvt {*}$follower_mirror 1 fmir vss fout vss
    lassign $follower_sink w l parts
    for {set part 0} {$part < $parts} {incr part} {
        mos nfet_01v8_lvt [expr {$w / double($parts)}] $l 1 fout vss dump vss
    }
    res {*}$nulling_res fout fcomp vss
    return $cursor
}

# Switch gates and comparator sleep inverters in two rows, each over a channel of its own
proc gate_logic {x y lower_y} {
    global cursor
    set invert_p 4
    set invert_n 2
    set unit_p 2
    set unit_n 1
    set run_p 0.84
    set stack_p 3
    set dump_n 2
    set steer_half_p 3
    set steer_n 3
    set min_n 0.5
    set reset_p 2
    set reset_steer_p 1
    set release_n 1
    set small_n 0.42
    set latch_p 0.84
    set last_p 2
    set last_n 3
    set hold_p 1.26
    set logic_l 0.15
    set filter_res {0.35 18}

    set upper [list \
        [list pfet_01v8 $unit_p $logic_l wakea sleep_a vdd] \
        [list nfet_01v8 $unit_n $logic_l wakea sleep_a vss] \
        [list pfet_01v8 $invert_p $logic_l sela sela_n vdd] \
        [list nfet_01v8 $invert_n $logic_l sela sela_n vss] \
        [list pfet_01v8 $steer_half_p $logic_l dump_on steer_a_p vdd] \
        [list pfet_01v8 $steer_half_p $logic_l dump_on steer_a_p vdd] \
        [list pfet_01v8 $steer_half_p $logic_l sela_n steer_a_p steer_a_q] \
        [list pfet_01v8 $steer_half_p $logic_l sela_n steer_a_p steer_a_q] \
        [list pfet_01v8 $steer_half_p $logic_l steer_b steer_a steer_a_q] \
        [list pfet_01v8 $steer_half_p $logic_l steer_b steer_a steer_a_q] \
        [list nfet_01v8 $steer_n $logic_l dump_on steer_a vss] \
        [list nfet_01v8 $steer_n $logic_l sela_n steer_a vss] \
        [list nfet_01v8 $min_n $logic_l steer_b steer_a vss] \
        [list pfet_01v8 $invert_p $logic_l run dump_on vdd] \
        [list nfet_01v8 $invert_n $logic_l run dump_on vss] \
        [list pfet_01v8 $run_p $logic_l dump_on run_d vdd] \
        [list nfet_01v8 $unit_n $logic_l dump_on run_d vss] \
        [list pfet_01v8 $latch_p $logic_l wakea vdd both_p] \
        [list pfet_01v8 $latch_p $logic_l wakeb both_p both_asleep] \
        [list nfet_01v8 $small_n $logic_l wakea both_asleep vss] \
        [list nfet_01v8 $small_n $logic_l wakeb vss both_asleep] \
        [list pfet_01v8 $hold_p $logic_l steer_b vdd hold_a_p] \
        [list pfet_01v8 $hold_p $logic_l hold_b hold_a_p hold_a] \
        [list nfet_01v8 $last_n $logic_l steer_b hold_a vss] \
        [list nfet_01v8 $small_n $logic_l hold_b vss hold_a] \
        [list pfet_01v8 $last_p $logic_l steer_a vdd hold_b_p] \
        [list pfet_01v8 $last_p $logic_l both_asleep hold_b_p hold_b_q] \
        [list pfet_01v8 $last_p $logic_l hold_a hold_b_q hold_b] \
        [list nfet_01v8 $last_n $logic_l steer_a hold_b vss] \
        [list nfet_01v8 $small_n $logic_l both_asleep vss hold_b] \
        [list nfet_01v8 $small_n $logic_l hold_a hold_b vss] \
        [list pfet_01v8 $latch_p $logic_l hold_b last_a vdd] \
        [list nfet_01v8 $small_n $logic_l hold_b last_a vss] \
        [list pfet_01v8 $latch_p $logic_l hold_a last_b vdd] \
        [list nfet_01v8 $small_n $logic_l hold_a last_b vss]]

    set lower [list \
        [list pfet_01v8 $stack_p $logic_l run_d vdd dump_gate_p] \
        [list pfet_01v8 $stack_p $logic_l steer_a dump_gate_p dump_gate_q] \
        [list pfet_01v8 $stack_p $logic_l steer_b dump_gate_q dump_gate] \
        [list nfet_01v8 $dump_n $logic_l run_d dump_gate vss] \
        [list nfet_01v8 $min_n $logic_l steer_a dump_gate vss] \
        [list nfet_01v8 $min_n $logic_l steer_b dump_gate vss] \
        [list pfet_01v8 $steer_half_p $logic_l dump_on steer_b_p vdd] \
        [list pfet_01v8 $steer_half_p $logic_l dump_on steer_b_p vdd] \
        [list pfet_01v8 $steer_half_p $logic_l selb_n steer_b_p steer_b_q] \
        [list pfet_01v8 $steer_half_p $logic_l selb_n steer_b_p steer_b_q] \
        [list pfet_01v8 $steer_half_p $logic_l steer_a steer_b steer_b_q] \
        [list pfet_01v8 $steer_half_p $logic_l steer_a steer_b steer_b_q] \
        [list nfet_01v8 $steer_n $logic_l dump_on steer_b vss] \
        [list nfet_01v8 $steer_n $logic_l selb_n steer_b vss] \
        [list nfet_01v8 $min_n $logic_l steer_a steer_b vss] \
        [list pfet_01v8 $reset_p $logic_l wakea vdd reset_a_p] \
        [list pfet_01v8 $reset_p $logic_l last_a reset_a_p reset_a_q] \
        [list pfet_01v8 $reset_p $logic_l wakeb reset_a_q reset_a_p] \
        [list pfet_01v8 $reset_steer_p $logic_l steer_a reset_a_q reset_a] \
        [list nfet_01v8 $release_n $logic_l wakea reset_a vss] \
        [list nfet_01v8 $small_n $logic_l steer_a vss reset_a] \
        [list nfet_01v8 $small_n $logic_l last_a reset_a reset_a_n] \
        [list nfet_01v8 $small_n $logic_l wakeb reset_a_n vss] \
        [list pfet_01v8 $reset_p $logic_l wakeb vdd reset_b_p] \
        [list pfet_01v8 $reset_p $logic_l last_b reset_b_p reset_b_q] \
        [list pfet_01v8 $reset_p $logic_l wakea reset_b_q reset_b_p] \
        [list pfet_01v8 $reset_steer_p $logic_l steer_b reset_b_q reset_b] \
        [list nfet_01v8 $release_n $logic_l wakeb reset_b vss] \
        [list nfet_01v8 $small_n $logic_l steer_b vss reset_b] \
        [list nfet_01v8 $small_n $logic_l last_b reset_b reset_b_n] \
        [list nfet_01v8 $small_n $logic_l wakea reset_b_n vss] \
        [list pfet_01v8 $invert_p $logic_l selb selb_n vdd] \
        [list nfet_01v8 $invert_n $logic_l selb selb_n vss] \
        [list pfet_01v8 $unit_p $logic_l wakeb sleep_b vdd] \
        [list nfet_01v8 $unit_n $logic_l wakeb sleep_b vss]]

    set right $x
    foreach name {logic logic_b} devices [list $upper $lower] base [list $y $lower_y] {
        use $name
        row $x $base
        foreach device $devices {
            lassign $device type w l gate even odd
            set body [expr {[string match pfet* $type] ? "vdd" : "vss"}]
            mos $type $w $l 1 $gate $even $odd $body
        }
        set right [expr {max($right, $cursor)}]
    }

    # Filter resistor hanging under the lower row's channel
    row [expr {$x - 3.0}] [expr {[channel_bottom logic_b] - 1.0}] top
    res {*}$filter_res vth vthf vss up
    return $right
}

# Build the slice

set ports {vdd vss vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb}
load tdc_slice -force
comparator_cell

# Switches and follower over the core channel, its ramp tracks level with the comparators'
# inputs. The threshold keeps to the far side of the channel, away from the ramps, and is
# lifted to the comparators' reference level only at their edges.
channel core 0 {
    steer {capa capb} {} {} dump vss dump_gate steer_a steer_b reset_a reset_b last_a last_b
    held vdd vbc ftail fout fmir fcomp vthf
}
set core_right [switches 0.0 0]

# Charge path above the switches
set charge_top 11.0
channel charge $charge_top {src vbp vbpc vdd steer}
charge_path -26.0 $charge_top

# Gate logic under the core channel, in two rows
set logic_top [expr {[channel_bottom core] - 6.5}]
channel logic $logic_top {
    vdd vss vbc wakea {sleep_a both_p} sela sela_n steer_a_p steer_a_q steer_a steer_b dump_on
    run run_d wakeb both_asleep {hold_a_p hold_b_p} hold_b_q hold_a hold_b last_a last_b
}
set lower_top [expr {[channel_bottom logic] - 6.5}]
channel logic_b $lower_top {
    vdd vss dump_gate_p dump_gate_q dump_gate run_d steer_b_p steer_b_q steer_a steer_b dump_on
    {reset_a_n reset_b_n sleep_b} {reset_a_p reset_b_p} {reset_a_q reset_b_q} reset_a reset_b
    selb selb_n wakeb wakea last_a last_b vth vthf
}
set logic_right [gate_logic -28.0 $logic_top $lower_top]

# Join the channels
riser steer 0.0 charge core
riser vdd -27.0 charge core
foreach {net x} {vss -20 vdd -18 steer_a -16 steer_b -14 last_a -8 last_b -7 vbc -6} {
    riser $net $x core logic
}
foreach {net x} {vss -21 vdd -19 steer_a -17 steer_b -15 dump_on -13 run_d -11 last_a -10 last_b -9 wakea -5 wakeb -3} {
    riser $net $x logic logic_b
}
foreach {net x} {reset_a -12 reset_b -4 vthf 0 dump_gate 2} {
    riser $net $x logic_b core
}

# Comparators either side of the core
set half [expr {max(30.0, $core_right, $logic_right) + 5.5}]
comparator xcmpa [expr {-$half}] left
comparator xcmpb $half right

# Ramp capacitors side by side above the core, the reservoir below it, the follower's
# Miller capacitor at the end of the charge row
set ramp_c {22 22}
set reservoir_c {32 32}
set miller_c {5 5}
set border 1.86
lassign $ramp_c w l
set ramp_base [expr {$charge_top + 14.0}]
use core
cap $w $l [expr {-1.5 - $w - $border}] $ramp_base capa vss 2.86
cap $w $l 1.5 $ramp_base capb vss [expr {$w - 1.0}]
lassign $miller_c w l
cap $w $l [expr {$half - 13.0}] $charge_top fcomp dump [expr {$w / 2.0}]
lassign $reservoir_c w l
use logic_b
cap $w $l [expr {-($w + $border) / 2.0}] [expr {[channel_bottom logic_b] - 3.0 - $l - $border}] vthf vss [expr {$w / 2.0}]

# Join the core to each comparator's input edge
use core
reach capa [expr {-$half}]
reach capb $half
strap vthf [expr {4.6 - $half}] [dict get $comparator ref] [expr {-$half}]
strap vthf [expr {$half - 4.6}] [dict get $comparator ref] $half
use logic
foreach {edge sleep side name} [list [expr {-$half}] sleep_a -1 logic $half sleep_b 1 logic_b] {
    set x [expr {$edge - $side * 1.0}]
    strap vss $x [dict get $comparator vss] $edge logic
    strap vdd [expr {$x - $side * 0.9}] [dict get $comparator vdd] $edge logic
    strap vbc [expr {$x - $side * 1.8}] [dict get $comparator vbc] $edge logic
    strap $sleep [expr {$x - $side * 2.7}] [dict get $comparator en_n] $edge $name
}
set extent [draw_channels]

# Label the ports on their tracks, and the comparator outputs at their drivers
foreach net $ports {
    if {$net in {outa outb}} {
        set x [dict get $comparator out_x]
        set x [expr {$net eq "outa" ? -$half - $x : $half + $x}]
        set y [dict get $comparator out]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    } else {
        foreach name {core charge logic logic_b} {
            if {[dict exists $extent [list $name $net]]} break
        }
        set x [expr {[lindex [dict get $extent [list $name $net]] 0] - 0.1}]
        set y [track_y $name $net]
    }
    label_at $net $x $y
    port make
}

puts "tdc_slice: writing $out"
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt
