# unit capacitor and counts per bank half
set unit_w 2.667
set fixed_units 65
set range_units 40
set bit_units {1 2 4 8 16 32}
set segment_pairs 7
# virtual ground beside each bit's exits (um), bits 0 to 5 of each half
# fitted on the extraction: it takes off what each bit's wiring adds beyond its weight
array set trim {
    a1 {8.9 28.9 10.3 4.7 0 0}
    b1 {7.3 27.5 9.1 3.9 0 0}
    a2 {5.3 34.7 15.3 7.8 0 0}
    b2 {16.6 36.1 16.6 8.7 0 0}
}
# fill of one side of a half, from the centre outward: runs of group:cells, a bare group takes what is left
# every bit at the outer end of its columns, so that its tracks run the length of its own units
set fill_order {fixed:11 bit1 fixed:11 single fixed bit2 range:4 bit5:8 range:4 bit5 range:4 bit4 range bit3}

# switch sizes (um): width per finger, length
set n_gate_w 1.0
set p_gate_w 2.0
set n_short_w 0.5
set p_short_w 1.0
set n_l 0.15
set p_l 0.35
set range_nf 40
set inv_n_w 0.42
set inv_p_w 0.84
set inv_l 0.15

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build banks]
file mkdir [file join $out cells]
cd [file join $out cells]
units internal
snap internal

# all coordinates below are in magic internal units of 5 nm

# drawing with a mirror transform
set tf {1 0 1 0}
proc tx {x} { lassign $::tf sx ox sy oy; return [expr {$ox + $sx * $x}] }
proc ty {y} { lassign $::tf sx ox sy oy; return [expr {$oy + $sy * $y}] }
proc rect {layer x1 y1 x2 y2} {
    set a [tx $x1]; set b [tx $x2]; set c [ty $y1]; set d [ty $y2]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$c > $d} { lassign [list $c $d] d c }
    box values $a $c $b $d
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via1 {x y} { rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]; rect m2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]; square via1 $x $y 26 }
proc via2 {x y} { square m2 $x $y 38; square m3 $x $y 50; square via2 $x $y 28 }
proc via3 {x y} { square m3 $x $y 50; square m4 $x $y 50; square via3 $x $y 32 }
proc stack23 {x y} { via2 $x $y; via3 $x $y }

# units placed, for the centroids
set placed {}

# device generation
proc fet {device w l nf} {
    set key "$device/$w/$l/$nf"
    if {[info exists ::fets($key)]} { return $::fets($key) }
    set name [magic::gencell_makecell sky130::$device w $w l $l nf $nf guard 0]
    load $name
    save $name
    # strips, gate pads and extent from the generated contacts
    set sd {}; set h 0; set gt 0; set gx {}
    set f [open $name.mag]; set layer ""
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer ne "viali" || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        if {$y1 < 0 && $y2 > 0} {
            lappend sd [expr {($x1 + $x2) / 2}]
            set h [expr {max($h, $y2 + 12)}]
        } elseif {$y1 > 0} {
            set gt [expr {max($gt, $y2 + 6)}]
            lappend gx [expr {($x1 + $x2) / 2}]
        } else {
            lappend gx [expr {($x1 + $x2) / 2}]
        }
    }
    close $f
    set sd [lsort -integer -unique $sd]
    set gx [lsort -integer $gx]
    set ::fets($key) [dict create name $name sd $sd h $h gt $gt gl [lindex $gx 0] gr [lindex $gx end]]
    return $::fets($key)
}

# unit capacitor and the extent of its layers
proc cap_variant {ccov} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $::unit_w l $::unit_w ccov $ccov]
    load $name
    save $name
    set f [open $name.mag]; set layer ""
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        if {$layer eq "mimcapcontact"} { set key mimcap } else { set key $layer }
        if {[info exists ext($key)]} {
            lassign $ext($key) a b c d
            set ext($key) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        } else {
            set ext($key) [list $x1 $y1 $x2 $y2]
        }
        if {$layer eq "mimcapcontact"} { set ::contact_ext($name) [list $x1 $y1 $x2 $y2] }
    }
    close $f
    set ::cap_ext [array get ext]
    return $name
}

# unit variants: top contact left, centre, right
set unit_cells [list [cap_variant +15] [cap_variant 15] [cap_variant -15]]
array set ext $cap_ext
lassign $ext(metal3) m3_x1 m3_y1 m3_x2 m3_y2
lassign $ext(mimcap) cap_x1 cap_y1 cap_x2 cap_y2
lassign $ext(via3) bottom_x1 bottom_y1 bottom_x2 bottom_y2
set bottom_x [list [expr {$bottom_x1 - 16}] [expr {$bottom_x2 + 16}]]
set bottom_y [expr {$bottom_y2 + 16}]
set strip_x {}
foreach c $unit_cells {
    lassign $contact_ext($c) x1 y1 x2 y2
    lappend strip_x [list [expr {$x1 - 1}] [expr {$x2 + 1}]]
    set strip_y [expr {$y2 + 1}]
}
set cap_centre [expr {($cap_x1 + $cap_x2) / 2}]

