# Ortrim column load layout

# device sizes from the schematic (total W, L, fingers)
array set size {
    Msink {20 4 2}
    Mcas  {7  1 2}
}

# set the stack and wires in um
# The cascode sits on the sink, both centred on x = 0, so the sink node is a
# short hop between the two guard rings.
set ring_gap 1.5
set port_x 6.2
set vss_y -2.5
set sink_via_y 2.5

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# draw a via1 on a strip or a pad
# Metal1 and metal2 are carried past the via along the strip or pad, because
# via1 needs 0.085 um of metal1 on two opposite sides.
proc via1 {x y direction} {
    foreach layer {metal1 metal2} {
        if {$direction eq "vertical"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
        } else {
            rect $layer [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
        }
    }
    square via1 $x $y 0.26
}

# draw a straight metal2 wire
# Its ends reach 0.035 um past a via1 at either end.
proc wire2 {x1 y1 x2 y2} {
    set along [expr {$y1 == $y2 ? "x" : "y"}]
    set x_margin [expr {$along eq "x" ? 0.165 : 0.13}]
    set y_margin [expr {$along eq "y" ? 0.165 : 0.13}]
    rect metal2 [expr {min($x1, $x2) - $x_margin}] [expr {min($y1, $y2) - $y_margin}] \
        [expr {max($x1, $x2) + $x_margin}] [expr {max($y1, $y2) + $y_margin}]
}

proc port {net layer x y} {
    box values [on_grid [expr {$x - 0.13}]]um [on_grid [expr {$y - 0.13}]]um \
        [on_grid [expr {$x + 0.13}]]um [on_grid [expr {$y + 0.13}]]um
    label $net c $layer
}

# draw one device with its guard ring in a cell of its own
# The ring's metal1 stops 0.5 um short of each corner, as in the OTA. A first
# draw gives the ring.
proc make_device {name} {
    lassign $::size($name) width length count
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w [expr {double($width) / $count}] l $length nf $count guard 1]]
    set cell ortrim_colload_[string tolower $name]
    cellname create $cell
    pushstack $cell
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
    set ring [property FIXED_BBOX]
    set half_x [expr {[lindex $ring 2] * 0.005}]
    set half_y [expr {[lindex $ring 3] * 0.005}]
    set across [expr {int(100.0 * (1.0 - 0.5 / $half_x))}]
    set along [expr {int(100.0 * (1.0 - 0.5 / $half_y))}]
    select top cell
    erase *
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge $parameters \
        [list viagt $across viagb $across viagl $along viagr $along]]
    popstack
    return [list $cell $half_x $half_y]
}

# geometry of a placed device
proc finger_width {name} { expr {double([lindex $::size($name) 0]) / [lindex $::size($name) 2]} }
proc pitch {name} { expr {[lindex $::size($name) 1] + 0.29} }
proc strip_x {name index} {
    expr {($index - [lindex $::size($name) 2] / 2.0) * [pitch $name]}
}
proc gate_x {name index} {
    expr {($index - ([lindex $::size($name) 2] - 1) / 2.0) * [pitch $name]}
}
proc pad_y {name side} {
    set offset [expr {[finger_width $name] / 2.0 + 0.275}]
    expr {$::centre($name) + ($side eq "top" ? $offset : -$offset)}
}

# draw and place the sink and its cascode
puts "ortrim_colload: drawing the sink and the cascode"
lassign [make_device Msink] cell(Msink) half_x(Msink) half_y(Msink)
lassign [make_device Mcas] cell(Mcas) half_x(Mcas) half_y(Mcas)
set centre(Msink) 0.0
set centre(Mcas) [expr {$half_y(Msink) + $ring_gap + $half_y(Mcas)}]
cellname create ortrim_colload
load ortrim_colload
foreach name {Msink Mcas} {
    box values 0um [on_grid $centre($name)]um 0um [on_grid $centre($name)]um
    getcell $cell($name) child 0 0
    puts "ortrim_colload: $name at (0, [on_grid $centre($name)]) um"
}

# tie the sink's outer strips to its ring
foreach index {0 2} direction {-1 1} {
    set x [strip_x Msink $index]
    set ring [expr {$direction * $half_x(Msink)}]
    via1 $x $vss_y vertical
    via1 $ring $vss_y vertical
    wire2 $x $vss_y $ring $vss_y
}
port vss metal2 [expr {-$half_x(Msink)}] $vss_y

# join the sink's drain to the cascode's outer strips
set join_y [expr {$half_y(Msink) + $ring_gap / 2.0}]
set cascode_via_y [expr {$centre(Mcas) - [finger_width Mcas] / 4.0}]
via1 [strip_x Msink 1] $sink_via_y vertical
wire2 0 $sink_via_y 0 [expr {$join_y - 0.035}]
wire2 [strip_x Mcas 0] $join_y [strip_x Mcas 2] $join_y
foreach index {0 2} {
    set x [strip_x Mcas $index]
    via1 $x $cascode_via_y vertical
    wire2 $x $join_y $x $cascode_via_y
}

# take col from the cascode's drain out to the right
# The wire crosses the right finger above the sink node's via.
set col_y [expr {$centre(Mcas) + [finger_width Mcas] / 4.0}]
via1 [strip_x Mcas 1] $col_y vertical
wire2 [strip_x Mcas 1] $col_y $port_x $col_y
port col metal2 $port_x $col_y

# join the gates, ncas above the cascode and ncrs below the sink
foreach {name side net} {Mcas top ncas Msink bottom ncrs} {
    set y [pad_y $name $side]
    set xs {}
    for {set index 0} {$index < [lindex $size($name) 2]} {incr index} {
        via1 [gate_x $name $index] $y horizontal
        lappend xs [gate_x $name $index]
    }
    wire2 -$port_x $y [tcl::mathfunc::max {*}$xs] $y
    port $net metal2 -$port_x $y
}

# bridge the two guard rings
foreach x {-1.0 1.0} {
    rect metal1 [expr {$x - 0.15}] $half_y(Msink) [expr {$x + 0.15}] \
        [expr {$centre(Mcas) - $half_y(Mcas)}]
}

# write the cell
select top cell
units microns
lassign [box values] left_edge bottom_edge right_edge top_edge
puts "ortrim_colload: cell [on_grid [expr {$right_edge - $left_edge}]] um by [on_grid [expr {$top_edge - $bottom_edge}]] um"
drc check
drc catchup
puts "ortrim_colload: [drc list count total] errors in Magic's DRC"
gds write ortrim_colload.gds
puts "ortrim_colload: wrote ortrim_colload.gds"
quit -noprompt
