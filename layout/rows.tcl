# RULES
set pitch_track 0.44      ;# Metal2 track pitch, 0.22 wide at 0.21 spacing
set pitch_trunk 0.44      ;# Metal3 trunk pitch
set gate_pad_low 0.30     ;# gate contact below the diffusion, from the generator
set gate_pad_high 0.14
set strip_half 0.13       ;# source and drain Metal1 strips, 0.26 wide
set device_gap 0.45       ;# diffusion to diffusion between devices in a row
set well_gap 1.5          ;# extra space where a row changes well
set edge 0.33             ;# diffusion to the slice edge, where neighbouring NWells join

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}

proc pad_half {l} {
    return [expr {max($l / 2.0 - 0.02, 0.13)}]
}

# DEVICES
# gencell places an instance by its bounding box, so the cell is placed again by its
# own origin, which sits 0.095 um below the diffusion centre for a bottom gate contact.
proc place_device {name model w l nf x y} {
    place_generated $name $x $y $model w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 0 topc 0 botc 1 doports 0 full_metal 1
}

# A generated cell, re-placed by its origin on the grid and named as in the schematic
proc place_generated {name x y model args} {
    box 0 0 0 0
    magic::gencell sg13g2::$model gen_$name {*}$args
    select cell gen_$name
    set def [instance list celldef gen_$name]
    delete
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $def child 0 0
    identify $name
    select clear
}

proc device_span {device} {
    set nf [llength [dict get $device gates]]
    return [expr {$nf * [finger_pitch [dict get $device l]] + 0.30}]
}

# ROWS
# A row is a dict with kind (nmos, pmos, ntap or ptap) and devices; a tap row holds the
# supply net instead. Every device has its gate contacts below the diffusion. Source and
# drain strips rise into the channel above the row to Metal2 tracks, gate stubs drop
# into the channel below, and vertical Metal3 trunks join the tracks of a net.

# Gate groups are runs of fingers on one net. A run at the end of a device whose net
# is that of the outer diffusion (a dummy) is tied to it in Metal1 and needs no track.
proc gate_groups {device} {
    set gates [dict get $device gates]
    set diff [dict get $device diff]
    set nf [llength $gates]
    set groups {}
    set start 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i == $nf || [lindex $gates $i] ne [lindex $gates $start]} {
            set net [lindex $gates $start]
            set tied ""
            if {$start == 0 && $net eq [lindex $diff 0]} {set tied left}
            if {$i == $nf && $net eq [lindex $diff end]} {set tied right}
            lappend groups [list $start [expr {$i - 1}] $net $tied]
            set start $i
        }
    }
    return $groups
}

proc finger_x {device index} {
    set nf [llength [dict get $device gates]]
    return [expr {[dict get $device x] + ($index - ($nf - 1) / 2.0) * [finger_pitch [dict get $device l]]}]
}

proc strip_x {device index} {
    set nf [llength [dict get $device gates]]
    return [expr {[dict get $device x] + ($index - $nf / 2.0) * [finger_pitch [dict get $device l]]}]
}

# Connections into the channel above (strips) and below (gate stubs), as {net x}
proc strips {row} {
    global slice_width
    set found {}
    if {[dict exists $row supply]} {
        for {set x 1.6} {$x < $slice_width - 0.6} {set x [expr {$x + 6.0}]} {
            lappend found [list [dict get $row supply] $x]
        }
    }
    foreach device [dict get $row devices] {
        set j 0
        foreach net [dict get $device diff] {
            lappend found [list $net [strip_x $device $j]]
            incr j
        }
    }
    return $found
}

proc stubs {row} {
    set found {}
    foreach device [dict get $row devices] {
        foreach group [gate_groups $device] {
            lassign $group first last net tied
            if {$tied eq ""} {
                lappend found [list $net [finger_x $device [expr {($first + $last) / 2}]]]
            }
        }
    }
    return $found
}

proc row_height {row} {
    if {[dict get $row kind] in {ntap ptap}} {return 0.36}
    set height 0
    foreach device [dict get $row devices] {
        set height [expr {max($height, [dict get $device w])}]
    }
    return $height
}

