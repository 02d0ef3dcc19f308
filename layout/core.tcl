# Core layout: preamplifier and post-amplifier

# Device rows stand between routing channels. Every source and drain strip drops
# on Metal2 into the channel below its row, every gate bar rises into the channel
# above, and each net runs on one Metal3 track a channel. Metal4 trunks join a
# net's tracks in different channels. Net names follow the schematics.

units microns
snap internal

set track_pitch 0.8
set track_width 0.4
set supply_width 2.0
set device_gap 0.7
set channel_margin 0.4
set supplies {vdd vss}

array set placed {}
array set row_devices {}
set rows {}
set cells {}

proc nmos {row name w l nf nets} { add_device $row [list $name nmos $w $l $nf $nets] }
proc pmos {row name w l nf nets} { add_device $row [list $name pmos $w $l $nf $nets] }
proc res {row name kind w l nets} { add_device $row [list $name $kind $w $l 1 $nets] }
proc gap {row width} { add_device $row [list gap gap $width 0 0 {}] }

# where the next device of a row would start
proc row_end {row} {
    global row_devices device_gap
    set end 0.0
    if {[info exists row_devices($row)]} {
        foreach spec $row_devices($row) {
            lassign $spec name kind w l nf
            set finger [expr {$kind in {nmos pmos} ? double($w) / $nf : $w}]
            set width [lindex [extent $kind $finger $l $nf] 0]
            set end [expr {$end + $width + ($kind eq "gap" ? 0 : $device_gap)}]
        }
    }
    return $end
}

# pad a row with a gap so that its next device starts at x
proc align {row x} {
    set end [row_end $row]
    if {$x > $end} { gap $row [expr {$x - $end}] }
}
# a long resistor as segments in series, joined alternately at the bottom and
# the top; the last one takes what the 10 nm grid leaves over, and a mirrored
# chain starts at its bottom end
set mirror_chains 0
proc res_chain {row name kind w l segments nets} {
    global mirror_chains
    lassign $nets top bottom
    set upper $top
    set piece [expr {floor($l * 100.0 / $segments) / 100.0}]
    set chain {}
    for {set index 1} {$index <= $segments} {incr index} {
        set join [expr {$index == $segments ? $bottom : "${name}_$index"}]
        set length [expr {$index == $segments ? round(($l - ($segments - 1) * $piece) * 100) / 100.0 : $piece}]
        if {$index % 2} {
            lappend chain [list ${name}_$index $length [list $upper $join]]
        } else {
            lappend chain [list ${name}_$index $length [list $join $upper]]
        }
        set upper $join
    }
    if {$mirror_chains} { set chain [lreverse $chain] }
    foreach segment $chain {
        lassign $segment instance length ends
        res $row $instance $kind $w $length $ends
    }
}

proc cap {name w l nets} { global caps; lappend caps [list $name $w $l $nets] }
# start the next capacitor at x or further right
proc cap_align {x} { global caps; lappend caps [list align $x 0 {}] }
set caps {}
set critical_nets {}

proc add_device {row spec} {
    global row_devices rows
    if {[lsearch $rows $row] < 0} { lappend rows $row }
    lappend row_devices($row) $spec
}

# take sizes and terminals from the generators' own geometry
proc extent {kind w l nf} {
    set pitch [expr {$l + 0.38}]
    switch $kind {
        nmos  { return [list [expr {0.3 + $nf * $pitch}] [expr {$w + 0.55}]] }
        pmos  { return [list [expr {0.92 + $nf * $pitch}] [expr {$w + 0.68}]] }
        rsil  { return [list [expr {$w + 0.36}] [expr {$l + 1.06}]] }
        rppd - rhigh { return [list [expr {$w + 0.4}] [expr {$l + 1.22}]] }
        gap   { return [list $w 0] }
    }
}

# terminals as {channel x y net}, x from the device's left edge, y from its bottom
proc terminals {kind w l nf nets height} {
    set pitch [expr {$l + 0.38}]
    set found {}
    switch $kind {
        nmos - pmos {
            lassign $nets even odd gate
            set first [expr {$kind eq "nmos" ? 0.15 : 0.46}]
            set foot [expr {$nf > 1 ? 0.55 : $w / 2.0 + 0.3}]
            for {set strip 0} {$strip <= $nf} {incr strip} {
                set net [expr {$strip % 2 ? $odd : $even}]
                lappend found [list below [expr {$first + $strip * $pitch}] $foot $net]
            }
            set middle [expr {$first + ($nf / 2 + 0.5) * $pitch}]
            set pad [expr {$w + ($kind eq "nmos" ? 0.5 : 0.53)}]
            lappend found [list above $middle $pad $gate]
        }
        rsil - rppd - rhigh {
            lassign $nets top bottom
            set x [expr {$w / 2.0 + ($kind eq "rsil" ? 0.18 : 0.2)}]
            lappend found [list below $x 0.35 $bottom]
            lappend found [list above $x [expr {$height - 0.35}] $top]
        }
    }
    return $found
}