# counts per side of each half
set groups {fixed range bit0 bit1 bit2 bit3 bit4 bit5}
set count(fixed) $fixed_units
set count(range) $range_units
foreach n $bit_units k {0 1 2 3 4 5} { set count(bit$k) $n }
set total 0
foreach g $groups { incr total $count($g) }
if {$total % (2 * $segment_pairs)} { error "half of $total units does not fill $segment_pairs segments" }
set rows [expr {$total / (2 * $segment_pairs)}]
set odd {}
foreach g $groups { if {$count($g) % 2} { lappend odd $g } }
if {[llength $odd] % 2} { error "odd groups $odd cannot pair" }

set side {}
foreach g $groups { set taken($g) 0 }
foreach g $fill_order {
    if {$g eq "single"} {
        foreach {first second} $odd { lappend side [list single $first $second] }
        continue
    }
    lassign [split $g :] g n
    if {$n eq ""} { set n [expr {$count($g) / 2 - $taken($g)}] }
    for {set i 0} {$i < $n} {incr i} { lappend side $g }
    incr taken($g) $n
}
foreach g $groups {
    if {$taken($g) != $count($g) / 2} { error "fill order places $taken($g) of [expr {$count($g) / 2}] cells of $g" }
}
if {[llength $side] != $total / 2} { error "fill order covers [llength $side] of [expr {$total / 2}] cells" }

# array geometry: met3 of another plate keeps 1.34 um from a mim cap
set clear 268
proc even {v} { return [expr {$v + ($v % 2)}] }
set pitch_x [even [expr {max($m3_x2 - $cap_x1, $cap_x2 - $m3_x1) + $clear + 6}]]
set pitch_y [even [expr {$cap_y2 - $cap_y1 + 170}]]
set gap_half [even [expr {($cap_y2 + $m3_y2 + $clear) / 2 + 9}]]
set columns [expr {4 * $segment_pairs}]
proc column_x {j} { return [expr {$j * $::pitch_x}] }
proc row_y {part i} {
    set y [expr {$::gap_half + $i * $::pitch_y}]
    return [expr {$part eq "U" ? $y : -$y}]
}
set centre_x [expr {($columns - 1) * $pitch_x / 2.0}]

# segment of each side cell: the one holding a single goes next to the centre
set first_single [lsearch -glob $side {single *}]
set single_segment [expr {$first_single < 0 ? 0 : $first_single / $rows}]

foreach bank {1 2} {
    set own {}
    for {set j 0} {$j < 2 * $segment_pairs} {incr j} {
        if {$j % 2 == $bank - 1} { lappend own $j }
    }
    set order [lrange $own 0 end-1]
    set order [linsert $order $single_segment [lindex $own end]]
    set bank_columns($bank) $order
}

# cell contents: net per (column, part, row)
array set cell {}
foreach bank {1 2} {
    for {set k 0} {$k < [llength $side]} {incr k} {
        set s [expr {$k / $rows}]
        set i [expr {$k % $rows}]
        set j [lindex $bank_columns($bank) $s]
        set m [expr {$columns - 1 - $j}]
        set entry [lindex $side $k]
        if {[lindex $entry 0] eq "single"} {
            set one [lindex $entry 1]; set two [lindex $entry 2]
        } else {
            set one $entry; set two $entry
        }
        # half a: side one at (j U), side two at (m L); half b mirrored
        set cell($j,U,$i) [list a$bank $one]
        set cell($m,L,$i) [list a$bank $two]
        set cell($m,U,$i) [list b$bank $one]
        set cell($j,L,$i) [list b$bank $two]
    }
}

# nets of the bank halves
foreach {half x g} {a1 z1n vg1p b1 z1p vg1n a2 z2n vg2p b2 z2p vg2n} {
    set net($half,x) $x
    set net($half,fixed) $g
}

# a fresh cell, never the one saved by the last run
file delete -force banks.mag
load banks -force
box values 0 0 0 0

