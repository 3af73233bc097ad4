# device sizes
set lead_length 7.15
set lead_width 2.85
set input_width 1.41
set input_length 229.6
set dummy_length 233.92
set loop_length 167.34
set limit_width 0.69
set limit_length 423.5
set input_segments 8
set loop_segments 6
set limit_segments 14

set gate_n {w 3 l 0.15 nf 8}
set gate_p {w 6 l 0.35 nf 8}
set switch_n {w 2 l 0.15 nf 1}
set switch_p {w 4 l 0.35 nf 1}
set shunt_n {w 4 l 0.15 nf 2}
set shunt_p {w 8 l 0.35 nf 2}
set pair_n {w 4 l 1 nf 1}
set mirror_n {w 1 l 4 nf 1}
set reference_n {w 1 l 4 nf 5}
set enable_n {w 1 l 0.15 nf 1}
set inverter_p {w 2 l 0.15 nf 1}

# placement rules
set track_pitch 0.7
set device_gap 2.6
set array_gap 3.0
set exit_offset 0.6

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build resnet]
file mkdir $out
cd $out

# a stale cell on disk would be loaded in place of a fresh one
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}

load resnet -silent
snap internal
box values 0 0 0 0

proc i {v} { return [expr {int(round($v * 200.0))}] }
proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set a [i [expr {min($x1, $x2)}]]
    set b [i [expr {min($y1, $y2)}]]
    set c [i [expr {max($x1, $x2)}]]
    set d [i [expr {max($y1, $y2)}]]
    box values $a $b $c $d
    paint $layer
}