# one rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# place the rows left to right and collect their terminals
proc plan_rows {} {
    global rows row_devices device_gap placed row_height row_width links row_kind row_taps local_wells
    set links {}
    set local_wells {}
    foreach row $rows {
        set row_kind($row) [lindex [lsearch -inline -not -index 1 $row_devices($row) gap] 1]
        set x 0.0
        set height 0.0
        set row_taps($row) {}
        set wells {}
        set neighbour 0
        foreach spec $row_devices($row) {
            lassign $spec name kind w l nf nets
            set finger [expr {$kind in {nmos pmos} ? double($w) / $nf : $w}]
            lassign [extent $kind $finger $l $nf] width tall
            if {$kind ne "gap"} {
                set placed($name) [list $row $kind $w $l $nf $x $tall]
                foreach terminal [terminals $kind $finger $l $nf $nets $tall] {
                    lassign $terminal side tx ty net
                    lappend links [list $row $side [expr {$x + $tx}] $ty $net $name]
                }
                # PMOS devices in another row share a well with their PMOS neighbours,
                # tied above them.
                if {$kind eq "pmos" && $row_kind($row) ne "pmos"} {
                    if {$neighbour} {
                        lassign [lindex $wells end] from reach high gaps
                        lset wells end [list $from [expr {$x + $width}] [expr {max($high, $tall)}] \
                            [concat $gaps [expr {$x - $device_gap / 2.0}]]]
                    } else {
                        lappend wells [list $x [expr {$x + $width}] $tall {}]
                    }
                    set neighbour 1
                    set tall [expr {$tall + 1.1}]
                } else {
                    set neighbour 0
                }
                set x [expr {$x + $width + $device_gap}]
                lappend row_taps($row) [expr {$x - $device_gap / 2.0}]
            } else {
                set x [expr {$x + $width}]
                set neighbour 0
            }
            set height [expr {max($height, $tall)}]
        }
        foreach well $wells {
            lassign $well from reach high gaps
            lappend local_wells [list $row $from [expr {$reach - $from}] $high]
            set tap [expr {[llength $gaps] ? [lindex $gaps 0] : $from + 0.5}]
            lappend links [list $row above $tap [expr {$high + 0.55}] vdd tap]
        }
        set row_height($row) $height
        set row_width($row) $x
        tap_links $row
    }
}

# substrate taps below an NMOS row and well taps above a PMOS row, strapped from the gaps
proc tap_links {row} {
    global row_kind row_taps row_height links
    set step 0
    foreach x [lrange $row_taps($row) 0 end-1] {
        if {[incr step] % 4 != 1} { continue }
        switch $row_kind($row) {
            nmos - rsil - rppd - rhigh { lappend links [list $row below $x -0.7 vss tap] }
            pmos { lappend links [list $row above $x [expr {$row_height($row) + 0.55}] vdd tap] }
        }
    }
}

proc draw_taps {} {
    global rows row_kind row_base row_height row_width local_wells
    foreach well $local_wells {
        lassign $well row x width tall
        set top [expr {$row_base($row) + $tall}]
        rect nwell $x $row_base($row) [expr {$x + $width}] [expr {$top + 1.1}]
        rect nsd [expr {$x + 0.3}] [expr {$top + 0.3}] [expr {$x + $width - 0.3}] [expr {$top + 0.8}]
        rect nsc [expr {$x + 0.4}] [expr {$top + 0.4}] [expr {$x + $width - 0.4}] [expr {$top + 0.7}]
        rect metal1 [expr {$x + 0.3}] [expr {$top + 0.4}] [expr {$x + $width - 0.3}] [expr {$top + 0.7}]
    }
    foreach row $rows {
        set y $row_base($row)
        set right [expr {$row_width($row) - 0.7}]
        switch $row_kind($row) {
            nmos - rsil - rppd - rhigh {
                rect psd 0.0 [expr {$y - 0.95}] $right [expr {$y - 0.45}]
                rect psc 0.1 [expr {$y - 0.85}] [expr {$right - 0.1}] [expr {$y - 0.55}]
                rect metal1 0.0 [expr {$y - 0.85}] $right [expr {$y - 0.55}]
            }
            pmos {
                set top [expr {$y + $row_height($row)}]
                rect nwell -0.3 $y [expr {$right + 0.3}] [expr {$top + 1.1}]
                rect nsd 0.0 [expr {$top + 0.3}] $right [expr {$top + 0.8}]
                rect nsc 0.1 [expr {$top + 0.4}] [expr {$right - 0.1}] [expr {$top + 0.7}]
                rect metal1 0.0 [expr {$top + 0.4}] $right [expr {$top + 0.7}]
            }
        }
    }
}

# MIM capacitors in a row above the top channel, each plate dropped on Metal4 into it
proc plan_caps {} {
    global caps rows links cap_places cap_right
    set top [lindex $rows end]
    set cap_right 0.0
    set x 0.0
    set cap_places {}
    foreach item $caps {
        lassign $item name w l nets
        if {$name eq "align"} {
            set x [expr {max($x, $w)}]
            continue
        }
        lassign $nets upper lower
        set width [expr {$w + 1.2}]
        lappend cap_places [list $name $w $l $x]
        lappend links [list $top above [expr {$x + 1.0}] 0 $lower cap]
        lappend links [list $top above [expr {$x + $width + 2.2}] 0 $upper cap]
        set cap_right [expr {$x + $width + 3.2}]
        set x [expr {$x + $width + 5.0}]
    }
}

# added track length of a trunk at x
proc trunk_cost {spans median x} {
    set cost [expr {0.001 * abs($x - $median)}]
    foreach span $spans {
        lassign $span low high
        set cost [expr {$cost + max(0.0, $low - $x) + max(0.0, $x - $high)}]
    }
    return $cost
}