# unit capacitors and their tracks
proc place_unit {variant x y flip} {
    box values $x $y $x $y
    if {$flip} {
        getcell [lindex $::unit_cells $variant] h child 0 0
    } else {
        getcell [lindex $::unit_cells $variant] child 0 0
    }
}
set exits {}
set centre_shields {}
for {set j 0} {$j < $columns} {incr j} {
    set flip [expr {$j >= $columns / 2}]
    set sx [expr {$flip ? -1 : 1}]
    set x0 [column_x $j]
    foreach part {U L} {
        # groups by the length of their track; the shortest takes the centre
        set first {}
        for {set i [expr {$rows - 1}]} {$i >= 0} {incr i -1} {
            lassign $cell($j,$part,$i) half group
            dict set first $group $i
        }
        set found [lsort -integer -stride 2 -index 1 $first]
        if {[llength $found] > 6} { error "column $j $part holds [expr {[llength $found] / 2}] groups" }
        switch [llength $found] {
            2 { set nets [list [lindex $found 0]] }
            4 { set nets [list [lindex $found 0] "" [lindex $found 2]] }
            6 { set nets [list [lindex $found 0] [lindex $found 4] [lindex $found 2]] }
        }
        set inner [row_y $part 0]
        set outer [row_y $part [expr {$rows - 1}]]
        set dir [expr {$part eq "U" ? 1 : -1}]
        # shield on vssa at the centre up to the shortest track, down to the centre line; with two
        # groups it is drawn with the channels
        if {[llength $found] == 4} {
            set top 0
            lappend centre_shields [list $sx $x0 $dir [lindex $cell($j,$part,0) 0] $part [lindex $found 0] [lindex $found 2]]
        } elseif {[llength $found] == 6 && [lindex $found 5] > 0} {
            set top [expr {[row_y U [lindex $found 5]] - $strip_y - 60}]
        } else {
            set top 0
        }
        if {$top > 0} {
            lassign [lindex $strip_x 1] s1 s2
            set ::tf [list $sx $x0 $dir 0]
            rect m4 $s1 0 $s2 $top
            set ::tf {1 0 1 0}
        }
        for {set i 0} {$i < $rows} {incr i} {
            lassign $cell($j,$part,$i) half group
            set p [lsearch $nets $group]
            place_unit $p $x0 [row_y $part $i] $flip
            lappend ::placed [list $j $part $i $half $group]
        }
        # bottom plate and its line
        set ::tf [list $sx $x0 1 0]
        rect m3 $m3_x1 [expr {$inner - $dir * $m3_y2}] $m3_x2 [expr {$outer + $dir * $m3_y2}]
        lassign $bottom_x b1 b2
        rect m4 $b1 [expr {$inner - $dir * $bottom_y}] $b2 [expr {$outer + $dir * $bottom_y}]
        lappend exits [list $half x [tx $b1] [tx $b2] $part [expr {$outer + $dir * $bottom_y}]]
        # top plate tracks
        foreach group $nets p {0 1 2} {
            if {$group eq ""} { continue }
            lassign [lindex $strip_x $p] s1 s2
            set start [row_y $part [dict get $first $group]]
            rect m4 $s1 [expr {$start - $dir * $strip_y}] $s2 [expr {$outer + $dir * $strip_y}]
            lappend exits [list $half $group [tx $s1] [tx $s2] $part [expr {$outer + $dir * $strip_y}]]
        }
        set ::tf {1 0 1 0}
    }
}

# dummy ring: side columns
set top_row [expr {[row_y U [expr {$rows - 1}]] + [even [expr {$cap_y2 + $m3_y2 + $clear + 18}]]}]
lassign [lindex $strip_x 0] dummy_x1 dummy_x2
set tie_x [expr {($dummy_x1 + $dummy_x2) / 2}]
lassign $bottom_x b1 b2
foreach j [list -1 $columns] {
    set flip [expr {$j >= 0}]
    set sx [expr {$flip ? -1 : 1}]
    set x0 [column_x $j]
    foreach part {U L} {
        for {set i 0} {$i < $rows} {incr i} { place_unit 0 $x0 [row_y $part $i] $flip }
    }
    set ::tf [list $sx $x0 1 0]
    rect m3 $m3_x1 [expr {-$top_row}] $m3_x2 $top_row
    rect m4 $dummy_x1 [expr {-$top_row}] $b2 $top_row
    set ::tf {1 0 1 0}
}

# shift of the dummy rows that keeps their met4 clear of the column tracks
set columns_m4 [list $bottom_x {*}$strip_x]
set best -1
for {set shift 0} {$shift < $pitch_x} {incr shift 2} {
    set worst 100000
    foreach own [list $bottom_x [list [expr {$tie_x - 50}] [expr {$tie_x + 50}]]] {
        lassign $own o1 o2
        foreach c {-1 0 1} {
            foreach track $columns_m4 {
                lassign $track t1 t2
                set t1 [expr {$t1 + $c * $pitch_x + $shift}]
                set t2 [expr {$t2 + $c * $pitch_x + $shift}]
                set worst [expr {min($worst, max($t1 - $o2, $o1 - $t2))}]
            }
        }
    }
    if {$worst > $best} { set best $worst; set dummy_shift $shift }
}
if {$best < 60} { error "dummy rows cannot clear the tracks" }

# vssa line across the gap between the parts, holding the shields
rect m4 [column_x -1] -70 [column_x $columns] 70

# dummy ring: rows shifted off the tracks, top plate tied down to the plate
foreach {yd dir} [list $top_row 1 [expr {-$top_row}] -1] {
    for {set k -1} {$k <= $columns} {incr k} {
        set flip [expr {$k >= $columns / 2}]
        set sx [expr {$flip ? -1 : 1}]
        set x0 [expr {[column_x $k] - $sx * $dummy_shift}]
        place_unit 0 $x0 $yd $flip
        set ::tf [list $sx $x0 $dir $yd]
        rect m4 $dummy_x1 [expr {-$strip_y}] $dummy_x2 [expr {$cap_y2 + 153}]
        via3 $tie_x [expr {$cap_y2 + 112}]
        set ::tf {1 0 1 0}
    }
    set xl [expr {[column_x -1] - $dummy_shift + $m3_x1}]
    set xr [expr {[column_x $columns] + $dummy_shift - $m3_x1}]
    set ::tf [list 1 0 $dir $yd]
    rect m3 $xl [expr {-$m3_y2}] $xr [expr {$cap_y2 + 193}]
    set ::tf {1 0 1 0}
}
set array_left [expr {[column_x -1] + min($m3_x1, $m3_x1 - $dummy_shift)}]

