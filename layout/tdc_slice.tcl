# tdc_slice layout

snap internal
set out build/layout/tdc_slice.gds

set well_gap 1.4
set gap 0.6
set last_well 0
set pitch 0.64
set tracks 21
set cursor 0.0
set channel_top 0.0
set shared {{capa capb} vss vthf {sleep_a sleep_b} vbc vdd}
set reserved {}
set stubs {}
set track_index [dict create]
set next_track 0
set instance_count 0
set row_height 0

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

# Channel tracks

# Every device sits in one row above a channel of metal3 tracks, and each terminal drops
# a metal2 stub onto its own net's track. A scope's own nets take tracks from the top of
# the channel, nearest the devices, and the scope hands them back when it ends. Nets
# shared between scopes hold the bottom tracks, and nets that never meet in x, such as
# capa and capb, share one.
proc track {net} {
    global track_index next_track tracks shared reserved
    set index 0
    foreach names $shared {
        if {$net in $names} { return [expr {$tracks - [llength $shared] + $index}] }
        incr index
    }
    if {![dict exists $track_index $net]} {
        while {$next_track in $reserved} { incr next_track }
        if {$next_track >= $tracks - [llength $shared]} { error "channel is full at net $net" }
        dict set track_index $net $next_track
        incr next_track
    }
    return [dict get $track_index $net]
}

proc track_y {net} {
    global channel_top pitch
    return [expr {$channel_top - 0.6 - [track $net] * $pitch}]
}

# Give nets their tracks in this order, ahead of the devices that use them
proc declare {nets} { foreach net $nets { track $net } }

# Give nets the lowest local tracks, which the scope's inner scopes then step over
proc declare_low {nets} {
    global track_index tracks shared reserved
    set index [expr {$tracks - [llength $shared] - [llength $nets]}]
    foreach net $nets {
        dict set track_index $net $index
        lappend reserved $index
        incr index
    }
}

proc scope {body} {
    global next_track reserved
    set saved [list $next_track $reserved]
    uplevel 1 $body
    lassign $saved next_track reserved
}

proc stub {net x y {layer m2}} {
    global stubs
    track $net
    lappend stubs [list $net $layer $x $y]
}

# Device placement

proc place {cell_type params} {
    global cursor gap well_gap last_well channel_top instance_count row_height
    set name d[incr instance_count]

    # Keep neighbouring n-wells apart
    set well [string match *pfet* $cell_type]
    if {$well && $last_well} { set cursor [expr {$cursor + $well_gap - $gap}] }
    set last_well $well

    box 0 0 0 0
    magic::gencell sky130::$cell_type $name {*}$params
    select cell $name
    set width [magic::i2u [expr {[lindex [box values] 2] - [lindex [box values] 0]}]]
    set height [magic::i2u [expr {[lindex [box values] 3] - [lindex [box values] 1]}]]
    move to [um $cursor] [um $channel_top]
    select cell $name
    set values [box values]
    set cursor [expr {$cursor + $width + $gap}]
    set row_height [expr {max($row_height, $height)}]
    select clear
    return [list [expr {[magic::i2u [expr {[lindex $values 0] + [lindex $values 2]}]] / 2.0}] \
                 [expr {[magic::i2u [expr {[lindex $values 1] + [lindex $values 3]}]] / 2.0}]]
}

# Draw one transistor and drop its gate, even strips, odd strips and guard ring into the
# channel below. A single finger takes its gate contact at the bottom, nearest the
# channel; several fingers take theirs on top and join their even strips below.
proc mos {type w l nf gate even odd body} {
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
}

# Draw one res_high_po, near terminal at the bottom
proc res {w l near far body} {
    lassign [place sky130_fd_pr__res_high_po_0p35 [list w $w l $l viagl 100]] cx cy
    set hw 0.95
    set hh [expr {$l / 2.0 + 2.805}]
    set bottom [expr {$cy - $hh}]
    set near_y [expr {$bottom + 1.0}]
    set far_y [expr {$cy + $hh - 1.0}]
    via1 $cx $near_y
    stub $near $cx $near_y

    # Bring the far terminal round the right side
    set column [expr {$cx + $hw + 0.25}]
    set far_end [expr {$bottom - 0.3}]
    rect m1 [expr {$cx - 0.125}] [expr {$far_y - 0.14}] [expr {$column + 0.14}] [expr {$far_y + 0.14}]
    rect m1 [expr {$column - 0.14}] $far_y [expr {$column + 0.14}] [expr {$far_end - 0.16}]
    via1 $column $far_end
    stub $far $column $far_end

    set ring_y [expr {$bottom + 0.395}]
    via1 [expr {$cx - $hw + 0.21}] $ring_y
    stub $body [expr {$cx - $hw + 0.21}] $ring_y
}