# choose one Metal4 trunk a net that reaches more than one channel, clear of the others
proc plan_trunks {} {
    global links trunk
    array set seen {}
    foreach link $links {
        lassign $link row side x y net
        lappend seen($net) [list "$row.$side" $x]
    }
    # Each trunk goes where it lengthens the net's tracks least, and between
    # equal choices nearest most of its terminals.
    set wanted {}
    foreach net [array names seen] {
        array unset reach
        foreach point $seen($net) {
            lassign $point channel x
            if {![info exists reach($channel)]} { set reach($channel) [list $x $x] }
            lassign $reach($channel) low high
            set reach($channel) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
        if {[array size reach] < 2} { continue }
        set xs [lsort -real [lmap point $seen($net) {lindex $point 1}]]
        set median [lindex $xs [expr {[llength $xs] / 2}]]
        set spans [lmap channel [array names reach] {set reach($channel)}]
        set best ""
        foreach span $spans {
            foreach x $span {
                set cost [trunk_cost $spans $median $x]
                if {$best eq "" || $cost < $best} { set best $cost; set at $x }
            }
        }
        lappend wanted [list $net $at $spans $median]
    }
    set taken {}
    # keep trunks a Metal4 space clear of the capacitor drops, which are off the slot grid
    foreach link $links {
        if {[lindex $link 5] ne "cap"} { continue }
        set x [lindex $link 2]
        for {set slot [expr {int(floor(($x - 1.1) / 0.8))}]} {$slot * 0.8 + 0.4 < $x + 0.7} {incr slot} {
            if {abs($slot * 0.8 + 0.4 - $x) < 0.7} { lappend taken $slot }
        }
    }
    # Give the signal nets their slots first, each with a free slot either side to
    # keep its coupling low, then take the free slot that adds the least track.
    global critical_nets
    set wanted [lsort -real -index 1 $wanted]
    set first [lmap item $wanted {expr {[lindex $item 0] in $critical_nets ? $item : [continue]}}]
    set rest [lmap item $wanted {expr {[lindex $item 0] in $critical_nets ? [continue] : $item}}]
    foreach item [concat $first $rest] {
        lassign $item net x spans median
        set home [expr {int(round(($x - 0.4) / 0.8))}]
        set best ""
        for {set step 0} {$step < 120 || $best eq ""} {incr step} {
            set candidate [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$candidate < 0 || [lsearch -integer $taken $candidate] >= 0} { continue }
            set cost [trunk_cost $spans $median [expr {$candidate * 0.8 + 0.4}]]
            if {$best eq "" || $cost < $best} { set best $cost; set slot $candidate }
        }
        lappend taken $slot
        if {$net in $critical_nets} { lappend taken [expr {$slot - 1}] [expr {$slot + 1}] }
        set trunk($net) [expr {$slot * 0.8 + 0.4}]
    }
}

# pack each channel's nets onto tracks, supplies outermost and wide
proc plan_tracks {} {
    global links trunk channel_nets channel_tracks supplies
    array set span {}
    foreach link $links {
        lassign $link row side x y net
        set key "$row.$side,$net"
        if {![info exists span($key)]} { set span($key) [list $x $x] }
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    array set channel_nets {}
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lassign $span($key) low high
        if {[info exists trunk($net)]} {
            set low [expr {min($low, $trunk($net))}]
            set high [expr {max($high, $trunk($net))}]
        }
        lappend channel_nets($channel) [list $net [expr {$low - 0.3}] [expr {$high + 0.3}]]
    }
    # Signal nets take the even tracks nearest the row first, so that their
    # straps stay short, with the tracks beside them left empty.
    global critical_nets
    foreach channel [array names channel_nets] {
        array unset used
        set tracks {}
        set count 0
        set items [lsort -real -index 1 $channel_nets($channel)]
        set first [lmap item $items {expr {[lindex $item 0] in $critical_nets ? $item : [continue]}}]
        set rest [lmap item $items {expr {[lindex $item 0] in $critical_nets ? [continue] : $item}}]
        foreach item [concat $first $rest] {
            lassign $item net low high
            if {[lsearch $supplies $net] >= 0} { continue }
            set critical [expr {$net in $critical_nets}]
            for {set index 0} {1} {incr index [expr {$critical ? 2 : 1}]} {
                set clear 1
                foreach near [list $index [expr {$index - 1}] [expr {$index + 1}]] {
                    if {![info exists used($near)]} { continue }
                    foreach taken_span $used($near) {
                        lassign $taken_span from to signal
                        if {$near != $index && !$signal} { continue }
                        if {$low - 0.6 < $to && $from < $high + 0.6} { set clear 0; break }
                    }
                    if {!$clear} { break }
                }
                if {$clear} { break }
            }
            lappend used($index) [list $low $high $critical]
            lappend tracks [list $net $index $low $high]
            set count [expr {max($count, $index + 1)}]
        }
        foreach item $channel_nets($channel) {
            lassign $item net low high
            set place [lsearch $supplies $net]
            if {$place >= 0} { lappend tracks [list $net [expr {$count + 1 + 3 * $place}] $low $high] }
        }
        set channel_tracks($channel) $tracks
    }
}

# stack channels and rows from the bottom; a track's y is its centre
proc track_y {channel index} {
    global channel_base channel_sign track_pitch channel_margin
    return [expr {$channel_base($channel) + $channel_sign($channel) * ($channel_margin + ($index + 0.5) * $track_pitch)}]
}

proc channel_height {channel} {
    global channel_tracks track_pitch channel_margin
    set top -1
    if {[info exists channel_tracks($channel)]} {
        foreach track $channel_tracks($channel) { set top [expr {max($top, [lindex $track 1])}] }
    }
    return [expr {2 * $channel_margin + ($top + 2) * $track_pitch}]
}

proc plan_heights {} {
    global rows row_height row_base channel_base channel_sign cap_base caps
    set y 0.0
    foreach row $rows {
        set y [expr {$y + [channel_height "$row.below"]}]
        set row_base($row) $y
        set channel_base($row.below) $y
        set channel_sign($row.below) -1
        set y [expr {$y + $row_height($row)}]
        set channel_base($row.above) $y
        set channel_sign($row.above) 1
        set y [expr {$y + [channel_height "$row.above"]}]
    }
    set cap_base [expr {$y + 1.0}]
    set tallest 0.0
    foreach item $caps { set tallest [expr {max($tallest, [lindex $item 2] + 1.2)}] }
    return [expr {$cap_base + $tallest}]
}

# draw the capacitors, with a TopMetal1 tab from the top plate to a Metal5 island
proc draw_caps {} {
    global cap_places cap_base
    foreach item $cap_places {
        lassign $item name w l x
        set y $cap_base
        box [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        magic::gencell sg13g2::cap_cmim $name w $w l $l
        set width [expr {$w + 1.2}]
        set middle [expr {$y + $width / 2.0}]
        set island [expr {$x + $width + 1.2}]
        rect metal6 [expr {$x + $width - 1.5}] [expr {$y + 1.0}] [expr {$island + 2.0}] [expr {$y + 3.0}]
        rect metal5 $island [expr {$y + 1.0}] [expr {$island + 2.0}] [expr {$y + 3.0}]
        rect via5 [expr {$island + 0.4}] [expr {$y + 1.4}] [expr {$island + 1.6}] [expr {$y + 2.6}]
    }
}

# A long narrow leak device: the generator's gate contact at the source end
# crowds the source pad, so draw it without one and contact the gate midway.
proc narrow_device {kind name w l x y} {
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 m 1 topc 0 botc 0
    set first [expr {$kind eq "nmos" ? 0.15 : 0.46}]
    set right [expr {$first + $l + 0.38}]
    set low [expr {$y + $w / 2.0 + 0.2}]
    rect metal1 [expr {$x + 0.05}] $low [expr {$x + $first + 0.15}] [expr {$low + 0.21}]
    rect metal1 [expr {$x + $right - 0.15}] $low [expr {$x + $right + $first - 0.05}] [expr {$low + 0.21}]
    # Its dogbone moves the drain contact 0.06 um right of the strap.
    set strap [expr {$x + $right}]
    rect metal2 [expr {$strap - 0.1}] [expr {$low - 0.05}] [expr {$strap + 0.16}] [expr {$low + 0.26}]
    set middle [expr {$x + $first + 0.5 * ($l + 0.38)}]
    set top [expr {$y + $w + ($kind eq "nmos" ? 0.5 : 0.53)}]
    rect poly [expr {$middle - 0.2}] [expr {$top - 0.08}] [expr {$middle + 0.2}] [expr {$top + 0.35}]
    rect polycont [expr {$middle - 0.08}] [expr {$top + 0.07}] [expr {$middle + 0.08}] [expr {$top + 0.23}]
    rect metal1 [expr {$middle - 0.15}] [expr {$top - 0.05}] [expr {$middle + 0.15}] [expr {$top + 0.35}]
    rect via1 [expr {$middle - 0.13}] [expr {$top}] [expr {$middle + 0.13}] [expr {$top + 0.3}]
    rect metal2 [expr {$middle - 0.1}] [expr {$top - 0.05}] [expr {$middle + 0.1}] [expr {$top + 0.35}]
}

# draw every device with its generator, lower left at its planned place
proc draw_devices {} {
    global placed row_base cells
    foreach name [array names placed] {
        lassign $placed($name) row kind w l nf x tall
        set y $row_base($row)
        switch $kind {
            nmos - pmos {
                box $x $y [expr {$x + 0.1}] [expr {$y + 0.1}]
                set finger [expr {double($w) / $nf}]
                if {$nf == 1 && $finger < 1.0} {
                    narrow_device $kind $name $finger $l $x $y
                } elseif {$nf == 1} {
                    magic::gencell sg13g2::sg13_lv_$kind $name w $finger l $l nf 1 m 1 botc 0
                } else {
                    # Source and drain vias only at the foot of each strip, where the strap
                    # leaves, keep Metal2 off the fingers and out of the drain to source coupling.
                    magic::gencell sg13g2::sg13_lv_$kind $name w $finger l $l nf $nf m 1 botc 0 conn_gates 1 viasrc +15 viadrn +15
                }
            }
            default {
                set inset [expr {$kind eq "rsil" ? 0.18 : 0.2}]
                box [expr {$x + $inset}] [expr {$y + 0.18}] [expr {$x + $inset + 0.1}] [expr {$y + 0.28}]
                magic::gencell sg13g2::$kind $name w $w l $l bar 0 guard 0
            }
        }
    }
}

# find a net's track in a channel
proc track_of {channel net} {
    global channel_tracks
    foreach track $channel_tracks($channel) {
        if {[lindex $track 0] eq $net} { return $track }
    }
    error "no track for $net in $channel"
}

# drop each terminal on Metal2 to its track, with a via2 there
proc draw_straps {} {
    global links row_base
    foreach link $links {
        lassign $link row side x y net source
        set channel "$row.$side"
        set ty [track_y $channel [lindex [track_of $channel $net] 1]]
        if {$source eq "cap"} {
            global cap_base
            rect metal4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$cap_base + 2.2}]
            rect via3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
            rect via4 [expr {$x - 0.2}] [expr {$cap_base + 1.6}] [expr {$x + 0.2}] [expr {$cap_base + 2.2}]
            continue
        }
        if {$source eq "tap"} {
            set at [expr {$row_base($row) + $y}]
            rect via1 [expr {$x - 0.13}] [expr {$at - 0.15}] [expr {$x + 0.13}] [expr {$at + 0.15}]
        }
        set from [expr {$row_base($row) + $y}]
        set low [expr {min($from, $ty) - 0.25}]
        set high [expr {max($from, $ty) + 0.25}]
        if {$side eq "below"} { set high $from } else { set low $from }
        rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.2}] [expr {$x + 0.1}] [expr {$ty + 0.2}]
    }
}

