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
set channel_margin 0.8
set supplies {vdd vss}

array set placed {}
array set row_devices {}
set rows {}
set cells {}

proc nmos {row name w l nf nets} { add_device $row [list $name nmos $w $l $nf $nets] }
proc pmos {row name w l nf nets} { add_device $row [list $name pmos $w $l $nf $nets] }
proc res {row name kind w l nets} { add_device $row [list $name $kind $w $l 1 $nets] }
proc gap {row width} { add_device $row [list gap gap $width 0 0 {}] }
# a long resistor as equal segments in series, joined alternately at the bottom and the top
proc res_chain {row name kind w l segments nets} {
    lassign $nets top bottom
    set upper $top
    for {set index 1} {$index <= $segments} {incr index} {
        set join [expr {$index == $segments ? $bottom : "${name}_$index"}]
        if {$index % 2} {
            res $row ${name}_$index $kind $w [expr {double($l) / $segments}] [list $upper $join]
        } else {
            res $row ${name}_$index $kind $w [expr {double($l) / $segments}] [list $join $upper]
        }
        set upper $join
    }
}

proc cap {name w l nets} { global caps; lappend caps [list $name $w $l $nets] }
set caps {}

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
            for {set strip 0} {$strip <= $nf} {incr strip} {
                set net [expr {$strip % 2 ? $odd : $even}]
                lappend found [list below [expr {$first + $strip * $pitch}] [expr {$w / 2.0 + 0.3}] $net]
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
    global rows row_devices device_gap placed row_height row_width links row_kind row_taps
    set links {}
    foreach row $rows {
        set x 0.0
        set height 0.0
        set row_taps($row) {}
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
                set x [expr {$x + $width + $device_gap}]
                set row_kind($row) $kind
                lappend row_taps($row) [expr {$x - $device_gap / 2.0}]
            } else {
                set x [expr {$x + $width}]
            }
            set height [expr {max($height, $tall)}]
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
    global rows row_kind row_base row_height row_width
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
    global caps rows links cap_places
    set top [lindex $rows end]
    set x 0.0
    set cap_places {}
    foreach item $caps {
        lassign $item name w l nets
        lassign $nets upper lower
        set width [expr {$w + 1.2}]
        lappend cap_places [list $name $w $l $x]
        lappend links [list $top above [expr {$x + 1.0}] 0 $lower cap]
        lappend links [list $top above [expr {$x + $width + 2.2}] 0 $upper cap]
        set x [expr {$x + $width + 5.0}]
    }
}

# choose one Metal4 trunk a net that reaches more than one channel, clear of the others
proc plan_trunks {} {
    global links trunk
    array set seen {}
    foreach link $links {
        lassign $link row side x y net
        lappend seen($net) [list "$row.$side" $x]
    }
    set wanted {}
    foreach net [array names seen] {
        set channels [lsort -unique [lmap point $seen($net) {lindex $point 0}]]
        if {[llength $channels] < 2} { continue }
        set xs [lsort -real [lmap point $seen($net) {lindex $point 1}]]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
    set taken {}
    foreach link $links {
        if {[lindex $link 5] eq "cap"} { lappend taken [expr {int(round(([lindex $link 2] - 0.4) / 0.8))}] }
    }
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set slot [expr {int(round($x / 0.8))}]
        while {[lsearch -integer $taken $slot] >= 0} { incr slot }
        lappend taken $slot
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
    foreach channel [array names channel_nets] {
        set ends {}
        set tracks {}
        foreach item [lsort -real -index 1 $channel_nets($channel)] {
            lassign $item net low high
            if {[lsearch $supplies $net] >= 0} { continue }
            set index 0
            while {$index < [llength $ends] && [lindex $ends $index] > $low - 0.6} { incr index }
            if {$index == [llength $ends]} { lappend ends $high } else { lset ends $index $high }
            lappend tracks [list $net $index $low $high]
        }
        set count [llength $ends]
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
                if {$nf == 1} {
                    magic::gencell sg13g2::sg13_lv_$kind $name w $finger l $l nf 1 m 1 botc 0
                } else {
                    # Shorter source and drain vias keep their Metal2 clear of the joined gate bar.
                    magic::gencell sg13g2::sg13_lv_$kind $name w $finger l $l nf $nf m 1 botc 0 conn_gates 1 viasrc 90 viadrn 90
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

# substrate ring around the core, tied to every vss track at its left end
proc draw_ring {height} {
    global rows row_width channel_tracks supply_width
    set width 0.0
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