# Draw one MIM capacitor with its lower left corner at x y, both plates reached on metal4
proc cap {w l x y top bottom} {
    global instance_count
    set name c[incr instance_count]
    box 0 0 0 0
    if {$w > 30 || $l > 30} {
        # The generator caps a MIM at 30 um a side, so larger ones are drawn by its own draw procedure
        set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        set child sky130_fd_pr__cap_mim_m3_1_large
        load $child -quiet
        box 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
        load tdc_slice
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
    set plate_x [expr {$llx + 0.2 + $w / 2.0}]
    rect m4 [expr {$plate_x - 0.5}] [expr {$lly + 1.0}] [expr {$plate_x + 0.5}] [expr {$lly - 1.0}]
    stub $top $plate_x [expr {$lly - 0.5}] m4
    set strip_x [expr {$urx - 0.26}]
    stub $bottom $strip_x [expr {$lly + 1.0}] m4
}

# Draw every stub down to its track, then the tracks themselves
proc route {} {
    global stubs
    set extent [dict create]
    foreach item $stubs {
        lassign $item net layer x y
        set ty [track_y $net]
        if {$layer eq "m2"} {
            # Draw stubs at minimum width, because neighbouring stubs run side by side
            rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [expr {$ty - 0.2}]
            via2 $x $ty
        } else {
            rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$ty - 0.3}]
            via3 $x $ty
        }
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    dict for {net span} $extent {
        lassign $span low high
        set ty [track_y $net]

        # Keep a one-stub track above the metal3 minimum area
        if {$high - $low < 0.4} { set high [expr {$low + 0.4}] }
        rect m3 [expr {$low - 0.3}] [expr {$ty - 0.17}] [expr {$high + 0.3}] [expr {$ty + 0.17}]
    }
    return $extent
}

# Preamp input pair and loads. A first stage splits its pair into a common-centroid
# row between dummies.
proc preamp_signal {prefix inp inn outp outn pair_w pair_l first reverse} {
    set load_w 0.35
    set load_l 14

    set tail $prefix.tail
    if {$first} {
        set finger_w [expr {$pair_w / 2.0}]
        set gates [list $tail $inp $inn $inn $inp $tail]
        set drains [list $tail $outn $outp $outp $outn $tail]
    } else {
        set finger_w $pair_w
        set gates [list $inp $inn]
        set drains [list $outn $outp]
    }
    set devices {}
    foreach gate $gates drain $drains {
        lappend devices [list mos pfet_01v8_lvt $finger_w $pair_l 1 $gate $tail $drain $tail]
    }
    lappend devices [list res $load_w $load_l $outn vss vss] [list res $load_w $load_l $outp vss vss]
    if {$reverse} { set devices [lreverse $devices] }
    foreach device $devices { {*}$device }
}

# Preamp tail and power-down switch
proc preamp_bias {prefix en_n} {
    set tail_w 4
    set tail_l 0.5
    set tail_units 16
    set switch_w 16
    set switch_l 0.15

    scope {
        set tsw $prefix.tsw
        mos pfet_01v8 $switch_w $switch_l 1 $en_n $tsw $prefix.tail vdd
        mos pfet_01v8 $tail_w $tail_l $tail_units vbc vdd $tsw vdd
    }
}

