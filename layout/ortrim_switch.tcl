# Ortrim switch layout

# device sizes from the schematic (type, W, L, gate contact side)
# The gate wires put about 0.16 fF more of rising enb than of falling en and
# end on each of a and b. The PMOS dummies are trimmed on the extracted cell
# to take that charge back, so any change to the wires needs a new trim.
array set size {
    Mp    {pfet_01v8_lvt 3.0  0.5  bottom}
    Mpda  {pfet_01v8_lvt 1.56 0.5  top}
    Mpdb  {pfet_01v8_lvt 1.56 0.5  top}
    Mn    {nfet_01v8     1.0  0.15 top}
    Mnda  {nfet_01v8     0.5  0.15 top}
    Mndb  {nfet_01v8     0.5  0.15 top}
    Mip   {pfet_01v8_lvt 1.68 0.35 top}
    Mip2  {pfet_01v8_lvt 1.68 0.35 top}
    Min   {nfet_01v8     0.84 0.15 bottom}
    Min2  {nfet_01v8     0.84 0.15 bottom}
}

# place the rows in um
# The transmission gate and its dummies are mirrored about x = 0, with a on
# the left and b on the right. en runs down the middle to Mn, enb down two
# lines at equal distance from it, so that every gate net sees a and b alike.
set pitch 2.93
set column [dict create Mpda -$pitch Mp 0 Mpdb $pitch Mnda -$pitch Mn 0 Mndb $pitch \
    Mip -$pitch Min -$pitch Mip2 $pitch Min2 $pitch]
set row_y [dict create Mpda 0 Mp 0 Mpdb 0 Mnda -5.2 Mn -5.2 Mndb -5.2 \
    Mip 6.05 Mip2 6.05 Min 10.8 Min2 10.8]
set enb_x 1.465
set join_x 4.7
set en_x -4.43
set vss_x 5.9
set end_y 2.9
set en_y 3.7
set input_y 8.6
set enb_y -3.3
set well_margin 0.6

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
# via1 needs 0.085 um of metal1 on two opposite sides and the kit's strips
# are narrower. Across the strip they stay at the via's width, so the two
# strips of a short device keep their metal2 apart.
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

# draw a via2 with its metal2 and metal3 pads
proc via2 {x y} {
    square metal2 $x $y 0.50
    square metal3 $x $y 0.46
    square via2 $x $y 0.40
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

# draw a metal3 wire as wide as a via2's pad
proc wire3 {x1 y1 x2 y2} {
    rect metal3 [expr {min($x1, $x2) - 0.23}] [expr {min($y1, $y2) - 0.23}] \
        [expr {max($x1, $x2) + 0.23}] [expr {max($y1, $y2) + 0.23}]
}

# geometry of a kit device with its guard ring, from its centre
proc kind {name} { lindex $::size($name) 0 }
proc is_pmos {name} { string match pfet* [kind $name] }
proc half_x {name} { expr {[lindex $::size($name) 2] / 2.0 + 0.715} }
proc half_y {name} {
    expr {[lindex $::size($name) 1] / 2.0 + ([is_pmos $name] ? 0.655 : 0.63)}
}
proc centre_x {name} { dict get $::column $name }
proc centre_y {name} { dict get $::row_y $name }
proc strip_x {name side} {
    set offset [expr {[lindex $::size($name) 2] / 2.0 + 0.145}]
    expr {[centre_x $name] + ($side eq "left" ? -$offset : $offset)}
}
proc diffusion_y {name} {
    set shift [expr {[is_pmos $name] ? 0.18 : 0.155}]
    expr {[centre_y $name] + ([lindex $::size($name) 3] eq "top" ? -$shift : $shift)}
}
proc pad_y {name} {
    set offset [expr {[lindex $::size($name) 1] / 2.0 + ([is_pmos $name] ? 0.14 : 0.12)}]
    expr {[centre_y $name] + ([lindex $::size($name) 3] eq "top" ? $offset : -$offset)}
}

# draw one device with its guard ring in a cell of its own
# The ring's metal1 stops 0.5 um short of each corner, as in the OTA. A first
# draw gives the ring.
proc make_device {name} {
    lassign $::size($name) type width length contact
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $width l $length nf 1 guard 1 topc [expr {$contact eq "top"}] \
        botc [expr {$contact eq "bottom"}]]]
    set cell ortrim_switch_[string tolower $name]
    cellname create $cell
    pushstack $cell
    sky130::sky130_fd_pr__${type}_draw $parameters
    set ring [property FIXED_BBOX]
    set across [expr {int(100.0 * (1.0 - 0.5 / ([lindex $ring 2] * 0.005)))}]
    set along [expr {int(100.0 * (1.0 - 0.5 / ([lindex $ring 3] * 0.005)))}]
    select top cell
    erase *
    sky130::sky130_fd_pr__${type}_draw [dict merge $parameters \
        [list viagt $across viagb $across viagl $along viagr $along]]
    popstack
    return $cell
}

# draw and place the devices
puts "ortrim_switch: drawing [array size size] devices"
foreach name [array names size] {
    set cell($name) [make_device $name]
}
cellname create ortrim_switch
load ortrim_switch
foreach name [lsort [array names size]] {
    set x [centre_x $name]
    set y [centre_y $name]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell($name) child 0 0
    puts "ortrim_switch: $name at ([on_grid $x], [on_grid $y]) um"
}

# join a and b on both rows
# Each side takes the dummy's two strips and the main device's outer strip on a
# metal2 bar, and the bars of the two rows meet on a metal2 join at the edge.
foreach {net direction pmos_dummy nmos_dummy} {a -1 Mpda Mnda b 1 Mpdb Mndb} {
    set side [expr {$direction < 0 ? "left" : "right"}]
    set edge [expr {$direction * $join_x}]
    foreach {main dummy} [list Mp $pmos_dummy Mn $nmos_dummy] {
        set y [diffusion_y $dummy]
        foreach x [list [strip_x $dummy left] [strip_x $dummy right] [strip_x $main $side]] {
            via1 $x $y vertical
        }
        wire2 $edge $y [expr {[strip_x $main $side] + 0.035 * $direction}] $y
    }
    wire2 $edge [diffusion_y $pmos_dummy] $edge [diffusion_y $nmos_dummy]
    box values [on_grid [expr {$edge - 0.13}]]um [on_grid [expr {[diffusion_y $nmos_dummy] - 0.13}]]um \
        [on_grid [expr {$edge + 0.13}]]um [on_grid [expr {[diffusion_y $nmos_dummy] + 0.13}]]um
    label $net c metal2
}

# run en down the middle to Mn
# It comes from the first inverter's gates at the top left, round the left
# side of that inverter, and drops on metal3 over Mp to Mn's gate.
set gate_x [centre_x Mip]
via1 $gate_x [pad_y Mip] horizontal
via1 $gate_x [pad_y Min] horizontal
wire2 $gate_x [pad_y Mip] $gate_x [pad_y Min]
wire2 $gate_x $input_y $en_x $input_y
wire2 $en_x $input_y $en_x $en_y
wire2 $en_x $en_y 0 $en_y
via2 0 $en_y
wire3 0 $en_y 0 [pad_y Mn]
via2 0 [pad_y Mn]
via1 0 [pad_y Mn] horizontal
box values [on_grid [expr {$en_x - 0.13}]]um [on_grid [expr {$en_y + 1.0}]]um \
    [on_grid [expr {$en_x + 0.13}]]um [on_grid [expr {$en_y + 1.26}]]um
label en c metal2

# join each inverter's drains on metal3
# The via2 sits 0.2 um outside the PMOS drain, clear of the source bar and the dummy's gate.
foreach {pmos nmos} {Mip Min Mip2 Min2} {
    set x [expr {[strip_x $pmos right] + 0.2}]
    via1 [strip_x $pmos right] [diffusion_y $pmos] vertical
    via2 $x [diffusion_y $pmos]
    via1 [strip_x $nmos right] [diffusion_y $nmos] vertical
    via2 $x [diffusion_y $nmos]
    wire3 $x [diffusion_y $pmos] $x [diffusion_y $nmos]
}

# run enb to the second inverter and down both sides of en
# It reaches Mp's gate and the NMOS dummies' gates on a metal2 track between the rows.
set output_x [expr {[strip_x Mip right] + 0.2}]
set input_x [expr {[centre_x Mip2] - 0.8}]
via1 [centre_x Mip2] [pad_y Mip2] horizontal
via1 [centre_x Mip2] [pad_y Min2] horizontal
wire2 [centre_x Mip2] [pad_y Mip2] [centre_x Mip2] [pad_y Min2]
wire2 [centre_x Mip2] $input_y $input_x $input_y
via2 $input_x $input_y
wire3 $output_x $input_y $input_x $input_y
foreach x [list -$enb_x $enb_x] {
    wire3 $x $input_y $x $enb_y
    via2 $x $enb_y
}
wire2 [centre_x Mnda] $enb_y [centre_x Mndb] $enb_y
via1 0 [pad_y Mp] horizontal
wire2 0 [pad_y Mp] 0 $enb_y
foreach dummy {Mnda Mndb} {
    via1 [centre_x $dummy] [pad_y $dummy] horizontal
    wire2 [centre_x $dummy] [pad_y $dummy] [centre_x $dummy] [expr {$enb_y - 0.035}]
}

# run end from the second inverter to the PMOS dummies
set output_x [expr {[strip_x Mip2 right] + 0.2}]
wire3 $output_x [diffusion_y Mip2] $output_x $end_y
via2 $output_x $end_y
wire2 [centre_x Mpda] $end_y $output_x $end_y
foreach dummy {Mpda Mpdb} {
    via1 [centre_x $dummy] [pad_y $dummy] horizontal
    wire2 [centre_x $dummy] [pad_y $dummy] [centre_x $dummy] [expr {$end_y - 0.035}]
}

# tie the inverter sources to their rings
foreach name {Mip Min Mip2 Min2} {
    set y [diffusion_y $name]
    set ring [expr {[centre_x $name] - [half_x $name]}]
    via1 [strip_x $name left] $y vertical
    via1 $ring $y vertical
    wire2 $ring $y [strip_x $name left] $y
}

# bridge the guard rings of each row
foreach {left right} {Mpda Mp Mp Mpdb Mnda Mn Mn Mndb Mip Mip2 Min Min2} {
    set y [centre_y $left]
    rect metal1 [expr {[centre_x $left] + [half_x $left]}] [expr {$y - 0.15}] \
        [expr {[centre_x $right] - [half_x $right]}] [expr {$y + 0.15}]
}

# join vdd between the rows, and vss up the right side
foreach {lower upper} {Mpda Mip Mpdb Mip2} {
    set x [centre_x $lower]
    rect metal1 [expr {$x - 0.15}] [expr {[centre_y $lower] + [half_y $lower]}] \
        [expr {$x + 0.15}] [expr {[centre_y $upper] - [half_y $upper]}]
}
foreach name {Mndb Min2} {
    set y [centre_y $name]
    rect metal1 [expr {[centre_x $name] + [half_x $name]}] [expr {$y - 0.15}] $vss_x [expr {$y + 0.15}]
}
rect metal1 [expr {$vss_x - 0.15}] [expr {[centre_y Mndb] - 0.15}] \
    [expr {$vss_x + 0.15}] [expr {[centre_y Min2] + 0.15}]
set x [centre_x Mpda]
box values [on_grid [expr {$x - 0.15}]]um [on_grid 2.0]um [on_grid [expr {$x + 0.15}]]um [on_grid 2.3]um
label vdd c metal1
box values [on_grid [expr {$vss_x - 0.15}]]um [on_grid 0.0]um [on_grid [expr {$vss_x + 0.15}]]um [on_grid 0.3]um
label vss c metal1

# cover the PMOS rows with one n-well
set low 1000.0
set high -1000.0
set left 1000.0
set right -1000.0
foreach name [array names size] {
    if {![is_pmos $name]} continue
    set low [expr {min($low, [centre_y $name] - [half_y $name])}]
    set high [expr {max($high, [centre_y $name] + [half_y $name])}]
    set left [expr {min($left, [centre_x $name] - [half_x $name])}]
    set right [expr {max($right, [centre_x $name] + [half_x $name])}]
}
rect nwell [expr {$left - $well_margin}] [expr {$low - $well_margin}] \
    [expr {$right + $well_margin}] [expr {$high + $well_margin}]

# write the cell
select top cell
units microns
lassign [box values] left_edge bottom_edge right_edge top_edge
puts "ortrim_switch: cell [on_grid [expr {$right_edge - $left_edge}]] um by [on_grid [expr {$top_edge - $bottom_edge}]] um"
drc check
drc catchup
puts "ortrim_switch: [drc list count total] errors in Magic's DRC"
gds write ortrim_switch.gds
puts "ortrim_switch: wrote ortrim_switch.gds"
quit -noprompt