# vias are painted last, over the finished metal
set vias {}
proc via1 {x y} {
    global vias
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}
proc via2 {x y} {
    global vias
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    lappend vias [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}
proc mcon {x y} {
    global vias
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    lappend vias [list viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
}

# generated devices
# Each device is read back from the cell that the generator wrote, so that
# every wire starts on a contact that the generator really drew.
proc contacts {def} {
    writeall force $def
    set f [open $def.mag]
    set layer ""
    set found {}
    set fixed {}
    set drawn {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {$layer ni {checkpaint properties} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend drawn [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set fixed [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    # resistors without a guard ring carry no fixed box
    if {$fixed eq ""} {
        set fixed [list [tcl::mathfunc::min {*}[lmap r $drawn {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $drawn {lindex $r 1}]] \
            [tcl::mathfunc::max {*}[lmap r $drawn {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $drawn {lindex $r 3}]]]
    }
    return [list $fixed $found]
}

proc place {name type params x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    set def [instance list celldef]
    select clear
    lassign [contacts $def] fixed found
    set ox [expr {$x - [lindex $fixed 0]}]
    set oy [expr {$y - [lindex $fixed 1]}]
    set moved {}
    foreach c $found {
        lassign $c a b c2 d
        lappend moved [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c2 + $ox}] [expr {$d + $oy}]]
    }
    return [dict create name $name \
        llx $x lly $y \
        urx [expr {$x + [lindex $fixed 2] - [lindex $fixed 0]}] \
        ury [expr {$y + [lindex $fixed 3] - [lindex $fixed 1]}] \
        cx [expr {$ox}] cy [expr {$oy}] contacts $moved]
}

# channel pins
set pins {}
set ports {}
proc pin {net x from} {
    global pins
    lappend pins [list $net $x $from]
}

# transistors
# Even contact columns are the first terminal, odd ones the third; the
# first leaves on the right, the third on the left (the other way round on
# the mirrored half), the gate from the top.
set risers {}
proc mos {dev first gate third well mirrored} {
    global exit_offset risers
    set columns {}
    set top {}
    set bottom {}
    foreach c [dict get $dev contacts] {
        lassign $c a b c2 d
        if {($d - $b) > ($c2 - $a) + 0.05} {
            lappend columns $c
        } elseif {$b > [dict get $dev cy]} {
            lappend top $c
        } else {
            lappend bottom $c
        }
    }
    set columns [lsort -real -index 0 $columns]
    set top [lsort -real -index 0 $top]
    set bottom [lsort -real -index 0 $bottom]

    # source and drain straps
    set c0 [lindex $columns 0]
    set low [lindex $c0 1]
    set high [lindex $c0 3]
    set offset [expr {max(0.25, ($high - $low) / 4.0)}]
    set middle [expr {($low + $high) / 2.0}]
    set right [expr {[dict get $dev urx] + $exit_offset}]
    set left [expr {[dict get $dev llx] - $exit_offset}]
    set exits [expr {$mirrored ? [list $left $right] : [list $right $left]}]
    foreach net [list $first $third] parity {0 1} y [list [snap5 [expr {$middle + $offset}]] [snap5 [expr {$middle - $offset}]]] exit $exits {
        set xs {}
        set k 0
        foreach c $columns {
            if {$k % 2 == $parity} {
                set x [snap5 [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]]
                lappend xs $x
                via1 $x $y
            }
            incr k
        }
        set xs [concat $xs [list $exit]]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
        via2 $exit $y
        lappend risers [list $net $exit $y]
    }

    # gate bars
    set bar_top [expr {[lindex [lindex $top 0] 1] - 0.03}]
    set bar_high [expr {[lindex [lindex $top 0] 3] + 0.03}]
    set xa [expr {[lindex [lindex $top 0] 0] - 0.06}]
    set xb [expr {[lindex [lindex $top end] 2] + 0.06}]
    set topx {}
    foreach c $top { lappend topx [snap5 [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]] }
    set lonely 0
    foreach c $bottom {
        if {[lsearch -real $topx [snap5 [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]]] < 0} { set lonely 1 }
    }
    if {$lonely} {
        set joint [dict get $dev llx]
        set xa [expr {$joint - 0.13}]
        set bar_low [expr {[lindex [lindex $bottom 0] 1] - 0.03}]
        set bar_bottom [expr {[lindex [lindex $bottom 0] 3] + 0.03}]
        rect m1 $xa $bar_low [expr {[lindex [lindex $bottom end] 2] + 0.06}] $bar_bottom
        rect m1 $xa $bar_low [expr {$joint + 0.13}] $bar_high
    }
    rect m1 $xa $bar_top $xb $bar_high
    set gx [snap5 [expr {([lindex [lindex $top 0] 0] + [lindex [lindex $top end] 2]) / 2.0}]]
    set gy [snap5 [expr {[dict get $dev ury] + 0.6}]]
    rect m1 [expr {$gx - 0.13}] $bar_top [expr {$gx + 0.13}] $gy
    via1 $gx $gy
    via2 $gx $gy
    lappend risers [list $gate $gx $gy]

    # body tie through the guard ring
    set tx [snap5 [dict get $dev cx]]
    set ty [dict get $dev lly]
    mcon $tx $ty
    lappend risers [list "ring_$well" $tx $ty]
}

# resistor arrays
# Segments of one resistor are joined in turn at the top and at the bottom,
# so with an even count both ends of every resistor come out at the bottom.
set ends {}
proc array {name x y width pattern lengths nets} {
    global ends
    set pitch [expr {$width + 0.48}]
    set type [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format "%.2f" $width]]]
    set segments {}
    set k 0
    foreach letter [split $pattern ""] {
        set length [dict get $lengths $letter]
        set dev [place ${name}_$k $type [list w $width l $length m 1 nx 1 guard 0] [expr {$x + $k * $pitch}] $y]
        set pads [lsort -real -index 1 [dict get $dev contacts]]
        lappend segments [list $letter [lindex $pads 0] [lindex $pads 1]]
        incr k
    }
    set top [tcl::mathfunc::max {*}[lmap s $segments {lindex [lindex $s 2] 3}]]
    set base [tcl::mathfunc::min {*}[lmap s $segments {lindex [lindex $s 1] 1}]]
    set letters [lsort -unique [split [string map {X ""} $pattern] ""]]
    set stub [expr {min(0.4, $width - 0.1)}]
    set n 0
    foreach letter $letters {
        set places {}
        set k 0
        foreach s $segments {
            if {[lindex $s 0] eq $letter} { lappend places $k }
            incr k
        }
        set up [snap5 [expr {$top + 0.8 + $n * 0.7}]]
        set down [snap5 [expr {$base - 0.8 - $n * 0.7}]]
        for {set j 0} {$j < [llength $places] - 1} {incr j} {
            set a [lindex $segments [lindex $places $j]]
            set b [lindex $segments [lindex $places [expr {$j + 1}]]]
            if {$j % 2 == 0} {
                set side 2
                set ty $up
            } else {
                set side 1
                set ty $down
            }
            set xs {}
            foreach s [list $a $b] {
                set pad [lindex $s $side]
                set px [snap5 [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}]]
                lappend xs $px
                if {$side == 2} {
                    rect m1 [expr {$px - $stub / 2}] [lindex $pad 1] [expr {$px + $stub / 2}] [expr {$ty + 0.2}]
                } else {
                    rect m1 [expr {$px - $stub / 2}] [expr {$ty - 0.2}] [expr {$px + $stub / 2}] [lindex $pad 3]
                }
                via1 $px $ty
            }
            rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$ty - 0.2}] [expr {[lindex $xs 1] + 0.16}] [expr {$ty + 0.2}]
        }
        set pair [dict get $nets $letter]
        foreach place [list [lindex $places 0] [lindex $places end]] net $pair {
            set pad [lindex [lindex $segments $place] 1]
            set px [snap5 [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}]]
            lappend ends [list $net $px [lindex $pad 3] $stub]
        }
        incr n
    }

    # dummies shorted over their body and tied down
    set k 0
    foreach s $segments {
        if {[lindex $s 0] eq "X"} {
            set low [lindex $s 1]
            set high [lindex $s 2]
            set px [snap5 [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}]]
            rect m1 [expr {$px - $stub / 2}] [lindex $low 3] [expr {$px + $stub / 2}] [lindex $high 1]
            lappend ends [list vssa $px [lindex $low 3] $stub]
        }
        incr k
    }
    return [list $base $top [expr {$x + [llength $segments] * $pitch - 0.48}] [llength $letters]]
}