# channels above and below: buses in met3, blocks of nine from the array outward, shields between
set net_order {x fixed range bit0 bit1 bit2 bit3 bit4 bit5}
set bus_base [expr {$top_row + $cap_y2 + 293}]
set bus_pitch 300
proc bus_y {block k} { return [expr {$::bus_base + 40 + $::bus_pitch / 2 + ($block * 9 + $k) * $::bus_pitch}] }
# block of each half's exits: top (U) and bottom (L)
array set block {a1,U 0 b2,U 0 b1,U 1 a2,U 2 b1,L 0 a2,L 0 a1,L 1 b2,L 2}
set channel_top [expr {$bus_base + 27 * $bus_pitch + 80}]

# centre shields out to the inner group's bus, the trim at their top on the virtual ground
lassign [lindex $strip_x 1] s1 s2
set sc [expr {($s1 + $s2) / 2}]
set free_top [expr {[row_y U [expr {$rows - 1}]] - $cap_y2}]
set n 0
foreach s $centre_shields {
    lassign $s sx x0 dir half part inner outer
    set yf [bus_y $block($half,$part) [lsearch $net_order fixed]]
    if {[string match bit* $outer]} { lappend sharing($half,$outer) [list $n [expr {$yf - $free_top}]] }
    set length($n) 0
    incr n
}
foreach key [array names sharing] {
    lassign [split $key ,] half outer
    set left [even [expr {round(200 * [lindex $trim($half) [string range $outer 3 end]])}]]
    set parts [lsort -integer -index 1 $sharing($key)]
    set shares [llength $parts]
    foreach p $parts {
        lassign $p i room
        set length($i) [even [expr {min($room, $left / $shares)}]]
        incr left -$length($i)
        incr shares -1
    }
    if {$left > 10} { error "trim of $half $outer is longer than its exits" }
}
set n 0
foreach s $centre_shields {
    lassign $s sx x0 dir half part inner outer
    set yb [bus_y $block($half,$part) [lsearch $net_order $inner]]
    set yf [bus_y $block($half,$part) [lsearch $net_order fixed]]
    set ylo [expr {$yf - $length($n)}]
    set tf [list $sx $x0 $dir 0]
    if {$length($n) > 0} {
        rect m4 $s1 0 $s2 [expr {$ylo - 80}]
        rect m4 $s1 $ylo $s2 [expr {$yb + 50}]
        via3 $sc $yf
        lappend taps($half,$part) [tx $sc]
    } else {
        rect m4 $s1 0 $s2 [expr {$yb + 50}]
    }
    set tf {1 0 1 0}
    incr n
}

# side verticals: bank one on the left, bank two mirrored on the right
set side_nets {}
foreach k $net_order { lappend side_nets top,$k bottom,$k }
proc vertical_x {index} { return [expr {$::array_left - 300 - $index * 160 - ($index / 2) * 140}] }
array set side_half {1,top a1 1,bottom b1 2,top b2 2,bottom a2}

# every net's reach: list of y per side vertical, filled by the buses and the switches
array set reach {}
foreach e $exits {
    lassign $e half group x1 x2 part yend
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    set x [expr {($x1 + $x2) / 2}]
    set b $block($half,$part)
    set k [lsearch $net_order $group]
    set yb [expr {$part eq "U" ? [bus_y $b $k] : -[bus_y $b $k]}]
    if {$part eq "U"} { rect m4 $x1 $yend $x2 [expr {$yb + 50}] } else { rect m4 $x1 [expr {$yb - 50}] $x2 $yend }
    via3 $x $yb
    lappend busx($half,$part) $x
}
foreach key [array names busx] {
    lassign [split $key ,] half part
    set bank [string index $half 1]
    set which [expr {$half eq $side_half($bank,top) ? "top" : "bottom"}]
    foreach group $net_order {
        set k [lsearch $net_order $group]
        set index [lsearch $side_nets $which,$group]
        set xv [vertical_x $index]
        set yb [bus_y $block($half,$part) $k]
        if {$part eq "L"} { set yb [expr {-$yb}] }
        set xs {}
        foreach e $exits {
            lassign $e h g x1 x2 p
            if {$h eq $half && $g eq $group && $p eq $part} { lappend xs [expr {($x1 + $x2) / 2}] }
        }
        if {$group eq "fixed" && [info exists taps($half,$part)]} { lappend xs {*}$taps($half,$part) }
        if {![llength $xs]} { continue }
        if {$bank == 1} {
            set far [expr {[tcl::mathfunc::max {*}$xs] + 50}]
            rect m3 [expr {$xv - 50}] [expr {$yb - 50}] $far [expr {$yb + 50}]
            via3 $xv $yb
        } else {
            set far [expr {[tcl::mathfunc::min {*}$xs] - 50}]
            set xm [expr {2 * $centre_x - $xv}]
            rect m3 $far [expr {$yb - 50}] [expr {$xm + 50}] [expr {$yb + 50}]
            via3 $xm $yb
        }
        lappend reach($bank,$which,$group) $yb
    }
}