# Devices are spread evenly over the width, which lets short tracks share a height, or
# packed to one side (pack left or right) where a node must stay light. A packed row may
# leave extra space before named devices (shift), to line them up with the row above.
# A row that does not fit is an error in the tables.
proc pack_rows {} {
    global rows slice_width device_gap edge
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set devices [dict get $row devices]
        set total 0
        foreach device $devices {set total [expr {$total + [device_span $device]}]}
        if {[dict exists $row shift]} {
            foreach {name gap} [dict get $row shift] {set total [expr {$total + $gap}]}
        }
        set free [expr {$slice_width - 2 * $edge - $total}]
        if {[llength $devices] && $free < $device_gap * ([llength $devices] - 1)} {
            error "row $r is [expr {$total + $device_gap * ([llength $devices] - 1)}] um long"
        }
        set pack [expr {[dict exists $row pack] ? [dict get $row pack] : "spread"}]
        set gap [expr {[llength $devices] > 1 ? $free / ([llength $devices] - 1) : 0}]
        set x [expr {[llength $devices] > 1 ? $edge : $edge + $free / 2.0}]
        if {$pack ne "spread"} {
            set gap $device_gap
            set x [expr {$pack eq "left" ? $edge : $slice_width - $edge - $total - $gap * ([llength $devices] - 1)}]
        }
        set packed {}
        foreach device $devices {
            set span [device_span $device]
            if {[dict exists $row shift [dict get $device name]]} {
                set x [expr {$x + [dict get $row shift [dict get $device name]]}]
            }
            dict set device x [on_grid [expr {$x + $span / 2.0}]]
            lappend packed $device
            set x [expr {$x + $span + $gap}]
        }
        dict set row devices $packed
        lset rows $r $row
    }
}

# TRUNKS
# Channel c lies above row c and holds the strips of row c and the stubs of row c + 1.
# A net seen in more than one channel group, a port or a supply gets a trunk over its
# channels. Supplies run the full height, in several trunks.
proc channel_groups {} {
    global rows
    set groups {}
    set count [llength $rows]
    for {set c 0} {$c < $count} {incr c} {
        set upper {}
        if {$c + 1 < $count} {set upper [stubs [lindex $rows [expr {$c + 1}]]]}
        lappend groups [list [strips [lindex $rows $c]] $upper]
    }
    return $groups
}

