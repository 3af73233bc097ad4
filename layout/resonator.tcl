# blocks are drawn by their own scripts first: ota.tcl, banks.tcl, resnet.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
set out [file join $build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}

addpath [file join $build ota cells]
addpath [file join $build banks cells]
addpath [file join $build resnet]

drc off
crashbackups stop
cellname create resonator
load resonator
snap internal

# placement, um
set channel 60.0
set ota_width 160.0
set ota_height 58.0
set bank_width 364.13
set bank_height 323.18
set resnet_width 223.86
set resnet_height 71.98
set band 60.0

set bank_x 0.0
set bank_y 0.0
set ota1_x [expr {$bank_x - $channel - $ota_width}]
set ota_y [expr {$bank_y + ($bank_height - $ota_height) / 2.0}]
set ota2_x [expr {$bank_x + $bank_width + $channel}]
set resnet_x [expr {$bank_x + ($bank_width - $resnet_width) / 2.0}]
set resnet_y [expr {$bank_y - $band - $resnet_height}]

# routing grid
set trunk_width 1.6
set trunk_pitch 4.4
set drop_width 0.4
set spine_width 4.0

proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc horizontal {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vertical {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc square {layer x y a} {
    rect $layer [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
}

# contacts with their landing pads
proc via {name x y} {
    switch $name {
        via1 {square via1 $x $y 0.13; square metal1 $x $y 0.16; square metal2 $x $y 0.16}
        via2 {square via2 $x $y 0.14; square metal2 $x $y 0.185; square metal3 $x $y 0.25}
        via3 {square via3 $x $y 0.16; square metal3 $x $y 0.25; square metal4 $x $y 0.25}
        via4 {square via4 $x $y 0.59; square metal4 $x $y 0.6; square metal5 $x $y 0.72}
    }
}

proc stack {from to x y} {
    set order {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        via [lindex $cuts $k] $x $y
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make
}

# block ports from the labels of each block's own cell, um from its lower left
proc block_ports {path} {
    set f [open $path]
    set found {}
    while {[gets $f line] >= 0} {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer a b c d name]} {
            dict set found $name [list $layer [expr {($a + $c) * 0.0025}] [expr {($b + $d) * 0.0025}]]
        }
    }
    close $f
    return $found
}

set ota_ports [block_ports [file join $build ota cells ota.mag]]
set bank_ports [block_ports [file join $build banks cells banks.mag]]
set resnet_ports [block_ports [file join $build resnet resnet.mag]]

proc place {cell instance x y {orient ""}} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    if {$orient eq ""} {getcell $cell} else {getcell $cell $orient}
    identify $instance
    select clear
}

# a port of a placed block: layer, x, y in the core; ota2 is mirrored left to right
proc at {instance name} {
    global ota_ports bank_ports resnet_ports ota1_x ota2_x ota_y ota_width bank_x bank_y resnet_x resnet_y
    switch $instance {
        ota1 {lassign [dict get $ota_ports $name] layer x y; return [list $layer [expr {$ota1_x + $x}] [expr {$ota_y + $y}]]}
        ota2 {lassign [dict get $ota_ports $name] layer x y; return [list $layer [expr {$ota2_x + $ota_width - $x}] [expr {$ota_y + $y}]]}
        banks {lassign [dict get $bank_ports $name] layer x y; return [list $layer [expr {$bank_x + $x}] [expr {$bank_y + $y}]]}
        resnet {lassign [dict get $resnet_ports $name] layer x y; return [list $layer [expr {$resnet_x + $x}] [expr {$resnet_y + $y}]]}
    }
}

place ota ota1 $ota1_x $ota_y
place ota ota2 $ota2_x $ota_y h
place banks banks $bank_x $bank_y
place resnet resnet $resnet_x $resnet_y

# wiring
# A port on a block's side leaves it in its own layer (or metal3 for a metal4 port, which
# would otherwise cross the drops of its channel) to an access point, where a stack rises to
# metal4. Drops run in metal4 to trunks in metal5; metal5 is free over every block.
proc side_exit {instance name x_access} {
    lassign [at $instance $name] layer x y
    set w 0.3
    if {$layer eq "metal4"} {
        set step [expr {$x_access > $x ? 1.0 : -1.0}]
        horizontal metal4 $x [expr {$x + $step}] $y 0.5
        via via3 [expr {$x + $step}] $y
        horizontal metal3 [expr {$x + $step}] $x_access $y $w
        via via3 $x_access $y
        return [list $x_access $y]
    }
    horizontal $layer $x $x_access $y $w
    stack $layer metal4 $x_access $y
    return [list $x_access $y]
}

# a port on a block's top or bottom edge rises in place
proc edge_exit {instance name direction} {
    lassign [at $instance $name] layer x y
    if {$layer eq "metal4"} {
        return [list $x $y]
    }
    set y_access [expr {$y + $direction * 1.0}]
    vertical $layer $x $y $y_access 0.4
    stack $layer metal4 $x $y_access
    return [list $x $y_access]
}

# drops from access points to one trunk
proc trunk {y points {name ""}} {
    global trunk_width drop_width
    set xs {}
    foreach point $points {
        lassign $point x y0
        vertical metal4 $x $y0 $y $drop_width
        via via4 $x $y
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
    horizontal metal5 $x1 $x2 $y $trunk_width
    if {$name ne ""} {
        label_port $name metal5 $x1 [expr {$y - $trunk_width / 2.0}] [expr {$x1 + 1.6}] [expr {$y + $trunk_width / 2.0}]
    }
}

# a short stub carrying the label of a port that only one block uses
proc stub {instance name length port_name} {
    lassign [at $instance $name] layer x y
    set x2 [expr {$x + $length}]
    horizontal $layer $x $x2 $y 0.4
    label_port $port_name $layer [expr {min($x, $x2)}] [expr {$y - 0.2}] [expr {max($x, $x2)}] [expr {$y + 0.2}]
}

# channel columns, um
set left_outer [expr {$ota1_x - 10.0}]
set left_inner [expr {$bank_x - 10.0}]
set right_inner [expr {$bank_x + $bank_width + 10.0}]
set right_outer [expr {$ota2_x + $ota_width + 10.0}]
set resnet_left [expr {$resnet_x - 6.0}]
set resnet_right [expr {$resnet_x + $resnet_width + 6.0}]

# trunk rows: above the banks and in the band between the banks and resnet; in the band the
# virtual grounds lie farthest from the outputs, with vcm and the Rz nodes between them
set top_row [expr {$bank_y + $bank_height + 6.0}]
set band_row [expr {$bank_y - 4.0}]
proc row {base k direction} {
    global trunk_pitch
    return [expr {$base + $direction * $k * $trunk_pitch}]
}

# first integrator's virtual ground
set p1 [side_exit ota1 inp [expr {$left_outer - 0.0}]]
set p2 [edge_exit banks vg1p 1]
set p3 [side_exit resnet vg1p [expr {$resnet_left - 8.0}]]
trunk [row $top_row 0 1] [list $p1 $p2]
trunk [row $band_row 0 -1] [list $p1 $p3] vg1p

set n1 [side_exit ota1 inn [expr {$left_outer - 4.0}]]
set n2 [edge_exit banks vg1n -1]
set n3 [side_exit resnet vg1n [expr {$resnet_right + 8.0}]]
trunk [row $band_row 1 -1] [list $n1 $n2 $n3] vg1n

# first integrator's outputs
set p1 [side_exit ota1 outp [expr {$left_inner - 40.0}]]
set p2 [side_exit resnet v1p [expr {$resnet_right + 2.0}]]
trunk [row $band_row 9 -1] [list $p1 $p2] v1p

set n1 [side_exit ota1 outn [expr {$left_inner - 36.0}]]
set n2 [side_exit resnet v1n [expr {$resnet_left - 2.0}]]
trunk [row $band_row 10 -1] [list $n1 $n2] v1n

# second integrator's virtual ground
set p1 [side_exit ota2 inp [expr {$right_outer + 0.0}]]
set p2 [edge_exit banks vg2p -1]
set p3 [side_exit resnet vg2p [expr {$resnet_left - 4.0}]]
trunk [row $band_row 2 -1] [list $p1 $p2 $p3] vg2p

set n1 [side_exit ota2 inn [expr {$right_outer + 4.0}]]
set n2 [edge_exit banks vg2n 1]
set n3 [side_exit resnet vg2n [expr {$resnet_right + 4.0}]]
trunk [row $top_row 1 1] [list $n1 $n2]
trunk [row $band_row 3 -1] [list $n1 $n3] vg2n

# second integrator's outputs
set p1 [side_exit ota2 outp [expr {$right_inner + 40.0}]]
set p2 [side_exit resnet v2p [expr {$resnet_right + 6.0}]]
trunk [row $band_row 11 -1] [list $p1 $p2] v2p

set n1 [side_exit ota2 outn [expr {$right_inner + 36.0}]]
set n2 [side_exit resnet v2n [expr {$resnet_left - 6.0}]]
trunk [row $band_row 12 -1] [list $n1 $n2] v2n

# lead resistors to the banks' output plates
set a1 [edge_exit banks z1n 1]
set a2 [list [expr {$left_inner - 28.0}] [row $band_row 5 -1]]
set a3 [edge_exit resnet z1n 1]
trunk [row $top_row 2 1] [list $a1 $a2]
trunk [row $band_row 5 -1] [list $a2 $a3]

set b1 [edge_exit banks z1p -1]
set b2 [edge_exit resnet z1p 1]
trunk [row $band_row 6 -1] [list $b1 $b2]

set c1 [edge_exit banks z2n -1]
set c2 [edge_exit resnet z2n 1]
trunk [row $band_row 7 -1] [list $c1 $c2]

set d1 [edge_exit banks z2p 1]
set d2 [list [expr {$right_inner + 28.0}] [row $band_row 8 -1]]
set d3 [edge_exit resnet z2p 1]
trunk [row $top_row 3 1] [list $d1 $d2]
trunk [row $band_row 8 -1] [list $d2 $d3]

# common mode reference
set m1 [side_exit ota1 vcm [expr {$left_inner - 32.0}]]
set m2 [side_exit ota2 vcm [expr {$right_inner + 32.0}]]
set m3 [side_exit resnet vcm [expr {$resnet_left - 10.0}]]
trunk [row $band_row 4 -1] [list $m1 $m2 $m3] vcm

# ports that one block alone uses
stub ota1 cmo 4.0 cmo1
stub ota1 cmi -4.0 cmi1
stub ota1 ibias -4.0 ib1
stub ota2 cmo -4.0 cmo2
stub ota2 cmi 4.0 cmi2
stub ota2 ibias 4.0 ib2
stub resnet inp -3.0 inp
stub resnet inn 3.0 inn
stub resnet osc_en -3.0 osc_en
stub resnet ib3 3.0 ib3
stub banks rng -3.0 rng
foreach bit {0 1 2 3 4 5} {
    stub banks b1_$bit -3.0 b1_$bit
    stub banks b2_$bit 3.0 b2_$bit
}

# supplies: metal5 spines outside the channels, tied by metal4 straps above and below
set spine_left_vssa [expr {$ota1_x - 80.0}]
set spine_left_vdda [expr {$spine_left_vssa - 8.0}]
set spine_right_vssa [expr {$ota2_x + $ota_width + 80.0}]
set spine_right_vdda [expr {$spine_right_vssa + 8.0}]
set spine_top [expr {$top_row + 30.0}]
set spine_bottom [expr {$resnet_y - 20.0}]
foreach x [list $spine_left_vssa $spine_left_vdda $spine_right_vssa $spine_right_vdda] {
    vertical metal5 $x $spine_bottom $spine_top $spine_width
}
foreach {net y} [list vdda [expr {$spine_top - 3.0}] vssa [expr {$spine_top - 8.0}] \
                     vdda [expr {$spine_bottom + 3.0}] vssa [expr {$spine_bottom + 8.0}]] {
    set left [set spine_left_$net]
    set right [set spine_right_$net]
    horizontal metal4 $left $right $y 2.0
    via via4 $left $y
    via via4 $right $y
}
label_port vdda metal5 [expr {$spine_left_vdda - 2.0}] $spine_bottom [expr {$spine_left_vdda + 2.0}] [expr {$spine_bottom + 4.0}]
label_port vssa metal5 [expr {$spine_left_vssa - 2.0}] $spine_bottom [expr {$spine_left_vssa + 2.0}] [expr {$spine_bottom + 4.0}]

# a block rail in metal3 to a spine
proc tie {x_from y x_spine} {
    horizontal metal3 $x_from $x_spine $y 1.0
    stack metal3 metal5 $x_spine $y
}

foreach {net y} {vdda 1.0 vssa 29.0 vdda 57.0} {
    set y_rail [expr {$ota_y + $y}]
    horizontal metal4 [expr {$ota1_x - 1.5}] [expr {$ota1_x + 0.5}] $y_rail 1.0
    via via3 [expr {$ota1_x - 1.0}] $y_rail
    tie [expr {$ota1_x - 1.0}] $y_rail [set spine_left_$net]
    horizontal metal4 [expr {$ota2_x + $ota_width - 0.5}] [expr {$ota2_x + $ota_width + 1.5}] $y_rail 1.0
    via via3 [expr {$ota2_x + $ota_width + 1.0}] $y_rail
    tie [expr {$ota2_x + $ota_width + 1.0}] $y_rail [set spine_right_$net]
}

foreach net {vdda vssa} {
    lassign [at banks $net] layer x y
    tie $x $y [set spine_left_$net]
}

foreach {net y} {vssa 0.5 vdda 2.0} {
    set y_rail [expr {$resnet_y + $y}]
    horizontal metal2 [expr {$resnet_x - 1.0}] [expr {$resnet_x + 0.5}] $y_rail 0.6
    via via2 [expr {$resnet_x - 1.0}] $y_rail
    tie [expr {$resnet_x - 1.0}] $y_rail [set spine_left_$net]
}

select top cell
save resonator
gds write [file join $out resonator.gds]
quit -noprompt
