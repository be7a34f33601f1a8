drc off
crashbackups stop
set root [pwd]
source $root/layout/rows.tcl

set slice_width 28.0
set ports {phase clk vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd vss}
set supplies [dict create vdd 3 vss 3]
set quiet {load_bias}       ;# bias nets kept clear of switching trunks
set quiet_gap 2             ;# slots
set spaced {out outb inp_b inn_b}   ;# slow edges, trunks kept a slot clear of others
set trunk_at {ramp 2.6}     ;# um, by the switch rather than midway to the detector

# DEVICE TABLES
# name  w (per finger)  l  diffusion nets, left to right  gate nets
# Net names are the slice's: in is phase, inp and inn are out and outb, q and qn are
# therm and therm_n, and the DAC output iout is iin.

# Sense flop, mirrored about the bridge between the pair's drains. The tail is drawn as
# two fingers, one on each side.
set flop_n {
    xdrive_nq 1.5 0.13 {therm vss} {reset}
    xkeep_nq 0.8 0.13 {vss therm} {therm_n}
    xset_n 0.4 0.13 {set vss} {out_p}
    xbuf2_np 1.0 0.13 {vss sense_p} {inp_b}
    xlatch_np 2.0 0.13 {out_p drain_p} {out_n}
    xtail_p 1.5 0.13 {vss tail} {clk}
    xpair_p 3.0 0.13 {tail drain_p} {sense_p}
    xbridge 0.6 0.13 {drain_p drain_n} {vdd}
    xpair_n 3.0 0.13 {drain_n tail} {sense_n}
    xtail_n 1.5 0.13 {tail vss} {clk}
    xlatch_nn 2.0 0.13 {drain_n out_n} {out_p}
    xbuf2_nn 1.0 0.13 {sense_n vss} {inn_b}
    xreset_n 0.4 0.13 {vss reset} {out_n}
    xkeep_nqn 0.8 0.13 {therm_n vss} {therm}
    xdrive_nqn 1.5 0.13 {vss therm_n} {set}
}
set flop_p {
    xdrive_pq 3.0 0.13 {vdd therm} {out_p}
    xkeep_pq 0.8 0.13 {therm vdd} {therm_n}
    xset_p 2.0 0.13 {vdd set} {out_p}
    xbuf2_pp 2.0 0.13 {vdd sense_p} {inp_b}
    xpre_op 1.2 0.13 {vdd out_p} {clk}
    xlatch_pp 1.2 0.13 {out_p vdd} {out_n}
    xlatch_pn 1.2 0.13 {vdd out_n} {out_p}
    xpre_on 1.2 0.13 {out_n vdd} {clk}
    xbuf2_pn 2.0 0.13 {sense_n vdd} {inn_b}
    xreset_p 2.0 0.13 {reset vdd} {out_n}
    xkeep_pqn 0.8 0.13 {vdd therm_n} {therm}
    xdrive_pqn 3.0 0.13 {therm_n vdd} {out_n}
}

# Delay cell, with the flip-flop's first input inverters. The detector output is pulled
# up by a copy of the DAC current, so out and outb stay within these rows. The NMOS row
# from xdet_ramp on is shifted under the enable device, which cut out's wire from 8.7 to
# 5.5 fF, and the ramp trunk stays by the switch with one track out to xdet_ramp's gate.
# The load copy's diode sits beside its mirror, and load_bias leaves on the left, clear
# of outb and inp_b. With outb's trunk beside load_bias (2 fF), the detector held at its
# trip closed a loop through the complement, and its noise peaked tenfold near 100 MHz.
set cell_p {
    xinv_p 1.0 0.13 {in_n vdd} {phase}
    xpullup 1.0 0.13 {vdd ramp} {phase}
    xdet_lift 1.0 0.13 {det_src vdd} {ramp}
    xdet_load 4.0 0.5 {det_src vdd det_src vdd det_src} {load_bias load_bias load_bias load_bias}
    xbias_p 4.0 0.5 {vdd load_bias} {load_bias}
    xdet_en 2.0 0.13 {det_src out det_src} {in_n in_n}
    xoutb_p 2.0 0.13 {vdd outb} {out}
    xbuf1_pp 1.2 0.13 {vdd inp_b} {out}
    xbuf1_pn 1.2 0.13 {inn_b vdd} {outb}
    xload_p 2.0 0.13 {load vdd} {outb}
}
set cell_n {
    xinv_n 1.0 0.2 {in_n vss} {phase}
    xswitch 2.0 0.13 {ramp starve_drain ramp starve_drain} {phase phase phase}
    xdet_ramp 3.0 0.2 {vss out vss} {ramp ramp}
    xdet_reset 1.0 0.2 {out vss} {in_n}
    xoutb_n 1.0 0.2 {vss outb} {out}
    xbuf1_np 0.6 0.13 {vss inp_b} {out}
    xbuf1_nn 0.6 0.13 {inn_b vss} {outb}
    xload_n 1.0 0.2 {vss load} {outb}
}