# Comparator, first preamp nearest the core
proc comparator {prefix in ref en_n out first_side} {
    set first_w 8
    set first_l 0.5
    set later_w 4
    set later_l 0.35
    set inverter_p {0.5 0.35}
    set inverter_n {3 0.15}
    set logic_p 1
    set logic_n 0.5
    set logic_l 0.15
    set output_pull {2 0.15}
    set output_p 3
    set output_n 1

    scope {
        foreach net {p1 n1 p2 n2 p3 n3 p4 n4 crossed set set_p armed armed_p armed_n armed_q out_n out_s} {
            set $net $prefix.$net
        }
        set chain [list \
            [list $prefix.x1 $in $ref $p1 $n1 $first_w $first_l 1] \
            [list $prefix.x2 $p1 $n1 $p2 $n2 $later_w $later_l 0] \
            [list $prefix.x3 $p2 $n2 $p3 $n3 $later_w $later_l 0] \
            [list $prefix.x4 $p3 $n3 $p4 $n4 $later_w $later_l 0]]

        # Order the logic along the crossing path, inverter first
        set logic [list \
            [list nfet_01v8_lvt {*}$inverter_n $n4 $crossed vss vss] \
            [list pfet_01v8_lvt {*}$inverter_p $n4 $crossed vdd vdd] \
            [list nfet_01v8 $logic_n $logic_l $crossed $set vss vss] \
            [list pfet_01v8 $logic_p $logic_l $crossed $set_p vdd vdd] \
            [list pfet_01v8 $logic_p $logic_l $crossed $out_n vdd vdd] \
            [list nfet_01v8 {*}$output_pull $crossed $out_n $out_s vss] \
            [list nfet_01v8 {*}$output_pull $armed $out_s vss vss] \
            [list pfet_01v8 $logic_p $logic_l $armed $out_n vdd vdd] \
            [list nfet_01v8 $output_n $logic_l $out_n $out vss vss] \
            [list pfet_01v8 $output_p $logic_l $out_n $out vdd vdd] \
            [list pfet_01v8 $logic_p $logic_l $en_n $set $set_p vdd] \
            [list nfet_01v8 $logic_n $logic_l $en_n $set vss vss] \
            [list nfet_01v8 $logic_n $logic_l $set $armed_n vss vss] \
            [list pfet_01v8 $logic_p $logic_l $set $armed_q vdd vdd] \
            [list pfet_01v8 $logic_p $logic_l $armed $armed_n $armed_q vdd] \
            [list nfet_01v8 $logic_n $logic_l $armed $armed_n vss vss] \
            [list nfet_01v8 $logic_n $logic_l $armed_n $armed vss vss] \
            [list pfet_01v8 $logic_p $logic_l $armed_n $armed $armed_p vdd] \
            [list pfet_01v8 $logic_p $logic_l $en_n $armed_p vdd vdd] \
            [list nfet_01v8 $logic_n $logic_l $en_n $armed vss vss]]

        # Run the signal path from the core outwards, pairs and loads first, then the
        # logic, then the preamp tails, which carry no signal and can take the long wires.
        # Only n4 and the tails pass between these groups; the rest reuse their tracks.
        declare [list $n4]
        declare_low [list $prefix.x1.tail $prefix.x2.tail $prefix.x3.tail $prefix.x4.tail]
        set reverse [expr {$first_side eq "right"}]
        set critical [list $crossed $out_n $out_s $out]
        set blocks [list [list signal_chain $prefix $chain $reverse] [list logic_row $logic $critical $reverse]]
        foreach stage [lreverse $chain] { lappend blocks [list preamp_bias [lindex $stage 0] $en_n] }
        if {$reverse} { set blocks [lreverse $blocks] }
        foreach block $blocks { {*}$block }
    }
}

# Preamp pairs and loads in signal order
proc signal_chain {prefix chain reverse} {
    scope {
        # Keep the two outputs of a stage on tracks apart, because their coupling acts twice
        declare [list $prefix.p1 $prefix.p3 $prefix.n1 $prefix.n3 $prefix.p2 $prefix.p4 $prefix.n2]
        if {$reverse} { set chain [lreverse $chain] }
        foreach stage $chain { preamp_signal {*}$stage $reverse }
    }
}

# Comparator output logic, critical nets on the upper tracks whichever way the row runs
proc logic_row {devices critical reverse} {
    if {$reverse} { set devices [lreverse $devices] }
    scope {
        declare $critical
        foreach device $devices {
            lassign $device type w l gate even odd body
            mos $type $w $l 1 $gate $even $odd $body
        }
    }
}