proc plan_trunks {} {
    global rows ports supplies slice_width pitch_trunk trunks groups trunk_at
    set count [llength $rows]
    set seen [dict create]
    set where [dict create]
    set c 0
    foreach pair $groups {
        foreach side {0 1} {
            foreach connection [lindex $pair $side] {
                set net [lindex $connection 0]
                dict lappend where $net [lindex $connection 1]
                if {![dict exists $seen $net] || [list $c $side] ni [dict get $seen $net]} {
                    dict lappend seen $net [list $c $side]
                }
            }
        }
        incr c
    }
    set wanted {}
    dict for {net places} $seen {
        set channels [lmap place $places {lindex $place 0}]
        set low [tcl::mathfunc::min {*}$channels]
        set high [tcl::mathfunc::max {*}$channels]
        set copies 1
        if {[dict exists $supplies $net]} {
            set low -1
            set high $count
            set copies [dict get $supplies $net]
        } elseif {[llength $places] < 2 && $net ni $ports} {
            continue
        }
        for {set k 0} {$k < $copies} {incr k} {
            lappend wanted [list $net $low $high $k]
        }
    }
    set wanted [lsort -command {apply {{a b} {
        set sa [dict exists $::supplies [lindex $a 0]]
        set sb [dict exists $::supplies [lindex $b 0]]
        if {$sa != $sb} {return [expr {$sb - $sa}]}
        return [expr {([lindex $b 2] - [lindex $b 1]) - ([lindex $a 2] - [lindex $a 1])}]
    }}} $wanted]

    set slots [expr {int(($slice_width - 1.0) / $pitch_trunk) + 1}]
    set used [dict create]
    set trunks [dict create]
    foreach trunk $wanted {
        lassign $trunk net low high copy
        # near the net's connections, so that its tracks stay short, or where the tables say
        set xs [dict get $where $net]
        set middle [expr {([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) / 2.0}]
        if {[dict exists $trunk_at $net]} {set middle [dict get $trunk_at $net]}
        set prefer [expr {round(($middle - 0.5) / $pitch_trunk)}]
        if {[dict exists $supplies $net]} {
            set prefer [expr {int(($copy + 0.5) * $slots / [dict get $supplies $net])}]
        }
        set order [lsort -command [list apply {{prefer a b} {
            expr {abs($a - $prefer) - abs($b - $prefer)}
        }} $prefer] [lsearch -all [lrepeat $slots x] x]]
        set placed 0
        foreach s $order {
            if {[slot_free $used $s $net $low $high]} {
                dict lappend used $s [list $low $high $net]
                dict lappend trunks $net [list [expr {0.5 + $s * $pitch_trunk}] $low $high]
                set placed 1
                break
            }
        }
        if {!$placed} {error "no trunk slot for $net"}
    }
}

# A slot is free where no trunk overlaps it. A quiet net's trunk (a bias) also keeps
# other signal trunks quiet_gap slots away, while supplies may run beside it. A spaced
# net's trunk (a slow edge) keeps every other trunk, supplies included, a slot away.
proc slot_free {used s net low high} {
    global supplies quiet quiet_gap spaced
    for {set d -$quiet_gap} {$d <= $quiet_gap} {incr d} {
        if {![dict exists $used [expr {$s + $d}]]} continue
        foreach taken [dict get $used [expr {$s + $d}]] {
            lassign $taken a b other
            if {$low > $b || $high < $a} continue
            if {$d == 0} {return 0}
            if {abs($d) == 1 && ($net in $spaced || $other in $spaced)} {return 0}
            if {[dict exists $supplies $net] || [dict exists $supplies $other]} continue
            if {($net in $quiet) != ($other in $quiet)} {return 0}
        }
    }
    return 1
}

# Left-edge packing of one channel group: returns {net x1 x2 track} segments
proc pack_tracks {connections} {
    global trunks
    set spans [dict create]
    foreach connection $connections {
        lassign $connection net x
        dict lappend spans $net $x
    }
    set intervals {}
    dict for {net xs} $spans {
        if {[dict exists $trunks $net]} {
            foreach trunk [dict get $trunks $net] {lappend xs [lindex $trunk 0]}
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x1 + 0.7)}]
        lappend intervals [list $net $x1 $x2]
    }
    set ends {}
    set segments {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.3 > $x1} {incr track}
        if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        lappend segments [list $net $x1 $x2 $track]
    }
    return [list [llength $ends] $segments]
}

# PLACEMENT
# Fills the row heights and the y of every track segment. Returns the slice height.
proc place_rows {y_start} {
    global rows groups pitch_track well_gap segments
    set segments {}
    set count [llength $rows]
    set y_base $y_start
    for {set c 0} {$c < $count} {incr c} {
        set row [lindex $rows $c]
        dict set row y $y_base
        set height [row_height $row]
        set tap [expr {[dict get $row kind] in {ntap ptap}}]
        lassign [lindex $groups $c] lower upper

        # strips' tracks, over the diffusion where it is tall enough
        lassign [pack_tracks $lower] tracks packed
        set y_first [expr {$tap ? $y_base + $height + 0.40 : $y_base + 0.22}]
        set y_last [expr {$y_first + ($tracks - 1) * $pitch_track}]
        foreach segment $packed {
            lassign $segment net x1 x2 track
            lappend segments [list $c 0 $net $x1 $x2 [on_grid [expr {$y_first + $track * $pitch_track}]]]
        }
        set strip_top [expr {max($y_base + max($height - 0.07, 0.47), $y_last + 0.15)}]
        lset rows $c $row
        if {$c + 1 == $count} {
            return [on_grid [expr {$strip_top + 0.9}]]
        }

        # stubs' tracks
        set next [lindex $rows [expr {$c + 1}]]
        set y_next [expr {$strip_top + 0.5}]
        lassign [pack_tracks $upper] tracks packed
        if {$tracks} {
            set y_first [expr {max($strip_top + 0.35, $y_last + 0.5)}]
            foreach segment $packed {
                lassign $segment net x1 x2 track
                lappend segments [list $c 1 $net $x1 $x2 [on_grid [expr {$y_first + $track * $pitch_track}]]]
            }
            set y_next [expr {$y_first + ($tracks - 1) * $pitch_track + 0.47}]
        }
        set well_here [expr {[dict get $row kind] in {pmos ntap}}]
        set well_next [expr {[dict get $next kind] in {pmos ntap}}]
        if {$well_here != $well_next} {set y_next [expr {$y_next + $well_gap}]}
        if {$tap || [dict get $next kind] in {ntap ptap}} {
            set y_next [expr {max($y_next, $y_base + $height + 0.9)}]
        }
        set y_base [on_grid $y_next]
    }
}