# The diode and the starving device share one diffusion in fingers of 2.5/1 (two for
# the diode, six for the starving device), with a dummy at each end.
set mirror_n {
    xbias_n 1.25 0.5 {load_bias vss} {iin}
    xmirror 2.5 1.0 {vss vss starve_drain vss iin vss starve_drain vss starve_drain vss vss} {vss iin iin iin iin iin iin iin iin vss}
}
set cap_mirror 26.0         ;# about 1 pF, iin to vss, side in um (0 where the cell has none)
set cap_ramp 4.0            ;# about 24 fF, ramp to vss

# DAC
# Bit inverters, then per bit: source units of 0.8/3 drawn two to a 1.6 um finger,
# cascodes of 1.5/0.5 two to a 3 um finger, switches of 0.3/0.13 eight to a 2.4 um
# finger. Bit 0 keeps single units, and bit 1's one source finger sits at a row end.
# Only the sources are interdigitated. Cascodes and switches are grouped by bit, since
# their mismatch reaches the bit current only through the source's drain conductance.
set inverter_n {0.3 0.13}
set inverter_p {0.6 0.13}
set source_unit {1.6 3.0}
set source_pairs {base 24 7 32 6 16 5 8 4 4 3 2 2 1}
set source_patterns {
    {7 base 7} 10
    {base 7 base} 7
    {6 7 6} 5
    {6 5 6} 3
    {5 4 5} 2
    {4 5 4} 1
    {3 2 3} 1
}
set cascode {3.0 0.5}
set cascode_rows {
    {{7 28}}
    {{7 28}}
    {{base 28}}
    {{6 28}}
    {{base 20} {7 8}}
    {{5 16} {4 8} {0 1}}
    {{6 4} {3 4} {2 2} {1 1}}
}
set switch_w 2.4
set switch_fingers {base 12 7 16 6 8 5 4 4 2 3 1}
set switch_small {2 1.2 1 0.6 0 0.3}

# DAC DEVICES
proc mid {bit} {return "mid$bit"}
proc sw {bit} {return "sw$bit"}

proc alternating {first second count} {
    set nets {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend nets [expr {$j % 2 ? $second : $first}]
    }
    return $nets
}

proc device {name w l diff gates} {
    return [dict create name $name w $w l $l diff $diff gates $gates]
}

proc table_row {kind table} {
    set devices {}
    foreach {name w l diff gates} $table {
        lappend devices [device $name $w $l $diff $gates]
    }
    return [dict create kind $kind devices $devices]
}

proc tap_row {kind net} {
    return [dict create kind $kind supply $net devices {}]
}

proc inverter_row {kind} {
    global inverter_n inverter_p switch_small
    set devices {}
    set supply [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    lassign [expr {$kind eq "nmos" ? $inverter_n : $inverter_p}] w l
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend devices [device xinv${bit}_[string index $kind 0] $w $l [list $supply bn$bit] [list b$bit]]
    }
    return [dict create kind $kind devices $devices]
}

# Switches of the larger bits in one row, the small ones beside the inverters
proc switch_devices {bits} {
    global switch_w switch_fingers switch_small
    set devices {}
    foreach {bit nf} $switch_fingers {
        if {$bit ni $bits} continue
        set gate [expr {$bit eq "base" ? "vss" : "bn$bit"}]
        lappend devices [device xsw$bit $switch_w 0.13 [alternating [sw $bit] iin $nf] [lrepeat $nf $gate]]
    }
    foreach {bit w} $switch_small {
        if {$bit ni $bits} continue
        lappend devices [device xsw$bit $w 0.13 [list [sw $bit] iin] [list bn$bit]]
    }
    return $devices
}

proc cascode_row {segments index} {
    global cascode
    lassign $cascode w l
    set devices {}
    foreach segment $segments {
        lassign $segment bit nf
        set width [expr {$bit eq "0" ? $w / 2.0 : $w}]
        lappend devices [device xcas${bit}_$index $width $l [alternating [mid $bit] [sw $bit] $nf] [lrepeat $nf vbc]]
    }
    return [dict create kind pmos devices $devices]
}