# Metal3 tracks, and Metal4 trunks with a via3 on each of their tracks
proc draw_tracks {} {
    global channel_tracks trunk supplies track_width supply_width
    array set reach {}
    foreach channel [array names channel_tracks] {
        foreach track $channel_tracks($channel) {
            lassign $track net index low high
            set y [track_y $channel $index]
            set half [expr {([lsearch $supplies $net] >= 0 ? $supply_width : $track_width) / 2.0}]
            rect metal3 $low [expr {$y - $half}] $high [expr {$y + $half}]
            if {[info exists trunk($net)]} {
                set x $trunk($net)
                rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                lappend reach($net) $y
            }
        }
    }
    foreach net [array names reach] {
        set ys [lsort -real $reach($net)]
        set x $trunk($net)
        rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
}

# label the ports on their first track
proc draw_ports {ports} {
    global channel_tracks supplies
    set index 0
    foreach port $ports {
        foreach channel [lsort [array names channel_tracks]] {
            set found [lsearch -index 0 -inline $channel_tracks($channel) $port]
            if {$found eq ""} { continue }
            lassign $found net track low high
            set y [track_y $channel $track]
            box [format %.3f $low] [format %.3f [expr {$y - 0.2}]] [format %.3f [expr {$low + 0.4}]] [format %.3f [expr {$y + 0.2}]]
            label $port FreeSans 0.2 0 0 0 c metal3
            port make [incr index]
            break
        }
    }
}

# substrate ring around the rows and the capacitors, tied to every vss track at its left end
proc draw_ring {height} {
    global rows row_width channel_tracks supply_width cap_right
    set width $cap_right
    foreach row $rows { set width [expr {max($width, $row_width($row))}] }
    set left -3.0
    box $left -2.0 [expr {$width + 3.0}] [expr {$height + 2.0}]
    sg13g2::subconn_guard_draw
    foreach channel [array names channel_tracks] {
        set found [lsearch -index 0 -inline $channel_tracks($channel) vss]
        if {$found eq ""} { continue }
        lassign $found net index low high
        set y [track_y $channel $index]
        set half [expr {$supply_width / 2.0}]
        rect metal3 [expr {$left - 0.3}] [expr {$y - $half}] $low [expr {$y + $half}]
        rect metal2 [expr {$left - 0.3}] [expr {$y - $half}] [expr {$left + 0.3}] [expr {$y + $half}]
        rect via2 [expr {$left - 0.25}] [expr {$y - 0.8}] [expr {$left + 0.25}] [expr {$y + 0.8}]
        rect metal1 [expr {$left - 0.3}] [expr {$y - $half}] [expr {$left + 0.3}] [expr {$y + $half}]
        rect via1 [expr {$left - 0.25}] [expr {$y - 0.8}] [expr {$left + 0.25}] [expr {$y + 0.8}]
    }
}

proc build {cell ports} {
    plan_rows
    plan_caps
    plan_trunks
    plan_tracks
    set height [plan_heights]
    global channel_tracks
    foreach channel [lsort [array names channel_tracks]] {
        puts "core: channel $channel, [llength $channel_tracks($channel)] tracks"
    }
    load $cell
    draw_devices
    draw_caps
    draw_taps
    draw_straps
    draw_tracks
    draw_ring $height
    draw_ports $ports
    return $height
}

# Device sizes of the preamplifier and post-amplifier schematics: kind, total W,
# L and fingers for MOS, or kind, W and L for resistors and MIM capacitors
set sizes {
    xpre {
        MPDB {pmos 8 0.2 4}     MNDB {nmos 1 0.13 1}
        MN0  {nmos 10 0.5 2}    R0   {rsil 0.5 34.4}
        MP0  {pmos 10 0.3 10}   RP0  {rppd 2 7.4}
        MB   {pmos 23 0.3 23}   RB   {rppd 2 3.1}
        MP2  {pmos 18 0.3 18}   RP2  {rppd 3.6 7.4}
        MP3  {pmos 20 0.3 20}   RP3  {rppd 4 7.4}
        MN3  {nmos 30 0.2 6}    M1S  {nmos 22.5 0.13 5}   RN3 {rsil 6 47}
        MS   {nmos 50 0.2 10}   RS   {rsil 10 47}
        MN5  {nmos 4 0.2 1}     RN5  {rsil 1 47}          RD  {rppd 2 0.5}
        M1   {nmos 40.5 0.13 9} RG   {rppd 1 5}
        M1C  {nmos 13.5 0.13 4} RG2  {rppd 1 10}          RT  {rppd 1 6}
        M1R  {nmos 22.5 0.13 5} RSR  {rppd 3 15.4}
        MPU  {pmos 1 0.13 1}    MDS  {nmos 1 0.13 1}
        MDG  {nmos 1 0.13 1}    MDI  {nmos 1 0.13 1}
        CG2  {cmim 14 14}       CSN  {cmim 24 24}         CBP {cmim 10 10}
        CG   {cmim 16 16}       CSNK {cmim 18 18}         CGK {cmim 17 17}
    }
    xpost {
        MPDB {pmos 1 0.26 1}    MNDB {nmos 1 0.26 1}
        MPFB {pmos 1 0.13 1}    MNFB {nmos 1 0.26 1}
        MR0  {nmos 5 0.5 1}     RR0  {rsil 0.5 68.8}
        MRP  {pmos 5 0.3 5}     RRP  {rppd 1 7.4}
        MRP2 {pmos 15 0.3 15}   RRP2 {rppd 3 7.4}
        MRN  {nmos 30 0.5 6}    RRN  {rsil 1.5 5}         MSWR {nmos 15 0.13 3}
        M11  {nmos 32 0.13 8}   M12  {nmos 32 0.13 8}
        R11  {rppd 2 7.7}       R12  {rppd 2 7.7}
        MT1  {nmos 40 0.5 8}    RT1  {rsil 2 5}
        MT1T {nmos 100 0.3 20}  MSW1 {nmos 80 0.13 16}
        RL   {rhigh 0.5 115}    CL   {cmim 10 10}
        MSP  {pmos 1 0.13 1}    MSD  {pmos 1 0.13 1}
        MSP2 {pmos 1 0.13 1}    MSD2 {pmos 1 0.13 1}
        RF   {rppd 0.5 28.5}    RF2  {rppd 0.5 43}          RS   {rsil 0.5 280}
        RD   {rppd 1 5}         CD   {cmim 6 6}
        MPD1 {pmos 1 0.13 1}    MPD2 {pmos 1 0.13 1}
        MND1 {nmos 1 0.26 1}    MND2 {nmos 1 0.26 1}
        M21  {nmos 24 0.18 6}   M22  {nmos 24 0.18 6}
        R21  {rppd 1 20.62}     R22  {rppd 1 20.62}
        MH1  {pmos 12 0.13 6}   MH2  {pmos 12 0.13 6}
        CN1  {cmim 2.85 2.85}   CN2  {cmim 2.85 2.85}
        MT2  {nmos 180 0.5 36}  RT2  {rsil 9 5}           MSW2 {nmos 90 0.13 18}
        MPT  {pmos 32 0.3 8}
        MHN  {nmos 4 0.5 1}     RHN  {rsil 0.5 86}
        MHB  {pmos 2 0.13 1}    MHU  {pmos 1 0.13 1}
        RC1  {rhigh 0.5 16.8}   RC2  {rhigh 0.5 16.8}
        ME1  {nmos 72 0.5 12}   ME2  {nmos 72 0.5 12}
        MEP1 {pmos 4 1 1}       MEP2 {pmos 4 1 1}
        MTE  {nmos 5 0.5 1}
        CC   {cmim 30 30}       RZ   {rppd 1 12}
        MPS  {pmos 1 0.13 1}    MPR  {pmos 1 4.5 1}
        RPR  {rhigh 0.5 450}    MPF  {nmos 1 0.13 1}
        RDA  {rhigh 0.5 89}     RDB  {rhigh 0.5 73.5}
        MLH  {pmos 4 0.13 2}    RLT  {rppd 1 54}
        MLA  {pmos 40 0.5 8}    MLB  {pmos 40 0.5 8}
        MLN1 {nmos 1 0.3 1}     MLN2 {nmos 1 0.3 1}
        CLT  {cmim 14 14}       MLD  {nmos 1 0.13 1}
        MPU1 {pmos 1 0.13 1}    MDT  {nmos 1 0.13 1}
        RDT  {rhigh 0.5 67.3}   MRT  {nmos 1 0.13 1}
        RO1  {rhigh 0.5 6}      RO2  {rhigh 0.5 6}
        RO3  {rhigh 0.5 4}      RO4  {rhigh 0.5 4}        RO5 {rhigh 0.5 4}
        MOP1 {pmos 16 0.5 4}    MOP2 {pmos 16 0.5 4}      MOR {pmos 16 0.5 4}
        MO1  {nmos 8 0.5 2}     MO2  {nmos 8 0.5 2}       MOT {nmos 4 0.5 1}
        MC1  {nmos 8 0.13 2}    MC2  {nmos 8 0.13 2}      MCT {nmos 12 0.5 3}
        MON  {nmos 2 0.5 1}
        MOC  {pmos 1 0.13 1}    MOS  {pmos 1 0.26 1}      MOSD {pmos 1 0.16 1}
        MOU1 {pmos 1 0.13 1}    MOU2 {pmos 1 0.13 1}      MOU3 {pmos 1 0.13 1}
        MOK  {pmos 0.15 120 1}  CO   {cmim 6 6}
    }
}

# nets that the two blocks share; every other net is local to its block
set shared_nets {pdin vpre nbias pd vdd vss op2 on2 vm fast}
# The LPF's path from its switches to vlp and the offset loop's hold nodes are
# kept clear too: an edge coupled there at the end of the fast window stays in
# the held level.
set critical_nets {vpre op2 on2 xpost/op1 xpost/on1 xpre/vx pdin
    xpost/vlp xpost/xr xpost/xf xpost/xf2 xpost/vos xpost/vor}
set segment_limit 24.0

proc net_of {block net} {
    global shared_nets
    if {$net in $shared_nets} { return $net }
    return "$block/$net"
}

proc size_of {block name} {
    global sizes
    return [dict get $sizes $block $name]
}

# fewest segments under the limit, an odd number where both ends must lie in
# different channels
set odd_segments 0
proc segment_count {l limit} {
    global odd_segments
    set count [expr {int(ceil($l / $limit))}]
    if {$odd_segments && $count % 2 == 0} { incr count }
    return $count
}

# one schematic device, nets as {drain-or-top source-or-bottom gate}
proc place {row block name nets {limit ""}} {
    global segment_limit
    if {$limit eq ""} { set limit $segment_limit }
    set size [size_of $block $name]
    set nets [lmap net $nets {net_of $block $net}]
    set instance "${block}_$name"
    lassign $size kind w l nf
    switch $kind {
        nmos - pmos {
            lassign $nets drain source gate
            $kind $row $instance $w $l $nf [list $source $drain $gate]
        }
        cmim { cap $instance $w $l $nets }
        default {
            set count [segment_count $l $limit]
            if {$count == 1} {
                res $row $instance $kind $w $l $nets
            } else {
                res_chain $row $instance $kind $w $l $count $nets
            }
        }
    }
}

proc place_all {row block items} {
    foreach {name nets} $items { place $row $block $name $nets }
}

# a dummy finger of a pair's size with every terminal on the rail
proc dummy {row block name} {
    lassign [size_of $block $name] kind w l nf
    set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    $kind $row "${block}_${name}_dummy[incr ::dummies]" [expr {double($w) / $nf}] $l 1 [list $rail $rail $rail]
}

# a matched pair as ABBA, each half of each device being one unit, between dummies
proc centroid {row block first first_nets second second_nets} {
    set units {}
    foreach name [list $first $second] nets [list $first_nets $second_nets] {
        lassign [size_of $block $name] kind w l nf
        lassign [lmap net $nets {net_of $block $net}] drain source gate
        set half [list $kind [expr {$w / 2.0}] $l [expr {$nf / 2}] [list $source $drain $gate]]
        lappend units [list "${block}_${name}_1" {*}$half] [list "${block}_${name}_2" {*}$half]
    }
    dummy $row $block $first
    foreach index {0 2 3 1} {
        lassign [lindex $units $index] instance kind w l nf nets
        $kind $row $instance $w $l $nf $nets
    }
    dummy $row $block $first
}

set dummies 0
set rows {low_r low_n mid_p sig}

# Rows from the bottom: resistors, NMOS, PMOS and the signal row. The
# preamplifier's bias takes the left end of each row and its capacitors lie
# over the left end of the signal row. The signal row holds the signal path
# in clusters, stage 1 and stage 2 each with its loads, helpers and its own
# well PMOS devices, so that every signal net stays in the two channels of
# that row. Tails, bias and the offset loop's amplifier sit in the rows below
# under the devices that they feed.
set signal_x 112

# preamplifier input, cascode and load, with the LPF tap and fast switch on vpre;
# the row is as tall as the stage 1 loads, and the longer resistors fold
# into an odd number of segments to keep their ends in different channels
set segment_limit 8.0
set odd_segments 1
align sig $signal_x
place_all sig xpre {
    MS {pdin sn4 vsn}  MDI {pdin vss pd}  M1 {vx pdin vg1}  RG {vg1 vcg}
    MB {vx sb vbp}  RB {vdd sb}  M1C {vpre vx vg2}  RG2 {vg2 vcg2}  RT {vdd vpre}
}
place_all sig xpost {
    MSP {xf vpre fastb}  MSD {xf xf fast}  MSP2 {xf2 vpre fastdb}  MSD2 {xf2 xf2 fastd}
}
res sig xpost_RL_0 rhigh 0.5 5 {xpost/rl vpre}

# stage 1, each half's load, sense resistor and correction device at its side
set stage1_x [row_end sig]
place_all sig xpost {
    R11 {vdd op1}  RO1 {sop op1}  MC1 {op1 tc vos}
}
centroid sig xpost M11 {op1 t1 vpre} M12 {on1 t1 vlp}
place_all sig xpost {
    MC2 {on1 tc vor}  RO2 {son on1}  R12 {vdd on1}
}
set offset_x [row_end sig]
centroid sig xpost MO1 {oa tos sop} MO2 {ob tos son}
place_all sig xpost {
    RO3 {osa oa}  RO4 {vof ob}  RO5 {vor orr}
}

# stage 2 between its halves' loads, helpers and common-mode taps
set stage2_x [row_end sig]
place_all sig xpost {
    R21 {vdd on2}  RC2 {vcm on2}  MH2 {on2 vdd vhp}
}
centroid sig xpost M21 {on2 t2 op1} M22 {op2 t2 on1}
set mirror_chains 1
place_all sig xpost {
    MH1 {op2 vdd vhp}  RC1 {vcm op2}  R22 {vdd op2}
}
set mirror_chains 0
set odd_segments 0

# resistors: the preamplifier's mirror degeneration, the rest of the LPF
# under stage 1, then the tails' degeneration, the bias and the level loop
set segment_limit 24.0
place_all low_r xpre {
    RP0 {vdd sp0}  RP2 {vdd sp2}  RP3 {vdd sp3}
    RD {vdd vcg2}  RSR {vsr vss}
    R0 {sn0 vss}  RN3 {sn3 vss}  RS {sn4 vss}  RN5 {sn5 vss}
}
align low_r [expr {$stage1_x - 40}]
res_chain low_r xpost_RL rhigh 0.5 110 5 {xpost/rl xpost/vlp}
place_all low_r xpost {
    RS {xr vlp}  RF {xf xr}  RF2 {xf2 xr}
}
align low_r $stage2_x
place_all low_r xpost {
    RT1 {st1 sw1}  RT2 {st2 sw2}  RZ {vz vsv}
    RRP {vdd srp}  RRP2 {vdd srp2}  RR0 {sr0 vss}  RRN {srn swr}  RHN {shn vss}
    RPR {vpr vpf}  RDA {vm vref}  RDB {vref vss}  RDT {te vrt}  RLT {sl tl}
}

# NMOS: the preamplifier's servo and bias, the stage 1 tail and the offset
# amplifier's tails under stage 1, the stage 2 tail under stage 2, then the
# post-amplifier's bias and level loop
place_all low_n xpre {
    MNDB {pdb vss pd}  MDS {vsn vss pd}  MDG {vcg vss pd}
    MN0 {vbp sn0 nbias}  MN5 {vcg2 sn5 vsn}  MN3 {dn3 sn3 vsn}  M1S {vsn dn3 vcg}
    M1R {vcg vsr vcg}
}
# the fast window's delay chain in the free space left of stage 1, so that fd,
# fastd and fastdb stay short and away from the LPF
align low_n [expr {$stage1_x - 45}]
place_all low_n xpost {
    RD {fd fastb}  MPD1 {fastd vdd fd}  MPD2 {fastdb vdd fastd}  MND1 {fastd vss fd}  MND2 {fastdb vss fastd}
}
align low_n [expr {$stage1_x - 30}]
place_all low_n xpost {
    MT1 {t1 st1 vtn}  MT1T {t1 sw1 vt1g}  MSW1 {sw1 vss pdb}
    MCT {tc vss vtn}  MOT {tos vss vtn}  MON {orr vss vtn}
}
align low_n $stage2_x
place_all low_n xpost {
    MT2 {t2 st2 vtn}  MSW2 {sw2 vss pdb}
    MNDB {pdb vss pd}  MNFB {fastb vss fast}  MDT {vtn vss pd}  MPF {vpf vss pd}
    MLD {vt1g vss pd}  MRT {vref vrt pdb}
    MR0 {vrp sr0 nbias}  MHN {vhp shn nbias}  MRN {vtn srn vtn}  MSWR {swr vss pdb}
    MTE {te vss vtn}  MLN1 {nla vss nla}  MLN2 {vt1g vss nla}
}
centroid low_n xpost ME1 {ea1 te vcm} ME2 {vsv te vm}

# PMOS: the preamplifier's bias mirror, the hold leak, the offset amplifier's
# loads and switches under its pair, then the post-amplifier's bias
place_all mid_p xpre {
    MPU {vbp vdd pdb}  MPDB {pdb vdd pd}
    MP0 {vbp sp0 vbp}  MP2 {vsn sp2 vbp}  MP3 {vcg sp3 vbp}
}
lassign [extent pmos 0.15 120 1] leak_width
align mid_p [expr {$offset_x - 12 - $leak_width}]
place mid_p xpost MOK {vos vor vss}
place_all mid_p xpost {
    MOS {vos vof fastb}  MOSD {vos vos fast}  MOU1 {vof vdd pdb}  MOC {oa ob fast}
}
centroid mid_p xpost MOP1 {osa vdd oa} MOP2 {vof vdd oa}
place_all mid_p xpost {
    MOU2 {osa vdd pdb}  MOR {vor vdd orr}  MOU3 {vor vdd pdb}
}
align mid_p $stage2_x
place_all mid_p xpost {
    MPT {t2 vdd vsv}  MHB {vhp vdd vhp}  MHU {vhp vdd pdb}
    MRP {vrp srp vrp}  MRP2 {vtn srp2 vrp}  MEP1 {ea1 vdd ea1}  MEP2 {vsv vdd ea1}
    MPU1 {vrp vdd pdb}  MPDB {pdb vdd pd}  MPFB {fastb vdd fast}
    MPS {vsv vpr pdb}  MPR {vpr vdd vpr}  MLH {sl vdd pd}
}
centroid mid_p xpost MLA {nla tl t2} MLB {vt1g tl vref}

# MIM capacitors: the preamplifier's and the delay chain's over the free left
# end of the signal row, the LPF and hold capacitors over stage 1 and the
# stage 2 capacitors over stage 2
foreach name {CBP CG CG2 CSN CSNK CGK} nets {{vdd vbp} {vcg vss} {vcg2 vss} {vsn vss} {vsn pdb} {vcg pdb}} {
    place sig xpre $name $nets
}
place sig xpost CD {fd vss}
cap_align [expr {$stage1_x - 14}]
place sig xpost CL {vlp vss}
place sig xpost CO {vos vor}
cap_align [expr {$stage2_x + 8}]
place sig xpost CN1 {op1 op2}
place sig xpost CN2 {on1 on2}
foreach name {CLT CC} nets {{vt1g vss} {vdd vz}} { place sig xpost $name $nets }

# build the cell and write its GDS
set output [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/core.gds"}]
build core {pdin op2 on2 vm fast nbias pd vdd vss}
select top cell
gds write $output
puts "core: wrote $output"
quit -noprompt