# switch region, bank one frame (bank two is its mirror about the array centre)
set vertical_left [expr {[vertical_x [expr {[llength $side_nets] - 1}]] - 40}]
set vdda_rail [list [expr {$vertical_left - 700}] [expr {$vertical_left - 300}]]

set units_nf {}
foreach k {0 1 2 3 4 5} { lappend units_nf [expr {1 << $k}] }
lappend units_nf $range_nf
set stages {bit0 bit1 bit2 bit3 bit4 bit5 range}

set width_p 0; set width_n 0
foreach nf $units_nf {
    foreach {dev w l} [list sky130_fd_pr__pfet_01v8_lvt $p_gate_w $p_l sky130_fd_pr__pfet_01v8_lvt $p_short_w $p_l] {
        set f [fet $dev $w $l $nf]
        set width_p [expr {max($width_p, [lindex [dict get $f sd] end] - [lindex [dict get $f sd] 0] + 46 + 147)}]
    }
    foreach {dev w l} [list sky130_fd_pr__nfet_01v8_lvt $n_gate_w $n_l sky130_fd_pr__nfet_01v8_lvt $n_short_w $n_l] {
        set f [fet $dev $w $l $nf]
        set width_n [expr {max($width_n, [lindex [dict get $f sd] end] - [lindex [dict get $f sd] 0] + 46 + 147)}]
    }
}
load banks
set p_right [expr {[lindex $vdda_rail 0] - 600}]
set p_left [expr {$p_right - $width_p}]
set n_right [expr {$p_left - 900}]
set n_left [expr {$n_right - $width_n}]
proc gate_x {index} { return [expr {$::n_left - 500 - $index * 160}] }
set gate_nets {}
foreach s $stages { lappend gate_nets d,$s db,$s }
set vssa_rail [list [expr {[gate_x 13] - 740}] [expr {[gate_x 13] - 340}]]
set left_edge [expr {[lindex $vssa_rail 0] - 200}]

# one device with its comb: even strips to the upper bus, odd strips to the lower
proc device {f xl yc gate_line upper lower} {
    set sd [dict get $f sd]; set h [dict get $f h]; set gt [dict get $f gt]
    set xc [expr {$xl + 147 + 23 - [lindex $sd 0]}]
    box values [tx $xc] [ty $yc] [tx $xc] [ty $yc]
    getcell [dict get $f name] child 0 0
    set x0 [expr {$xc + [lindex $sd 0]}]
    set i 0
    foreach s $sd {
        set xs [expr {$xc + $s}]
        if {$i % 2 == 0} {
            via1 $xs [expr {$yc + $h - 32}]
            rect m2 [expr {$xs - 26}] [expr {$yc + $h - 64}] [expr {$xs + 26}] [expr {$upper + 40}]
        } else {
            via1 $xs [expr {$yc - $h + 32}]
            rect m2 [expr {$xs - 26}] [expr {$lower - 40}] [expr {$xs + 26}] [expr {$yc - $h + 64}]
        }
        incr i
    }
    # gate bars and joiner
    set xj1 [expr {$x0 - 147}]
    set xj2 [expr {$x0 - 83}]
    set gr [expr {$xc + [dict get $f gr] + 31}]
    rect m1 $xj1 [expr {$yc + $gt - 46}] $gr [expr {$yc + $gt}]
    rect m1 $xj1 [expr {$yc - $gt}] $gr [expr {$yc - $gt + 46}]
    rect m1 $xj1 [expr {$yc - $gt}] $xj2 [expr {$yc + $gt}]
    set xg [expr {$x0 - 115}]
    if {$gate_line > $yc} {
        set yv [expr {$yc + $gt - 32}]
        via1 $xg $yv; via2 $xg $yv
        rect m3 [expr {$xg - 40}] $yv [expr {$xg + 40}] [expr {$gate_line + 50}]
    } else {
        set yv [expr {$yc - $gt + 32}]
        via1 $xg $yv; via2 $xg $yv
        rect m3 [expr {$xg - 40}] [expr {$gate_line - 50}] [expr {$xg + 40}] $yv
    }
    return [list $xg [expr {$xc + [lindex $sd end] + 32}]]
}

proc tap {kind x y} {
    if {$kind eq "p"} { square psubdiff $x $y 50; square psubdiffcont $x $y 17 } else { square nsubdiff $x $y 50; square nsubdiffcont $x $y 17 }
    square li $x $y 33
    square mcon $x $y 17
    via1 $x $y
}