proc segment_y {c side net x} {
    global segments
    foreach segment $segments {
        lassign $segment channel group name x1 x2 y
        if {$channel == $c && $group == $side && $name eq $net && $x >= $x1 && $x <= $x2} {return $y}
    }
    error "no track for $net at $x in channel $c"
}

# DRAWING
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.10}] [expr {$x + 0.13}] [expr {$y + 0.10}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.11}] [expr {$y - 0.10}] [expr {$x + 0.11}] [expr {$y + 0.10}]
}

proc draw_device {r device} {
    global strip_half gate_pad_low gate_pad_high
    set row [lindex $::rows $r]
    set y_base [dict get $row y]
    set x0 [dict get $device x]
    set w [dict get $device w]
    set l [dict get $device l]
    set diff [dict get $device diff]
    set nf [llength [dict get $device gates]]
    set model [expr {[dict get $row kind] eq "pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    place_device [dict get $device name] $model $w $l $nf $x0 [expr {$y_base + $w / 2.0 - 0.095}]

    # strips up to their tracks
    for {set j 0} {$j <= $nf} {incr j} {
        set x [strip_x $device $j]
        set y [segment_y $r 0 [lindex $diff $j] $x]
        set top [expr {max($y + 0.15, $y_base + $w - 0.07, $y_base + 0.47)}]
        rect metal1 [expr {$x - $strip_half}] [expr {$y_base + 0.07}] [expr {$x + $strip_half}] $top
        via1_at $x $y
    }

    # gate contacts, joined in runs, each run down to its track or tied to its end
    set pad [pad_half $l]
    set low [expr {$y_base - $gate_pad_low}]
    set high [expr {$y_base - $gate_pad_high}]
    foreach group [gate_groups $device] {
        lassign $group first last net tied
        set x_first [finger_x $device $first]
        set x_last [finger_x $device $last]
        rect metal1 [expr {$x_first - $pad}] $low [expr {$x_last + $pad}] $high
        if {$tied eq "left"} {
            set x [strip_x $device 0]
            rect metal1 [expr {$x - $strip_half}] $low [expr {$x + $strip_half}] [expr {$y_base + 0.2}]
            rect metal1 $x $low $x_first $high
        } elseif {$tied eq "right"} {
            set x [strip_x $device $nf]
            rect metal1 [expr {$x - $strip_half}] $low [expr {$x + $strip_half}] [expr {$y_base + 0.2}]
            rect metal1 $x_last $low $x $high
        } else {
            set x [finger_x $device [expr {($first + $last) / 2}]]
            set y [segment_y [expr {$r - 1}] 1 $net $x]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $high
            via1_at $x $y
        }
    }
}

proc draw_tap {r} {
    global slice_width
    set row [lindex $::rows $r]
    set y_base [dict get $row y]
    set x1 0.6
    set x2 [expr {$slice_width - 0.6}]
    if {[dict get $row kind] eq "ntap"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 $y_base $x2 [expr {$y_base + 0.36}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y_base + 0.1}] [expr {$x2 - 0.1}] [expr {$y_base + 0.26}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y_base + 0.05}] [expr {$x2 - 0.05}] [expr {$y_base + 0.31}]
    foreach connection [strips $row] {
        lassign $connection net x
        set y [segment_y $r 0 $net $x]
        rect metal1 [expr {$x - 0.13}] [expr {$y_base + 0.2}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        via1_at $x $y
    }
}

# Tracks, trunks from their lowest to their highest track, and the vias between
proc draw_trunks {height} {
    global trunks segments rows
    foreach segment $segments {
        lassign $segment c side net x1 x2 y
        rect metal2 $x1 [expr {$y - 0.11}] $x2 [expr {$y + 0.11}]
    }
    set count [llength $rows]
    set drawn {}
    dict for {net list} $trunks {
        foreach trunk $list {
            lassign $trunk x low high
            set ys {}
            foreach segment $segments {
                lassign $segment c side name x1 x2 y
                if {$name eq $net && $x >= $x1 && $x <= $x2} {
                    via2_at $x $y
                    lappend ys $y
                }
            }
            set y1 [expr {$low < 0 ? 0.2 : [tcl::mathfunc::min {*}$ys] - 0.2}]
            set y2 [expr {$high >= $count ? $height - 0.2 : [tcl::mathfunc::max {*}$ys] + 0.2}]
            rect metal3 [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] $y2
            lappend drawn [list $net $x $y1 $y2]
        }
    }
    set trunks $drawn
}

proc trunk_x {net {near ""}} {
    global trunks
    foreach trunk $trunks {
        lassign $trunk name x low high
        if {$name ne $net} continue
        if {$near eq "" || ($near > $low && $near < $high)} {return $x}
    }
    error "no trunk for $net"
}

# Via stack from a Metal3 trunk up to Metal5
proc stack_to_metal5 {x y} {
    rect via3 [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via4 [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
}

# MIM CAPACITORS
# The bottom plate (Metal5) sits on vss trunks; the top plate leaves through TopMetal1
# to a Metal5 island beyond the plate and drops to its net's trunk.
proc place_cap {name side x y bottom_net top_net island_y} {
    place_generated $name $x $y cap_cmim w $side l $side

    set half [expr {$side / 2.0 + 0.6}]
    foreach trunk $::trunks {
        lassign $trunk net xt low high
        if {$net ne $bottom_net || $xt < $x - $half + 0.5 || $xt > $x + $half - 0.5} continue
        foreach dy {-0.4 0.4} {
            set yv [expr {$y + $dy * $half}]
            if {$yv > $low + 0.3 && $yv < $high - 0.3} {stack_to_metal5 $xt $yv}
        }
    }

    set xi [trunk_x $top_net $island_y]
    rect metal5 [expr {$xi - 0.8}] [expr {$island_y - 0.8}] [expr {$xi + 0.8}] [expr {$island_y + 0.8}]
    rect via5 [expr {$xi - 0.31}] [expr {$island_y - 0.31}] [expr {$xi + 0.31}] [expr {$island_y + 0.31}]
    stack_to_metal5 $xi $island_y
    set y_strap [expr {$island_y > $y ? $y + $side / 2.0 - 1.5 : $y - $side / 2.0 + 1.5}]
    rect metal6 [expr {$xi - 0.9}] [expr {min($island_y, $y_strap) - 0.9}] [expr {$xi + 0.9}] [expr {max($island_y, $y_strap) + 0.9}]
    rect metal6 [expr {min($xi, $x) - 0.9}] [expr {$y_strap - 0.9}] [expr {max($xi, $x) + 0.9}] [expr {$y_strap + 0.9}]
}

# WELLS
# One NWell over each run of PMOS and NWell tap rows
proc draw_wells {} {
    global rows slice_width
    set start ""
    set count [llength $rows]
    for {set r 0} {$r <= $count} {incr r} {
        set nwell 0
        if {$r < $count} {set nwell [expr {[dict get [lindex $rows $r] kind] in {pmos ntap}}]}
        if {$nwell && $start eq ""} {set start $r}
        if {!$nwell && $start ne ""} {
            set first [lindex $rows $start]
            set last [lindex $rows [expr {$r - 1}]]
            set low [expr {[dict get $first y] - 0.75}]
            set high [expr {[dict get $last y] + [row_height $last] + 0.45}]
            rect nwell 0 $low $slice_width $high
            set start ""
        }
    }
}

proc label_port {net} {
    global trunks
    foreach trunk $trunks {
        lassign $trunk name x low high
        if {$name ne $net} continue
        set y [expr {$low < 1.0 ? $low : $high - 0.22}]
        box [on_grid [expr {$x - 0.11}]] [on_grid $y] [on_grid [expr {$x + 0.11}]] [on_grid [expr {$y + 0.22}]]
        label $net c metal3
        port make
        return [list $x [expr {$y + 0.11}]]
    }
    error "port $net has no trunk"
}