# Source rows hold three finger pairs between two dummies, two bits interdigitated as
# a b a. Each pattern's rows are spread evenly over the array height, so every bit's
# centroid sits at the array centre.
proc source_rows {} {
    global source_unit source_patterns source_pairs
    lassign $source_unit w l
    set count [dict create]
    set kinds {}
    foreach {pattern rows} $source_patterns {
        for {set n 0} {$n < $rows} {incr n} {lappend kinds $pattern}
        foreach bit $pattern {dict incr count $bit $rows}
    }
    if {[lsort -stride 2 $count] ne [lsort -stride 2 $source_pairs]} {
        error "source patterns give $count pairs, the bits need $source_pairs"
    }
    lappend kinds special
    set total [llength $kinds]
    set seen [dict create]
    set ranked {}
    foreach kind $kinds {
        dict incr seen $kind
        set rows [expr {$kind eq "special" ? 1 : [dict get $source_patterns $kind]}]
        lappend ranked [list [expr {([dict get $seen $kind] - 0.5) * $total / $rows}] $kind]
    }
    set rows {}
    set index 0
    foreach entry [lsort -real -index 0 $ranked] {
        set kind [lindex $entry 1]
        if {$kind eq "special"} {
            set one [device xsrc1_d $w $l {vdd vdd mid1 mid1} {vdd vbp mid1}]
            set zero [device xsrc0_d [expr {$w / 2.0}] $l {vdd vdd mid0 mid0} {vdd vbp mid0}]
            lappend rows [dict create kind pmos devices [list $one $zero]]
        } else {
            lassign $kind a b c
            set diff [list vdd vdd [mid $a] vdd [mid $b] vdd [mid $c] vdd vdd]
            set gates [list vdd {*}[lrepeat 6 vbp] vdd]
            lappend rows [dict create kind pmos devices [list [device xsrc_$index $w $l $diff $gates]]]
        }
        incr index
    }
    return $rows
}

# A Tcl error in a script run by Magic still ends with status 0, so it is caught here.
if {[catch {
    # FLOORPLAN
    # Bottom to top: flip-flop, delay cell, DAC. The ramp MIM lies over the flip-flop, and
    # a mirror MIM, where the cell has one, over the DAC cascodes.
    set rows {}
    lappend rows [tap_row ptap vss]
    lappend rows [table_row nmos $flop_n]
    lappend rows [table_row pmos $flop_p]
    lappend rows [tap_row ntap vdd]
    set row_cell_p [llength $rows]
    lappend rows [dict replace [table_row pmos $cell_p] pack left]
    lappend rows [dict replace [table_row nmos $cell_n] pack left shift {xdet_ramp 5.0}]
    set mirror [table_row nmos $mirror_n]
    dict lappend mirror devices {*}[dict get [inverter_row nmos] devices]
    lappend rows [dict replace $mirror pack left]
    lappend rows [tap_row ptap vss]
    # The PMOS inverters sit right above their NMOS halves, which end the mirror row
    set inverters [dict create kind pmos devices [switch_devices {4 3 2 1 0}] pack right]
    dict lappend inverters devices {*}[dict get [inverter_row pmos] devices]
    lappend rows $inverters
    set row_switch [llength $rows]
    lappend rows [dict create kind pmos devices [switch_devices {base 7 6 5}]]
    lappend rows [tap_row ntap vdd]
    set index 0
    foreach segments $cascode_rows {
        lappend rows [cascode_row $segments $index]
        incr index
    }
    lappend rows [tap_row ntap vdd]
    # A tap every 15 source rows (35 um) keeps each source within the 20 um of LU.a
    set index 0
    foreach row [source_rows] {
        lappend rows $row
        incr index
        if {$index % 15 == 0} {lappend rows [tap_row ntap vdd]}
    }
    if {$index % 15 != 0} {lappend rows [tap_row ntap vdd]}

    pack_rows
    set groups [channel_groups]
    plan_trunks
    set height [place_rows 0.4]

    # DRAWING
    load turnip_slice
    units microns
    snap internal
    draw_wells
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        if {[dict get $row kind] in {ntap ptap}} {
            draw_tap $r
        } else {
            foreach device [dict get $row devices] {draw_device $r $device}
        }
    }
    draw_trunks $height

    # Each MIM's island sits on its top net's trunk at a track of that net
    if {$cap_mirror > 0} {
        set x [trunk_x iin]
        set island [segment_y $row_switch 0 iin $x]
        place_cap xcap_mirror $cap_mirror [expr {$slice_width / 2.0}] [expr {$island + 2.2 + $cap_mirror / 2.0}] vss iin $island
    }
    set x [trunk_x ramp]
    set island [segment_y $row_cell_p 0 ramp $x]
    set ramp_y [expr {$island - 2.2 - $cap_ramp / 2.0}]
    set ramp_x [trunk_x vss]
    foreach trunk $trunks {
        lassign $trunk net x_vss
        if {$net eq "vss" && abs($x_vss - $x) < abs($ramp_x - $x)} {set ramp_x $x_vss}
    }
    set ramp_x [expr {min(max($ramp_x, $cap_ramp / 2.0 + 1.0), $slice_width - $cap_ramp / 2.0 - 1.0)}]
    place_cap xcap_ramp $cap_ramp $ramp_x $ramp_y vss ramp $island

    # PORTS
    foreach net $ports {
        puts [format "port %-8s at x %5.2f, y %6.2f um" $net {*}[label_port $net]]
    }
    puts [format "slice %.2f x %.2f um" $slice_width $height]

    file mkdir $root/build/layout
    gds write $root/build/layout/turnip_slice.gds
} message]} {
    puts stderr "turnip_slice: $::errorInfo"
    exit 1
}
quit -noprompt
