# Ortrim capacitor array layout

# set the unit, grid and wire sizes in um
# Rows are 14.09 um apart and columns 12.63 um, which leaves 1.2 um between bottom plates, so
# that every MIM is 1.4 um from metal3 of another net (capm.11 in Magic's rules takes 1.34).
set unit_size 11.03
set column_pitch 12.63
set row_pitch 14.09
set plate_gap 1.2
set frame_width 0.6
set strap_width 1.6
set shield_margin 0.4
set line_width 0.5
set line_offset 3.5

# assign the units from the bottom row up: Cs at the corners, Cf in the centre, dummies between
set roles {
    {cs dummy cs}
    {dummy cf dummy}
    {cs dummy cs}
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# start the cell empty
# Magic would otherwise read a .mag left in the folder by an earlier run and draw over it.
proc new_cell {name} {
    cellname create $name
    load $name
}

# generate the unit and find its plates
# The kit draws the bottom plate 0.2 um beyond the MIM on three sides and its contact strip
# at the far end of the fourth. Turned by 270 degrees that strip lies along the north edge.
puts "ortrim_caps: drawing the unit"
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_size l $unit_size]
new_cell ortrim_caps
box 0um 0um 0um 0um
getcell $unit 270 child 0 0
units microns
lassign [box values] west south east north
delete
set plate_half [expr {$unit_size / 2.0}]
set plate_y [expr {$south + 0.2 + $plate_half}]
set plate_north [expr {$plate_y + $plate_half}]
set top_half [expr {$plate_half - 0.195}]
set contact_y [expr {$north - 0.26}]
set via2_y [expr {($plate_north + $north - 0.5) / 2.0}]
set shield_north [expr {$row_pitch + $south - $shield_margin}]
puts "ortrim_caps: unit [format %.3f [expr {$east - $west}]] um by [format %.3f [expr {$north - $south}]] um"

# place the array
puts "ortrim_caps: placing 3 by 3 units"
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        box [um [expr {$column * $column_pitch}]] [um [expr {$row * $row_pitch}]] \
            [um [expr {$column * $column_pitch}]] [um [expr {$row * $row_pitch}]]
        getcell $unit 270 child 0 0
    }
}
set array_west [expr {$west - $plate_gap}]
set array_east [expr {2 * $column_pitch + $east + $plate_gap}]
set array_south [expr {$south - $plate_gap}]
set array_north [expr {2 * $row_pitch + $north + $plate_gap}]
set cell_west [expr {$array_west - $frame_width}]
set cell_east [expr {$array_east + $frame_width}]
set cell_south [expr {$array_south - $frame_width}]
set cell_north [expr {$array_north + $frame_width}]

# draw the frame on metal3 and metal4
# It stands where a neighbour's plates would, 1.2 um beyond the outer units, so each
# unit sees the same edges on every side.
foreach layer {metal3 metal4} {
    rect $layer $cell_west $cell_south $cell_east $array_south
    rect $layer $cell_west $array_north $cell_east $cell_north
    rect $layer $cell_west $cell_south $array_west $cell_north
    rect $layer $array_east $cell_south $cell_east $cell_north
}
set frame_south [expr {($cell_south + $array_south) / 2.0}]
set frame_north [expr {($cell_north + $array_north) / 2.0}]
set frame_west [expr {($cell_west + $array_west) / 2.0}]
set frame_east [expr {($cell_east + $array_east) / 2.0}]
foreach x [list $frame_west [expr {$column_pitch / 2.0}] [expr {1.5 * $column_pitch}] $frame_east] {
    square via3 $x $frame_south 0.32
    square via3 $x $frame_north 0.32
}
foreach y [list [expr {$row_pitch / 2.0}] [expr {1.5 * $row_pitch}]] {
    square via3 $frame_west $y 0.32
    square via3 $frame_east $y 0.32
}

# tie each dummy's top plate to its bottom plate
# The same metal4 runs on across the gap to the north, where it shields a sum strap
# crossing above from whatever runs below.
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        if {[lindex $roles $row $column] ne "dummy"} continue
        set x [expr {$column * $column_pitch}]
        set y [expr {$row * $row_pitch}]
        set reach [expr {$row == 2 ? $frame_north : $y + $shield_north}]
        rect metal4 [expr {$x - $strap_width / 2.0 - $shield_margin}] [expr {$y + $plate_north - 0.5}] \
            [expr {$x + $strap_width / 2.0 + $shield_margin}] $reach
    }
}

# take the side dummies of the middle row to the frame
set y [expr {$row_pitch + $contact_y}]
rect metal4 $frame_west [expr {$y - 0.24}] [expr {$west + 0.2}] [expr {$y + 0.24}]
rect metal4 [expr {2 * $column_pitch + $east - 0.2}] [expr {$y - 0.24}] $frame_east [expr {$y + 0.24}]

# join the top plates on metal5
# The kit's MIM contact can't carry a via, so each plate reaches out on metal4 to a via4
# in the gap beside it, on the side that faces a dummy. Straps run along each row, from
# row 0 to row 1 in the middle column and from row 1 to row 2 in the outer columns, so
# that a strap crosses a gap only over a dummy's contact.
puts "ortrim_caps: joining sum on metal5"
set half [expr {$strap_width / 2.0}]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$row * $row_pitch + $plate_y}]
    rect metal5 [expr {-$top_half}] [expr {$y - $half}] [expr {2 * $column_pitch + $top_half}] [expr {$y + $half}]
    for {set column 0} {$column < 3} {incr column} {
        if {[lindex $roles $row $column] eq "dummy"} continue
        set side [expr {$column == 2 ? -1 : 1}]
        set x [expr {$column * $column_pitch + $side * ($plate_half - 0.1 + 0.59)}]
        square via4 $x $y 1.18
        rect metal4 [expr {$column * $column_pitch + $side * ($top_half - 0.3)}] [expr {$y - 0.59}] $x [expr {$y + 0.59}]
    }
}
foreach {column row} {1 0 0 1 2 1} {
    set x [expr {$column * $column_pitch}]
    set y [expr {$row * $row_pitch + $plate_y}]
    rect metal5 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $row_pitch}]
}
set sum_x $column_pitch
rect metal5 [expr {$sum_x - $half}] [expr {2 * $row_pitch + $plate_y}] [expr {$sum_x + $half}] $cell_north

# take the bottom plates down to metal2
# The lines run under the bottom plates and the dummies, which shield them from sum.
puts "ortrim_caps: taking col, out and vss down to metal2"
proc metal2_line {x y1 y2} {
    set half [expr {$::line_width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc drop_via2 {x y} {
    square via2 $x $y 0.28
    square metal2 $x $y $::line_width
}
set col_west [expr {-$line_offset}]
set col_east [expr {2 * $column_pitch + $line_offset}]
foreach x [list $col_west $col_east] {
    drop_via2 $x $via2_y
    drop_via2 $x [expr {2 * $row_pitch + $via2_y}]
    metal2_line $x $cell_south [expr {2 * $row_pitch + $via2_y}]
}
set out_x [expr {$column_pitch - $line_offset}]
drop_via2 $out_x [expr {$row_pitch + $via2_y}]
metal2_line $out_x [expr {$row_pitch + $via2_y}] $cell_north
set vss_x [expr {$column_pitch + $line_offset}]
drop_via2 $vss_x $via2_y
drop_via2 $vss_x $frame_south
metal2_line $vss_x $frame_south $via2_y

# join the two col lines on metal1 under the frame
set half [expr {$line_width / 2.0}]
rect metal1 [expr {$col_west - $half}] [expr {$frame_south - $half}] [expr {$col_east + $half}] [expr {$frame_south + $half}]
square via1 $col_west $frame_south 0.26
square via1 $col_east $frame_south 0.26

# label the ports
set index 1
foreach {net layer x y} [list \
        col metal2 $col_west [expr {$cell_south + 0.25}] \
        sum metal5 $sum_x [expr {$cell_north - 0.25}] \
        out metal2 $out_x [expr {$cell_north - 0.25}] \
        vss metal4 $frame_west $frame_south] {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    port make $index
    incr index
}

# check and write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ortrim_caps: %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
drc check
drc catchup
puts "ortrim_caps: [drc list count total] errors in Magic's DRC"
puts "ortrim_caps: writing ortrim_caps.gds"
gds write ortrim_caps.gds
quit -noprompt