# a row of two devices: first in the n column, second in the p column
# lines: upper carries the gate of the device marked up, lower the other
proc subrow {yc first second upper_line lower_line} {
    lassign $first fa gate_a
    lassign $second fb gate_b
    set gt [expr {max([dict get $fa gt], [dict get $fb gt])}]
    set bus_u [expr {$yc + $gt + 100}]
    set bus_l [expr {$yc - $gt - 100}]
    set line_u [expr {$yc + $gt + 270}]
    set line_l [expr {$yc - $gt - 270}]
    set ga [expr {$gate_a eq "up" ? $line_u : $line_l}]
    set gb [expr {$gate_b eq "up" ? $line_u : $line_l}]
    lassign [device $fa $::n_left $yc $ga $bus_u $bus_l] riser_a end_a
    lassign [device $fb $::p_left $yc $gb $bus_u $bus_l] riser_b end_b
    # lines from the gate verticals to the risers
    foreach {line gate_index} [list $line_u $upper_line $line_l $lower_line] {
        set xv [gate_x $gate_index]
        set stop $xv
        if {$line == $ga} { set stop [expr {max($stop, $riser_a)}] }
        if {$line == $gb} { set stop [expr {max($stop, $riser_b)}] }
        rect m3 [expr {$xv - 50}] [expr {$line - 50}] [expr {$stop + 40}] [expr {$line + 50}]
        via3 $xv $line
    }
    # taps
    tap p [expr {$::n_left - 200}] $yc
    rect m2 [expr {[lindex $::vssa_rail 0] + 100}] [expr {$yc - 40}] [expr {$::n_left - 200}] [expr {$yc + 40}]
    stack23 [expr {[lindex $::vssa_rail 0] + 200}] $yc
    square psubdiff [expr {$::n_left + $::width_n + 200}] $yc 50
    square psubdiffcont [expr {$::n_left + $::width_n + 200}] $yc 17
    square li [expr {$::n_left + $::width_n + 200}] $yc 33
    square nsubdiff [expr {$::p_left - 150}] $yc 50
    square nsubdiffcont [expr {$::p_left - 150}] $yc 17
    square li [expr {$::p_left - 150}] $yc 33
    set xt [expr {$::p_left + $::width_p + 200}]
    tap n $xt $yc
    rect m2 $xt [expr {$yc - 40}] [expr {[lindex $::vdda_rail 1] - 100}] [expr {$yc + 40}]
    stack23 [expr {[lindex $::vdda_rail 1] - 200}] $yc
    return [list $bus_u $bus_l $end_a $end_b $line_u $line_l]
}

proc subrow_height {fa fb} {
    set gt [expr {max([dict get $fa gt], [dict get $fb gt])}]
    return [expr {2 * ($gt + 320) + 60}]
}

proc bus {y x1 x2} { rect m2 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}] }

proc to_vertical {bank which group y} {
    set xv [vertical_x [lsearch $::side_nets $which,$group]]
    bus $y [expr {$::n_left}] [expr {$xv + 38}]
    stack23 $xv $y
    lappend ::reach($bank,$which,$group) [ty $y]
}

# switch rows of one bank, drawn in bank one's frame
proc switch_side {bank} {
    set ::tf_base $::tf
    # inverters in the middle
    set fn [fet sky130_fd_pr__nfet_01v8 $::inv_n_w $::inv_l 1]
    set fp [fet sky130_fd_pr__pfet_01v8 $::inv_p_w $::inv_l 1]
    load banks
    set hi [subrow_height $fn $fp]
    set count [llength $::stages]
    set y [expr {($count - 1) * $hi / 2}]
    foreach s $::stages {
        set r [subrow $y [list $fn up] [list $fp up] [lsearch $::gate_nets d,$s] [lsearch $::gate_nets db,$s]]
        lassign $r bus_u bus_l end_a end_b line_u line_l
        # sources up: vssa to the left rail, vdda to the right one
        bus $bus_u [expr {[lindex $::vssa_rail 0] + 100}] [expr {$end_a + 10}]
        stack23 [expr {[lindex $::vssa_rail 0] + 200}] $bus_u
        bus $bus_u [expr {$::p_left}] [expr {[lindex $::vdda_rail 1] - 100}]
        stack23 [expr {[lindex $::vdda_rail 1] - 200}] $bus_u
        # drains down, joined, to the lower line
        bus $bus_l [expr {$::n_left + 100}] $end_b
        via2 [expr {$::n_left + 100}] $bus_l
        rect m3 [expr {$::n_left + 50}] $line_l [expr {$::n_left + 150}] $bus_l
        rect m3 [gate_x [lsearch $::gate_nets db,$s]] [expr {$line_l - 50}] [expr {$::n_left + 150}] [expr {$line_l + 50}]
        # input port line to the edge
        rect m3 $::left_edge [expr {$line_u - 50}] [gate_x [lsearch $::gate_nets d,$s]] [expr {$line_u + 50}]
        lappend ::ports($bank) [list $s [tx $::left_edge] [ty $line_u]]
        set y [expr {$y - $hi}]
    }
    set middle [expr {$count * $hi / 2 + 60}]
    # switches of the two halves, mirrored about the middle
    foreach which {top bottom} sy {1 -1} {
        lassign $::tf_base sx ox
        set ::tf [list $sx $ox $sy 0]
        set y $middle
        foreach s $::stages nf $::units_nf {
            set n1 [fet sky130_fd_pr__nfet_01v8_lvt $::n_gate_w $::n_l $nf]
            set p1 [fet sky130_fd_pr__pfet_01v8_lvt $::p_gate_w $::p_l $nf]
            set n2 [fet sky130_fd_pr__nfet_01v8_lvt $::n_short_w $::n_l $nf]
            set p2 [fet sky130_fd_pr__pfet_01v8_lvt $::p_short_w $::p_l $nf]
            load banks
            set d [lsearch $::gate_nets d,$s]
            set db [lsearch $::gate_nets db,$s]
            # pair to the virtual ground: n gate d, p gate db
            set h1 [subrow_height $n1 $p1]
            set h2 [subrow_height $n2 $p2]
            if {$y + $h1 + $h2 > $::bus_base - 200 && $y < $::channel_top + 200} { set y [expr {$::channel_top + 200}] }
            set y1 [expr {$y + $h1 / 2}]
            lassign [subrow $y1 [list $n1 up] [list $p1 down] $d $db] bus_u bus_l
            to_vertical $bank $which $s $bus_u
            to_vertical $bank $which fixed $bus_l
            # pair to the plate's other side: n gate db, p gate d
            set y2 [expr {$y + $h1 + $h2 / 2}]
            lassign [subrow $y2 [list $n2 down] [list $p2 up] $d $db] bus_u bus_l
            to_vertical $bank $which $s $bus_u
            to_vertical $bank $which x $bus_l
            set y [expr {$y + $h1 + $h2}]
        }
        set ::extent($bank) $y
    }
    set ::tf $::tf_base
}

