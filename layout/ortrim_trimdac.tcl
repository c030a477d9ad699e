# Trim DAC layout

# grid and rows
set cell_width 19.0
set cell_height 14.6
set core 9
set grid [expr {$core + 2}]
set track_base 5.1
set track_pitch 0.5
set track_width 0.28
set tracks {vss idac trimp trimn vdd half half_b trim0 trim0_b trim1 trim1_b trim2 trim2_b trim3 trim3_b trim4 trim4_b trim5 trim5_b}
set track_top [expr {$track_base + ([llength $tracks] - 1) * $track_pitch + $track_width}]
set inverter_width 3.8
set inverter_row -16.0
set spine_east -2.0
set spine_pitch 0.8

# start each cell empty
# Magic would otherwise read a .mag left in the folder by an earlier run and draw over it.
proc new_cell {name} {
    cellname create $name
    load $name
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc track_y {net} {
    set index [lsearch -exact $::tracks $net]
    if {$index < 0} { error "no track $net" }
    return [expr {$::track_base + $index * $::track_pitch + $::track_width / 2.0}]
}

# via1 from a stub at x onto a track in the row at y0
proc tap_track {x y0 net} {
    set y [expr {$y0 + [track_y $net]}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# generate a kit device in its own cell and centre it at x y
proc device {model x y options} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$options]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# substrate tap rail along a row, tied to vss on metal1
# Contacts stop short of the ends, because Magic refuses contacts that abut across cells.
proc tap_rail {x1 x2 y0 {contacts 1}} {
    rect psd $x1 [expr {$y0 + 0.08}] $x2 [expr {$y0 + 0.52}]
    rect li $x1 [expr {$y0 + 0.135}] $x2 [expr {$y0 + 0.465}]
    rect m1 $x1 [expr {$y0 + 0.155}] $x2 [expr {$y0 + 0.445}]
    if {$contacts} {
        rect psc [expr {$x1 + 0.2}] [expr {$y0 + 0.215}] [expr {$x2 - 0.2}] [expr {$y0 + 0.385}]
        rect mcon [expr {$x1 + 0.2}] [expr {$y0 + 0.215}] [expr {$x2 - 0.2}] [expr {$y0 + 0.385}]
    }
}

# stub x positions in the unit cell
set stub_x [dict create drain 1.45 pdrain 2.15 pgate 3.0 ngate 4.6 ndrain 5.45 gate 12.15]

# draw the unit cell: sink with its two switches
puts "ortrim_trimdac: drawing the unit cell"
new_cell ortrim_trimdac_unit
set sink_x 9.6
set sink_y 2.0
set switch_y 4.2
set pswitch_x 3.0
set nswitch_x 4.6
device nfet_01v8 $sink_x $sink_y {w 2 l 16 nf 1 guard 0 topc 0 botc 1}
device nfet_01v8 $pswitch_x $switch_y {w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0}
device nfet_01v8 $nswitch_x $switch_y {w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0}
tap_rail 0 $cell_width 0

# join the sink source to the rail
rect m1 17.63 1.155 18.6 1.6
rect m1 18.3 0.155 18.6 1.6

# join the sink drain to both switch sources
rect m1 3.28 3.795 4.32 4.295
rect m1 3.65 3.3 3.95 3.795
rect m1 1.3 3.3 3.95 3.6

# bring every terminal up through the track band
set stub_top [expr {$track_top + 0.1}]
rect m1 1.3 1.155 1.6 $stub_top
rect m1 2.0 3.795 2.72 4.295
rect m1 2.0 3.795 2.3 $stub_top
rect m1 2.85 4.455 3.15 $stub_top
rect m1 4.45 4.455 4.75 $stub_top
rect m1 4.88 3.795 5.6 4.295
rect m1 5.3 3.795 5.6 $stub_top
rect m1 12.0 0.765 12.3 $stub_top

# draw the complement inverter
puts "ortrim_trimdac: drawing the inverter"
new_cell ortrim_trimdac_inverter
set center 1.2
device nfet_01v8 $center 1.3 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device pfet_01v8_lvt $center 2.75 {w 0.84 l 0.35 nf 1 guard 0 topc 0 botc 1}
tap_rail 0 $inverter_width 0
rect nwell 0 1.72 $inverter_width 4.3
rect nsd 0.3 3.62 [expr {$inverter_width - 0.3}] 4.04
rect nsc 0.4 3.745 [expr {$inverter_width - 0.4}] 3.915
rect li 0.3 3.665 [expr {$inverter_width - 0.3}] 3.995

# join the gates and take the input east
rect m1 [expr {$center - 0.145}] 1.515 [expr {$center + 0.145}] 2.305
rect m1 [expr {$center - 0.145}] 1.6 [expr {$center + 1.1}] 1.9
rect m1 [expr {$center + 0.8}] 1.6 [expr {$center + 1.1}] $stub_top

# join the drains and take the output west
rect m1 [expr {$center - 0.9}] 0.935 [expr {$center - 0.105}] 1.355
rect m1 [expr {$center - 0.9}] 2.51 [expr {$center - 0.205}] 2.85
rect m1 [expr {$center - 0.9}] 0.935 [expr {$center - 0.6}] $stub_top

# tie the sources to the rails
rect m1 [expr {$center + 0.105}] 0.155 [expr {$center + 0.335}] 0.935
rect li [expr {$center + 0.235}] 3.3 [expr {$center + 0.405}] 3.7
rect mcon [expr {$center + 1.515}] 3.745 [expr {$center + 1.685}] 3.915
rect m1 [expr {$center + 1.45}] 3.62 [expr {$center + 1.75}] $stub_top
rect m1 [expr {$center + 2.1}] 0.155 [expr {$center + 2.4}] $stub_top
set inverter_stubs [dict create output [expr {$center - 0.75}] input [expr {$center + 0.95}] vdd [expr {$center + 1.6}] vss [expr {$center + 2.25}]]

# assign the core: bit 0 at the centre, half beside it, corners dummy
new_cell ortrim_trimdac
set middle [expr {$core / 2}]
set role [dict create]
dict set role $middle,$middle trim0
dict set role $middle,[expr {$middle + 1}] half
dict set role $middle,[expr {$middle - 1}] diode
foreach {row column} [list 0 0 0 [expr {$core - 1}]] {
    dict set role $row,$column dummy
    dict set role [expr {$core - 1 - $row}],[expr {$core - 1 - $column}] dummy
}

# sort the free pairs by distance from the centre
set pairs {}
for {set row 0} {$row < $core} {incr row} {
    for {set column 0} {$column < $core} {incr column} {
        if {$row > $middle || ($row == $middle && $column >= $middle)} { continue }
        if {[dict exists $role $row,$column]} { continue }
        set dy [expr {$row - $middle}]
        set dx [expr {$column - $middle}]
        lappend pairs [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $row $column]
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]

# deal the pairs so that every group spreads over all distances
set groups {trim1 1 trim2 2 trim3 4 trim4 8 trim5 16 diode 6}
set dealt [dict create]
foreach {group need} $groups { dict set dealt $group 0 }
foreach pair $pairs {
    lassign $pair distance angle row column
    set best {}
    foreach {group need} $groups {
        set given [dict get $dealt $group]
        if {$given >= $need} { continue }
        set share [expr {($given + 0.5) / $need}]
        if {$best eq {} || $share < $best_share} {
            set best $group
            set best_share $share
        }
    }
    dict incr dealt $best
    dict set role $row,$column $best
    dict set role [expr {$core - 1 - $row}],[expr {$core - 1 - $column}] $best
}
foreach {group need} $groups {
    if {[dict get $dealt $group] != $need} { error "$group got [dict get $dealt $group] pairs of $need" }
}

# terminal to track for each role
# A diode unit keeps its two switches as drawn, held off with drain and source on idac.
proc connections {role} {
    switch -glob -- $role {
        trim* {
            return [list pdrain trimp pgate $role ngate ${role}_b ndrain trimn gate idac]
        }
        half {
            return [list pdrain vdd pgate half_b ngate half ndrain trimn gate idac]
        }
        diode {
            return [list drain idac pdrain idac ndrain idac pgate vss ngate vss gate idac]
        }
        dummy {
            return [list drain vss pdrain vss ndrain vss pgate vss ngate vss gate vss]
        }
    }
}

# place the array with its ring of dummies
puts "ortrim_trimdac: placing $grid by $grid units"
set count [dict create]
for {set row 0} {$row < $grid} {incr row} {
    for {set column 0} {$column < $grid} {incr column} {
        set x [expr {$column * $cell_width}]
        set y [expr {$row * $cell_height}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell ortrim_trimdac_unit child 0 0
        set key [expr {$row - 1}],[expr {$column - 1}]
        set unit_role [expr {[dict exists $role $key] ? [dict get $role $key] : "dummy"}]
        dict incr count $unit_role
        foreach {terminal net} [connections $unit_role] {
            tap_track [expr {$x + [dict get $stub_x $terminal]}] $y $net
        }
    }
}
puts "ortrim_trimdac: cells per role $count"

# draw the guard ring and tie the rails to it
set east [expr {$grid * $cell_width}]
set north [expr {$grid * $cell_height}]
for {set row 0} {$row < $grid} {incr row} {
    tap_rail -0.9 0 [expr {$row * $cell_height}] 0
    tap_rail $east [expr {$east + 0.9}] [expr {$row * $cell_height}] 0
}
foreach {x1 y1 x2 y2} [list -0.9 -0.7 [expr {$east + 0.9}] -0.28 \
        -0.9 [expr {$north + 0.3}] [expr {$east + 0.9}] [expr {$north + 0.72}] \
        -0.9 -0.7 -0.48 [expr {$north + 0.72}] \
        [expr {$east + 0.48}] -0.7 [expr {$east + 0.9}] [expr {$north + 0.72}]] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list -0.9 -0.7 [expr {$east + 0.9}] -0.28 \
        -0.9 [expr {$north + 0.3}] [expr {$east + 0.9}] [expr {$north + 0.72}]] {
    rect psc [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
    rect mcon [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
}
foreach {x1 x2} [list -0.9 -0.48 [expr {$east + 0.48}] [expr {$east + 0.9}]] {
    rect psc [expr {$x1 + 0.125}] -0.575 [expr {$x2 - 0.125}] [expr {$north + 0.595}]
    rect mcon [expr {$x1 + 0.125}] -0.575 [expr {$x2 - 0.125}] [expr {$north + 0.595}]
}

# tie the ring to the vss track of every row
for {set row 0} {$row < $grid} {incr row} {
    tap_track -0.69 [expr {$row * $cell_height}] vss
}

# place the inverters below the ring
set inverted {trim0 trim1 trim2 trim3 trim4 trim5 half}
set index 0
foreach net $inverted {
    set x [expr {$index * $inverter_width}]
    box [um $x] [um $inverter_row] [um $x] [um $inverter_row]
    getcell ortrim_trimdac_inverter child 0 0
    tap_track [expr {$x + [dict get $inverter_stubs input]}] $inverter_row $net
    tap_track [expr {$x + [dict get $inverter_stubs output]}] $inverter_row ${net}_b
    tap_track [expr {$x + [dict get $inverter_stubs vdd]}] $inverter_row vdd
    tap_track [expr {$x + [dict get $inverter_stubs vss]}] $inverter_row vss
    incr index
}
set inverter_east [expr {$index * $inverter_width}]

# run the tracks west to their spines and drop a via on each
set spine_west [expr {$spine_east - ([llength $tracks] - 1) * $spine_pitch - 0.6}]
set rows {}
for {set row 0} {$row < $grid} {incr row} { lappend rows [expr {$row * $cell_height}] $east $tracks }
lappend rows $inverter_row $inverter_east [concat vss vdd [lrange $tracks 5 end]]
foreach {y0 x2 nets} $rows {
    foreach net $nets {
        set y [expr {$y0 + [track_y $net]}]
        rect m2 $spine_west [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
        set x [expr {$spine_east - [lsearch -exact $tracks $net] * $spine_pitch}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# draw the spines and label the ports at their feet
set spine_foot [expr {$inverter_row + 4.5}]
set spine_head [expr {($grid - 1) * $cell_height + $track_top + 0.2}]
set index 0
foreach net $tracks {
    set x [expr {$spine_east - $index * $spine_pitch}]
    rect m3 [expr {$x - 0.2}] $spine_foot [expr {$x + 0.2}] $spine_head
    incr index
}
set ports {vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn}
set index 1
foreach net $ports {
    set x [expr {$spine_east - [lsearch -exact $tracks $net] * $spine_pitch}]
    box [um [expr {$x - 0.2}]] [um $spine_foot] [um [expr {$x + 0.2}]] [um [expr {$spine_foot + 0.4}]]
    label $net c metal3
    port make $index
    incr index
}

# check and write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ortrim_trimdac: %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
drc check
drc catchup
puts "ortrim_trimdac: [drc list count total] errors in Magic's DRC"
puts "ortrim_trimdac: writing ortrim_trimdac.gds"
gds write ortrim_trimdac.gds
quit -noprompt