# Charge source and cascode, source fingers between dummies
proc charge_path {} {
    set source_w 10
    set source_l 1
    set source_units 8
    set cascode_w 10
    set cascode_l 0.5
    set cascode_units 4

    scope {
        mos pfet_01v8 $source_w $source_l 1 vdd vdd vdd vdd
        mos pfet_01v8 $source_w $source_l $source_units vbp vdd src vdd
        mos pfet_01v8 $source_w $source_l 1 vdd vdd vdd vdd
        mos pfet_01v8 $cascode_w $cascode_l $cascode_units vbpc src steer vdd
    }
}

# Steering, dump and reset switches for one side or the dump node
proc steering {side} {
    set steer_w 4
    set dump_w 2
    set reset_w 2
    set switch_l 0.15
    set dump_res {0.35 4.1}

    switch $side {
        a {
            mos nfet_01v8 $reset_w $switch_l 1 reset_a capa vss vss
            mos nfet_01v8 $steer_w $switch_l 1 steer_a capa steer vss
        }
        dump {
            mos nfet_01v8 $dump_w $switch_l 1 dump_on dump steer vss
            res {*}$dump_res dump vss vss
        }
        b {
            mos nfet_01v8 $steer_w $switch_l 1 steer_b capb steer vss
            mos nfet_01v8 $reset_w $switch_l 1 reset_b capb vss vss
        }
    }
}

# Threshold filter resistor
proc filter {} {
    set filter_res {0.35 18}
    res {*}$filter_res vth vthf vss
}

# Switch gates and comparator sleep inverters
proc gate_logic {} {
    set logic_p 2
    set logic_n 1
    set logic_l 0.15

    scope {
        foreach {input output} {run dump_on sela reset_a selb reset_b wakea sleep_a wakeb sleep_b} {
            mos pfet_01v8 $logic_p $logic_l 1 $input $output vdd vdd
            mos nfet_01v8 $logic_n $logic_l 1 $input $output vss vss
        }
        foreach side {a b} {
            mos pfet_01v8 $logic_p $logic_l 1 dump_on steer_${side}_p vdd vdd
            mos pfet_01v8 $logic_p $logic_l 1 reset_$side steer_$side steer_${side}_p vdd
            mos nfet_01v8 $logic_n $logic_l 1 dump_on steer_$side vss vss
            mos nfet_01v8 $logic_n $logic_l 1 reset_$side steer_$side vss vss
        }
    }
}

# Ramp capacitors side by side, and the threshold reservoir well apart from them
proc capacitors {center base} {
    set ramp_c {22 22}
    set reservoir_c {32 32}
    set spacing 3
    set reservoir_offset 40
    set border 1.86

    lassign $ramp_c w l
    cap $w $l [expr {$center - $spacing / 2.0 - $w - $border}] $base capa vss
    cap $w $l [expr {$center + $spacing / 2.0}] $base capb vss
    set ramp_left [expr {$center - $spacing / 2.0 - $w - $border}]
    lassign $reservoir_c w l
    cap $w $l [expr {$ramp_left - $reservoir_offset - $w - $border}] $base vthf vss
}

# Build the slice

set ports {vdd vss vbp vbpc vbc vth run sela selb wakea wakeb capa capb outa outb}
load tdc_slice -force

comparator cmpa capa vthf sleep_a outa right
scope {
    declare {steer dump_on reset_a reset_b steer_a steer_b}
    steering a
    filter
    set core_left $cursor
    charge_path
    steering dump
    gate_logic
    set core_right $cursor
    steering b
}
comparator cmpb capb vthf sleep_b outb left

capacitors [expr {($core_left + $core_right) / 2.0}] [expr {$channel_top + $row_height + 3.0}]
set extent [route]

# Label the ports on their tracks
foreach net $ports {
    set ty [track_y $net]
    set x [expr {[lindex [dict get $extent $net] 0] - 0.1}]
    box [um [expr {$x - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ty + 0.1}]]
    label $net c m3
    port make
}

puts "tdc_slice: [llength $stubs] stubs on $tracks tracks, writing $out"
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt
