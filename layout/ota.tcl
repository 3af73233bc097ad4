# device sizes (um)
set pair_w 40.0
set pair_l 1.0
set pair_nf 8
set tail_w 5.0
set tail_l 1.0
set tail_units 8
set cascode_w 20.0
set cascode_l 0.5
set cascode_nf 4
set load_w 5.0
set load_l 1.5
set load_units 18
set pull_w 1.25
set pull_l 4.0
set outp_w 64.0
set outp_l 0.5
set outp_nf 24
set outn_w 30.0
set outn_l 1.0
set outn_nf 12
set follow_w 2.667
set follow_l 0.5
set source_w 3.2
set source_l 2.0
set diode_w 2.5
set diode_l 1.0
set bias1_w 3.75
set bias1_l 1.0
set bias2_w 4.75
set bias2_l 1.0
set bias3_w 8.0
set bias3_l 2.0
set bias5_w 4.5
set bias5_l 0.5
set sink_w 5.0
set sink_l 1.0
set sink_units 2
set sense_w 20.6
set sense_l 1.0
set mirror_w 5.0
set mirror_l 1.5
set mirror_units 10
set couple_c 22.0
set miller_c 20.0
set cmsense_c 3.5
set shift_r_w 1.41
set shift_r_l 132.17
set zero_r_w 2.85
set zero_r_l 13.24
set cmsense_r_w 0.35
set cmsense_r_l 219.6
set degen_r_w 1.41
set degen_r_l 169.69

set root [file dirname [file dirname [file normalize [info script]]]]
set build_dir [file join $root build ota]
set start [pwd]
file mkdir [file join $build_dir cells]
cd [file join $build_dir cells]

drc off
crashbackups stop
cellname create ota
load ota
snap internal
set y_offset 29.0

# drawing helpers
proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global y_offset
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [on_grid $x1]um [on_grid [expr {$y1 + $y_offset}]]um [on_grid $x2]um [on_grid [expr {$y2 + $y_offset}]]um
    paint $layer
}

proc horizontal {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vertical {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc square {layer x y a b} {
    rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# contacts with the one-sided extra metal on the x axis (h) or the y axis (v)
proc mcon {x y {dir h}} {
    square viali $x $y 0.085 0.085
    if {$dir eq "h"} {square metal1 $x $y 0.145 0.115} else {square metal1 $x $y 0.115 0.145}
}

proc via1 {x y {dir h}} {
    square via1 $x $y 0.13 0.13
    if {$dir eq "h"} {
        square metal1 $x $y 0.16 0.13
        square metal2 $x $y 0.16 0.13
    } else {
        square metal1 $x $y 0.13 0.16
        square metal2 $x $y 0.13 0.16
    }
}

proc via2 {x y {dir h}} {
    square via2 $x $y 0.14 0.14
    if {$dir eq "h"} {square metal2 $x $y 0.185 0.14} else {square metal2 $x $y 0.14 0.185}
    square metal3 $x $y 0.165 0.165
}

proc via3 {x y {dir h}} {
    square via3 $x $y 0.16 0.16
    if {$dir eq "h"} {square metal3 $x $y 0.19 0.16} else {square metal3 $x $y 0.16 0.19}
    square metal4 $x $y 0.165 0.165
}

proc label_port {name index layer x1 y1 x2 y2} {
    global y_offset
    rect $layer $x1 $y1 $x2 $y2
    box [on_grid $x1]um [on_grid [expr {$y1 + $y_offset}]]um [on_grid $x2]um [on_grid [expr {$y2 + $y_offset}]]um
    label $name c $layer
    port make $index
}

# generated device cells are read back from their .mag files, in units of 5 nm
proc read_mag {cell} {
    global mag_cache
    if {[info exists mag_cache($cell)]} {return $mag_cache($cell)}
    writeall force $cell
    set file [open $cell.mag]
    set layer ""
    set shapes [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $file
    set mag_cache($cell) $shapes
    return $shapes
}

# place a generated device with its origin at (x, y) and record its terminals
proc place {name gen x y args} {
    global geometry y_offset
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    set cell [instance list celldef $name]
    set bounds [cellname property $cell FIXED_BBOX]
    select cell $name
    box [on_grid [expr {-[lindex $bounds 0] / 200.0}]]um [on_grid [expr {-[lindex $bounds 1] / 200.0}]]um \
        [on_grid [expr {-[lindex $bounds 0] / 200.0}]]um [on_grid [expr {-[lindex $bounds 1] / 200.0}]]um
    move to [on_grid $x]um [on_grid [expr {$y + $y_offset}]]um
    select clear
    set geometry($name,fb) [list [expr {$x + [lindex $bounds 0] / 200.0}] [expr {$y + [lindex $bounds 1] / 200.0}] \
        [expr {$x + [lindex $bounds 2] / 200.0}] [expr {$y + [lindex $bounds 3] / 200.0}]]
    set shapes [read_mag $cell]
    set stripes {}
    set top {}
    set bottom {}
    if {[dict exists $shapes viali]} {
        foreach shape [dict get $shapes viali] {
            lassign $shape a b c d
            set y_centre [expr {($b + $d) / 2.0}]
            if {abs($y_centre) < 0.01} {
                lappend stripes [list [expr {$x + ($a + $c) / 2.0}] [expr {$y + $b - 0.06}] [expr {$y + $d + 0.06}]]
            } elseif {$y_centre > 0} {
                lappend top [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
            } else {
                lappend bottom [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
            }
        }
    }
    set geometry($name,sd) [lsort -real -index 0 $stripes]
    set geometry($name,top) [lsort -real -index 0 $top]
    set geometry($name,bottom) [lsort -real -index 0 $bottom]
    foreach key {mimcapcontact via3} {
        if {[dict exists $shapes $key]} {
            lassign [lindex [dict get $shapes $key] 0] a b c d
            set geometry($name,$key) [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        }
    }
}

proc nmos {name x y w l nf} {
    place $name nfet_01v8_lvt $x $y w $w l $l nf $nf m 1
}

proc pmos {name x y w l nf} {
    place $name pfet_01v8_lvt $x $y w $w l $l nf $nf m 1
}

proc bound {name i} {
    global geometry
    return [lindex $geometry($name,fb) $i]
}

proc stripe {name j} {
    global geometry
    return [lindex $geometry($name,sd) $j 0]
}

proc pad {name side i} {
    global geometry
    return [lindex $geometry($name,$side) $i]
}

proc pad_x {name side i} {
    lassign [pad $name $side $i] a b c d
    return [expr {($a + $c) / 2.0}]
}

# pads of the side away from (outer) or towards (inner) the centre line
proc outer {s} {
    return [expr {$s > 0 ? "top" : "bottom"}]
}

proc inner {s} {
    return [expr {$s > 0 ? "bottom" : "top"}]
}

# gate contacts joined in metal1 along one side
proc bar {name side {x1 ""} {x2 ""}} {
    global geometry
    set first [lindex $geometry($name,$side) 0]
    set last [lindex $geometry($name,$side) end]
    if {$x1 eq ""} {set x1 [expr {[lindex $first 0] - 0.06}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $last 2] + 0.06}]}
    rect metal1 $x1 [expr {[lindex $first 1] - 0.03}] $x2 [expr {[lindex $first 3] + 0.03}]
}

# via1 on a gate contact, grown away from the diffusion
proc pad_via {name side i {x ""}} {
    lassign [pad $name $side $i] a b c d
    if {$x eq ""} {set x [expr {($a + $c) / 2.0}]}
    if {$side eq "top"} {set y [expr {$b - 0.03 + 0.13}]} else {set y [expr {$d + 0.03 - 0.13}]}
    via1 $x $y
    return $y
}

proc stripe_via {name j y} {
    via1 [stripe $name $j] $y v
}

# source or drain stripes joined by a metal2 bus
proc bus {name js y {x1 ""} {x2 ""}} {
    set positions {}
    foreach j $js {
        stripe_via $name $j $y
        lappend positions [stripe $name $j]
    }
    set positions [lsort -real $positions]
    if {$x1 eq "" || $x1 > [lindex $positions 0] - 0.2} {set x1 [expr {[lindex $positions 0] - 0.2}]}
    if {$x2 eq "" || $x2 < [lindex $positions end] + 0.2} {set x2 [expr {[lindex $positions end] + 0.2}]}
    horizontal metal2 $x1 $x2 $y 0.32
}

proc via_stack {x y} {
    via2 $x $y
    via3 $x $y
    square metal3 $x $y 0.26 0.26
}

# metal2 point down to the vssa rail on the centre line
proc to_vssa {x y} {
    via2 $x $y v
    vertical metal3 $x 0 $y 0.33
    via3 $x 0
}

# metal2 point up to the vdda rail of its half
proc to_vdda {x y s} {
    global rail_tie
    via2 $x $y v
    vertical metal3 $x $y [expr {$s * $rail_tie}] 0.33
    via3 $x [expr {$s * $rail_tie}]
}

# well ring of a device tied to the rail of its half
proc tie_ring {name x s} {
    global rail_tie
    set y [expr {$s > 0 ? [bound $name 3] : [bound $name 1]}]
    mcon $x $y
    vertical metal1 $x $y [expr {$s * $rail_tie}] 0.3
    via1 $x [expr {$s * $rail_tie}]
    via_stack $x [expr {$s * $rail_tie}]
}

# substrate or well tap joined to the metal2 above it
proc tap {x y {dir v}} {
    mcon $x $y $dir
    via1 $x $y $dir
}

proc bridge {x1 x2 y} {
    rect locali $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# resistor segments in series: jumpers on alternate ends
proc jumper {name side i j} {
    global geometry
    lassign [pad $name $side $i] a1 b1 c1 d1
    lassign [pad $name $side $j] a2 b2 c2 d2
    if {$side eq "top"} {
        rect metal1 [expr {$a1 - 0.03}] [expr {$d1 - 0.5}] [expr {$c2 + 0.03}] [expr {$d1 + 0.06}]
    } else {
        rect metal1 [expr {$a1 - 0.03}] [expr {$b1 - 0.06}] [expr {$c2 + 0.03}] [expr {$b1 + 0.5}]
    }
}

proc pad_centre {name side i} {
    lassign [pad $name $side $i] a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# floorplan
set shift_segments 8
set sense_segments 11
set degen_segments 8
set row_nmos 7.4
set row_load1 16.73
set row_load2 23.39
set rail_lo 27.0
set rail_hi 29.0
set rail_tie 27.6
set track_gate 10.2
set track_vbc 11.1
set track_ibias 11.7
set track_stage1 12.7
set line_out 26.0
set line_cm 24.4
set pair_x 13.68
set width 160.0

# input pair with a dummy at each end
nmos pair $pair_x 0 [expr {$pair_w / $pair_nf}] $pair_l [expr {2 * $pair_nf + 2}]

# bias
nmos bias5 38.6 0 $bias5_w $bias5_l 1
nmos bias2 41.28 0 $bias2_w $bias2_l 1
nmos bias1 44.21 0 $bias1_w $bias1_l 1

proc place_half {h s} {
    global geometry row_nmos row_load1 row_load2
    foreach v [info globals *_\[wlc\]] {global $v}
    foreach v {tail_units load_units sink_units mirror_units cascode_nf outp_nf outn_nf \
            shift_segments sense_segments degen_segments} {global $v}
    set half_units [expr {$tail_units / 2}]
    for {set k 0} {$k < $half_units} {incr k} {
        nmos tail${h}_$k [expr {2.715 + $k * 2.43}] [expr {$s * $row_nmos}] $tail_w $tail_l 1
    }
    nmos cascode$h 13.87 [expr {$s * $row_nmos}] [expr {$cascode_w / $cascode_nf}] $cascode_l $cascode_nf
    nmos pull$h 19.235 [expr {$s * $row_nmos}] $pull_w $pull_l 1
    set row_units [expr {$load_units / 2}]
    for {set row 0} {$row < 2} {incr row} {
        for {set k 0} {$k < $row_units} {incr k} {
            pmos load${h}_[expr {$row * $row_units + $k}] [expr {2.465 + $k * 2.93}] \
                [expr {$s * ($row == 0 ? $row_load1 : $row_load2)}] $load_w $load_l 1
        }
    }
    pmos bias3$h 41.28 [expr {$s * 20.06}] $bias3_w $bias3_l 1
    place shift$h res_high_po_1p41 33.0 [expr {$s * 11.505}] w $shift_r_w l [expr {$shift_r_l / $shift_segments}] m 1 nx [expr {$shift_segments / 2}]
    nmos outn$h 55.01 [expr {$s * $row_nmos}] [expr {$outn_w / $outn_nf}] $outn_l $outn_nf
    nmos diode$h 65.035 [expr {$s * $row_nmos}] $diode_w $diode_l 1
    pmos outp$h 56.75 [expr {$s * 16.2}] [expr {$outp_w / $outp_nf}] $outp_l $outp_nf
    pmos follow$h 48.32 [expr {$s * 22.6}] $follow_w $follow_l 1
    pmos source$h 51.0 [expr {$s * 22.6}] $source_w $source_l 1
    # one well for the output stage and its drivers
    rect nwell 46.4 [expr {$s * 13.7}] 67.1 [expr {$s * 25.4}]
    place miller$h cap_mim_m3_1 78.43 [expr {$s * 14.2}] w $miller_c l $miller_c
    place zero$h res_high_po_2p85 92.15 [expr {$s * 14.2}] w $zero_r_w l $zero_r_l m 1 nx 1
    place couple$h cap_mim_m3_1 108.2 [expr {$s * 14.2}] w $couple_c l $couple_c
    place sense_r$h res_high_po_0p35 126.39 [expr {$s * 13.23}] w $cmsense_r_w l [expr {$cmsense_r_l / $sense_segments}] m 1 nx $sense_segments
    nmos sense$h 132.995 [expr {$s * 14.2}] $sense_w $sense_l 1
    for {set k 0} {$k < $sink_units} {incr k} {
        nmos sink${h}_$k [expr {135.925 + $k * 2.43}] [expr {$s * $row_nmos}] $sink_w $sink_l 1
    }
    place sense_c$h cap_mim_m3_1 142.75 [expr {$s * $row_nmos}] w $cmsense_c l $cmsense_c
    set row_units [expr {$mirror_units / 2}]
    for {set row 0} {$row < 2} {incr row} {
        for {set k 0} {$k < $row_units} {incr k} {
            pmos mirror${h}_[expr {$row * $row_units + $k}] [expr {136.175 + $k * 2.93}] \
                [expr {$s * ($row == 0 ? $row_load1 : $row_load2)}] $mirror_w $mirror_l 1
        }
    }
    place degen$h res_high_po_1p41 154.405 [expr {$s * 13.85}] w $degen_r_w l [expr {$degen_r_l / $degen_segments}] m 1 nx [expr {$degen_segments / 2}]
}

place_half a 1
place_half b -1

# wiring of one half: the top half with s = 1, its mirror with s = -1
proc wire_half {h s} {
    global geometry row_nmos row_load1 row_load2 track_gate track_vbc track_ibias track_stage1 line_out line_cm rail_tie width
    global load_units mirror_units outp_nf outn_nf
    set out [outer $s]
    set in [inner $s]
    set y [expr {$s * $row_nmos}]

    # tail current units
    set last [expr {[llength [array names geometry tail${h}_*,fb]] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        stripe_via tail${h}_$k 0 [expr {$y - $s * 0.5}]
        stripe_via tail${h}_$k 1 [expr {$y + $s * 0.5}]
    }
    horizontal metal2 [expr {[stripe tail${h}_0 0] - 0.2}] [expr {[stripe tail${h}_$last 0] + 0.2}] [expr {$y - $s * 0.5}] 0.32
    horizontal metal2 1.3 11.2 [expr {$y + $s * 0.5}] 0.32
    tap 1.5 [expr {$y + $s * 0.5}]
    bridge [expr {[bound tail${h}_$last 2] - 0.085}] [expr {[bound cascode$h 0] + 0.085}] $y
    bridge [expr {[bound cascode$h 2] - 0.085}] [expr {[bound pull$h 0] + 0.085}] $y
    to_vssa 11.0 [expr {$y + $s * 0.5}]
    via2 6.585 [expr {$y - $s * 0.5}] v
    bar tail${h}_0 $out "" [expr {[lindex [pad tail${h}_$last $out 0] 2] + 0.06}]
    set y_via [pad_via tail${h}_1 $out 0]
    vertical metal2 [pad_x tail${h}_1 $out 0] $y_via [expr {$s * $track_ibias}] 0.32

    # cascode
    bus cascode$h {0 2 4} [expr {$y - $s * 1.8}] "" 15.8
    bus cascode$h {1 3} [expr {$y + $s * 1.8}] "" 16.45
    via2 15.615 [expr {$y - $s * 1.8}] v
    vertical metal3 15.615 [expr {$s * 1.5}] [expr {$y - $s * 1.8}] 0.33
    via2 15.615 [expr {$s * 1.5}] v
    bar cascode$h $out
    set x [pad_x cascode$h $out 1]
    set y_via [pad_via cascode$h $out 1]
    vertical metal2 $x $y_via [expr {$s * $track_vbc}] 0.32
    horizontal metal2 [expr {$x - 0.2}] 37.6 [expr {$s * $track_vbc}] 0.32
    via2 37.37 [expr {$s * $track_vbc}]

    # first-stage output node
    set top_load [expr {$s * ($row_load2 - 1.8)}]
    via2 13.9 [expr {$y + $s * 1.8}] v
    vertical metal3 13.9 [expr {$y + $s * 1.8}] $top_load 0.33
    via2 13.9 [expr {$s * $track_stage1}] v
    via2 13.9 [expr {$s * ($row_load1 - 1.8)}] v
    via2 13.9 $top_load v
    horizontal metal2 13.7 94.94 [expr {$s * $track_stage1}] 0.32

    # pull-down
    stripe_via pull$h 0 $y
    horizontal metal2 16.3 [stripe pull$h 0] $y 0.34
    vertical metal2 16.3 $y [expr {$y + $s * 1.8}] 0.3
    stripe_via pull$h 1 $y
    horizontal metal2 [stripe pull$h 1] 22.45 $y 0.34
    to_vssa 22.3 $y
    tap [bound pull$h 2] $y
    set y_via [pad_via pull$h $out 0 20.5]
    horizontal metal2 19.7 20.6 $y_via 0.26
    via2 19.9 $y_via
    vertical metal3 19.9 $y_via [expr {$s * $track_ibias}] 0.33
    via2 19.9 [expr {$s * $track_ibias}] v

    # loads
    foreach row {0 1} y_centre [list [expr {$s * $row_load1}] [expr {$s * $row_load2}]] {
        set first [expr {$row * $load_units / 2}]
        set final [expr {$first + $load_units / 2 - 1}]
        for {set k $first} {$k <= $final} {incr k} {
            stripe_via load${h}_$k 0 [expr {$y_centre - $s * 1.8}]
            stripe_via load${h}_$k 1 [expr {$y_centre + $s * 1.8}]
        }
        horizontal metal2 [expr {[stripe load${h}_$first 0] - 0.2}] [expr {[stripe load${h}_$final 0] + 0.2}] [expr {$y_centre - $s * 1.8}] 0.32
        horizontal metal2 [expr {[stripe load${h}_$first 1] - 0.2}] 27.0 [expr {$y_centre + $s * 1.8}] 0.32
        to_vdda 26.1 [expr {$y_centre + $s * 1.8}] $s
        bar load${h}_$first $in 0.0 [expr {[lindex [pad load${h}_$final $in 0] 2] + 0.06}]
    }
    set row2 [expr {$load_units / 2}]
    tie_ring load${h}_$row2 9.79 $s
    tie_ring load${h}_$row2 21.51 $s

    # bias branch of this half
    set y_source [expr {$s * 23.0}]
    stripe_via bias3$h 1 $y_source
    horizontal metal2 [stripe bias3$h 1] 43.05 $y_source 0.32
    to_vdda 42.9 $y_source $s
    tie_ring bias3$h 41.28 $s
    set y_drain [expr {$s * 16.6}]
    stripe_via bias3$h 0 $y_drain
    set y_via [pad_via bias3$h $in 0]
    if {$s > 0} {
        vertical metal2 41.28 $y_via $y_drain 0.32
        horizontal metal2 [expr {[stripe bias3$h 0] - 0.2}] 46.2 $y_drain 0.32
        via2 46.0 $y_drain
    } else {
        horizontal metal2 37.2 [expr {[stripe bias3$h 0] + 0.2}] $y_drain 0.32
        via2 37.37 $y_drain
        horizontal metal2 41.1 46.2 $y_via 0.26
        via2 46.0 $y_via
    }

    # resistor guard rings to vssa
    foreach name {shift sense_r degen} {
        set x [expr {([bound $name$h 0] + [bound $name$h 2]) / 2.0}]
        set y_ring [expr {$s > 0 ? [bound $name$h 1] : [bound $name$h 3]}]
        tap $x $y_ring h
        via_stack $x $y_ring
    }
    set y_ring [expr {$s > 0 ? [bound zero$h 1] : [bound zero$h 3]}]
    tap 93.5 $y_ring h
    to_vssa 93.5 $y_ring

    # level-shift and degeneration resistors, segments in series
    foreach name {shift degen} {
        set n [llength $geometry($name$h,top)]
        for {set i 0} {$i < $n - 1} {incr i} {
            jumper $name$h [expr {$i % 2 ? $in : $out}] $i [expr {$i + 1}]
        }
    }

    # output stage
    set odd {}
    set even {}
    for {set j 0} {$j <= $outn_nf} {incr j} {
        if {$j % 2} {lappend odd $j} else {lappend even $j}
    }
    bus outn$h $odd [expr {$y + $s * 0.8}]
    bus outn$h $even [expr {$y - $s * 0.8}] "" [expr {[stripe diode$h 0] + 0.2}]
    stripe_via diode$h 0 [expr {$y - $s * 0.8}]
    to_vssa 63.6 [expr {$y - $s * 0.8}]
    tap [bound outn$h 2] [expr {$y - $s * 0.8}]
    bridge [expr {[bound outn$h 2] - 0.085}] [expr {[bound diode$h 0] + 0.085}] $y
    bar outn$h $out "" [expr {[lindex [pad diode$h $out 0] 2] + 0.06}]
    set x_gate [pad_x diode$h $out 0]
    set y_via [pad_via diode$h $out 0]
    vertical metal2 $x_gate $y_via [expr {$s * $track_gate}] 0.32
    stripe_via diode$h 1 [expr {$y + $s * 0.5}]
    horizontal metal2 $x_gate [expr {[stripe diode$h 1] + 0.13}] $y_via 0.26
    vertical metal2 [stripe diode$h 1] [expr {$y + $s * 0.5}] $y_via 0.32
    horizontal metal2 49.0 [expr {[bound couple$h 0] - 0.2}] [expr {$s * $track_gate}] 0.32

    set y_output [expr {$s * 16.2}]
    set odd {}
    set even {}
    for {set j 0} {$j <= $outp_nf} {incr j} {
        if {$j % 2} {lappend odd $j} else {lappend even $j}
    }
    bus outp$h $odd [expr {$y_output - $s * 0.85}]
    bus outp$h $even [expr {$y_output + $s * 0.85}]
    to_vdda [stripe outp$h 23] [expr {$y_output + $s * 0.85}] $s
    set y_ring [expr {$s > 0 ? [bound outp$h 3] : [bound outp$h 1]}]
    tap [stripe outp$h 1] $y_ring h
    vertical metal2 [stripe outp$h 1] [expr {$y_output + $s * 0.85}] $y_ring 0.32
    bar outp$h $in
    set x [pad_x outp$h $in 6]
    set y_via [pad_via outp$h $in 6]
    vertical metal2 $x $y_via [expr {$s * $track_stage1}] 0.32

    # output node to the Miller capacitor
    via2 60.9 [expr {$y + $s * 0.8}] v
    via2 60.9 [expr {$y_output - $s * 0.85}] v
    vertical metal3 60.9 [expr {$y + $s * 0.8}] [expr {$y_output - $s * 0.85}] 0.33
    via3 60.9 [expr {$s * 12.0}] v
    lassign $geometry(miller$h,mimcapcontact) plate_x1 plate_y1 plate_x2 plate_y2
    horizontal metal4 60.7 [expr {$plate_x1 + 1.0}] [expr {$s * 12.0}] 0.5
    if {$s > 0} {
        rect metal4 [expr {$plate_x1 + 2.0}] [expr {$plate_y2 - 0.5}] [expr {$plate_x1 + 3.0}] [expr {$line_out + 0.25}]
    } else {
        rect metal4 [expr {$plate_x1 + 2.0}] [expr {$plate_y1 + 0.5}] [expr {$plate_x1 + 3.0}] [expr {-$line_out - 0.25}]
    }
    horizontal metal4 [expr {$plate_x1 + 2.0}] $width [expr {$s * $line_out}] 0.5

    # class-AB drivers
    set y_driver [expr {$s * 22.6}]
    stripe_via follow$h 1 $y_driver
    stripe_via source$h 0 $y_driver
    horizontal metal2 [stripe follow$h 1] [stripe source$h 0] $y_driver 0.32
    via2 49.2 $y_driver v
    vertical metal3 49.2 [expr {$s * $track_gate}] $y_driver 0.33
    via2 49.2 [expr {$s * $track_gate}] v
    set y_supply [expr {$s * 23.6}]
    stripe_via follow$h 0 $y_supply
    stripe_via source$h 1 $y_supply
    horizontal metal2 [expr {[stripe follow$h 0] - 0.2}] [expr {[stripe source$h 1] + 0.2}] $y_supply 0.32
    to_vdda 50.5 $y_supply $s
    tie_ring source$h 52.3 $s
    set y_via [pad_via source$h $out 0]
    horizontal metal2 45.8 [pad_x source$h $out 0] $y_via 0.26
    via2 46.0 $y_via
    set x_cross [expr {$s > 0 ? 47.0 : 47.7}]
    set y_via [pad_via follow$h $in 0]
    horizontal metal2 [expr {$x_cross - 0.2}] [pad_x follow$h $in 0] $y_via 0.26
    via2 $x_cross $y_via v
    vertical metal3 $x_cross $y_via [expr {-$s * $track_stage1}] 0.33
    via2 $x_cross [expr {-$s * $track_stage1}] v

    # zero resistor and coupling capacitor
    lassign $geometry(miller$h,via3) strip_x1 strip_y1 strip_x2 strip_y2
    set x_strip [expr {($strip_x1 + $strip_x2) / 2.0}]
    via2 $x_strip [expr {$s * 6.6}] v
    horizontal metal2 $x_strip 92.3 [expr {$s * 6.6}] 0.32
    via1 92.15 [expr {$s * 6.6}] v
    vertical metal2 92.15 [expr {$s * $track_stage1}] [expr {$s * 21.8}] 0.3
    via1 92.15 [expr {$s * 21.8}] v
    vertical metal2 94.74 [expr {$s * $track_stage1}] [expr {$s * 13.5}] 0.3
    via_stack 94.74 [expr {$s * 13.5}]
    lassign $geometry(couple$h,mimcapcontact) plate_x1 plate_y1 plate_x2 plate_y2
    horizontal metal4 94.6 [expr {$plate_x1 + 1.0}] [expr {$s * 13.5}] 0.5

    # the bottom plate grown towards the drivers takes the gate node
    set x_plate [bound couple$h 0]
    rect metal3 [expr {$x_plate - 0.7}] [expr {$s * $track_gate - 0.25}] [expr {$x_plate + 0.1}] [expr {$s * $track_gate + 0.25}]
    via2 [expr {$x_plate - 0.4}] [expr {$s * $track_gate}]

    # common-mode sense resistor
    set n [llength $geometry(sense_r$h,top)]
    for {set i 0} {$i < $n - 1} {incr i} {
        jumper sense_r$h [expr {$i % 2 ? $out : $in}] $i [expr {$i + 1}]
    }
    lassign [pad_centre sense_r$h $out 0] x_first y_first
    set y_end [expr {$y_first + $s * 0.4}]
    via1 $x_first $y_end v
    via_stack $x_first $y_end
    vertical metal4 $x_first $y_end [expr {$s * ($line_out + 0.25)}] 0.4
    set x_last [pad_x sense_r$h $in [expr {$n - 1}]]
    via1 $x_last [expr {$s * 2.0}] v
    lassign $geometry(sense_c$h,via3) strip_x1 strip_y1 strip_x2 strip_y2
    set x_strip [expr {($strip_x1 + $strip_x2) / 2.0}]
    horizontal metal2 [expr {$x_last - 0.2}] [expr {$x_strip + 0.15}] [expr {$s * 2.0}] 0.32
    via2 $x_strip [expr {$s * 6.2}] v
    vertical metal2 $x_strip [expr {$s * 2.0}] [expr {$s * 6.2}] 0.3
    lassign $geometry(sense_c$h,mimcapcontact) plate_x1 plate_y1 plate_x2 plate_y2
    if {$s > 0} {
        rect metal4 [expr {$plate_x1 + 0.5}] [expr {$plate_y2 - 0.5}] [expr {$plate_x1 + 1.1}] [expr {$line_out + 0.25}]
    } else {
        rect metal4 [expr {$plate_x1 + 0.5}] [expr {$plate_y1 + 0.5}] [expr {$plate_x1 + 1.1}] [expr {-$line_out - 0.25}]
    }

    # sense transistor
    if {$s > 0} {
        set x [pad_x sense$h $in 0]
        set y_via [pad_via sense$h $in 0]
        vertical metal2 $x $y_via [expr {$s * 2.0}] 0.32
    } else {
        set x [pad_x sense$h $out 0]
        set y_via [pad_via sense$h $out 0]
        vertical metal2 $x $y_via [expr {-$line_cm}] 0.32
        horizontal metal2 [expr {$x - 0.13}] $width [expr {-$line_cm}] 0.32
    }
    stripe_via sense$h 1 [expr {$y - $s * 0.5}]
    lassign [pad_centre degen$h $in 0] x_degen y_degen
    horizontal metal2 [expr {[stripe sense$h 1] - 0.2}] [expr {$x_degen + 0.15}] [expr {$y - $s * 0.5}] 0.32
    vertical metal2 $x_degen [expr {$s * 2.25}] [expr {$y - $s * 0.5}] 0.3
    via1 $x_degen [expr {$s * 2.25}] v

    # sink units
    set last [expr {[llength [array names geometry sink${h}_*,fb]] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        stripe_via sink${h}_$k 0 [expr {$y - $s * 0.5}]
        stripe_via sink${h}_$k 1 [expr {$y + $s * 0.5}]
    }
    horizontal metal2 134.35 [expr {[bound sink${h}_$last 2] + 0.18}] [expr {$y + $s * 0.5}] 0.32
    tap [bound sink${h}_$last 2] [expr {$y + $s * 0.5}]
    bridge [expr {[bound sense$h 2] - 0.085}] [expr {[bound sink${h}_0 0] + 0.085}] $y
    to_vssa 134.5 [expr {$y + $s * 0.5}]
    bar sink${h}_0 $out "" [expr {[lindex [pad sink${h}_$last $out 0] 2] + 0.06}]
    set x [pad_x sink${h}_0 $out 0]
    set y_via [pad_via sink${h}_0 $out 0]
    vertical metal2 $x $y_via [expr {$s * $track_ibias}] 0.32
    horizontal metal2 0.0 [expr {$x + 0.2}] [expr {$s * $track_ibias}] 0.32

    # mirror units
    stripe_via sense$h 0 [expr {$s * ($row_load1 - 1.8)}]
    foreach row {0 1} y_centre [list [expr {$s * $row_load1}] [expr {$s * $row_load2}]] {
        set first [expr {$row * $mirror_units / 2}]
        set final [expr {$first + $mirror_units / 2 - 1}]
        for {set k $first} {$k <= $final} {incr k} {
            stripe_via mirror${h}_$k 0 [expr {$y_centre - $s * 1.8}]
            stripe_via mirror${h}_$k 1 [expr {$y_centre + $s * 1.8}]
        }
        set x1 [expr {$row == 0 ? [stripe sense$h 0] - 0.2 : [stripe mirror${h}_$first 0] - 0.2}]
        horizontal metal2 $x1 [expr {[stripe mirror${h}_$final 0] + 0.2}] [expr {$y_centre - $s * 1.8}] 0.32
        horizontal metal2 [expr {[stripe mirror${h}_$first 1] - 0.2}] 150.0 [expr {$y_centre + $s * 1.8}] 0.32
        to_vdda 149.8 [expr {$y_centre + $s * 1.8}] $s
        bar mirror${h}_$first $in "" [expr {[lindex [pad mirror${h}_$final $in 0] 2] + 0.06}]
        set x [pad_x mirror${h}_$first $in 0]
        set y_via [pad_via mirror${h}_$first $in 0]
        vertical metal2 $x $y_via [expr {$y_centre - $s * 1.8}] 0.32
        via2 146.0 [expr {$y_centre - $s * 1.8}] v
    }
    vertical metal3 146.0 [expr {$s * ($row_load1 - 1.8)}] [expr {$s * ($row_load2 - 1.8)}] 0.33
    if {$s > 0} {
        vertical metal3 146.0 [expr {$s * ($row_load2 - 1.8)}] $line_cm 0.33
        via2 146.0 $line_cm
        horizontal metal2 145.8 $width $line_cm 0.32
    }
    tie_ring mirror${h}_[expr {$mirror_units / 2}] 140.57 $s
}

wire_half a 1
wire_half b -1

# centre: input pair, finger pairs in the order A B B A A B B A
set inp_fingers {}
set inn_fingers {}
for {set i 1} {$i <= 2 * $pair_nf} {incr i} {
    if {[expr {($i - 1) / 2}] in {0 3 4 7}} {lappend inp_fingers $i} else {lappend inn_fingers $i}
}
set dn_stripes {}
set dp_stripes {}
set tail_stripes [list 0 [expr {2 * $pair_nf + 2}]]
for {set j 1} {$j <= 2 * $pair_nf + 1} {incr j} {
    if {$j % 2} {
        lappend tail_stripes $j
    } elseif {[expr {($j - 2) / 2}] in {0 3 4 7}} {
        lappend dn_stripes $j
    } else {
        lappend dp_stripes $j
    }
}
foreach i $inp_fingers {set y_input [pad_via pair top $i]}
horizontal metal2 0.0 [expr {[pad_x pair top [lindex $inp_fingers end]] + 0.2}] $y_input 0.26
foreach i $inn_fingers {set y_input [pad_via pair bottom $i]}
horizontal metal2 0.0 [expr {[pad_x pair bottom [lindex $inn_fingers end]] + 0.2}] $y_input 0.26

# dummies shorted to the tail
set last [expr {2 * $pair_nf + 2}]
lassign [pad pair top 0] a b c d
rect metal1 [expr {[stripe pair 0] - 0.115}] [expr {$b - 0.3}] [expr {$a + 0.1}] [expr {$d + 0.03}]
lassign [pad pair top [expr {$last - 1}]] a b c d
rect metal1 [expr {$c - 0.1}] [expr {$b - 0.3}] [expr {[stripe pair $last] + 0.115}] [expr {$d + 0.03}]
bus pair $dn_stripes 1.5
bus pair $dp_stripes -1.5
lassign [pad_centre shifta bottom 0] x_tail y_tail
bus pair $tail_stripes 0.0 "" [expr {$x_tail + 0.15}]
vertical metal2 $x_tail 0.0 2.0 0.3
via1 $x_tail 2.0 v
via2 6.585 0.0 v
vertical metal3 6.585 -6.9 6.9 0.33
foreach {x y_tap} [list 1.5 0.75 [bound pair 2] -0.75] {
    tap $x $y_tap
    via_stack $x $y_tap
}

# centre: first-stage load gates
rect metal1 0.0 -21.0 0.4 21.0

# centre: level shift and bias
lassign [pad shifta bottom 3] a b c d
rect metal1 [expr {$a - 0.03}] [expr {-$b}] [expr {$c + 0.03}] $b
lassign [pad_centre shiftb top 0] x_shift y_shift
via1 $x_shift -2.0 v
horizontal metal2 [expr {$x_shift - 0.15}] [expr {[stripe bias5 0] + 0.13}] -2.0 0.32
stripe_via bias5 0 -2.0
stripe_via bias5 1 1.6
set y_via [pad_via bias5 top 0]
vertical metal2 [stripe bias5 1] 1.6 $y_via 0.32
horizontal metal2 37.2 [expr {[stripe bias5 1] + 0.13}] $y_via 0.26
via2 37.37 $y_via
vertical metal3 37.37 -16.6 $track_vbc 0.33

stripe_via bias2 0 -0.2
via_stack [stripe bias2 0] -0.2
stripe_via bias2 1 -0.6
horizontal metal2 [expr {[stripe bias2 1] - 0.13}] 46.2 -0.6 0.32
via2 46.0 -0.6
set y_via2 [pad_via bias2 top 0]
horizontal metal2 [pad_x bias2 top 0] 42.9 $y_via2 0.26
stripe_via bias1 0 0.2
set y_via1 [pad_via bias1 top 0]
horizontal metal2 42.6 [pad_x bias1 top 0] $y_via1 0.26
vertical metal2 [stripe bias1 0] 0.2 $y_via1 0.32
vertical metal2 42.745 $y_via1 $y_via2 0.37
via2 42.745 [expr {($y_via1 + $y_via2) / 2.0}]
vertical metal3 42.745 [expr {-$track_ibias}] $track_ibias 0.33
via2 42.745 $track_ibias v
via2 42.745 [expr {-$track_ibias}] v
stripe_via bias1 1 0.3
via_stack [stripe bias1 1] 0.3
rect metal1 [stripe bias1 1] 0.15 [expr {[bound bias1 2] + 0.115}] 0.45
mcon [bound bias1 2] 0.3 v
rect metal1 [expr {[bound bias2 0] - 0.115}] -0.35 [stripe bias2 0] -0.05
mcon [bound bias2 0] -0.2 v
bridge [expr {[bound bias5 2] - 0.085}] [expr {[bound bias2 0] + 0.085}] 0.0
bridge [expr {[bound bias2 2] - 0.085}] [expr {[bound bias1 0] + 0.085}] 0.0
vertical metal3 46.0 -24.6 24.6 0.33

# centre: sense and degeneration resistors cross the centre line
foreach name {sense_r degen} {
    set n [llength $geometry(${name}a,bottom)]
    set i [expr {$n - 1}]
    lassign [pad ${name}a bottom $i] a b c d
    rect metal1 [expr {$a - 0.03}] [expr {-$b}] [expr {$c + 0.03}] $b
}

# supply rails
horizontal metal4 0.0 $width [expr {($rail_lo + $rail_hi) / 2.0}] [expr {$rail_hi - $rail_lo}]
horizontal metal4 0.0 $width [expr {-($rail_lo + $rail_hi) / 2.0}] [expr {$rail_hi - $rail_lo}]
horizontal metal4 0.0 $width 0.0 2.4
vertical metal3 159.4 -27.9 27.9 0.8
via3 159.4 $rail_tie
via3 159.4 [expr {-$rail_tie}]

# ports
label_port inp 1 metal2 0.0 2.66 0.3 2.92
label_port inn 2 metal2 0.0 -2.92 0.3 -2.66
label_port cmi 8 metal1 0.0 5.0 0.4 5.4
label_port ibias 6 metal2 0.0 [expr {$track_ibias - 0.15}] 0.3 [expr {$track_ibias + 0.15}]
label_port vssa 10 metal4 0.0 -1.2 1.0 1.2
label_port vdda 9 metal4 0.0 $rail_lo 1.0 $rail_hi
label_port outp 3 metal4 [expr {$width - 0.5}] [expr {$line_out - 0.25}] $width [expr {$line_out + 0.25}]
label_port outn 4 metal4 [expr {$width - 0.5}] [expr {-$line_out - 0.25}] $width [expr {-$line_out + 0.25}]
label_port cmo 7 metal2 [expr {$width - 0.5}] [expr {$line_cm - 0.16}] $width [expr {$line_cm + 0.16}]
label_port vcm 5 metal2 [expr {$width - 0.5}] [expr {-$line_cm - 0.16}] $width [expr {-$line_cm + 0.16}]

select top cell
save ota
gds write [file join $build_dir ota.gds]
cd $start

# a caller that sources this script sets ota_no_quit to keep the session
if {![info exists ota_no_quit]} {quit -noprompt}