set tf_mirror [list -1 [expr {int(2 * $centre_x)}] 1 0]
set tf {1 0 1 0}
switch_side 1
set tf $tf_mirror
switch_side 2
set tf {1 0 1 0}

# outer extent
set region_top [expr {max($extent(1), $channel_top) + 300}]

# nwell over the p column, both banks
foreach t [list {1 0 1 0} $tf_mirror] {
    set tf $t
    rect nwell [expr {$p_left - 300}] [expr {-$region_top + 200}] [expr {$p_left + $width_p + 450}] [expr {$region_top - 200}]
}
set tf {1 0 1 0}

# side verticals
set rail_top [expr {$region_top + 200}]
set port_top [expr {$rail_top + 1400}]
foreach bank {1 2} {
    if {$bank == 1} { set t {1 0 1 0} } else { set t $tf_mirror }
    foreach key [array names reach $bank,*] {
        lassign [split $key ,] b which group
        set ys $reach($key)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 50}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 50}]
        if {$group in {x fixed}} {
            if {$which eq "top"} { set y2 $port_top } else { set y1 [expr {-$port_top}] }
        }
        set tf $t
        set xv [vertical_x [lsearch $side_nets $which,$group]]
        rect m4 [expr {$xv - 40}] $y1 [expr {$xv + 40}] $y2
        set xa [tx $xv]
        set tf {1 0 1 0}
        if {$group in {x fixed}} {
            set half $side_half($bank,$which)
            lappend port_pins [list $net($half,$group) $xa [expr {$which eq "top" ? $port_top : -$port_top}]]
        }
    }
}

# shields on vssa between the channel buses and between the pairs of side verticals
set shield_left [expr {[vertical_x [expr {[llength $side_nets] - 1}]] - 200}]
set shield_right [expr {2 * $centre_x - $shield_left}]
foreach sy {1 -1} {
    set tf [list 1 0 $sy 0]
    for {set i 0} {$i <= 27} {incr i} {
        set y [expr {$bus_base + 40 + $i * $bus_pitch}]
        rect m3 $shield_left [expr {$y - 40}] $shield_right [expr {$y + 40}]
        foreach j [list -1 $columns] {
            set xr [expr {[column_x $j] + ($j < 0 ? 1 : -1) * ($dummy_x1 + $b2) / 2}]
            rect via3 [expr {$xr - 32}] [expr {$y - 32}] [expr {$xr + 32}] [expr {$y + 32}]
        }
    }
}
foreach t [list {1 0 1 0} $tf_mirror] {
    set tf $t
    for {set m 0} {$m < [llength $side_nets] / 2 - 1} {incr m} {
        set x [expr {[vertical_x [expr {2 * $m + 1}]] - 150}]
        rect m4 [expr {$x - 40}] [expr {-$rail_top - 1000}] [expr {$x + 40}] [expr {$rail_top + 1000}]
        foreach y [list [expr {$rail_top + 800}] [expr {-$rail_top - 800}]] {
            rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
        }
    }
}
set tf {1 0 1 0}

# gate verticals
foreach bank {1 2} {
    if {$bank == 1} { set tf {1 0 1 0} } else { set tf $tf_mirror }
    foreach n $gate_nets {
        set xv [gate_x [lsearch $gate_nets $n]]
        set y2 [expr {$extent($bank) + 100}]
        set y1 [expr {-$y2}]
        if {$n eq "d,range"} { set y1 [expr {-$rail_top - 1300}] }
        rect m4 [expr {$xv - 40}] $y1 [expr {$xv + 40}] $y2
    }
}
set tf {1 0 1 0}