# transistor row
set row_y 3.5
set rail_vssa {0 1.0}
set rail_vdda {1.5 2.5}
set row {
    tnp sky130_fd_pr__nfet_01v8_lvt gate_n {inap osc_enb inbp vssa}
    tpp sky130_fd_pr__pfet_01v8_lvt gate_p {inap osc_en inbp vdda}
    snp sky130_fd_pr__nfet_01v8_lvt shunt_n {inap osc_en vcm vssa}
    spp sky130_fd_pr__pfet_01v8_lvt shunt_p {inap osc_enb vcm vdda}
    dnp sky130_fd_pr__nfet_01v8_lvt gate_n {dump osc_en vcm vssa}
    dpp sky130_fd_pr__pfet_01v8_lvt gate_p {dump osc_enb vcm vdda}
    qnp sky130_fd_pr__nfet_01v8_lvt switch_n {rqp osc_en v1n vssa}
    qpp sky130_fd_pr__pfet_01v8_lvt switch_p {rqp osc_enb v1n vdda}
    vnp sky130_fd_pr__nfet_01v8_lvt switch_n {rqp osc_enb vcm vssa}
    vpp sky130_fd_pr__pfet_01v8_lvt switch_p {rqp osc_en vcm vdda}
    gn sky130_fd_pr__nfet_01v8_lvt pair_n {vg1p v1n tail vssa}
    in sky130_fd_pr__nfet_01v8 enable_n {osc_enb osc_en vssa vssa}
    ip sky130_fd_pr__pfet_01v8 inverter_p {osc_enb osc_en vdda vdda}
    ref sky130_fd_pr__nfet_01v8 reference_n {ib3 ib3 vssa vssa}
    tail sky130_fd_pr__nfet_01v8 mirror_n {tail ib3 tsw vssa}
    sw sky130_fd_pr__nfet_01v8 enable_n {tsw osc_en vssa vssa}
    gp sky130_fd_pr__nfet_01v8_lvt pair_n {vg1n v1p tail vssa}
    vpn sky130_fd_pr__pfet_01v8_lvt switch_p {rqn osc_en vcm vdda}
    vnn sky130_fd_pr__nfet_01v8_lvt switch_n {rqn osc_enb vcm vssa}
    qpn sky130_fd_pr__pfet_01v8_lvt switch_p {rqn osc_enb v1p vdda}
    qnn sky130_fd_pr__nfet_01v8_lvt switch_n {rqn osc_en v1p vssa}
    dpn sky130_fd_pr__pfet_01v8_lvt gate_p {dumn osc_enb vcm vdda}
    dnn sky130_fd_pr__nfet_01v8_lvt gate_n {dumn osc_en vcm vssa}
    spn sky130_fd_pr__pfet_01v8_lvt shunt_p {inan osc_enb vcm vdda}
    snn sky130_fd_pr__nfet_01v8_lvt shunt_n {inan osc_en vcm vssa}
    tpn sky130_fd_pr__pfet_01v8_lvt gate_p {inan osc_en inbn vdda}
    tnn sky130_fd_pr__nfet_01v8_lvt gate_n {inan osc_enb inbn vssa}
}

# row centred under the resistors
proc footprint {type params} {
    box values 0 0 0 0
    magic::gencell sky130::$type probe {*}$params
    select cell probe
    set def [instance list celldef]
    delete
    select clear
    lassign [contacts $def] fixed found
    return [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
}
set row_width [expr {-$device_gap}]
foreach {name type size nets} $row {
    set row_width [expr {$row_width + [footprint $type [concat [set $size] {m 1 topc 1 botc 0}]] + $device_gap}]
}
set resistor_width [expr {2 * ((3 * $input_segments + 2) * ($input_width + 0.48) - 0.48) \
    + 2 * (($limit_segments + 2) * ($limit_width + 0.48) - 0.48) + 4 * $lead_width \
    + ((4 * $loop_segments + 2) * ($input_width + 0.48) - 0.48) + 8 * $array_gap}]
set x [snap5 [expr {3.0 + max(0, ($resistor_width - $row_width) / 2.0)}]]
set mirrored {gp vpn vnn qpn qnn dpn dnn spn snn tpn tnn}
set row_top 0
foreach {name type size nets} $row {
    set params [concat [set $size] {m 1 topc 1 botc 0}]
    set dev [place $name $type $params $x $row_y]
    mos $dev {*}$nets [expr {$name in $mirrored}]
    set x [snap5 [expr {[dict get $dev urx] + $device_gap}]]
    set row_top [expr {max($row_top, [dict get $dev ury])}]
}
set row_right [expr {$x - $device_gap}]

# channel between the rows, one track a net
set channel {vssa tsw tail ib3 osc_enb osc_en vcm rqp rqn dump dumn inap inan inbp inbn inp inn v1n v1p vg2p vg2n v2n v2p vg1p vg1n}
set channel_base [snap5 [expr {$row_top + 1.8}]]
set track {}
set k 0
foreach net $channel {
    dict set track $net [snap5 [expr {$channel_base + $k * $track_pitch}]]
    incr k
}
set channel_top [expr {$channel_base + ($k - 1) * $track_pitch}]

# resistor row
set array_y [snap5 [expr {$channel_top + 1.2 + 3 * 0.7 + 1.0}]]
set input_step [expr {$input_length / $input_segments}]
set dummy_step [expr {$dummy_length / $input_segments}]
set loop_step [expr {$loop_length / $loop_segments}]
set limit_step [expr {$limit_length / $limit_segments}]
# interleaving patterns: each letter's segments share one centroid, and the
# loop array maps onto itself when mirrored with p and n exchanged
set input_pattern ABCACBCABCABCBABACBACBCA
set loop_pattern ABCDBCDADCABCDBADABCABCD
set limit_pattern [string repeat A $limit_segments]

set x 3.0
set arrays {}
lassign [array inputp $x $array_y $input_width X${input_pattern}X \
    [dict create A $input_step B $input_step C $dummy_step X $input_step] \
    [dict create A {inp inap} B {inbp vg1p} C {inbp dump}]] base top x n
lappend arrays [list $top $n]
set x [expr {$x + $array_gap}]
lassign [array limitp $x $array_y $limit_width X${limit_pattern}X \
    [dict create A $limit_step X $limit_step] [dict create A {rqp vg1p}]] base top x n
lappend arrays [list $top $n]
set x [expr {$x + $array_gap}]

set leads {}
foreach {name from to} {leadp1 v1n z1n leadp2 v2n z2n} {
    set dev [place $name sky130_fd_pr__res_high_po_2p85 [list w $lead_width l $lead_length m 1 nx 1 guard 0] $x $array_y]
    lappend leads [list $dev $from $to]
    set x [expr {[dict get $dev urx] + $array_gap}]
}

lassign [array loop $x $array_y $input_width X${loop_pattern}X \
    [dict create A $loop_step B $loop_step C $loop_step D $loop_step X $loop_step] \
    [dict create A {v2n vg1p} B {v1p vg2p} C {v1n vg2n} D {v2p vg1n}]] base top x n
lappend arrays [list $top $n]
set x [expr {$x + $array_gap}]

foreach {name from to} {leadn2 v2p z2p leadn1 v1p z1p} {
    set dev [place $name sky130_fd_pr__res_high_po_2p85 [list w $lead_width l $lead_length m 1 nx 1 guard 0] $x $array_y]
    lappend leads [list $dev $from $to]
    set x [expr {[dict get $dev urx] + $array_gap}]
}

lassign [array limitn $x $array_y $limit_width X${limit_pattern}X \
    [dict create A $limit_step X $limit_step] [dict create A {vg1n rqn}]] base top x n
lappend arrays [list $top $n]
set x [expr {$x + $array_gap}]
lassign [array inputn $x $array_y $input_width X[string reverse $input_pattern]X \
    [dict create A $input_step B $input_step C $dummy_step X $input_step] \
    [dict create A {inan inn} B {vg1n inbn} C {dumn inbn}]] base top x n
lappend arrays [list $top $n]

set width [snap5 [expr {max($x, $row_right) + 3.0}]]
set height 0
foreach a $arrays {
    lassign $a top n
    set height [expr {max($height, $top + 0.8 + ($n - 1) * 0.7 + 0.2)}]
}
set height [snap5 [expr {$height + 1.5}]]

# rails
rect m2 0 [lindex $rail_vssa 0] $width [lindex $rail_vssa 1]
rect m2 0 [lindex $rail_vdda 0] $width [lindex $rail_vdda 1]
set rail_y [dict create vssa [expr {([lindex $rail_vssa 0] + [lindex $rail_vssa 1]) / 2.0}] \
    vdda [expr {([lindex $rail_vdda 0] + [lindex $rail_vdda 1]) / 2.0}]]

# risers from the transistors
foreach r $risers {
    lassign $r net x y
    if {[string match ring_* $net]} {
        set ry [dict get $rail_y [string range $net 5 end]]
        rect m1 [expr {$x - 0.145}] $ry [expr {$x + 0.145}] [expr {$y + 0.115}]
        via1 $x $ry
    } elseif {$net eq "vssa" || $net eq "vdda"} {
        set ry [dict get $rail_y $net]
        rect m3 [expr {$x - 0.17}] $ry [expr {$x + 0.17}] $y
        via2 $x $ry
    } else {
        set ty [dict get $track $net]
        rect m3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] $ty
        via2 $x $ty
        pin $net $x below
    }
}

# drops from the resistors
foreach e $ends {
    lassign $e net x y stub
    set ty [dict get $track $net]
    rect m1 [expr {$x - $stub / 2}] [expr {$ty - 0.2}] [expr {$x + $stub / 2}] $y
    via1 $x $ty
    pin $net $x above
}
foreach l $leads {
    lassign $l dev from to
    set pads [lsort -real -index 1 [dict get $dev contacts]]
    set low [lindex $pads 0]
    set high [lindex $pads 1]
    set px [snap5 [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}]]
    set ty [dict get $track $from]
    rect m1 [expr {$px - 0.2}] [expr {$ty - 0.2}] [expr {$px + 0.2}] [lindex $low 3]
    via1 $px $ty
    pin $from $px above
    rect m1 [expr {$px - 0.2}] [lindex $high 1] [expr {$px + 0.2}] $height
    lappend ports [list $to m1 [expr {$px - 0.2}] [expr {$height - 0.4}] [expr {$px + 0.2}] $height]
}

# tracks, with ports on the left or right edge
set left_ports {inp vg1p v1n vg2p v2n osc_en vcm}
set right_ports {inn vg1n v1p vg2n v2p ib3}
foreach net $channel {
    set ty [dict get $track $net]
    set xs {}
    foreach p $pins {
        if {[lindex $p 0] eq $net} { lappend xs [lindex $p 1] }
    }
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in $left_ports} {
        set a 0
        lappend ports [list $net m2 0 [expr {$ty - 0.2}] 0.4 [expr {$ty + 0.2}]]
    }
    if {$net in $right_ports} {
        set b $width
        lappend ports [list $net m2 [expr {$width - 0.4}] [expr {$ty - 0.2}] $width [expr {$ty + 0.2}]]
    }
    if {$net eq "vssa"} {
        set a 0.3
        set b [expr {$width - 0.3}]
        foreach x [list 0.5 [expr {$width - 0.5}]] {
            rect m3 [expr {$x - 0.17}] [dict get $rail_y vssa] [expr {$x + 0.17}] $ty
            via2 $x $ty
            via2 $x [dict get $rail_y vssa]
        }
    }
    rect m2 $a [expr {$ty - 0.2}] $b [expr {$ty + 0.2}]
}
lappend ports [list vdda m2 0 [lindex $rail_vdda 0] 0.4 [lindex $rail_vdda 1]]
lappend ports [list vssa m2 0 [lindex $rail_vssa 0] 0.4 [lindex $rail_vssa 1]]

# contacts and vias
foreach v $vias {
    rect {*}$v
}

# ports
set order {inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n z1p z1n z2p z2n osc_en ib3 vcm vdda vssa}
foreach p $ports {
    lassign $p net layer a b c d
    box values [i $a] [i $b] [i $c] [i $d]
    label $net c $layer
    port make [expr {[lsearch $order $net] + 1}]
}
puts "resnet size [format %.2f $width] x [format %.2f $height] um"
foreach p $ports {
    puts "port [format {%-7s %s %8.2f %8.2f %8.2f %8.2f} {*}$p]"
}

select top cell
box values 0 0 [i $width] [i $height]
property FIXED_BBOX "0 0 [i $width] [i $height]"
save resnet
gds write resnet.gds
quit -noprompt