# range input shared by the banks, along the bottom
set range_y [expr {-$rail_top - 1200}]
set xa [gate_x [lsearch $gate_nets d,range]]
set xb [expr {2 * $centre_x - $xa}]
rect m3 [expr {$xa - 50}] [expr {$range_y - 50}] [expr {$xb + 50}] [expr {$range_y + 50}]
via3 $xa $range_y
via3 $xb $range_y

# supply rails and lines
foreach bank {1 2} {
    if {$bank == 1} { set tf {1 0 1 0} } else { set tf $tf_mirror }
    lassign $vssa_rail r1 r2
    rect m4 $r1 [expr {-$rail_top - 800}] $r2 [expr {$rail_top + 800}]
    lassign $vdda_rail r1 r2
    rect m4 $r1 [expr {-$rail_top - 400}] $r2 [expr {$rail_top + 400}]
}
set tf {1 0 1 0}
set right_edge [expr {2 * $centre_x - $left_edge}]
foreach sy {1 -1} {
    set tf [list 1 0 $sy 0]
    rect m3 $left_edge [expr {$rail_top}] $right_edge [expr {$rail_top + 400}]
    rect m3 $left_edge [expr {$rail_top + 600}] $right_edge [expr {$rail_top + 1000}]
    foreach t [list {1 0} [lrange $tf_mirror 0 1]] {
        lassign $t sx ox
        set tf [list $sx $ox $sy 0]
        lassign $vdda_rail r1 r2
        for {set x [expr {$r1 + 100}]} {$x < $r2 - 50} {incr x 200} { via3 $x [expr {$rail_top + 200}] }
        lassign $vssa_rail r1 r2
        for {set x [expr {$r1 + 100}]} {$x < $r2 - 50} {incr x 200} { via3 $x [expr {$rail_top + 800}] }
    }
    # dummy ring to the vssa line through the channel
    foreach j [list -1 $columns] {
        set sx [expr {$j >= 0 ? -1 : 1}]
        set x0 [column_x $j]
        set tf [list $sx $x0 $sy 0]
        rect m4 $dummy_x1 $top_row $b2 [expr {$rail_top + 1000}]
        foreach x {-200 0 200} { via3 $x [expr {$rail_top + 800}] }
    }
}
set tf {1 0 1 0}

# ports
set pins {}
proc pin {name layer x1 y1 x2 y2} {
    lappend ::pins [list $name $layer $x1 $y1 $x2 $y2]
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
foreach p $port_pins {
    lassign $p name x y
    if {$y > 0} { pin $name m4 [expr {$x - 40}] [expr {$y - 100}] [expr {$x + 40}] $y } else { pin $name m4 [expr {$x - 40}] $y [expr {$x + 40}] [expr {$y + 100}] }
}
foreach bank {1 2} {
    foreach p $ports($bank) {
        lassign $p stage x y
        if {$stage eq "range"} {
            if {$bank == 2} { continue }
            set name rng
        } else {
            set name b${bank}_[string range $stage 3 end]
        }
        if {$bank == 1} { pin $name m3 $x [expr {$y - 50}] [expr {$x + 100}] [expr {$y + 50}] } else { pin $name m3 [expr {$x - 100}] [expr {$y - 50}] $x [expr {$y + 50}] }
    }
}
pin vdda m3 $left_edge $rail_top [expr {$left_edge + 100}] [expr {$rail_top + 400}]
pin vssa m3 $left_edge [expr {$rail_top + 600}] [expr {$left_edge + 100}] [expr {$rail_top + 1000}]

# centroids of every group, relative to the array centre (um)
set report [open [file join $out centroids.txt] w]
foreach half {a1 b1 a2 b2} {
    foreach group $groups {
        set n 0; set sx 0.0; set sy 0.0
        foreach p $placed {
            lassign $p j part i h g
            if {$h ne $half || $g ne $group} { continue }
            set flip [expr {$j >= $columns / 2}]
            set xc [expr {[column_x $j] + ($flip ? -$cap_centre : $cap_centre)}]
            set sx [expr {$sx + $xc}]
            set sy [expr {$sy + [row_y $part $i]}]
            incr n
        }
        set dx [expr {($sx / $n - ($centre_x + 0.0)) * 0.005}]
        set dy [expr {$sy / $n * 0.005}]
        puts $report [format "%s %-6s %3d units  dx %7.3f  dy %7.3f  distance %6.3f um" $half $group $n $dx $dy [expr {hypot($dx, $dy)}]]
    }
}
close $report

# lower left corner to the origin
select top cell
lassign [box values] x1 y1 x2 y2
select area
move to 0 0
select clear
set listing [open [file join $out ports.txt] w]
foreach p [lsort -index 0 $pins] {
    lassign $p name layer a b c d
    puts $listing [format "%-5s %s %8.3f %8.3f %8.3f %8.3f" $name $layer [expr {($a - $x1) * 0.005}] [expr {($b - $y1) * 0.005}] [expr {($c - $x1) * 0.005}] [expr {($d - $y1) * 0.005}]]
}
puts $listing [format "size %.3f x %.3f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
close $listing
save banks
gds write [file join $out banks.gds]
quit -noprompt
